import argparse
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from benches.spice import FIGURE, ROOT

CONFIG = Path("corners/crossed.toml")
ROW_FILES = [Path("signoff/lane.limits.toml"), Path("signoff/lane.toml")]
BENCHES = ["dline", "deemph", "model", "zcal", "skew", "clock", "clock_corner", "code_step"]
OUT = ROOT / "build" / "crossed"

# Signoff takes no single sample, so the benches with mismatch rows run its smallest draw.
SAMPLES = {"zcal": 2, "clock": 2}

# Figures that no row reads, held to the row that judges the same quantity in another bench
STAND_INS = {
    "model": {"model_bit_errors": "prbs_errors"},
    "skew": {
        "pair_skew_ps": "pair_skew",
        "bit_errors": "prbs_errors",
        "mux_even_odd_ps": "even_odd",
    },
}


class CrossedError(RuntimeError):
    pass


# CONFIGURATION

def crossings(config=CONFIG):
    """Names of the corners that the crossed configuration itself adds."""
    path = ROOT / config
    try:
        corners = tomllib.loads(path.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossedError(f"can't read {config}: {error}") from None
    names = [corner["name"] for corner in corners if "name" in corner]
    if not names:
        raise CrossedError(f"{config} adds no corner")
    return names


def rows(paths=ROW_FILES):
    """Every [[spec]] row of the lane by name."""
    found = {}
    for path in paths:
        try:
            entries = tomllib.loads((ROOT / path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossedError(f"can't read {path}: {error}") from None
        for entry in entries:
            found[entry["name"]] = entry
    if not found:
        raise CrossedError("no [[spec]] row found")
    return found


def benches():
    return list(BENCHES)


# READING A RUN

def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def signoff_table(spec_dir, known):
    """Rows that signoff judged in one run, each with the worst value over its samples, from table.md.

    The table names a row by its `about` text, so `known` (rows by name) turns it back into a name.
    """
    table_path = Path(spec_dir) / "table.md"
    if not table_path.is_file():
        raise CrossedError(f"signoff left no table in {spec_dir}")

    found = {}
    for line in table_path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise CrossedError(f"garbled line in {table_path}: {line!r}")
        try:
            found[cells[0]] = (float(cells[2]) if cells[2] else None, cells[7])
        except ValueError:
            raise CrossedError(f"garbled worst value in {table_path}: {cells[2]!r}") from None

    judged = []
    for name, entry in known.items():
        about = entry.get("about", name)
        if about in found:
            value, status = found[about]
            judged.append({"row": name, "figure": entry["figure"].split(".", 1)[1], "value": value, "status": status})
    return judged


# JUDGING STAND-INS

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        raise CrossedError(f"row {row.get('name')} has no bound")
    return ", ".join(parts)


def meets(value, row):
    if "min" not in row and "max" not in row:
        raise CrossedError(f"row {row.get('name')} has no bound")
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def stand_in_rows(bench, figures, known):
    """Stand-in rows of a bench; a figure that the bench did not print is missed."""
    judged = []
    for figure, name in STAND_INS.get(bench, {}).items():
        row = known[name]
        value = figures.get(figure)
        status = "not printed" if value is None else "met" if meets(value, row) else "missed"
        judged.append({"row": f"{name} (stand-in)", "figure": figure, "value": value, "status": status})
    return judged


def passed(status):
    return status.startswith("met")


# RUNNING

def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_one(bench, corner, out):
    """One bench at one crossing through signoff sim; signoff and everything below it count as its CPU."""
    run_dir = out / "runs" / bench / corner
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "-j", "1", "--out", str(run_dir)]
    if bench in SAMPLES:
        command += ["--samples", str(SAMPLES[bench])]
    cpu_start, wall_start = children_cpu(), time.monotonic()
    with open(out / "runs" / f"{bench}_{corner}.log", "w") as log:
        code = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    return {"bench": bench, "corner": corner, "exit": code, "cpu_s": children_cpu() - cpu_start,
            "wall_s": time.monotonic() - wall_start}


def collect(bench, corner, out, known):
    """Judged rows of one run. A run that left no figures fails with the reason signoff printed."""
    run_dir = out / "runs" / bench / corner
    logs = sorted((run_dir / "spec" / bench).glob("*/command.log"))
    figures = {}
    for path in logs:
        figures.update(printed_figures(path.read_text()))
    signoff_log = out / "runs" / f"{bench}_{corner}.log"
    reason = ""
    if signoff_log.is_file():
        failures = [line for line in signoff_log.read_text().splitlines()
                     if "exited with" in line or line.startswith("SIGNOFF ERROR")]
        reason = failures[0].split(": ", 1)[-1].split("; see ")[0] if failures else ""
    try:
        judged = signoff_table(run_dir / "spec", known)
    except CrossedError as error:
        judged = [{"row": "table", "figure": "", "value": None, "status": f"unread: {error}"}]
    judged += stand_in_rows(bench, figures, known)
    if not figures:
        judged.append({"row": "bench", "figure": "", "value": None,
                       "status": f"bench failed: {reason or 'no figure printed'}"})
    return judged, figures


# RESULTS

def results_text(runs, judged, known, commit):
    lines = [f"# Crossed corners, schematic, table written at commit {commit}", "",
             "| Bench | Crossing | Row | Figure | Value | Limit | Result |", "|---|---|---|---|---|---|---|"]
    for run in runs:
        for item in judged[(run["bench"], run["corner"])]:
            name = item["row"].removesuffix(" (stand-in)")
            limit = limit_text(known[name]) if name in known else ""
            value = "" if item["value"] is None else f"{item['value']:.4g}"
            verdict = "pass" if passed(item["status"]) else "FAIL"
            lines.append(f"| {run['bench']} | {run['corner']} | {item['row']} | {item['figure']} | {value} "
                         f"| {limit} | {verdict}: {item['status']} |")
    lines += ["", "| Bench | Crossing | Exit | CPU (s) | Wall (s) | Commit of the run |", "|---|---|---|---|---|---|"]
    for run in runs:
        lines.append(f"| {run['bench']} | {run['corner']} | {run['exit']} | {run['cpu_s']:.0f} | {run['wall_s']:.0f} "
                     f"| {run.get('revision', '')} |")
    return "\n".join(lines) + "\n"


def revision():
    """Short commit, marked when the tracked files differ from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    return commit + (" with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="each block's shortest bench once at each crossed corner")
    parser.add_argument("--bench", action="append", help="run only these benches; the table keeps the others' last runs")
    parser.add_argument("--corner", action="append", help="run only these crossings")
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the runs on disk")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    try:
        known = rows()
        corners = crossings()
        every = benches()
    except CrossedError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    (out / "runs").mkdir(parents=True, exist_ok=True)

    # RUNS
    # One bench at a time, because dline alone starts two ngspice processes.
    if not args.table_only:
        for bench in args.bench or every:
            for corner in args.corner or corners:
                run = run_one(bench, corner, out)
                run["revision"] = revision()
                save_run(out, run)
                print(f"{bench} {corner}: exit {run['exit']}, {run['cpu_s']:.0f} s CPU", flush=True)

    # TABLE
    # A bench or crossing with no run on disk stays in the table as a failure.
    runs = [previous_run(out, bench, corner) for bench in every for corner in corners]
    judged = {}
    failed = 0
    for run in runs:
        if run["exit"] == -1:
            items = [{"row": "bench", "figure": "", "value": None, "status": "not run"}]
        else:
            items, _ = collect(run["bench"], run["corner"], out, known)
        if run["exit"] != 0 and all(passed(item["status"]) for item in items):
            items.append({"row": "bench", "figure": "", "value": None, "status": f"signoff exited {run['exit']}"})
        judged[(run["bench"], run["corner"])] = items
        failed += sum(not passed(item["status"]) for item in items)
    (out / "results.md").write_text(results_text(runs, judged, known, revision()))
    print(f"{failed} failing items; table in {out / 'results.md'}")
    return 1 if failed else 0


def save_run(out, run):
    (out / "runs" / f"{run['bench']}_{run['corner']}.run").write_text(
        "".join(f"{key}={value}\n" for key, value in run.items()))


def previous_run(out, bench, corner):
    path = out / "runs" / f"{bench}_{corner}.run"
    if not path.is_file():
        return {"bench": bench, "corner": corner, "exit": -1, "cpu_s": 0.0, "wall_s": 0.0, "revision": ""}
    fields = dict(re.findall(r"^(\w+)=(.*)$", path.read_text(), flags=re.M))
    try:
        return {"bench": bench, "corner": corner, "exit": int(fields["exit"]), "cpu_s": float(fields["cpu_s"]),
                "wall_s": float(fields["wall_s"]), "revision": fields.get("revision", "unknown")}
    except (KeyError, ValueError):
        raise CrossedError(f"garbled run record {path}") from None


if __name__ == "__main__":
    sys.exit(main())
