import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
MODULE = "benches.logic.timing"
CASE = "timing"
CORNERS = ("tt", "ss", "ff")
PLOT = ROOT / "doc" / "plots" / "training_trace.png"

# SEQUENCER STATES OF A BRING-UP, IN ORDER
BRINGUP_ORDER = ("S_RESET", "S_IMPEDANCE", "S_DELAY_LINE", "S_TRIM", "S_TAPS", "S_READY")
RECAL_FIRST = ("S_IMPEDANCE", "S_DELAY_LINE")
READY, DELAY_LINE, TRIM = "S_READY", "S_DELAY_LINE", "S_TRIM"

# DELAY-LINE SEARCH MODES, BY THE WORD IN THEIR NAME
MODE_ORDER = ("WALK", "REST", "FINE")

SIGNALS = ("state", "dl_mode", "dl_state", "zq_state", "trim_state", "coarse", "fine", "half", "sw", "pd_swap",
           "pd_en", "dcd_en", "dcd_swap", "ready", "err", "tpu", "tpd", "zq_en", "zq_sel", "zq_pu", "zq_pd", "pd_q",
           "zq_cmp", "dcd_q")

ROWS = (
    ("reset", "Reset (bias wait)"),
    ("impedance", "Impedance searches"),
    ("walk", "Delay-line coarse walk"),
    ("rest", "Rest searches"),
    ("fine", "Fine searches"),
    ("load", "Half-period load"),
    ("trim", "Half-period trim"),
    ("taps", "Taps and ready"),
    ("bringup", "Bring-up"),
    ("recal", "Periodic recalibration"),
    ("abort", "Idle exit to ready after abort"),
)


class TraceError(ValueError):
    pass


# NAMES FROM THE RTL
def enum_names(path, type_name):
    """Values and names of one typedef enum in an RTL file, {value: name}."""
    text = Path(path).read_text()
    text = re.sub(r"//[^\n]*", "", text)
    match = re.search(r"typedef\s+enum\b[^{;]*\{([^}]*)\}\s*" + re.escape(type_name) + r"\s*;", text)
    if not match:
        raise TraceError(f"no enum {type_name} in {path}")
    names = {}
    next_value = 0
    for item in match.group(1).split(","):
        item = item.strip()
        if not item:
            continue
        found = re.fullmatch(r"([A-Za-z_]\w*)(?:\s*=\s*(?:\d*'[sS]?([dDhHbBoO])([0-9a-fA-F_]+)|(\d+)))?", item)
        if not found:
            raise TraceError(f"cannot read enum item '{item}' of {type_name} in {path}")
        name, base, digits, plain = found.groups()
        if digits is not None:
            next_value = int(digits.replace("_", ""), {"d": 10, "h": 16, "b": 2, "o": 8}[base.lower()])
        elif plain is not None:
            next_value = int(plain)
        if next_value in names:
            raise TraceError(f"{type_name} in {path} gives {next_value} to {names[next_value]} and {name}")
        names[next_value] = name
        next_value += 1
    if not names:
        raise TraceError(f"enum {type_name} in {path} is empty")
    return names


# READING A TRACE
def load_trace(path):
    try:
        trace = json.loads(Path(path).read_text())
    except OSError as error:
        raise TraceError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise TraceError(f"{path} is not JSON: {error}") from None
    check_trace(trace, path)
    return trace


def check_trace(trace, where="trace"):
    if not isinstance(trace, dict):
        raise TraceError(f"{where} must hold one object")
    for key in ("set", "cycle_ps", "released_ps", "marks", "signals", "pd_reads", "trim_reads"):
        if key not in trace:
            raise TraceError(f"{where} has no {key}")
    for key in ("recal_ps", "abort_ps", "exit_ps"):
        if not isinstance(trace["marks"].get(key), (int, float)):
            raise TraceError(f"{where} has no mark {key}")
    missing = [name for name in SIGNALS if name not in trace["signals"]]
    if missing:
        raise TraceError(f"{where} lacks signals {missing}")
    for name, series in list(trace["signals"].items()) + [(key, trace[key]) for key in ("pd_reads", "trim_reads")]:
        if not isinstance(series, list) or not series:
            raise TraceError(f"{where}: {name} is empty")
        last = None
        for entry in series:
            if not (isinstance(entry, list) and len(entry) == 2 and isinstance(entry[0], (int, float))):
                raise TraceError(f"{where}: {name} holds {entry!r}, not [time, value]")
            if last is not None and entry[0] < last:
                raise TraceError(f"{where}: {name} goes back in time at {entry[0]} ps")
            last = entry[0]


def value_at(series, time):
    found = None
    for when, level in series:
        if when > time:
            break
        found = level
    return found


def first_change(series, after, test):
    """Time of the first entry later than after whose value passes test, or None."""
    previous = value_at(series, after)
    for when, level in series:
        if when <= after:
            continue
        if level != previous and test(level):
            return when
        previous = level
    return None


def visits(series, start, end):
    """(time, value) of every value held in [start, end), the one held at start first."""
    held = value_at(series, start)
    found = [] if held is None else [(start, held)]
    for when, level in series:
        if start < when < end and (not found or level != found[-1][1]):
            found.append((when, level))
    return found


def collapse(items):
    out = []
    for item in items:
        if not out or out[-1] != item:
            out.append(item)
    return out


def mode_class(name):
    """WALK, REST or FINE by the word in a search mode's name, None for a mode with none of them."""
    words = [word for word in MODE_ORDER if word in str(name).upper()]
    if len(words) > 1:
        raise TraceError(f"search mode {name} is more than one of {MODE_ORDER}")
    return words[0] if words else None


# STEP TIMES
def delay_line_steps(trace, start, end):
    """Sub-steps of the delay-line step [start, end), ps.

    walk = t_rest - start, rest = t_fine - t_rest, fine = t_read - t_fine, load = end - t_read, where t_rest
    and t_fine are the first rest and fine modes and t_read is the edge that takes the last PD read.
    """
    cycle = trace["cycle_ps"]
    modes = visits(trace["signals"]["dl_mode"], start, end)
    # The search takes its start one cycle after the sequencer, so the mode left from reset or from the last
    # search can show first.
    while modes and mode_class(modes[0][1]) != "WALK" and modes[0][0] <= start + cycle:
        modes.pop(0)
    classes = collapse(mode_class(name) for _, name in modes)
    if tuple(classes) != MODE_ORDER:
        raise TraceError(f"{trace['set']}: delay-line modes run {classes}, expected {list(MODE_ORDER)}")
    rest_start = next(when for when, name in modes if mode_class(name) == "REST")
    fine_start = next(when for when, name in modes if mode_class(name) == "FINE")
    rest_searches = sum(1 for when, name in modes if mode_class(name) == "REST")
    reads = [when for when, _ in trace["pd_reads"] if fine_start <= when < end]
    if not reads:
        raise TraceError(f"{trace['set']}: no PD reads in the fine searches")
    # The last read of the swapped fine search moves the search on to the load at that same edge.
    fine_end = reads[-1]
    return dict(walk=rest_start - start, rest=fine_start - rest_start, fine=fine_end - fine_start,
                load=end - fine_end, rest_searches=rest_searches)


def bringup_steps(trace):
    """Bring-up steps, ps, each from its state's entry to the next state's, and the reads of the searches.

    reset starts at the release and taps ends at the rise of ready, so the steps add up to
    bringup = t_ready - t_release.
    """
    released = trace["released_ps"]
    signals = trace["signals"]
    ready = first_change(signals["ready"], released - 1, lambda level: level == 1)
    if ready is None:
        raise TraceError(f"{trace['set']}: ready never rises")
    states = visits(signals["state"], released, ready)
    order = collapse(name for _, name in states)
    if tuple(order) != BRINGUP_ORDER:
        raise TraceError(f"{trace['set']}: the bring-up runs {order}, expected {list(BRINGUP_ORDER)}")
    if value_at(signals["err"], ready) != 0:
        raise TraceError(f"{trace['set']}: the bring-up ends with an error flag")
    entered = {name: when for when, name in reversed(states)}
    line = delay_line_steps(trace, entered[DELAY_LINE], entered[TRIM])
    steps = dict(reset=entered["S_IMPEDANCE"] - released, impedance=entered[DELAY_LINE] - entered["S_IMPEDANCE"],
                 **line, trim=entered["S_TAPS"] - entered[TRIM], taps=ready - entered["S_TAPS"],
                 bringup=ready - released)
    steps["pd_reads"] = sum(1 for when, _ in trace["pd_reads"] if released <= when < ready)
    steps["trim_reads"] = sum(1 for when, _ in trace["trim_reads"] if released <= when < ready)
    steps["ready_ps"] = ready
    return steps


def recal_window(trace, after, what):
    """Start (sequencer leaves ready) and end (ready rises) of the recalibration that follows after."""
    signals = trace["signals"]
    start = first_change(signals["state"], after, lambda name: name != READY)
    if start is None:
        raise TraceError(f"{trace['set']}: the {what} never starts")
    end = first_change(signals["ready"], start, lambda level: level == 1)
    if end is None:
        raise TraceError(f"{trace['set']}: ready does not return after the {what}")
    order = collapse(name for _, name in visits(signals["state"], start, end))
    if tuple(order[:2]) != RECAL_FIRST or order[-1] != READY:
        raise TraceError(f"{trace['set']}: the {what} runs {order}")
    return start, end, order


def step_times(trace):
    """Step times of one trace, ps, with the count of rest searches and PD reads.

    recal = t_ready - t_leave, from the sequencer leaving ready to the return of ready
    abort = t_ready - t_exit, from the word_clk edge that takes the idle exit to the return of ready
    """
    steps = bringup_steps(trace)
    marks = trace["marks"]
    if not steps["ready_ps"] < marks["recal_ps"] < marks["abort_ps"] < marks["exit_ps"]:
        raise TraceError(f"{trace['set']}: the marks are out of order")

    start, end, order = recal_window(trace, marks["recal_ps"], "recalibration")
    if TRIM not in order:
        raise TraceError(f"{trace['set']}: the recalibration runs no trim ({order})")
    if end > marks["abort_ps"]:
        raise TraceError(f"{trace['set']}: the recalibration runs into the aborted one")
    if value_at(trace["signals"]["err"], end) != 0:
        raise TraceError(f"{trace['set']}: the recalibration ends with an error flag")
    steps["recal"] = end - start

    start, _, _ = recal_window(trace, marks["abort_ps"], "aborted recalibration")
    exit_ps = marks["exit_ps"]
    if not start < exit_ps or value_at(trace["signals"]["state"], exit_ps) != DELAY_LINE:
        raise TraceError(f"{trace['set']}: the idle exit does not fall in the delay-line step")
    ready = first_change(trace["signals"]["ready"], exit_ps, lambda level: level == 1)
    if ready is None:
        raise TraceError(f"{trace['set']}: ready does not return after the idle exit")
    steps["abort"] = ready - exit_ps
    del steps["ready_ps"]
    return steps


# TABLE
def table(results):
    """Plain-text table of step times in ns, one column a corner."""
    corners = list(results)
    lines = [f"{'Step (ns)':34s}" + "".join(f"{corner:>8s}" for corner in corners)]
    for key, label in ROWS:
        lines.append(f"{label:34s}" + "".join(f"{results[corner][key] / 1000:8.0f}" for corner in corners))
    lines.append(f"{'Rest searches run':34s}" + "".join(f"{results[c]['rest_searches']:8d}" for c in corners))
    lines.append(f"{'PD reads in the bring-up':34s}" + "".join(f"{results[c]['pd_reads']:8d}" for c in corners))
    lines.append(f"{'Trim decisions in the bring-up':34s}" +
                 "".join(f"{results[c]['trim_reads']:8d}" for c in corners))
    return "\n".join(lines) + "\n"


# PLOT
def plot(trace, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    steps = bringup_steps(trace)
    released = trace["released_ps"]
    end = steps["ready_ps"]
    signals = trace["signals"]

    def series(name):
        points = [(when, level) for when, level in signals[name] if when <= end]
        times = [(when - released) / 1e6 for when, _ in points] + [(end - released) / 1e6]
        levels = [level for _, level in points]
        return times, levels + levels[-1:]

    figure, (trim, line, reads) = plt.subplots(3, 1, sharex=True, figsize=(9, 6), dpi=100,
                                               gridspec_kw={"height_ratios": [2, 3, 1]})
    for name, label in (("zq_pu", "replica pull-up"), ("zq_pd", "replica pull-down")):
        trim.step(*series(name), where="post", label=label)
    times, levels = series("zq_cmp")
    trim.step(times, [16.5 + level for level in levels], where="post", color="gray", lw=0.6, label="comparator")
    trim.set_ylim(-0.5, 18.5)
    trim.set_ylabel("replica code")
    trim.legend(loc="lower right", fontsize=7, ncol=3)

    line.step(*series("fine"), where="post", label="fine")
    times, levels = series("coarse")
    line.step(times, [4 * level for level in levels], where="post", label="coarse x4")
    times, levels = series("sw")
    line.step(times, [130 + 6 * level for level in levels], where="post", color="gray", lw=0.8, label="sw")
    times, levels = series("pd_swap")
    line.step(times, [140 + 6 * level for level in levels], where="post", color="black", lw=0.8,
              label="PD swapped")
    times, levels = series("dcd_en")
    line.step(times, [150 + 6 * level for level in levels], where="post", color="tab:green", lw=0.8,
              label="detector on")
    line.set_ylabel("line code")
    line.legend(loc="upper left", bbox_to_anchor=(0, 0.86), fontsize=7, ncol=2)

    for key, label in (("pd_reads", "PD"), ("trim_reads", "detector")):
        points = [(when, level) for when, level in trace[key] if released <= when <= end]
        reads.plot([(when - released) / 1e6 for when, _ in points], [level for _, level in points], "|", ms=4,
                   label=label)
    reads.set_ylim(-0.5, 1.5)
    reads.set_yticks([0, 1])
    reads.set_ylabel("read")
    reads.legend(loc="center left", fontsize=7, ncol=2)
    reads.set_xlabel("time from reset release (us)")

    edge = 0
    for key in ("reset", "impedance", "walk", "rest", "fine", "load", "trim", "taps"):
        for axis in (trim, line, reads):
            axis.axvline(edge / 1e6, color="lightgray", lw=0.6)
        if steps[key] > 0.05 * steps["bringup"]:
            trim.text((edge + steps[key] / 2) / 1e6, 1.02, key, ha="center", fontsize=7,
                      transform=trim.get_xaxis_transform())
        edge += steps[key]
    figure.suptitle(f"Bring-up of the logic on the model, {trace['set']} block figures", fontsize=9, y=0.99)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# RUNS
def run_corner(simulator, sets, out, corner):
    from benches.logic import sim

    trace_path = out / f"trace-{corner}.json"
    if trace_path.exists():
        trace_path.unlink()
    env = {"TIMING_FOLDER": str(sets), "TIMING_SET": corner, "TIMING_TRACE": str(trace_path)}
    results = sim.run(simulator, MODULE, out / "sim", env, name=f"timing-{corner}")
    passed, failed = sim.read_results(results, [CASE])
    if failed:
        raise TraceError(f"the timing run at {corner} failed (see {out / 'sim' / f'timing-{corner}.log'})")
    return load_trace(trace_path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.training")
    parser.add_argument("--sets", required=True, type=Path, help="folder of the corners' parameter sets")
    parser.add_argument("--out", required=True, type=Path, help="run folder")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--plot", type=Path, default=PLOT)
    parser.add_argument("--plot-corner", default="tt")
    args = parser.parse_args(argv)

    from benches.logic import sim

    missing = [corner for corner in args.corners if not (args.sets / f"{corner}.json").is_file()]
    if missing:
        print(f"training timing failed: no parameter set for {missing} in {args.sets}", file=sys.stderr)
        return 1
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    results = {}
    try:
        simulator = sim.build(out / "sim")
        for corner in args.corners:
            trace = run_corner(simulator, args.sets.resolve(), out, corner)
            results[corner] = step_times(trace)
            if corner == args.plot_corner:
                plot(trace, args.plot)
    except (TraceError, sim.BenchError) as error:
        print(f"training timing failed: {error}", file=sys.stderr)
        return 1
    if args.plot_corner not in results:
        print(f"training timing failed: no run at {args.plot_corner} to plot", file=sys.stderr)
        return 1
    text = table(results)
    (out / "timing.json").write_text(json.dumps(results, indent=1))
    (out / "timing.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
