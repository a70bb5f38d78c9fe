"""Line code steps while the line carries edges: the code latch, the live line and the rebuilt clock."""

import sys
from pathlib import Path

import numpy as np

from bobsled import measure
from benches import clock, spice
from benches.spice import ROOT, SimulationError

PERIOD = 1e-9
FIRST_RISE = clock.FIRST_RISE
EDGE = 30e-12

# CODE LINES
COARSE_LINES = 31
FINE_BITS = 7
CODE_LINES = COARSE_LINES + FINE_BITS + 2  # c0..c30, f0..f6, fh, sw
FINE_CODES = 128

# CODE SCHEDULE
# Codes come from ck250 flops about 430 ps after a rising edge of ck. The receiver's delay from the bench
# source is read back from the waveform, and a launch that lands off this phase fails the bench.
LAUNCH = 430e-12
RECEIVER_DELAY = {"tt": 172e-12, "ss": 214e-12, "ff": 140e-12}
LAUNCH_TOLERANCE = 60e-12
CALIBRATED = {"tt": (6, 42), "ss": (4, 51), "ff": (8, 50)}  # coarse and fine at the calibrated half period
HOLD = 3  # cycles a state is held; the last one is taken as settled
WARMUP = 4
DUTIES = (0.55, 0.45)  # the schedule runs once at each

# MEASUREMENT
# A pulse of ck1g, ck1g_b or line_out narrower than this is a runt. A coarse step away from the calibrated
# code moves the half period by up to 100 ps at ss, which leaves whole pulses of 230 ps.
RUNT_WIDTH = 150e-12
SET_LEAD = (300e-12, 1300e-12)  # a set edge follows the rising edge of ck that launched it by this much

# LOADS
CK1G_LOAD = 40e-15  # retiming latches and final muxes of both trees on each rebuilt clock, estimated
PD_INPUT = 10e-15
CK_DIVIDER_PIN = 5e-15

MAX_STEP = 5e-12
OPTIONS = "klu bypass=1"
ASSEMBLY = ("dl_line", "dl_setpath", "clk_rebuild")
COLUMNS = ["v(ck)", "v(set_out)", "v(line_out)", "v(ck1g)", "v(ck1g_b)"]

# FINE WINDOW
# A rising edge is inside the fine bank from its first driver's input rising (drive0) to the bank's last
# node falling (fine_out). The switch gates (fb0 to fb6 and fbh) must move after the previous edge has left
# and before the next one enters.
BANK_ENTRY = "v(xline.xfine.drive0)"
BANK_EXIT = "v(xline.fine_out)"
SWITCH_GATES = [f"v(xline.xfine.fb{bit})" for bit in range(FINE_BITS)] + ["v(xline.xfine.fbh)"]
WINDOW_COLUMNS = [BANK_ENTRY, BANK_EXIT] + SWITCH_GATES


class StepError(RuntimeError):
    pass


def code_levels(coarse, fine, half, switched=0):
    """Levels of the 40 code lines in bit order c0..c30, f0..f6, fh, sw."""
    if not 0 <= coarse <= COARSE_LINES or not 0 <= fine < FINE_CODES or half not in (0, 1) or switched not in (0, 1):
        raise StepError(f"no line code ({coarse}, {fine}, {half}, {switched})")
    return ([int(coarse > line) for line in range(COARSE_LINES)] + [(fine >> bit) & 1 for bit in range(FINE_BITS)]
            + [half, switched])


def process(corner):
    """The corner of CALIBRATED and RECEIVER_DELAY that serves a corner: its own, or for a crossing such as
    ss_cold the process before the underscore."""
    for name in (corner, corner.split("_")[0]):
        if name in CALIBRATED:
            return name
    raise StepError(f"no calibrated code for corner {corner!r}")


def states(corner):
    """Codes (coarse, fine, fh) held in turn: fine 63/64 both ways, coarse up and down by one, the half unit
    and one fine code."""
    coarse, fine = CALIBRATED[process(corner)]
    return [(coarse, 63, 0), (coarse, 64, 0), (coarse, 63, 0), (coarse, fine, 0), (coarse + 1, fine, 0),
            (coarse, fine, 0), (coarse - 1, fine, 0), (coarse, fine, 0), (coarse, fine, 1), (coarse, fine, 0),
            (coarse, fine + 1, 0), (coarse, fine, 0)]


def schedule(corner):
    """Per cycle, the code launched in it and the bench clock's duty, and for each duty the cycles where its
    states start. Each duty begins with the calibrated code, which only gives the first settled value."""
    codes, duties, blocks = [], [], []
    calibrated = states(corner)[3]
    for duty in DUTIES:
        starts = []
        for state in [calibrated] + states(corner):
            held = HOLD if codes else WARMUP
            starts.append(len(codes) + held - HOLD)
            codes += [state] * held
            duties += [duty] * held
        blocks.append(starts)
    return codes, duties, blocks


def code_sources(codes, launch_times, vdd):
    """A step source on each latch input d0..d39, changing at the cycle's launch time."""
    lines = []
    levels = [code_levels(*code) for code in codes]
    for line in range(CODE_LINES):
        changes = [(time - EDGE / 2, level[line]) for time, level in zip(launch_times, levels)]
        points = [f"0 {levels[0][line] * vdd:g}"]
        now = levels[0][line]
        for time, new in changes[1:]:
            if new != now:
                points.append(f"{time:.6e} {now * vdd:g} {time + EDGE:.6e} {new * vdd:g}")
                now = new
        lines.append(f"vd{line} d{line} 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def deck(header, netlist, vdd, corner, latched=True, extra=()):
    codes, duties, _ = schedule(corner)
    launches = FIRST_RISE + PERIOD * np.arange(len(codes)) + RECEIVER_DELAY[process(corner)] + LAUNCH
    inputs = [f"{'q' if latched else 'd'}{line}" for line in range(CODE_LINES)]
    includes = [Path(header).resolve(), Path(netlist).resolve()]
    includes += [ROOT / "circuits" / "assembly" / f"{name}.sp" for name in ASSEMBLY]
    for path in includes:
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    body = [
        "* CLOCK RECEIVER, LATCH, SET PATH, LIVE LINE AND REBUILD",
        "xrx ckp ckn iref ck vdd 0 clk_rx",
        f"xlatch ck {' '.join(f'd{line}' for line in range(CODE_LINES))} {' '.join(f'q{line}' for line in range(CODE_LINES))}"
        " vdd 0 dl_code_latch" if latched else "* codes straight from the sources",
        f"xset ck set_out {inputs[-1]} vdd 0 dl_setpath",
        f"xline ck line_out {' '.join(inputs[:-1])} vdd 0 dl_line",
        "xrebuild set_out line_out ck1g ck1g_b vdd 0 clk_rebuild",
        "", "* LOADS",
        f"cpd_line line_out 0 {PD_INPUT:.3e}", f"cpd_set set_out 0 {PD_INPUT:.3e}", f"cdiv ck 0 {CK_DIVIDER_PIN:.3e}",
        f"cck1g ck1g 0 {CK1G_LOAD:.3e}", f"cck1g_b ck1g_b 0 {CK1G_LOAD:.3e}", ""]
    stop = FIRST_RISE + PERIOD * (len(codes) + 1.5)
    columns = COLUMNS + list(extra)
    return (f"* line code steps\n" + "".join(f".include {path}\n" for path in includes)
            + f".options {OPTIONS}\nvsup vdd 0 {vdd}\n" + "\n".join(body) + "\n"
            + clock.duty_clock(duties, vdd) + code_sources(codes, launches, vdd)
            + f".save {' '.join(columns)}\n"
            + f".tran 1p {stop:.4e} 0 {MAX_STEP:.1e}\n.control\nset numdgt=12\nrun\n"
            + f"wrdata steps.txt {' '.join(columns)}\n.endc\n.end\n"), launches


# WAVEFORM READING

def runts(time, value, vdd, start, width=RUNT_WIDTH):
    """Runts after start: swings that leave one rail band (20 or 80% of vdd) and come back without reaching
    the other, and whole pulses, high or low, narrower than width (s), their edges taken at vdd/2."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise StepError("a waveform to read for runts is missing or garbled")
    keep = time >= start
    time, value = time[keep], value[keep]
    if time.size < 2:
        raise StepError("the waveform ends before the runts are read")
    low, high = 0.2 * vdd, 0.8 * vdd
    events = []
    for level, tag in ((low, "low"), (high, "high")):
        times, direction = measure.crossings(time, value, level)
        events += [(at, tag, sense) for at, sense in zip(times, direction)]
    events.sort()
    state = "high" if value[0] > 0.5 * vdd else "low"
    count = 0
    swings = []
    left = None
    for at, tag, sense in events:
        if state == "high" and tag == "high" and sense < 0:
            left = at
        elif state == "high" and tag == "high" and sense > 0:
            count += int(left is not None)
            left = None
        elif state == "high" and tag == "low" and sense < 0:
            swings.append(((left if left is not None else at) + at) / 2)
            state, left = "low", None
        elif state == "low" and tag == "low" and sense > 0:
            left = at
        elif state == "low" and tag == "low" and sense < 0:
            count += int(left is not None)
            left = None
        elif state == "low" and tag == "high" and sense > 0:
            swings.append(((left if left is not None else at) + at) / 2)
            state, left = "high", None
    count += int(np.count_nonzero(np.diff(swings) < width))
    return count


def centred_edge_errors(clock_rises, rises, start):
    """Missing plus extra rising edges against one per clock period, in slots of one period centred on the
    edges' own mean phase, so a clock whose edges sit near a ck edge is not miscounted."""
    clock_rises = np.sort(np.asarray(clock_rises, dtype=float))
    rises = np.sort(np.asarray(rises, dtype=float))
    rises = rises[rises > start]
    if clock_rises.size < 3 or rises.size == 0:
        raise StepError("too few edges to count")
    period = float(np.median(np.diff(clock_rises)))
    angle = np.angle(np.mean(np.exp(2j * np.pi * (rises - clock_rises[0]) / period)))
    phase = (angle / (2 * np.pi) % 1.0) * period
    reference = clock_rises + phase - period / 2
    reference = reference[reference + period > start]
    try:
        return clock.edge_errors(reference, rises, 1, start)
    except clock.ClockError as error:
        raise StepError(str(error)) from None


def pair_delays(clock_rises, set_rises, reset_rises):
    """{n: half period in s} for each rising edge n of ck: the first rising edge of ck1g_b after the set
    edge (ck1g) that n launched, the set edge lying SET_LEAD after n. A set edge with no reset edge before
    the next set edge, or two set edges for one n, gives no pair."""
    clock_rises = np.sort(np.asarray(clock_rises, dtype=float))
    set_rises = np.sort(np.asarray(set_rises, dtype=float))
    reset_rises = np.sort(np.asarray(reset_rises, dtype=float))
    found = {}
    seen = []
    for index, rise in enumerate(set_rises):
        launched = np.nonzero((rise - clock_rises >= SET_LEAD[0]) & (rise - clock_rises <= SET_LEAD[1]))[0]
        if launched.size == 0:
            continue
        cycle = int(launched[-1])
        seen.append(cycle)
        following = set_rises[index + 1] if index + 1 < set_rises.size else np.inf
        resets = reset_rises[(reset_rises > rise) & (reset_rises < following)]
        if resets.size:
            found[cycle] = float(resets[0] - rise)
    return {cycle: delay for cycle, delay in found.items() if seen.count(cycle) == 1}


def reset_jump(delays, starts, hold=HOLD, counted=None):
    """Largest distance (s) of the half period of any cycle outside the span between the settled values
    of the state before and of its own state: for state j launched from cycle s_j, the cycles s_j to
    s_j + hold - 1 are its own and the last of them is settled. The first state only gives its settled
    value. `counted`, if given, holds the states whose own cycles count. A missing settled value fails; a
    cycle without its pair is left to the edge count."""
    if len(starts) < 2 or np.any(np.diff(starts) < hold) or hold < 2:
        raise StepError("reset jumps need two or more states held two or more cycles")
    settled = []
    for start in starts:
        key = start + hold - 1
        if key not in delays or not np.isfinite(delays[key]):
            raise StepError(f"no settled reset edge in cycle {key}")
        settled.append(delays[key])
    worst = 0.0
    for state in range(1, len(starts)):
        if counted is not None and state not in counted:
            continue
        low, high = sorted((settled[state - 1], settled[state]))
        for cycle in range(starts[state], starts[state] + hold):
            if cycle in delays:
                worst = max(worst, low - delays[cycle], delays[cycle] - high)
    return worst


def window_margins(time, entry, leaving, gates, vdd, start):
    """Least margin (s) of any switch-gate move after start to the bank's free window: (early) from the exit
    of the last rising edge that entered before the move, negative while that edge is still inside, and
    (late) to the entry of the next one. Edges enter when `entry` rises through vdd/2 and leave when
    `leaving` next falls through it; a gate moves when it crosses vdd/2 either way."""
    entries = measure.edges(time, entry, vdd / 2, 1)
    exits = measure.edges(time, leaving, vdd / 2, -1)
    moves = np.sort(np.concatenate([measure.crossings(time, gate, vdd / 2)[0] for gate in gates]))
    moves = moves[moves > start]
    if moves.size == 0:
        raise StepError("no fine line moves after the start")
    early, late = np.inf, np.inf
    for move in moves:
        before, after = entries[entries < move], entries[entries > move]
        if before.size == 0 or after.size == 0:
            raise StepError(f"no bank edge on both sides of the move at {move * 1e9:.3f} ns")
        left = exits[exits > before[-1]]
        if left.size == 0:
            raise StepError(f"the edge that entered the bank at {before[-1] * 1e9:.3f} ns never leaves it")
        early = min(early, move - left[0])
        late = min(late, after[0] - move)
    return float(early), float(late)


def launch_phase(clock_rises, launches):
    """Mean time (s) from each launch to the latest rising edge of ck before it."""
    clock_rises = np.sort(np.asarray(clock_rises, dtype=float))
    launches = np.asarray(launches, dtype=float)
    index = np.searchsorted(clock_rises, launches) - 1
    if launches.size == 0 or np.any(index < 0):
        raise StepError("a code launch comes before the first rising edge of ck")
    return float(np.mean(launches - clock_rises[index]))


def figures(wave, vdd, corner, launches):
    time = wave["time"]
    half = vdd / 2
    ck = measure.edges(time, wave["v(ck)"], half, 1)
    start = FIRST_RISE + 2 * PERIOD
    phase = launch_phase(ck, launches)
    if abs(phase - LAUNCH) > LAUNCH_TOLERANCE:
        raise StepError(f"codes launched {phase * 1e12:.0f} ps after ck, not {LAUNCH * 1e12:.0f} ps")
    set_rises = measure.edges(time, wave["v(ck1g)"], half, 1)
    reset_rises = measure.edges(time, wave["v(ck1g_b)"], half, 1)
    stop = time[-1] - PERIOD / 2
    errors = sum(centred_edge_errors(ck[ck < stop], rises[rises < stop], start) for rises in (set_rises, reset_rises))
    count = sum(runts(time, wave[name], vdd, start) for name in ("v(ck1g)", "v(ck1g_b)", "v(line_out)"))
    _, _, blocks = schedule(corner)
    delays = pair_delays(ck, set_rises, reset_rises)
    fine, coarse = fine_steps(corner)
    jump = max(reset_jump(delays, starts) for starts in blocks)
    jump_fine = max(reset_jump(delays, starts, counted=fine) for starts in blocks)
    jump_coarse = max(reset_jump(delays, starts, counted=coarse) for starts in blocks)
    early, late = window_margins(time, wave[BANK_ENTRY], wave[BANK_EXIT], [wave[name] for name in SWITCH_GATES],
                                 vdd, start)
    return {"ck1g_edge_errors": errors, "ck1g_runts": count, "reset_edge_jump_ps": jump * 1e12,
            "reset_edge_jump_fine_ps": jump_fine * 1e12, "reset_edge_jump_coarse_ps": jump_coarse * 1e12,
            "code_launch_ps": phase * 1e12, "fine_window_early_ps": early * 1e12, "fine_window_late_ps": late * 1e12}


def fine_steps(corner):
    """Indices, in a duty block, of the states reached by a fine or half-unit change alone (the only changes
    that the trim makes) and of those reached by a coarse change (calibration only)."""
    held = [states(corner)[3]] + states(corner)
    fine, coarse = set(), set()
    for index in range(1, len(held)):
        (coarse_before, *_), (coarse_after, *_) = held[index - 1], held[index]
        (coarse if coarse_after != coarse_before else fine).add(index)
    return fine, coarse


def small_header(header, netlist, run_dir, text):
    texts = [Path(netlist).read_text(), text]
    texts += [(ROOT / "circuits" / "assembly" / f"{name}.sp").read_text() for name in ASSEMBLY]
    return spice.pruned_header(header, texts, Path(run_dir) / "models")


def measure_steps(header, netlist, run_dir, vdd, corner, latched=True, usage=None):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    text, launches = deck(header, netlist, vdd, corner, latched, WINDOW_COLUMNS)
    small = small_header(header, netlist, run_dir, text)
    text, launches = deck(small, netlist, vdd, corner, latched, WINDOW_COLUMNS)
    spice.run(text, run_dir, "steps", usage=usage)
    wave = clock.read_wave(run_dir / "steps.txt", COLUMNS + WINDOW_COLUMNS)
    return figures(wave, vdd, corner, launches)


def main(argv=None):
    return spice.bench_main("code_step", lambda c: measure_steps(c.header, c.netlist, c.run_dir, c.vdd, c.corner),
                            argv, errors=(StepError,))


if __name__ == "__main__":
    sys.exit(main())
