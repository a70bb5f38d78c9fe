"""The logic's impedance search in Icarus over given comparator decision tables."""

import json
import tempfile
from pathlib import Path
from typing import NamedTuple

from benches.logic import sim
from benches.logic.params import ROOT
from bobsled import zq

MODULE = "benches.logic.zq_search_test"


class SearchResult(NamedTuple):
    pull_up: int  # trim codes on the driver after the impedance step
    pull_down: int
    zq_err: bool  # when set, the codes are the ones held before the search (8 and 8 after reset)


def _check(table, name):
    table = list(table)
    if len(table) != zq.CODES:
        raise ValueError(f"{name} needs {zq.CODES} decisions, got {len(table)}")
    for entry in table:
        if isinstance(entry, bool):
            entry = int(entry)
        if entry not in (0, 1) or isinstance(entry, float):
            raise ValueError(f"{name} holds {entry!r}; decisions are 0 or 1")
    return [int(entry) for entry in table]


def run_many(jobs, workdir=None, settle_ps=None):
    """Search each (pu_table, pd_table) pair, each from reset, in one simulation.

    pu_table[k] is the decision with replica A at pull-up code k and the half-step leg in; pd_table[k]
    is the decision with replica B at the pull-up code that the search finds and pull-down code k. A
    decision is 1 when the compared node is above the VDD/3 tap. A decision taken less than settle_ps
    after the replica moved is answered wrong (the harness default when None).
    """
    tables = [{"pu_table": _check(pu, "pu_table"), "pd_table": _check(pd, "pd_table")} for pu, pd in jobs]
    if not tables:
        raise ValueError("no tables to search")
    workdir = Path(workdir) if workdir else Path(tempfile.mkdtemp(prefix="zq_search_", dir=_scratch()))
    workdir.mkdir(parents=True, exist_ok=True)
    source, results = workdir / "tables.json", workdir / "found.json"
    source.write_text(json.dumps(tables))
    if results.exists():
        results.unlink()
    simulator = sim.build(workdir)
    environment = {"ZQ_TABLES": str(source), "ZQ_RESULTS": str(results)}
    if settle_ps is not None:
        environment["ZQ_SETTLE_PS"] = str(int(settle_ps))
    xml = sim.run(simulator, MODULE, workdir, environment, name="zq_search")
    passed, failed = sim.read_results(xml, ["zq_tables"])
    if failed:
        raise sim.BenchError(f"the impedance search did not finish; see {workdir / 'zq_search.log'}")
    try:
        found = json.loads(results.read_text())
    except (OSError, ValueError):
        raise sim.BenchError("the impedance search wrote no results") from None
    if len(found) != len(tables):
        raise sim.BenchError(f"{len(found)} results for {len(tables)} table pairs")
    return [SearchResult(item["pull_up"], item["pull_down"], bool(item["zq_err"])) for item in found]


def run(pu_table, pd_table, workdir=None):
    return run_many([(pu_table, pd_table)], workdir)[0]


def _scratch():
    path = ROOT / "build" / "logic_zq_search"
    path.mkdir(parents=True, exist_ok=True)
    return path
