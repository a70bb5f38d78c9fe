"""Duty detector: transfer, truth table, ripple, settling and input load, with ideal inputs."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bobsled import measure
from benches import spice
from benches.spice import ROOT

ASSEMBLY = ROOT / "circuits" / "assembly" / "dcd.sp"

# PATTERN SOURCES
PERIOD = 1e-9  # one 1010 period at 2 Gb/s
UI = PERIOD / 2
DATA_START = 0.2e-9  # 50% point of the first even edge
SOURCE_EDGE = 30e-12
SOURCE_OHMS = 250  # the final stage's output inverter near its switching point
PREDRIVER_LOAD = 75e-15

# COMPARATOR CLOCK
CK_PERIOD = 4e-9
CK_PHASE = 0.3e-9  # ck250 rises this long after an even edge. The ripple figure holds for any phase.
CK_EDGE = 50e-12
READ_AFTER = 2.5e-9  # q is read in the reset phase, where the output latch holds it
SAMPLE_LEAD = 20e-12  # the filter output is read this long before the sampling edge
RESOLVED = 0.2  # a read is decided when q is within 20% of VDD of a rail

# SEGMENTS
HOLD_READS = 8  # reads judged at the end of each hold, as many as the logic's majority
START_CYCLES = 20  # first hold of a run, the filter started near its value by .ic
HOLD_CYCLES = 28
RAMP_CYCLES = 64  # 0.16 ps of E a decision on a 10 ps ramp
STEP_CYCLES = 64
STEP_PS = 50.0
SETTLE_PS = 0.5  # settled within this much of E
SETTLE_TAIL = 4  # samples averaged for the settled value
TRUTH_PS = (-10.0, -5.0, 5.0, 10.0)
ENABLE_AT = DATA_START  # en rises here in the cold start, 0.3 ns ahead of the first sampling edge
COLD_CYCLES = 64
RAMP_PS = 5.0
MAX_STEP = 50e-12  # moved no flip and no hold level by more than 0.3 mV against 20 ps

# INPUT LOAD
AC_FREQUENCY = 1e9
AC_BIAS = 0.9


class MeasurementError(RuntimeError):
    pass


@dataclass(frozen=True)
class Segment:
    """A stretch of whole ck250 cycles: E moves linearly from start_ps to end_ps (a hold when equal)."""

    start_ps: float
    end_ps: float
    cycles: int
    swap: int

    @property
    def hold(self):
        return self.start_ps == self.end_ps


def hold(e_ps, cycles, swap):
    return Segment(e_ps, e_ps, cycles, swap)


def ramp(start_ps, end_ps, swap):
    return Segment(start_ps, end_ps, RAMP_CYCLES, swap)


def transfer_program(swap, first_cycles=START_CYCLES):
    """Hold -10 and -5 ps, ramp up through the flip, hold +10 and +5 ps, ramp down through it again."""
    return [hold(-10.0, first_cycles, swap), hold(-5.0, HOLD_CYCLES, swap), ramp(-RAMP_PS, RAMP_PS, swap),
            hold(10.0, HOLD_CYCLES, swap), hold(5.0, HOLD_CYCLES, swap), ramp(RAMP_PS, -RAMP_PS, swap)]


def bench_program(swap):
    """The transfer program; the normal position ends with a 50 ps step of E for the settling."""
    program = transfer_program(swap)
    if swap == 0:
        program.append(hold(-RAMP_PS + STEP_PS, STEP_CYCLES, swap))
    return program


def cold_program():
    """One hold at +10 ps from a cold start."""
    return [hold(10.0, COLD_CYCLES, 0)]


def probe_program():
    """Both chopper positions in one run, for a bench that needs them on one mismatch draw: in each, hold
    -5 ps, ramp up through the flip, hold +5 ps and ramp down through it again."""
    program = []
    for swap, first in ((0, START_CYCLES), (1, HOLD_CYCLES)):
        program += [hold(-RAMP_PS, first, swap), ramp(-RAMP_PS, RAMP_PS, swap), hold(RAMP_PS, HOLD_CYCLES, swap),
                    ramp(RAMP_PS, -RAMP_PS, swap)]
    return program


def period_errors(program):
    """E in ps of every data period, each segment's ramp spread over its periods."""
    per_cycle = round(CK_PERIOD / PERIOD)
    values = []
    for segment in program:
        count = segment.cycles * per_cycle
        values += list(np.linspace(segment.start_ps, segment.end_ps, count) if count > 1 else [segment.start_ps])
    return np.array(values)


def segment_starts(program):
    return np.concatenate([[0], np.cumsum([segment.cycles for segment in program])])


def sampling_edges(program):
    """Rising edges of ck, one per cycle of the program, in s."""
    return DATA_START + CK_PHASE + CK_PERIOD * np.arange(segment_starts(program)[-1])


def pattern_edges(errors_ps, pattern):
    """Rise and fall times of a_p (50% points, s): on pattern 0 it is high for the even UI, UI + E/2."""
    starts = DATA_START + PERIOD * np.arange(len(errors_ps))
    even_end = starts + UI + np.asarray(errors_ps) * 1e-12 / 2
    if pattern == 0:
        return starts, even_end
    if pattern == 1:
        return even_end, starts + PERIOD
    raise MeasurementError(f"pattern {pattern!r} is neither 0 nor 1")


def _pwl(name, node, points):
    return f"v{name} {node} 0 pwl({' '.join(f'{t:.6e} {v:.4g}' for t, v in points)})"


def square_points(transitions, start_level, vdd):
    """PWL points of a 0-to-VDD wave that toggles at each transition (50% points, s), with SOURCE_EDGE ramps."""
    half = SOURCE_EDGE / 2
    level = start_level
    points = [(0.0, level * vdd)]
    for at in np.sort(np.asarray(transitions, dtype=float)):
        points += [(at - half, level * vdd), (at + half, (1 - level) * vdd)]
        level = 1 - level
    return points


def swap_points(program, vdd):
    """Swap source: each change placed at its segment's first cycle, CK_PHASE ahead of its sampling edge."""
    starts = segment_starts(program)
    level = program[0].swap
    points = [(0.0, level * vdd)]
    for segment, start in zip(program[1:], starts[1:]):
        if segment.swap != level:
            at = DATA_START + start * CK_PERIOD
            points += [(at, level * vdd), (at + CK_EDGE, segment.swap * vdd)]
            level = segment.swap
    return points


def initial_levels(e_ps, swap, pattern, vdd):
    """Filter nodes near their settled values: avg(a_p) = VDD (1/2 + E/2T) on pattern 0, V."""
    shift = vdd * e_ps * 1e-12 / (2 * PERIOD) * (1 if pattern == 0 else -1)
    high, low = vdd / 2 + shift, vdd / 2 - shift
    compared = (high, low) if swap == 0 else (low, high)
    return {"xfront.f1p": high, "xfront.f1n": low, "xfront.f2p": compared[0], "xfront.f2n": compared[1],
            "inp": compared[0], "inn": compared[1]}


COLUMNS = ["v(ck)", "v(q)", "v(xdcd.inp)", "v(xdcd.inn)"]


def detector_lines(program, vdd, pattern=0, instance="xdcd", cold=False):
    """The detector first, then its sources: patterns on a, ck250, en, sel and swap. A cold start holds en
    low and the filter at 0 V until ENABLE_AT."""
    errors_ps = period_errors(program)
    rises, falls = pattern_edges(errors_ps, pattern)
    lines = [f"{instance} a_p a_n b_p b_n ck en sel swap q vdd 0 dcd", f"vsup vdd 0 {vdd}"]
    transitions = np.concatenate([rises, falls])
    for side, start_level in (("p", 0), ("n", 1)):
        lines += [_pwl(f"src_{side}", f"src_{side}", square_points(transitions, start_level, vdd)),
                  f"rsrc_{side} src_{side} a_{side} {SOURCE_OHMS}", f"cload_{side} a_{side} 0 {PREDRIVER_LOAD:.4e}"]
    # b rests, since its edges only add time steps behind an open selector
    lines += ["vbp b_p 0 0", f"vbn b_n 0 {vdd}",
              f"vck ck 0 pulse(0 {vdd} {DATA_START + CK_PHASE - CK_EDGE / 2:.4e} {CK_EDGE:.3e} {CK_EDGE:.3e}"
              f" {CK_PERIOD / 2 - CK_EDGE:.4e} {CK_PERIOD:.4e})",
              "vsel sel 0 0", _pwl("swap", "swap", swap_points(program, vdd))]
    levels = initial_levels(program[0].start_ps, program[0].swap, pattern, vdd)
    if cold:
        lines.append(_pwl("en", "en", [(0.0, 0.0), (ENABLE_AT, 0.0), (ENABLE_AT + CK_EDGE, vdd)]))
        levels = {node: 0.0 for node in levels}
    else:
        lines.append(f"ven en 0 {vdd}")
    lines.append(".ic " + " ".join(f"v({instance}.{node})={value:.5f}" for node, value in levels.items()))
    return lines


def stop_time(program):
    return DATA_START + CK_PERIOD * segment_starts(program)[-1] + CK_PHASE + READ_AFTER


def transient_deck(title, header, netlist, program, vdd, data, pattern=0, cold=False):
    body = detector_lines(program, vdd, pattern, cold=cold)
    lines = [f"* {title}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             f".include {ASSEMBLY}", *body, f".tran {MAX_STEP:.1e} {stop_time(program):.4e}", ".control",
             "set numdgt=12", "run", f"wrdata {data} {' '.join(COLUMNS)}", ".endc", ".end", ""]
    return "\n".join(lines)


def probe_deck(header, netlist, vdd, data="probe.txt", pattern=0):
    """A detector deck whose first instance is the detector: both chopper positions, one draw of mismatch."""
    return transient_deck("duty detector transfer", header, netlist, probe_program(), vdd, data, pattern)


def input_deck(header, netlist, vdd):
    """Four detectors at a DC bias, en=1 and sel=0, each with an AC source on one input."""
    lines = ["* duty detector input load", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             f".include {ASSEMBLY}", f"vsup vdd 0 {vdd}", f"ven en 0 {vdd}", "vsel sel 0 0", "vswap swap 0 0",
             "vck ck 0 0", f"vbias bias 0 {AC_BIAS}"]
    for index, port in enumerate(("a_p", "a_n", "b_p", "b_n")):
        nets = {name: "bias" for name in ("a_p", "a_n", "b_p", "b_n")}
        nets[port] = f"in{index}"
        lines += [f"vin{index} in{index} 0 dc {AC_BIAS} ac 1",
                  f"xd{index} {nets['a_p']} {nets['a_n']} {nets['b_p']} {nets['b_n']} ck en sel swap q{index} vdd 0 dcd"]
    lines += [f".ac lin 1 {AC_FREQUENCY:.3e} {AC_FREQUENCY:.3e}", ".control", "run"]
    for index in range(4):
        lines += [f"let input_ff_{index} = -imag(i(vin{index}))/(2*pi*{AC_FREQUENCY:.3e})*1e15",
                  f"print input_ff_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# READING

def reads(wave, program, vdd, pattern=0):
    """Per sampling edge: time, E in ps, the read r = q xor swap xor pattern (1 when E is too long), whether
    q was decided, and the filter output inp - inn just ahead of the edge in V."""
    time = np.asarray(wave["time"], dtype=float)
    edges = sampling_edges(program)
    found = measure.edges(time, wave["v(ck)"], vdd / 2, 1)
    if found.size < edges.size or np.any(np.abs(found[:edges.size] - edges) > CK_EDGE):
        raise MeasurementError(f"ck gave {found.size} rising edges where {edges.size} were set")
    if time[-1] < edges[-1] + READ_AFTER:
        raise MeasurementError("the waveform ends before the last read")
    q = np.interp(edges + READ_AFTER, time, wave["v(q)"])
    decided = (q > (1 - RESOLVED) * vdd) | (q < RESOLVED * vdd)
    swaps = np.repeat([segment.swap for segment in program], [segment.cycles for segment in program])
    read = (q > vdd / 2).astype(int) ^ swaps ^ pattern
    errors_ps = period_errors(program)
    period = np.floor((edges - DATA_START) / PERIOD).astype(int)
    differential = wave["v(xdcd.inp)"] - wave["v(xdcd.inn)"]
    return dict(time=edges, e_ps=errors_ps[period], read=read, decided=decided,
                filtered=np.interp(edges - SAMPLE_LEAD, time, differential))


def segment_reads(found, program, index):
    starts = segment_starts(program)
    pick = slice(starts[index], starts[index + 1])
    return {name: values[pick] for name, values in found.items()}


def ramp_flip(e_ps, read, rising):
    """E where a ramp's read turns: the midpoint of the last read on the old side and the first on the new.

    On a rising ramp the read starts at 0 and ends at 1; on a falling one the reverse."""
    e_ps, read = np.asarray(e_ps, dtype=float), np.asarray(read)
    if e_ps.ndim != 1 or e_ps.shape != read.shape or e_ps.size < 2 or not np.all(np.isfinite(e_ps)):
        raise MeasurementError("a ramp needs matching finite E and reads")
    if not np.all(np.isin(read, (0, 1))):
        raise MeasurementError("a ramp's reads must be 0 or 1")
    old, new = (0, 1) if rising else (1, 0)
    if read[0] != old or read[-1] != new:
        raise MeasurementError("the ramp does not reach both sides of the flip")
    first_new = np.nonzero(read == new)[0][0]
    last_old = np.nonzero(read == old)[0][-1]
    return float((e_ps[first_new] + e_ps[last_old]) / 2)


def flip_point(up_ps, down_ps):
    """The flip with the filter's lag cancelled: mean of the rising and falling ramps' flips, ps."""
    return (up_ps + down_ps) / 2


def truth_errors(found, program):
    """Wrong or undecided reads among the last HOLD_READS of each hold at a TRUTH_PS value."""
    errors = judged = 0
    for index, segment in enumerate(program):
        if not segment.hold or segment.start_ps not in TRUTH_PS:
            continue
        part = segment_reads(found, program, index)
        read, decided = part["read"][-HOLD_READS:], part["decided"][-HOLD_READS:]
        expected = 1 if segment.start_ps > 0 else 0
        errors += int(np.count_nonzero((read != expected) | ~decided))
        judged += read.size
    return errors, judged


def hold_levels(found, program):
    """Mean filter output (V) over the last HOLD_READS reads of each hold near the flip but the program's
    first, with its chopper position: [(E in ps, swap, V)]."""
    levels = []
    for index, segment in enumerate(program[1:], start=1):
        if segment.hold and abs(segment.start_ps) <= max(TRUTH_PS):
            value = float(np.mean(segment_reads(found, program, index)["filtered"][-HOLD_READS:]))
            levels.append((segment.start_ps, segment.swap, value))
    return levels


def gain(levels):
    """Least-squares slope of the filter output against E, the swapped holds' sign turned back:
    g = d((1 - 2 swap) V)/dE in mV per ps."""
    if len({e_ps for e_ps, _, _ in levels}) < 2:
        raise MeasurementError("the gain needs holds at two values of E")
    e_ps = np.array([e_ps for e_ps, _, _ in levels])
    values = np.array([(1 - 2 * swap) * value for _, swap, value in levels])
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a hold level is not finite")
    return float(np.polyfit(e_ps, values, 1)[0]) * 1e3


def _settled_value(filtered, tolerance, tail):
    final = float(np.mean(filtered[-tail:]))
    if abs(final - float(np.mean(filtered[-2 * tail:-tail]))) > tolerance / 2:
        raise MeasurementError("the output has not settled by the end of the run")
    return final


def settling(time, filtered, step_time, tolerance, tail=SETTLE_TAIL):
    """Time from step_time to the first sample after which every sample stays within tolerance of the
    settled value (s). The settled value is the mean of the last `tail` samples, which must lie within half
    the tolerance of the mean of the `tail` before them."""
    time, filtered = np.asarray(time, dtype=float), np.asarray(filtered, dtype=float)
    if time.shape != filtered.shape or time.size < 2 * tail + 1 or not np.all(np.isfinite(filtered)):
        raise MeasurementError("settling needs matching finite samples")
    if tolerance <= 0:
        raise MeasurementError("settling needs a positive tolerance")
    outside = np.nonzero(np.abs(filtered - _settled_value(filtered, tolerance, tail)) > tolerance)[0]
    if outside.size == 0:
        raise MeasurementError("the step never left the tolerance band")
    if outside[-1] >= time.size - tail:
        raise MeasurementError("the output has not settled by the end of the run")
    return float(time[outside[-1] + 1] - step_time)


def time_constant(time, filtered, tail=SETTLE_TAIL):
    """Time constant of an approach, tau = -1/slope of ln|v - v_final| against time over the samples
    between 30% and 3% of the first sample's distance (s). The last `tail` samples give v_final and must
    lie within 1% of that distance of the `tail` before them."""
    time, filtered = np.asarray(time, dtype=float), np.asarray(filtered, dtype=float)
    if time.shape != filtered.shape or time.size < 2 * tail + 3 or not np.all(np.isfinite(filtered)):
        raise MeasurementError("a time constant needs matching finite samples")
    away = np.abs(filtered - float(np.mean(filtered[-tail:])))
    _settled_value(filtered, 0.02 * away[0], tail)
    fit = (away < 0.3 * away[0]) & (away > 0.03 * away[0])
    if np.count_nonzero(fit) < 3:
        raise MeasurementError("too few samples on the settling tail for a time constant")
    slope = np.polyfit(time[fit], np.log(away[fit]), 1)[0]
    if slope >= 0:
        raise MeasurementError("the settling tail does not decay")
    return float(-1 / slope)


def ripple(wave, edges):
    """Largest half peak-to-peak of inp - inn over the data period ahead of each sampling edge (V), a bound
    on the ripple at the sampling instant for any phase of ck250 against the pattern. It also holds what
    is left of the last kickback."""
    time = np.asarray(wave["time"], dtype=float)
    if len(edges) == 0 or min(edges) - PERIOD - SAMPLE_LEAD < time[0] or max(edges) > time[-1]:
        raise MeasurementError("the ripple needs a whole data period ahead of every sampling edge")
    differential = wave["v(xdcd.inp)"] - wave["v(xdcd.inn)"]
    worst = 0.0
    for edge in edges:
        pick = (time >= edge - PERIOD - SAMPLE_LEAD) & (time <= edge - SAMPLE_LEAD)
        if np.count_nonzero(pick) < 10:
            raise MeasurementError("too few points in a data period ahead of a sampling edge")
        worst = max(worst, float(np.ptp(differential[pick])) / 2)
    return worst


def chopper_flips(found, program):
    """Flip point of each chopper position in the program (ps of E), from its rising and falling ramp."""
    flips = {}
    for swap in sorted({segment.swap for segment in program}):
        ramps = [(index, segment) for index, segment in enumerate(program)
                 if not segment.hold and segment.swap == swap]
        if sorted(segment.end_ps > segment.start_ps for _, segment in ramps) != [False, True]:
            raise MeasurementError(f"chopper position {swap} needs one rising and one falling ramp")
        points = []
        for index, segment in ramps:
            part = segment_reads(found, program, index)
            points.append(ramp_flip(part["e_ps"], part["read"], segment.end_ps > segment.start_ps))
        flips[swap] = flip_point(*points)
    return flips


def transfer(wave, program=None, vdd=1.8, pattern=0):
    """Flip points in each chopper position (ps of E), their mean, the comparator offset referred to its
    input, (flip_swapped - flip_normal)/2 times the gain (mV), and the gain (mV/ps), from the waveform of
    a probe deck: a dict of columns, the path of its wrdata file, or the run folder that holds probe.txt."""
    if program is None:
        program = probe_program()
    if not isinstance(wave, dict):
        path = Path(wave)
        wave = spice.load_wrdata(path / "probe.txt" if path.is_dir() else path, COLUMNS)
    found = reads(wave, program, vdd, pattern)
    flips = chopper_flips(found, program)
    if sorted(flips) != [0, 1]:
        raise MeasurementError("the transfer needs both chopper positions")
    slope = gain(hold_levels(found, program))
    return {"offset_normal_ps": flips[0], "offset_swapped_ps": flips[1], "offset_ps": (flips[0] + flips[1]) / 2,
            "comparator_offset_mv": (flips[1] - flips[0]) / 2 * slope, "gain_mv_per_ps": slope}


# BENCH

def input_load(figures):
    values = [figures.get(f"input_ff_{index}") for index in range(4)]
    if any(value is None for value in values):
        raise MeasurementError("the input load run printed no figure for some input")
    return max(values)


def run(header, netlist, run_dir, vdd):
    header, netlist, run_dir = Path(header).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path} does not exist")
    run_dir.mkdir(parents=True, exist_ok=True)
    programs = {swap: bench_program(swap) for swap in (0, 1)}
    decks = {f"swap{swap}": transient_deck(f"duty detector, chopper {swap}", header, netlist, program, vdd,
                                           f"swap{swap}.txt") for swap, program in programs.items()}
    decks["cold"] = transient_deck("duty detector, cold start", header, netlist, cold_program(), vdd, "cold.txt",
                                   cold=True)
    decks["pattern1"] = transient_deck("duty detector, pattern 0101", header, netlist, probe_program(), vdd,
                                       "pattern1.txt", pattern=1)
    decks["input"] = input_deck(header, netlist, vdd)
    small = spice.pruned_header(header, [netlist.read_text(), ASSEMBLY.read_text(), *decks.values()],
                                run_dir / "models")
    decks = {name: text.replace(f".include {header.resolve()}", f".include {small}") for name, text in decks.items()}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(spice.run, text, run_dir, name) for name, text in decks.items()}
        results = {name: job.result() for name, job in jobs.items()}

    return run_figures(run_dir, programs, vdd, input_load(results["input"]))


def run_figures(run_dir, programs, vdd, input_ff):
    """The figures of a run folder. The truth table of both chopper positions and the input load come
    first; the transfer (flips, null, gain, settling, ripple) follows only where both positions turn over
    the ramp. A detector with no flip in one position (a stuck chopper) prints its truth table, and the
    transfer's rows get no value, which signoff fails: the missing figures are named on stderr."""
    waves = {swap: spice.load_wrdata(run_dir / f"swap{swap}.txt", COLUMNS) for swap in (0, 1)}
    found = {swap: reads(waves[swap], programs[swap], vdd) for swap in (0, 1)}
    errors = {swap: truth_errors(found[swap], programs[swap]) for swap in (0, 1)}
    figures = {
        "dcd_normal_errors": errors[0][0],
        "dcd_normal_reads": errors[0][1],
        "dcd_swapped_errors": errors[1][0],
        "dcd_swapped_reads": errors[1][1],
        "dcd_input_ff": input_ff,
    }
    try:
        flips = {swap: chopper_flips(found[swap], programs[swap])[swap] for swap in (0, 1)}
    except MeasurementError as error:
        wrong = ", ".join(f"{errors[swap][0]} of {errors[swap][1]} reads wrong in position {swap}" for swap in (0, 1))
        print(f"dcd bench: transfer not measured, {error} (truth table: {wrong}); "
              "offsets, null, gain, settling, start and ripple are not printed", file=sys.stderr)
        return figures
    slope = gain(hold_levels(found[0], programs[0]) + hold_levels(found[1], programs[1]))

    program = programs[0]
    step = segment_reads(found[0], program, len(program) - 1)
    step_time = DATA_START + segment_starts(program)[-2] * CK_PERIOD
    settle = settling(step["time"], step["filtered"], step_time, SETTLE_PS * slope * 1e-3)
    tau = time_constant(step["time"], step["filtered"])
    cold = reads(spice.load_wrdata(run_dir / "cold.txt", COLUMNS), cold_program(), vdd)
    start = settling(cold["time"], cold["filtered"], ENABLE_AT, SETTLE_PS * slope * 1e-3)

    other = transfer(run_dir / "pattern1.txt", probe_program(), vdd, pattern=1)
    offset = (flips[0] + flips[1]) / 2

    ripple_v = 0.0
    for swap, program in programs.items():
        held = [edge for index, segment in enumerate(program) if segment.hold and segment.start_ps in TRUTH_PS
                for edge in segment_reads(found[swap], program, index)["time"][-HOLD_READS:]]
        ripple_v = max(ripple_v, ripple(waves[swap], held))
    return {
        "dcd_offset_normal_ps": flips[0],
        "dcd_offset_swapped_ps": flips[1],
        "dcd_offset_ps": offset,
        "dcd_pattern1_offset_normal_ps": other["offset_normal_ps"],
        "dcd_pattern1_offset_swapped_ps": other["offset_swapped_ps"],
        "dcd_pattern1_offset_ps": other["offset_ps"],
        "dcd_null_ps": (offset + other["offset_ps"]) / 2,
        "dcd_comparator_offset_mv": (flips[1] - flips[0]) / 2 * slope,
        "dcd_gain_mv_per_ps": slope,
        "dcd_ripple_mv": ripple_v * 1e3,
        "dcd_settle_ns": settle * 1e9,
        "dcd_settle_tau_ns": tau * 1e9,
        "dcd_start_ns": start * 1e9,
        **figures,
    }


def main(argv=None):
    return spice.bench_main("dcd", lambda c: run(c.header, c.netlist, c.run_dir, c.vdd), argv,
                            errors=(MeasurementError,))


if __name__ == "__main__":
    sys.exit(main())
