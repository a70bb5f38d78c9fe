"""Delay line, set path and bang-bang phase detector: block measurements and the dline bench."""

import dataclasses
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bobsled import calib, measure
from benches import spice
from benches.spice import ROOT, SimulationError

# LINE CODES
COARSE_LINES = 31
COARSE_CODES = 32
FINE_BITS = 7
FINE_CODES = 128

ASSEMBLY = ROOT / "circuits" / "assembly"
LEAVES = ["dl_coarse_cell", "dl_fine_bank", "dl_out_buf", "pd_bb", "pulse_gen"]
CORNERS = {"tt": (1.8, 27), "ss": (1.71, 105), "ff": (1.89, -40)}

# BENCH CLOCK
PERIOD = 1e-9
HIGH_TIME = 450e-12  # the short side of the 45/55 clock, which narrows the PD windows
EDGE = 30e-12
SOURCE_OHMS = 50
FIRST_EDGE = 120e-12  # 50% point of the first source edge
WARMUP = 2  # edges at code 0 before a walk starts

# LOADS
PULSE_GEN_ESTIMATE = 5e-15  # stands for the pulse generator input when its netlist is not given
LATCH_INPUT = 3e-15  # SR latch input behind each pulse generator
COARSE_CELL_INPUT = 1.4e-15  # one coarse cell on the broadcast input, wire included
OTHER_CK_LOAD = 55e-15  # master line input and divider on ck

# WALKS
# Codes 4 to 30 are not simulated in the bench. Every coarse cell is the same and carries the same
# load, so they are interpolated between code 3 and code 31.
COARSE_WALK = (0, 1, 2, 3, 31)
SWITCHED_EDGES = 2  # set path edges with its cell switched in, at the end of the coarse walk
LONGEST_LINE = 4.5e-9  # room for the line at code 31 at the slow corner
PD_MARGIN = 80e-12  # PD window check: this far inside each window edge

# WHEN CODES CHANGE
# Coarse select lines and sw move while ck is low, after the falling edge has left the turning cell.
# Fine bits move as ck rises, after the last bank node has fallen at ss and before the first falls
# at ff. Nodes may still be rising then at ss, which a load held at vdd only helps.
COARSE_PHASE = 0.9
FINE_PHASE = 0.15
READ_AFTER = 500e-12  # q is read this long after its sampling edge; clock to q is 300 ps at ss
WINDOW_STEPS = 8  # fine steps either side of the expected swapped transition
# The short form of the measurement walks only these codes, and its fine table is a parabola through them.
# A sum of the single-bit steps reads up to 2.8 ps high at code 127, because each load slows the bank less
# once others are in, and it moved the trained fine code by one at ff.
STEP_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 127)
STEP_WINDOW = 4  # fine steps either side of each expected transition in the short form
# The parabola passes within 0.22 ps of every step code at tt, ss and ff. A bank that is not binary (bit 6
# switched from bit 5) leaves a step code 47 to 87 ps off it, and then only the walk can stand for the bank.
STEP_MISFIT = 0.5e-12

# HALF UNIT
# (fine code, fh) per edge: the half unit and bit 0 at code 0 and at code 64, inside the trim's range
HALF_WALK = ((0, 0), (0, 1), (1, 0), (64, 0), (64, 1), (65, 0))
HALF_CODES = (0, 64)

GUARD = 60e-12  # a read whose data edge is this close to the sampling edge is not judged
MAX_STEP = 5e-12  # 20 ps steps move a coarse step by 2 ps
OPTIONS = "klu bypass=1"


class MeasurementError(RuntimeError):
    pass


def coarse_levels(code):
    """Levels of c0..c30 for a coarse code: c(k) is 1 while the code is above k."""
    code = _code(code, COARSE_CODES, "coarse")
    return [1 if code > line else 0 for line in range(COARSE_LINES)]


def fine_levels(code):
    """Levels of f0..f6 for a fine code, f0 the LSB, 1 switching a load in."""
    code = _code(code, FINE_CODES, "fine")
    return [(code >> bit) & 1 for bit in range(FINE_BITS)]


def _code(code, count, name):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise TypeError(f"{name} code must be an integer, not {code!r}")
    if not 0 <= code < count:
        raise ValueError(f"{name} code {code} is outside 0..{count - 1}")
    return int(code)


@dataclass(frozen=True)
class LineMeasurement:
    """Delay-line figures from the bench decks, times in ps from the rising edge of ck."""

    coarse_ps: tuple  # live line at each coarse code, fine 0 (codes off COARSE_WALK interpolated)
    fine_ps: tuple  # live line at coarse 0 and each fine code, from its own deck
    set_ps: float  # set path, sw=0
    set_switched_ps: float  # set path, sw=1
    line_high_ps: float
    set_high_ps: float
    offset_normal_ps: float  # D where the normal read turns from 1 to 0
    offset_swapped_ps: float  # D where the inverted swapped read turns from 1 to 0
    normal_errors: int
    normal_reads: int
    swapped_errors: int
    swapped_reads: int
    coarse_power_uw: tuple  # live line at each coarse code, fine 0
    fine_power_uw: tuple  # power the fine bank adds at each fine code
    set_power_uw: float
    half_ps: float = 0.0  # added by fh at fine code 64
    half_ratio: float = 0.5  # half unit over bit 0, the one of HALF_CODES farthest from 0.5

    def delays(self, period_ps=PERIOD * 1e12):
        """The same figures as the calibration arithmetic takes them, the PD windows as wide as the line's pulse."""
        fine = np.asarray(self.fine_ps) - self.fine_ps[0]
        half = {"half_ps": self.half_ps} if "half_ps" in {field.name for field in dataclasses.fields(calib.LineDelays)} \
            else {}
        return calib.LineDelays(
            coarse_ps=self.coarse_ps, fine_ps=tuple(self.coarse_ps[0] + fine), set_ps=self.set_ps,
            set_switched_ps=self.set_switched_ps, period_ps=period_ps, high_ps=self.line_high_ps,
            offset_normal_ps=self.offset_normal_ps, offset_swapped_ps=self.offset_swapped_ps, **half)


# DECK PIECES

def _mos(name, drain, gate, source, body, device, width):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} w={width:g} l=0.15"
            f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def _inverter(name, out, inp, wn, wp):
    return [_mos(name + "p", out, inp, "vdd", "vdd", "pfet_01v8", wp),
            _mos(name + "n", out, inp, "0", "0", "nfet_01v8", wn)]


def _driver(tag, source, node, vdd, extra_load):
    """A bench source behind 50 ohm, then two kit inverters."""
    lines = [f"v{tag} {tag}_src 0 {source}", f"r{tag} {tag}_src {tag}_in {SOURCE_OHMS}"]
    lines += _inverter(f"{tag}1", f"{tag}_b", f"{tag}_in", 1, 2)
    lines += _inverter(f"{tag}2", node, f"{tag}_b", 4, 8)
    if extra_load > 0:
        lines.append(f"c{tag}_other {node} 0 {extra_load:.4e}")
    return lines


def _clock(vdd):
    return (f"pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} {HIGH_TIME - EDGE:.4e}"
            f" {PERIOD:.4e})")


def _pwl(name, node, vdd, changes, start_level):
    """Step source: (time, level) changes with 30 ps ramps."""
    points = [f"0 {start_level * vdd:g}"]
    level = start_level
    for time, new in changes:
        if new != level:
            points.append(f"{time:.6e} {level * vdd:g} {time + EDGE:.6e} {new * vdd:g}")
            level = new
    return f"v{name} {node} 0 pwl({' '.join(points)})"


def _loads(node, tag, has_pulse_gen):
    """The next stage of a line output besides the PD: the pulse generator into the latch input."""
    if has_pulse_gen:
        return [f"xpg_{tag} {node} pg_{tag} vdd 0 pulse_gen", f"cpg_{tag} pg_{tag} 0 {LATCH_INPUT:.4e}"]
    return [f"cpg_{tag} {node} 0 {PULSE_GEN_ESTIMATE:.4e}"]


def _supplies(vdd):
    return [f"vsup vdd 0 {vdd}", f"vline vdd_line 0 {vdd}", f"vset vdd_set 0 {vdd}"]


def _deck(title, header, netlist, body, stop, columns, data):
    lines = [f"* {title}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             f".include {ASSEMBLY / 'dl_line.sp'}", f".include {ASSEMBLY / 'dl_setpath.sp'}", *body,
             f".options {OPTIONS}", f".tran {MAX_STEP:.1e} {stop:.4e}", ".control", "set numdgt=12", "run",
             f"wrdata {data} {' '.join(columns)}", ".endc", ".end", ""]
    return "\n".join(lines)


def _edge_time(edge):
    return FIRST_EDGE + edge * PERIOD


def _phase_time(edge, phase):
    """Time at a phase of the cycle that holds source edge `edge`."""
    return edge * PERIOD + phase * PERIOD


COARSE_COLUMNS = ["v(ck)", "v(line_out)", "v(set_out)", "v(q)", "i(vline)", "i(vset)"]
FINE_COLUMNS = ["v(ck)", "v(line_out)", "v(set_out)", "v(q)", "i(vline)"]
PD_COLUMNS = ["v(line_out)", "v(set_out)", "v(q)"]


def coarse_edges():
    return WARMUP + len(COARSE_WALK) + SWITCHED_EDGES


def coarse_deck(header, netlist, vdd, has_pulse_gen, data="coarse.txt"):
    """Live line through COARSE_WALK at fine 0, then the set path with its cell switched in; PD normal."""
    edges = coarse_edges()
    body = _supplies(vdd) + _driver("clk", _clock(vdd), "ck", vdd, OTHER_CK_LOAD)
    selects = " ".join(f"c{line}" for line in range(COARSE_LINES))
    body.append(f"xline ck line_out {selects} 0 0 0 0 0 0 0 0 vdd_line 0 dl_line")
    body.append("xset ck set_out sw vdd_set 0 dl_setpath")
    body += _loads("line_out", "line", has_pulse_gen) + _loads("set_out", "set", has_pulse_gen)
    body.append("xpd line_out set_out 0 q vdd 0 pd_bb")

    codes = [0] * WARMUP + list(COARSE_WALK)
    for line in range(COARSE_LINES):
        steps = [(_phase_time(edge - 1, COARSE_PHASE), coarse_levels(code)[line]) for edge, code in enumerate(codes)]
        body.append(_pwl(f"c{line}", f"c{line}", vdd, steps, 0))
    body.append(_pwl("sw", "sw", vdd, [(_phase_time(len(codes) - 1, COARSE_PHASE), 1)], 0))
    stop = max(_edge_time(len(codes) - 1) + LONGEST_LINE, _edge_time(edges) + READ_AFTER)
    return _deck("delay line coarse walk", header, netlist, body, stop, COARSE_COLUMNS, data)


def fine_deck(header, netlist, vdd, has_pulse_gen, codes, swapped, data="fine.txt", halves=None):
    """Zero-code path of the line through a list of fine codes, against the set path with its cell in.

    The PD stays in one position; the first code also runs through the warm-up edges. `halves` gives fh
    for each code (0 where it is not given).
    """
    halves = [0] * len(codes) if halves is None else list(halves)
    if len(halves) != len(codes) or any(half not in (0, 1) for half in halves):
        raise MeasurementError("fh needs a level of 0 or 1 for each fine code")
    load = OTHER_CK_LOAD + (COARSE_CODES - 2) * COARSE_CELL_INPUT
    body = _supplies(vdd) + _driver("clk", _clock(vdd), "ck", vdd, load)
    bits = " ".join(f"f{bit}" for bit in range(FINE_BITS))
    body += ["xcell0 ck ret1 0 vdd_line coarse_out vdd_line 0 dl_coarse_cell",
             "xcell1 ck 0 0 0 ret1 vdd_line 0 dl_coarse_cell",
             f"xfine coarse_out fine_out {bits} fh vdd_line 0 dl_fine_bank",
             "xout fine_out line_out vdd_line 0 dl_out_buf",
             "xset ck set_out sw vdd_set 0 dl_setpath", f"vsw sw 0 {vdd}", f"vswap swap 0 {vdd * swapped}"]
    body += _loads("line_out", "line", has_pulse_gen) + _loads("set_out", "set", has_pulse_gen)
    body.append("xpd line_out set_out swap q vdd 0 pd_bb")

    walk = [codes[0]] * WARMUP + list(codes)
    for bit in range(FINE_BITS):
        steps = [(_phase_time(edge, FINE_PHASE), fine_levels(code)[bit]) for edge, code in enumerate(walk)]
        body.append(_pwl(f"f{bit}", f"f{bit}", vdd, steps, fine_levels(walk[0])[bit]))
    halves = [halves[0]] * WARMUP + halves
    body.append(_pwl("fh", "fh", vdd, [(_phase_time(edge, FINE_PHASE), half) for edge, half in enumerate(halves)],
                     halves[0]))
    stop = _edge_time(len(walk)) + READ_AFTER
    return _deck("delay line fine walk", header, netlist, body, stop, FINE_COLUMNS, data)


def pd_targets():
    """D for the window check, clear of the window edges at -Th, 0 and Th (and so of T0 - Th)."""
    near = HIGH_TIME - PD_MARGIN
    return [-near, -HIGH_TIME / 2, -PD_MARGIN, PD_MARGIN, HIGH_TIME / 2, near]


def pd_deck(header, netlist, vdd, has_pulse_gen, data="pd.txt"):
    """The PD behind two output stages: set from the bench clock, line from a source stepped through D.

    Each D is held for one cycle. The swapped block repeats the targets one period later, so the line
    source only ever moves later.
    """
    targets = pd_targets()
    line_edges = []
    for block in (0, 1):
        for index, target in enumerate(targets):
            edge = WARMUP + block * len(targets) + index
            line_edges.append(_edge_time(edge) + target + block * PERIOD)
    points = ["0 0"]
    for rise in line_edges:
        points.append(f"{rise - EDGE / 2:.6e} 0 {rise + EDGE / 2:.6e} {vdd}")
        points.append(f"{rise + HIGH_TIME - EDGE / 2:.6e} {vdd} {rise + HIGH_TIME + EDGE / 2:.6e} 0")
    body = _supplies(vdd) + _driver("clk", _clock(vdd), "ck", vdd, 0)
    body += _driver("lck", f"pwl({' '.join(points)})", "ck_line", vdd, 0)
    body += ["xsetbuf ck set_out vdd 0 dl_out_buf", "xlinebuf ck_line line_out vdd 0 dl_out_buf"]
    body += _loads("line_out", "line", has_pulse_gen) + _loads("set_out", "set", has_pulse_gen)
    body.append("xpd line_out set_out swap q vdd 0 pd_bb")
    swap_at = _edge_time(WARMUP + len(targets)) - 0.1 * PERIOD
    body.append(_pwl("swap", "swap", vdd, [(swap_at, 1)], 0))
    stop = line_edges[-1] + 2 * PERIOD
    return _deck("phase detector windows", header, netlist, body, stop, PD_COLUMNS, data)


# WAVEFORM READING

def _edges(time, value, level, sense):
    times, direction = measure.crossings(time, value, level)
    return times[direction == sense]


def _one_per_edge(clock, output, edges, name):
    """The k-th output edge for each of the first `edges` clock edges; a lost or extra edge is an error."""
    clock = np.asarray(clock)[:edges]
    if clock.size != edges:
        raise MeasurementError(f"ck gave {clock.size} rising edges, {edges} expected")
    output = np.asarray(output)
    output = output[output > clock[0]]
    if output.size < edges:
        raise MeasurementError(f"{name} gave {output.size} rising edges for {edges} clock edges")
    output = output[:edges]
    if np.any(np.diff(output) < 0.5 * PERIOD):
        raise MeasurementError(f"{name} has rising edges closer than half a period")
    return output


def _nearest(crossings, at):
    index = np.searchsorted(crossings, at)
    near = [abs(crossings[i] - at) for i in (index - 1, index) if 0 <= i < crossings.size]
    return min(near) if near else np.inf


def judge_reads(time, q, data, vdd, samples, reads):
    """PD reads against the level of its data input at each sampling edge.

    Returns (errors, judged, ones, decided): a read is judged when no data edge lies within GUARD of its
    sample, and it is an error when q is not near a rail or differs from that level.
    """
    time, q, data = (np.asarray(x, dtype=float) for x in (time, q, data))
    samples, reads = np.asarray(samples, dtype=float), np.asarray(reads, dtype=float)
    if samples.shape != reads.shape:
        raise MeasurementError("each PD sample needs one read time")
    if np.any(reads <= samples):
        raise MeasurementError("a PD read comes before its sample")
    level = np.interp(reads, time, q)
    decided = (level > 0.8 * vdd) | (level < 0.2 * vdd)
    ones = level > vdd / 2
    crossings = measure.crossings(time, data, vdd / 2)[0]
    expected = np.interp(samples, time, data) > vdd / 2
    judged = np.array([_nearest(crossings, at) > GUARD for at in samples], dtype=bool)
    errors = judged & (~decided | (ones != expected))
    return int(errors.sum()), int(judged.sum()), ones, decided


def _high(rises, falls):
    highs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise MeasurementError("an output pulse never falls")
        highs.append(later[0] - rise)
    return float(np.mean(highs)) * 1e12


def _power(time, current, starts, vdd):
    """Mean supply power over one period from each start, in uW."""
    out = []
    for start in starts:
        pick = (time >= start) & (time <= start + PERIOD)
        if np.count_nonzero(pick) < 3:
            raise MeasurementError("too few points in a cycle of supply current")
        out.append(vdd * np.trapezoid(-current[pick], time[pick]) / PERIOD * 1e6)
    return np.array(out)


def _interpolate_codes(values):
    """A value per coarse code from the walk's codes, straight lines between them."""
    return tuple(float(x) for x in np.interp(np.arange(COARSE_CODES), COARSE_WALK, values))


def read_coarse(path, vdd):
    wave = spice.load_wrdata(path, COARSE_COLUMNS)
    time, half = wave["time"], vdd / 2
    edges = coarse_edges()
    walked = WARMUP + len(COARSE_WALK)
    clock = _edges(time, wave["v(ck)"], half, 1)
    line_rises = _edges(time, wave["v(line_out)"], half, 1)
    line = _one_per_edge(clock, line_rises, walked, "line_out")
    setp = _one_per_edge(clock, _edges(time, wave["v(set_out)"], half, 1), edges, "set_out")
    clock = clock[:edges]

    coarse = (line - clock[:walked])[WARMUP:] * 1e12
    if np.any(np.diff(coarse) <= 0):
        raise MeasurementError("line delay does not rise with the coarse code")
    set_delay = (setp - clock) * 1e12
    line_high = _high(line[1:WARMUP + 1], _edges(time, wave["v(line_out)"], half, -1))
    set_high = _high(setp[1:walked], _edges(time, wave["v(set_out)"], half, -1))

    samples = setp[1:]
    errors, judged, _, _ = judge_reads(time, wave["v(q)"], wave["v(line_out)"], vdd, samples, samples + READ_AFTER)
    # Code 31 keeps edges in the line for three cycles, so its cycle power is not its own. The power
    # per code comes from a straight line through the short codes.
    short = np.array(COARSE_WALK) < COARSE_CODES - 1
    line_power = _power(time, wave["i(vline)"], clock[WARMUP:walked][short], vdd)
    fit = np.polyfit(np.array(COARSE_WALK)[short], line_power, 1)
    set_power = _power(time, wave["i(vset)"], clock[1:walked], vdd)
    return dict(coarse_ps=_interpolate_codes(coarse), set_ps=float(np.mean(set_delay[1:walked])),
                set_switched_ps=float(np.mean(set_delay[walked:])), line_high_ps=line_high, set_high_ps=set_high,
                normal=(errors, judged), coarse_power_uw=tuple(float(x) for x in np.polyval(fit, range(COARSE_CODES))),
                set_power_uw=float(np.mean(set_power)))


def read_fine(path, vdd, codes, swapped):
    """Delays, D and PD reads of one fine walk, in the order of its codes."""
    walk = read_walk(path, vdd, codes, swapped)
    walk["offset_ps"] = pd_offset(walk["relative_ps"][walk["decided"]], walk["turned"][walk["decided"]])
    return walk


def read_walk(path, vdd, codes, swapped):
    """read_fine without the PD offset: `turned` holds each read as the offset takes it."""
    wave = spice.load_wrdata(path, FINE_COLUMNS)
    time, half = wave["time"], vdd / 2
    edges = WARMUP + len(codes)
    clock = _edges(time, wave["v(ck)"], half, 1)
    line = _one_per_edge(clock, _edges(time, wave["v(line_out)"], half, 1), edges, "line_out")
    setp = _one_per_edge(clock, _edges(time, wave["v(set_out)"], half, 1), edges, "set_out")
    clock = clock[:edges]
    walk = slice(WARMUP, edges)
    samples = (line if swapped else setp)[walk]
    data = wave["v(set_out)"] if swapped else wave["v(line_out)"]
    errors, judged, ones, decided = judge_reads(time, wave["v(q)"], data, vdd, samples, samples + READ_AFTER)
    relative = ((line - setp)[walk] * 1e12)
    power = _power(time, wave["i(vline)"], clock[walk], vdd)
    return dict(delay_ps=(line - clock)[walk] * 1e12, relative_ps=relative, reads=(errors, judged),
                turned=~ones if swapped else ones, decided=decided, power_uw=power)


def code_window(relative_ps, centre_ps, width):
    """Fine codes whose D lies within `width` of `centre_ps`: |D(code) - centre| <= width (ps)."""
    relative_ps = np.asarray(relative_ps, dtype=float)
    if relative_ps.shape != (FINE_CODES,):
        raise MeasurementError("a PD window needs D at every fine code")
    codes = np.nonzero(np.abs(relative_ps - centre_ps) <= width)[0]
    if codes.size < 4 or codes[0] == 0 or codes[-1] == FINE_CODES - 1:
        raise MeasurementError(f"the PD transition expected at {centre_ps:.2f} ps is not inside the fine range")
    return [int(code) for code in codes]


def swapped_window(relative_ps, offset_normal_ps, width):
    """Fine codes whose D lies within `width` of the swapped transition, expected at minus the normal one."""
    return code_window(relative_ps, -offset_normal_ps, width)


def fine_table(values):
    """A value at every fine code from its values at STEP_CODES: the least-squares parabola
    v(n) = a n^2 + b n + c over those codes, moved so that v(0) is the measured value at code 0."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(STEP_CODES),) or not np.all(np.isfinite(values)):
        raise MeasurementError(f"the fine table needs a finite value at each of the {len(STEP_CODES)} step codes")
    fit = np.polyval(np.polyfit(STEP_CODES, values, 2), np.arange(FINE_CODES))
    return fit - fit[0] + values[0]


def read_pd(path, vdd):
    wave = spice.load_wrdata(path, PD_COLUMNS)
    time, half = wave["time"], vdd / 2
    count = len(pd_targets())
    set_rises = _edges(time, wave["v(set_out)"], half, 1)
    line_rises = _edges(time, wave["v(line_out)"], half, 1)
    if set_rises.size < WARMUP + count or line_rises.size != 2 * count:
        raise MeasurementError("the PD check lost an input edge")
    normal = set_rises[WARMUP:WARMUP + count]
    swapped = line_rises[count:]
    found = []
    for samples, data in ((normal, "v(line_out)"), (swapped, "v(set_out)")):
        errors, judged, _, _ = judge_reads(time, wave["v(q)"], wave[data], vdd, samples, samples + READ_AFTER)
        found.append((errors, judged))
    return dict(normal=found[0], swapped=found[1])


def half_figures(delay_ps):
    """The half unit from the delays of HALF_WALK (ps): h(n) = d(n, fh=1) - d(n) and r(n) = h(n) / (d(n+1) - d(n))
    at each of HALF_CODES. Returns h at the last of them and the r farthest from 0.5."""
    delay_ps = np.asarray(delay_ps, dtype=float)
    if delay_ps.shape != (len(HALF_WALK),) or not np.all(np.isfinite(delay_ps)):
        raise MeasurementError(f"the half unit needs a finite delay at each of the {len(HALF_WALK)} edges of its walk")
    steps, ratios = [], []
    for code in HALF_CODES:
        base = delay_ps[HALF_WALK.index((code, 0))]
        half = delay_ps[HALF_WALK.index((code, 1))] - base
        bit = delay_ps[HALF_WALK.index((code + 1, 0))] - base
        if bit <= 0:
            raise MeasurementError(f"bit 0 does not lengthen the line at fine code {code}")
        steps.append(half)
        ratios.append(half / bit)
    worst = max(ratios, key=lambda ratio: abs(ratio - 0.5))
    return dict(half_ps=float(steps[-1]), half_ratio=float(worst))


def pd_offset(relative_ps, ones):
    """D at which a read turns from 1 (below) to 0 (above): midpoint of the last 1 and the first 0."""
    relative_ps = np.asarray(relative_ps, dtype=float)
    ones = np.asarray(ones)
    if relative_ps.ndim != 1 or relative_ps.shape != ones.shape or relative_ps.size < 2:
        raise MeasurementError("PD offset needs matching 1-D delays and reads")
    if ones.dtype != bool or not np.all(np.isfinite(relative_ps)):
        raise MeasurementError("PD offset needs finite delays and true/false reads")
    order = np.argsort(relative_ps)
    relative_ps, ones = relative_ps[order], ones[order]
    if not ones[0] or ones[-1]:
        raise MeasurementError("the sweep does not reach both sides of the PD transition")
    last_one = np.nonzero(ones)[0][-1]
    first_zero = np.nonzero(~ones)[0][0]
    if first_zero != last_one + 1:
        raise MeasurementError("PD reads change more than once across the sweep")
    return float((relative_ps[last_one] + relative_ps[first_zero]) / 2)


# MEASUREMENT

def small_header(header, netlist, workdir, vdd, has_pulse_gen):
    """The header with only the model bins that the cells and the bench decks select."""
    texts = [Path(netlist).read_text(), (ASSEMBLY / "dl_line.sp").read_text(), (ASSEMBLY / "dl_setpath.sp").read_text(),
             coarse_deck(header, netlist, vdd, has_pulse_gen), fine_deck(header, netlist, vdd, has_pulse_gen, [0], 0),
             pd_deck(header, netlist, vdd, has_pulse_gen)]
    return spice.pruned_header(header, texts, Path(workdir) / "models")


def measure_line(header, netlist, workdir, vdd, jobs=2, fine_walk=True):
    """Simulate the decks at the header's corner and return a LineMeasurement (schematic).

    With fine_walk the fine deck walks all 128 codes. Without it the fine deck walks STEP_CODES, the fine
    delays and powers come from fine_table, and the normal PD offset comes from a window deck around
    D = 0, as the swapped one comes from a window around minus the normal offset. Both windows then reach
    STEP_WINDOW steps either side.
    """
    header, netlist, workdir = Path(header).resolve(), Path(netlist).resolve(), Path(workdir)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path} does not exist")
    has_pulse_gen = ".subckt pulse_gen" in netlist.read_text().lower()
    workdir.mkdir(parents=True, exist_ok=True)
    header = small_header(header, netlist, workdir, vdd, has_pulse_gen)
    walked = list(range(FINE_CODES)) if fine_walk else list(STEP_CODES)

    def deck(codes, swapped, name, halves=None):
        return pool.submit(spice.run, fine_deck(header, netlist, vdd, has_pulse_gen, codes, swapped, f"{name}.txt",
                                                halves), workdir, name)

    half_codes = [code for code, _ in HALF_WALK]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        first = [pool.submit(spice.run, coarse_deck(header, netlist, vdd, has_pulse_gen), workdir, "coarse"),
                 deck(walked, 0, "fine"), deck(half_codes, 0, "half", [half for _, half in HALF_WALK])]
        for run in first:
            run.result()
        coarse = read_coarse(workdir / "coarse.txt", vdd)
        half = half_figures(read_walk(workdir / "half.txt", vdd, half_codes, 0)["delay_ps"])
        if fine_walk:
            fine = read_fine(workdir / "fine.txt", vdd, walked, 0)
            delay, power, relative = fine["delay_ps"], fine["power_uw"], fine["relative_ps"]
        else:
            steps = read_walk(workdir / "fine.txt", vdd, walked, 0)
            delay, power = fine_table(steps["delay_ps"]), fine_table(steps["power_uw"])
            misfit = np.max(np.abs(delay[walked] - steps["delay_ps"]))
            if misfit > STEP_MISFIT * 1e12:
                raise MeasurementError(f"a step code lies {misfit:.2f} ps off the fine table's parabola")
            relative = delay - delay[0] + steps["relative_ps"][0]
        width = (WINDOW_STEPS if fine_walk else STEP_WINDOW) * (delay[-1] - delay[0]) / (FINE_CODES - 1)
        second = [pool.submit(spice.run, pd_deck(header, netlist, vdd, has_pulse_gen), workdir, "pd")]
        if not fine_walk:
            normal_window = code_window(relative, 0.0, width)
            second.append(deck(normal_window, 0, "normal"))
            for run in second:
                run.result()
            fine = read_fine(workdir / "normal.txt", vdd, normal_window, 0)
        window = swapped_window(relative, fine["offset_ps"], width)
        second.append(deck(window, 1, "swapped"))
        for run in second:
            run.result()
    swapped = read_fine(workdir / "swapped.txt", vdd, window, 1)
    pd = read_pd(workdir / "pd.txt", vdd)
    normal = [coarse["normal"], fine["reads"], pd["normal"]]
    swapped_reads = [swapped["reads"], pd["swapped"]]
    return LineMeasurement(
        coarse_ps=coarse["coarse_ps"], fine_ps=tuple(float(x) for x in delay), set_ps=coarse["set_ps"],
        set_switched_ps=coarse["set_switched_ps"], line_high_ps=coarse["line_high_ps"],
        set_high_ps=coarse["set_high_ps"], offset_normal_ps=fine["offset_ps"], offset_swapped_ps=swapped["offset_ps"],
        normal_errors=sum(x[0] for x in normal), normal_reads=sum(x[1] for x in normal),
        swapped_errors=sum(x[0] for x in swapped_reads), swapped_reads=sum(x[1] for x in swapped_reads),
        coarse_power_uw=coarse["coarse_power_uw"], fine_power_uw=tuple(float(x) for x in power - power[0]),
        set_power_uw=coarse["set_power_uw"], half_ps=half["half_ps"], half_ratio=half["half_ratio"])


def figures(result):
    """The dline bench's figures from one LineMeasurement."""
    coarse = np.asarray(result.coarse_ps)
    fine = np.asarray(result.fine_ps)
    coarse_steps = np.append(np.diff(coarse), result.set_switched_ps - result.set_ps)
    fine_range = fine[-1] - fine[0]
    out = {
        "span_ps": coarse[-1] - coarse[0],
        "fine_step_ps": float(np.max(np.diff(fine))),
        "fine_cover": fine_range / float(np.max(coarse_steps)),
        "coarse_step_max_ps": float(np.max(coarse_steps)),
        "coarse_step_min_ps": float(np.min(coarse_steps)),
        "fine_step_min_ps": float(np.min(np.diff(fine))),
        "fine_range_ps": fine_range,
        "setpath_mismatch_ps": coarse[0] - result.set_ps,
        "line_high_ps": result.line_high_ps,
        "pd_normal_errors": result.normal_errors,
        "pd_normal_reads": result.normal_reads,
        "pd_swapped_errors": result.swapped_errors,
        "pd_swapped_reads": result.swapped_reads,
        "pd_offset_normal_ps": result.offset_normal_ps,
        "pd_offset_swapped_ps": result.offset_swapped_ps,
        "dl_half_step_ps": result.half_ps,
        "dl_half_ratio": result.half_ratio,
    }
    cal = calib.calibrate(result.delays())
    out["cal_span_error"] = int(cal.span_error)
    if not cal.span_error:
        out.update({
            "cal_nc": cal.nc, "cal_nf": cal.nf, "cal_nr": cal.nr, "cal_h": cal.half,
            "cal_coarse": cal.coarse, "cal_fine": cal.fine, "cal_error_ps": cal.error_ps,
            "power_uw": result.coarse_power_uw[cal.coarse] + result.fine_power_uw[cal.fine] + result.set_power_uw,
        })
    return out


def kit_section(corner):
    """The kit library's section for a process corner with its includes made absolute, so that the model
    bins can be pruned as in a header from signoff."""
    lines = spice.KIT_LIB.read_text().splitlines()
    try:
        start = lines.index(f".lib {corner}")
        end = lines.index(f".endl {corner}", start)
    except ValueError:
        raise MeasurementError(f"{spice.KIT_LIB} has no section {corner}") from None
    out = []
    for line in lines[start + 1:end]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line.strip())
        out.append(f".include {spice.KIT_LIB.parent / match.group(1)}" if match else line)
    return "\n".join(out) + "\n"


def own_header(workdir, corner):
    """Header and leaf netlist for a run outside signoff: process corner only, nominal passives."""
    if corner not in CORNERS:
        raise MeasurementError(f"unknown corner {corner!r}")
    vdd, temp = CORNERS[corner]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(kit_section(corner) + f".temp {temp}\n.param vdd={vdd}\n")
    netlist = workdir / "cells.spice"
    netlist.write_text(spice.leaf_netlist([leaf for leaf in LEAVES if (ROOT / "circuits" / f"{leaf}.sp").exists()]))
    return header, netlist, vdd


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["--corner"] and len(argv) == 2:
            workdir = ROOT / "build" / "dline" / argv[1]
            header, netlist, vdd = own_header(workdir, argv[1])
        elif not argv:
            return spice.bench_main("dline", lambda c: figures(measure_line(c.header, c.netlist, c.run_dir, c.vdd)),
                                    [], errors=(MeasurementError, calib.CalibrationError))
        else:
            raise MeasurementError("usage: python3 -m benches.dline [--corner tt|ss|ff]")
        found = figures(measure_line(header, netlist, workdir, vdd))
    except (SimulationError, MeasurementError, calib.CalibrationError, KeyError, OSError, ValueError) as error:
        print(f"dline bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
