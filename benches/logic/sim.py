"""Icarus build and cocotb runs of the logic, and the reading of their results."""

import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from benches.logic.params import ROOT

RTL = ROOT / "rtl"
TOP = "tb_logic"
TESTBENCH = Path(__file__).resolve().parent / "tb_logic.sv"


class BenchError(RuntimeError):
    pass


def rtl_files(folder=RTL):
    """RTL in compile order: packages (*_pkg.sv) first, then the modules, each group by name."""
    files = sorted(Path(folder).glob("*.sv"), key=lambda path: (not path.name.endswith("_pkg.sv"), path.name))
    if not files:
        raise BenchError(f"no RTL in {folder}")
    return files


def sources():
    return rtl_files() + [TESTBENCH]


def runner():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError(f"cocotb is not installed for {sys.executable}") from None
    return get_runner("icarus")


def build(build_dir):
    """Compile the RTL and the testbench top; a compile error raises."""
    simulator = runner()
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    try:
        simulator.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ps", "1ps"),
                        always=True, log_file=build_dir / "build.log")
    except SystemExit as error:
        raise BenchError(f"Icarus could not compile the logic (see {build_dir / 'build.log'})") from error
    except Exception as error:
        raise BenchError(f"Icarus could not compile the logic: {error}") from error
    return simulator


def run(simulator, module, build_dir, extra_env=None, name="results"):
    """Run one cocotb module; returns the path of its results file."""
    build_dir = Path(build_dir)
    results = build_dir / f"{name}.xml"
    if results.exists():
        results.unlink()
    # The runner hands the simulator this process's sys.path, which may hold '' for the caller's folder.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    env = {"COCOTB_RANDOM_SEED": "1", **(extra_env or {})}
    try:
        simulator.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=build_dir,
                       results_xml=str(results), extra_env=env, timescale=("1ps", "1ps"),
                       log_file=build_dir / f"{name}.log")
    except SystemExit as error:
        raise BenchError(f"the simulation of {module} stopped (see {build_dir / (name + '.log')})") from error
    except Exception as error:
        raise BenchError(f"the simulation of {module} failed to run: {error}") from error
    return results


def read_results(path, expected):
    """(passed, failed) case names from a cocotb results file; a case that is missing is an error."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    found = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path} holds a case without a name")
        bad = any(child.tag in ("failure", "error", "skipped") for child in case)
        found[name] = found.get(name, True) and not bad
    missing = [name for name in expected if name not in found]
    if missing:
        raise BenchError(f"{len(missing)} cases did not run: {', '.join(missing[:5])}")
    unknown = [name for name in found if name not in expected]
    if unknown:
        raise BenchError(f"unexpected cases in {path}: {', '.join(unknown[:5])}")
    passed = [name for name in expected if found[name]]
    failed = [name for name in expected if not found[name]]
    return passed, failed
