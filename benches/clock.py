import dataclasses
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from bobsled import calib, measure
from benches import dline, spice
from benches.spice import ROOT, SimulationError

PERIOD = 1e-9
UI = PERIOD / 2
EDGE = 30e-12
FIRST_RISE = 1e-9  # 50% point of the bench clock's first rising edge

COARSE_LINES = 31
FINE_BITS = 7
CODE_PINS = [f"c{index}" for index in range(COARSE_LINES)] + [f"f{bit}" for bit in range(FINE_BITS)] + ["fh", "sw"]
LINE_PINS = " ".join(CODE_PINS[:-1])
ASSEMBLY = ["dcd", "clk_div", "clk_rebuild", "dl_setpath", "dl_line", "ser_tree"]

# LOAD ESTIMATES
CK250_LOAD = 60e-15  # two ser_ckbuf inputs of the 8:4 stages and the logic's clock pin
WORD_CLK_LOAD = 20e-15
PREDRIVER_LOAD = 75e-15  # twelve predriver inputs and their route on each final mux output
DATA_OHMS = 200  # the 8:4 mux output that drives a 4:2 latch

# CODE TIMING
# Codes leave the logic's ck250 flops about 430 ps after a rising edge of ck and pass the code latch on
# its own phase, so the bench writes them at that time for the next cycle.
LAUNCH = 430e-12
RECEIVER_LAG = 190e-12  # bench source edge to ck, 150 to 220 ps over the corners

# LINE MEASUREMENT
# The walk simulates only the coarse codes that the search and the load can end on at each corner (0, the
# load's coarse code c and its neighbours, Nc and its neighbours); the other codes are read only far from a
# PD transition, so straight lines between the simulated codes serve for them. At ss the walk steps one code a
# cycle: behind the code latch, a drop of three codes (8 to 5, 3 to 0) lost the next line edge.
WALK_CODES = {"tt": (0, 5, 6, 7, 12, 13, 14, 15), "ss": tuple(range(12)), "ff": (0, 7, 8, 9, 16, 17, 18, 19)}
WALK_CODES_OTHER = tuple(range(23))
# Each walk code is held two cycles and read in the second. In the cycle right after a code change the line
# read up to 25 ps slow at one code in some ss samples.
WALK_HOLD = 2
# The fine bits, the half unit and the chain's share are read around the corner's nominal calibrated code,
# where the rebuilt clock and the final stage run as in data. Each chain cycle toggles one bit of the code
# before it, so each step between two cycles is one bit's weight and any disturbance of the edge by the
# toggle itself scales every weight alike.
CHAIN_CODE = {"tt": (6, 43), "ss": (4, 51), "ff": (8, 50)}
CHAIN_CODE_OTHER = (6, 43)
WARMUP = 3
FIRST_TOGGLES = ["fh", "f0", "f1"]  # final stage at 1010
SECOND_TOGGLES = ["f2", "f3", "f4", "f5", "f6"]  # final stage at 0101, from the cycle of the pattern change
CHAIN_BITS = 16  # cycles further than this many fine steps from the chain code stay out of the chain's share
# A code passes the code latch after ck falls. Its coarse part serves the next ck edge, while its fine part
# reaches the fine bank before the edge of its own cycle when that edge leaves the line about a period after
# ck, as at the chain code. The run is written for that and also read the other way; only one of the two
# readings may give a binary bank.
FINE_LEADS = (1, 0)
BIT_RATIO = (1.4, 2.8)  # bit weight over the next lower bit's, bits 1 to 6
HALF_RATIO = (0.2, 0.9)  # half unit over bit 0
# Scale that brings the bit weights onto the chain code's own delay, 1.002 to 1.018 over the samples at tt, ss
# and ff. A walk read in the cycle after each code change put it at 0.64 to 1.15.
ANCHOR = (0.9, 1.1)
CALIBRATION_DUTY = 0.55  # the duty of the even/odd windows, so the line is calibrated at the duty it then runs at
LINE_END = 500e-12  # after the last code's cycle, as ck lags the source by up to 220 ps (ss)

# PD OFFSETS
# D across the expected transition, one a cycle in each position. A 2 ps grid reads each offset to 1 ps,
# less than a fine step, and the trim corrects what is left.
PD_SWEEP = np.arange(-18e-12, 18.5e-12, 2e-12)
PD_WARMUP = 2
PD_CLEAR = 200e-12  # D of the warm-up cycles, far from both transitions
PD_READ_AFTER = 500e-12  # q is read this long after its sampling edge; clock to q is 300 ps at ss

# REBUILT CLOCK RUNS
SETTLE = 4e-9
WINDOW = 4e-9
SWITCH_GAP = 2e-9  # pattern change to the second window
DUTY_SETTLE = 1.5e-9  # duty change to the 45% window
RUN_END = 50e-12  # past the 45% window, the last part read
# A 10 ps step misreads the fine bank's range by 10% at ff and moves the calibrated code by 7 steps. At
# 5 ps the code is within one step of a 2 ps run. The crossings move with the step and the Newton
# tolerances too. At tt a 10 ps step moved the line's delay by 1.9 ps at code 0 and 6.9 ps at code 17, and
# vntol=1e-4 moved ck's falling edges by 0.7 ps.
LINE_STEP = 5e-12
REBUILD_STEP = 5e-12
DIVIDER_STEP = 10e-12  # edges are only counted
# An operating point of its own fingerprints each run. The transient's starting point cannot serve, because
# with the dividers' .ic it converges elsewhere at ff and the receiver only settles in the first nanoseconds.
# That operating point is solved with bypass off: with bypass on, at ff, 1.89 V, -40 C and high passives it
# once settled with the receiver's bias node at 0.10 V, where 100 uA into its diode needs about 0.75 V (a
# false solution, which the transient leaves within its warm-up cycles).
SAME_MISMATCH = 20e-6  # volts; a different mismatch draw moves these nodes by millivolts
FINGERPRINT = {"fingerprint_outa": "v(xrx.outa)", "fingerprint_tail": "v(xrx.tail)", "fingerprint_out1": "v(xrx.out1)"}

# RETIMING LATCH
LATCH_SETUP_OFFSETS = np.arange(260e-12, -90e-12, -10e-12)
LATCH_HOLD_OFFSETS = np.arange(-250e-12, 110e-12, 10e-12)
LATCH_SETTLE = 3
LATCH_PUSHOUT = 0.10
LATCH_GLITCH = 0.10
LATCH_CLOCK_LEAD = 130e-12  # source to latch clock pin at tt; the offsets are read from the waveforms
HOLD_LEAD = 400e-12  # the latch's d-to-q delay is about 200 ps at tt, so q settles before the edge

# DIVIDER THROUGH CALIBRATION
NOMINAL_NC = {"tt": 13, "ss": 10, "ff": 17}
RESET_COARSE = 6
RESET_FINE = 64

OPTIONS = "klu bypass=1"


class ClockError(RuntimeError):
    pass


class Code(NamedTuple):
    coarse: int
    fine: int
    half: int = 0
    switched: int = 0


def code_levels(code):
    """Level of each latch input for one code, in the latch's bit order."""
    coarse, fine, half, switched = code
    levels = [int(coarse > index) for index in range(COARSE_LINES)]
    levels += [(fine >> bit) & 1 for bit in range(FINE_BITS)]
    return dict(zip(CODE_PINS, levels + [int(half), int(switched)]))


# SOURCES
def clock_source(duty, vdd):
    width = duty * PERIOD - EDGE
    return (
        f"vckp ckp_src 0 pulse(0.6 1.2 {FIRST_RISE - EDGE / 2:.4e} {EDGE} {EDGE} {width:.4e} {PERIOD})\n"
        f"vckn ckn_src 0 pulse(1.2 0.6 {FIRST_RISE - EDGE / 2:.4e} {EDGE} {EDGE} {width:.4e} {PERIOD})\n"
        "rckp ckp_src ckp 50\nrckn ckn_src ckn 50\n"
        f"vref vdd_ref 0 {vdd}\niref vdd_ref iref 100u\n"
    )


def step_source(name, node, vdd, changes, start_level):
    """A level that steps at the given (time, level) changes with 30 ps ramps, as the dline bench drives it."""
    return dline._pwl(name, node, vdd, changes, start_level) + "\n"


def code_steps(codes, phases):
    """Per latch input, the (time, level) changes for one code per ck cycle, from cycle 0.

    Cycle n starts at the bench clock's rising edge n. Its code is written LAUNCH after the ck edge of
    cycle n - 1, unless `phases` gives a phase of cycle n's own source period instead (a reset).
    """
    pins = {pin: [] for pin in CODE_PINS}
    for cycle, code in enumerate(codes):
        if cycle in phases:
            at = FIRST_RISE + (cycle + phases[cycle]) * PERIOD
        else:
            at = FIRST_RISE + (cycle - 1) * PERIOD + RECEIVER_LAG + LAUNCH
        for pin, level in code_levels(Code(*code)).items():
            pins[pin].append((at, level))
    return pins


def code_sources(codes, vdd, phases=None):
    pins = code_steps(codes, phases or {})
    return "".join(step_source(f"code_{pin}", f"{pin}_d", vdd, changes[1:], changes[0][1])
                   for pin, changes in pins.items())


def pattern_sources(vdd, switch_at):
    """The main tree's 4:2 inputs: 1100 first, 0110 after switch_at.

    With each 4:2 input held, the 4:2 outputs toggle every ck500 half period. In phase, every final-mux
    crossing falls on a ck1g edge, and in antiphase on a ck1g_b edge.
    """
    lines = []
    for pin, first, second in (("a", 1, 0), ("c", 0, 1), ("b", 1, 1), ("d", 0, 0)):
        node = f"main_m84{pin}"
        changes = [] if first == second else [(switch_at, second)]
        lines.append(step_source(f"main_{pin}", f"{node}_src", vdd, changes, first))
        lines.append(f"r{pin} {node}_src {node} {DATA_OHMS}\n")
    return "".join(lines)


def held_data(vdd, patterns):
    """The final stage's even and odd inputs held per cycle: pattern 0 is 1010, pattern 1 is 0101.

    The final stage retimes cycle k on the ck1g edge that follows its set path's edge, 0.9 to 1.15 periods
    after cycle k's source edge over the corners, so a pattern change is written half a period into the
    cycle that first holds it.
    """
    lines = []
    for pin, level_of in (("even", lambda pattern: 1 - pattern), ("odd", lambda pattern: pattern)):
        changes = [(FIRST_RISE + (cycle + 0.5) * PERIOD, level_of(pattern)) for cycle, pattern in enumerate(patterns)
                   if cycle and pattern != patterns[cycle - 1]]
        lines.append(step_source(f"main_{pin}", f"main_{pin}_src", vdd, changes, level_of(patterns[0])))
        lines.append(f"r{pin} main_{pin}_src main_{pin} {DATA_OHMS}\n")
    return "".join(lines)


def duty_clock(duties, vdd):
    """Bench clock whose cycle n has high time duties[n] of the period; the last level holds after."""
    sides = {"p": (0.6, 1.2), "n": (1.2, 0.6)}
    lines = []
    for side, (low, high) in sides.items():
        points = [f"0 {low}"]
        for cycle, duty in enumerate(duties):
            rise = FIRST_RISE + cycle * PERIOD
            fall = rise + duty * PERIOD
            points.append(f"{rise - EDGE / 2:.5e} {low} {rise + EDGE / 2:.5e} {high} {fall - EDGE / 2:.5e} {high} "
                          f"{fall + EDGE / 2:.5e} {low}")
        lines.append(f"vck{side} ck{side}_src 0 pwl({' '.join(points)})\n")
    return "".join(lines) + "rckp ckp_src ckp 50\nrckn ckn_src ckn 50\n" + \
        f"vref vdd_ref 0 {vdd}\niref vdd_ref iref 100u\n"


# NETLIST
# Mismatch is drawn in instance order, so every deck of a sample begins with the same devices: the detector
# and the PD, then the clock chain up to both final stages. Shorter decks hold only a leading part of this
# order and stand estimates in for the rest.
def detector():
    """The duty detector disabled, its inputs and comparator clock held low, so it draws its mismatch and
    nothing else.

    With its inputs on the live nets, its filter nodes float while en is low and the operating point fell
    to gmin stepping at ss, with errors. Tied low, it leaves those nets about 2 fF (DETECTOR_PIN) each, but
    connected it moved the even/odd of tt sample 10 by 1.4 ps, which this deck does not hold.
    """
    return "\n* DUTY DETECTOR, DISABLED\nxdcd 0 0 0 0 0 0 0 0 dcd_q vdd 0 dcd\n"


def phase_detector(swap="0"):
    return f"\n* PD\nxpd line_out set_out {swap} pd_q vdd 0 pd_bb\n"


CHAIN = (
    "\n* CLOCK RECEIVER, SET PATH, CODE LATCH, LIVE LINE AND REBUILD\n"
    "xrx ckp ckn iref ck vdd 0 clk_rx\n"
    "xset ck set_out sw vdd 0 dl_setpath\n"
    f"xcodes ck {' '.join(pin + '_d' for pin in CODE_PINS)} {' '.join(CODE_PINS)} vdd 0 dl_code_latch\n"
    f"xline ck line_out {LINE_PINS} vdd 0 dl_line\n"
    "xrebuild set_out line_out ck1g ck1g_b vdd 0 clk_rebuild\n"
)
FINALS = (
    "\n* FINAL STAGES\n"
    "xfinal main_even main_odd ck1g ck1g_b main_p main_n vdd 0 ser_final\n"
    "xpost_final 0 vdd ck1g ck1g_b post_p post_n vdd 0 ser_final\n"
    f"cmain_p main_p 0 {PREDRIVER_LOAD:.3e}\ncmain_n main_n 0 {PREDRIVER_LOAD:.3e}\n"
    f"cpost_p post_p 0 {PREDRIVER_LOAD:.3e}\ncpost_n post_n 0 {PREDRIVER_LOAD:.3e}\n"
)
DETECTOR_PIN = 2e-15
DETECTOR_LOAD = "".join(f"cdcd_{net} {net} 0 {DETECTOR_PIN:.3e}\n" for net in ("main_p", "main_n", "ck1g", "ck1g_b"))
COMMON = detector() + phase_detector() + CHAIN + FINALS + DETECTOR_LOAD
DIVIDERS = (
    "\n* DIVIDERS\n"
    "xdiv ck ck500 ck250 word_clk vdd 0 clk_div\n"
    f"cck250 ck250 0 {CK250_LOAD:.3e}\ncword word_clk 0 {WORD_CLK_LOAD:.3e}\n"
)
MAIN_TREE = (
    "\n* MAIN 4:2\n"
    "xbuf500 ck500 c500 c500b vdd 0 ser_ckbuf\n"
    "xy42e main_m84a c500 c500b y42e vdd 0 ser_latch\n"
    "xx42e main_m84c c500b c500 x42e vdd 0 ser_latch\n"
    "xm42e x42e y42e c500 c500b main_even vdd 0 ser_mux2\n"
    "xy42o main_m84b c500 c500b y42o vdd 0 ser_latch\n"
    "xx42o main_m84d c500b c500 x42o vdd 0 ser_latch\n"
    "xm42o x42o y42o c500 c500b main_odd vdd 0 ser_mux2\n"
)
# The post tree is the same circuit, so it stays as a clock load with its data held.
POST_TREE = "\n* POST TREE AS A CLOCK LOAD\nxpost_buf500 ck500 post_c500 post_c500b vdd 0 ser_ckbuf\n"
CK_DIVIDER_PIN = 5e-15  # first inverter of div2
CK500_PINS = 30e-15  # two ser_ckbuf inputs


def devices(part):
    if part == "line":
        return COMMON + f"cdiv ck 0 {CK_DIVIDER_PIN:.3e}\n"
    if part == "divider":
        # no mismatch here, so the final stages, which cannot move ck250, stay out
        return phase_detector() + CHAIN + DIVIDERS + f"c500 ck500 0 {CK500_PINS:.3e}\n"
    if part == "full":
        return COMMON + DIVIDERS + MAIN_TREE + POST_TREE
    raise ClockError(f"unknown deck part {part!r}")


def divider_start(vdd):
    """Every divider starts with q high and ck low, so each master is open and holds the complement."""
    return " ".join(f"v(xdiv.{stage}.q)={vdd} v(xdiv.{stage}.m)=0" for stage in ("xd500", "xd250", "xdword"))


def includes(header, netlist):
    paths = [Path(header).resolve(), Path(netlist).resolve()]
    paths += [ROOT / "circuits" / "assembly" / f"{name}.sp" for name in ASSEMBLY]
    for path in paths:
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return "".join(f".include {path}\n" for path in paths)


def deck(title, header, netlist, vdd, sources, part, stop, step, columns, data):
    start = f".ic {divider_start(vdd)}\n" if part != "line" else ""
    return (
        f"* {title}\n"
        + includes(header, netlist)
        + f".options {OPTIONS}\n"
        + f"vsup vdd 0 {vdd}\n"
        + devices(part)
        + sources
        + start
        + saved(columns + list(FINGERPRINT.values()))
        + f".tran 1p {stop:.4e} 0 {step:.1e}\n"
        + ".control\nset numdgt=12\noption bypass=0\nop\n"
        + "".join(f"let {name} = {node}\nprint {name}\n" for name, node in FINGERPRINT.items())
        + "option bypass=1\nrun\n"
        + f"wrdata {data} {' '.join(columns)}\n"
        + ".endc\n.end\n"
    )


def saved(vectors):
    """Keep only the vectors that are written or printed. The solution does not change, but storing
    every node costs about 8% of the run."""
    return f".save {' '.join(dict.fromkeys(vectors))}\n"


def read_wave(path, columns):
    wave = spice.load_wrdata(path, columns)
    keep = np.concatenate([[True], np.diff(wave["time"]) > 0])
    return {name: values[keep] for name, values in wave.items()}


def fingerprint(figures):
    try:
        return {name: figures[name] for name in FINGERPRINT}
    except KeyError as missing:
        raise ClockError(f"the run printed no {missing}") from None


def same_mismatch(first, second):
    """Two runs of one sample must start from the same operating point, or they drew different mismatch."""
    if set(first) != set(second) or not first:
        raise ClockError("fingerprints name different nodes")
    for name in first:
        a, b = first[name], second[name]
        if not (math.isfinite(a) and math.isfinite(b)) or abs(a - b) > SAME_MISMATCH:
            raise ClockError(f"runs of one sample differ at {name}: {a!r} against {b!r}")


# PD OFFSETS OF THE SAMPLE
PD_COLUMNS = ["v(line_out)", "v(set_out)", "v(pd_q)"]


def pd_targets():
    """D of each cycle of the PD run: warm-up, the normal sweep, warm-up after the swap, the swapped sweep."""
    clear = [PD_CLEAR] * PD_WARMUP
    return np.array(clear + list(PD_SWEEP) + clear + list(PD_SWEEP))


def pd_swap_cycle():
    return PD_WARMUP + PD_SWEEP.size


def pd_deck(header, netlist, vdd):
    """The sample's PD behind the line's output buffer on both inputs, with ideal edges stepped through D.

    The detector and the PD lead the deck, as in every deck of the sample, so they draw the same mismatch;
    the buffers and their drivers follow and draw other values, which does not matter because D is read at
    the PD's own inputs.
    """
    rises = FIRST_RISE + PERIOD * np.arange(pd_targets().size)
    high = CALIBRATION_DUTY * PERIOD
    points = ["0 0"]
    for rise in rises + pd_targets():
        points.append(f"{rise - EDGE / 2:.6e} 0 {rise + EDGE / 2:.6e} {vdd}")
        points.append(f"{rise + high - EDGE / 2:.6e} {vdd} {rise + high + EDGE / 2:.6e} 0")
    clock = (f"pulse(0 {vdd} {FIRST_RISE - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} {high - EDGE:.4e} "
             f"{PERIOD:.4e})")
    # The swap moves inside the first swapped warm-up cycle, after the last normal read.
    swap_at = FIRST_RISE + (pd_swap_cycle() + 0.5) * PERIOD
    body = dline._driver("sck", clock, "set_in", vdd, 0) + dline._driver("lck", f"pwl({' '.join(points)})",
                                                                         "line_in", vdd, 0)
    body += ["xsetbuf set_in set_out vdd 0 dl_out_buf", "xlinebuf line_in line_out vdd 0 dl_out_buf"]
    body += dline._loads("line_out", "line", True) + dline._loads("set_out", "set", True)
    stop = rises[-1] + PERIOD + PD_READ_AFTER
    return (
        "* PD offsets of the sample\n"
        + includes(header, netlist)
        + f".options {OPTIONS}\nvsup vdd 0 {vdd}\n"
        + detector()
        + phase_detector("pd_swap")
        + "\n* IDEAL EDGES\n" + "\n".join(body) + "\n"
        + step_source("swap", "pd_swap", vdd, [(swap_at, 1)], 0)
        + saved(PD_COLUMNS)
        + f".tran 1p {stop:.4e} 0 {LINE_STEP:.1e}\n.control\nset numdgt=12\nrun\n"
        + f"wrdata pd.txt {' '.join(PD_COLUMNS)}\n.endc\n.end\n"
    )


def pd_reads(wave, vdd):
    """D in ps, the read (q high) and whether q sat near a rail, for each sweep cycle of both positions.

    Normal, the PD samples on the set input's rising edge; swapped, on the line input's.
    """
    time, half = wave["time"], vdd / 2
    count = pd_targets().size
    set_rises = measure.edges(time, wave["v(set_out)"], half, 1)
    line_rises = measure.edges(time, wave["v(line_out)"], half, 1)
    if set_rises.size < count or line_rises.size != count:
        raise ClockError(f"the PD run gave {set_rises.size} set and {line_rises.size} line edges for {count} cycles")
    set_rises, line_rises = set_rises[:count], line_rises[:count]
    if np.any(np.abs(line_rises - set_rises - pd_targets()) > 100e-12):
        raise ClockError("the PD run's edges do not follow the planned D")
    if time[-1] < max(set_rises[-1], line_rises[-1]) + PD_READ_AFTER:
        raise ClockError("the PD run ends before its last read")
    found = {}
    for name, first, samples in (("normal", PD_WARMUP, set_rises), ("swapped", pd_swap_cycle() + PD_WARMUP,
                                                                      line_rises)):
        pick = slice(first, first + PD_SWEEP.size)
        level = np.interp(samples[pick] + PD_READ_AFTER, time, wave["v(pd_q)"])
        found[name] = ((line_rises - set_rises)[pick] * 1e12, level > half,
                       (level > 0.8 * vdd) | (level < 0.2 * vdd))
    return found


def pd_offsets(wave, vdd):
    """(normal, swapped) PD offsets in ps as the calibration arithmetic takes them: D where the normal read
    turns from 1 to 0, and D where the inverted swapped read turns from 1 to 0."""
    reads = pd_reads(wave, vdd)
    offsets = []
    for name, turned in (("normal", lambda ones: ones), ("swapped", lambda ones: ~ones)):
        relative, ones, decided = reads[name]
        if np.count_nonzero(decided) < PD_SWEEP.size // 2:
            raise ClockError(f"the {name} PD reads are undecided in most cycles")
        try:
            offsets.append(dline.pd_offset(relative[decided], turned(ones[decided])))
        except dline.MeasurementError as error:
            raise ClockError(f"{name} PD position: {error}") from None
    return tuple(offsets)


# LINE DELAYS AND CHAIN SHARE OF THE SAMPLE
def walk_codes(corner):
    return WALK_CODES.get(corner, WALK_CODES_OTHER)


def toggled(code, name):
    """The code with one fine bit (f0 .. f6) or the half unit (fh) toggled."""
    if name == "fh":
        return code._replace(half=1 - code.half)
    return code._replace(fine=code.fine ^ (1 << int(name[1:])))


def written(planned):
    """The codes to write per cycle so that each cycle runs its planned code, fine parts one cycle ahead."""
    return [Code(code.coarse, *planned[max(cycle - 1, 0)][1:3], code.switched) for cycle, code in enumerate(planned)]


def applied(codes, lead):
    """The code each cycle runs when the fine part of a written code serves the cycle `lead` earlier."""
    last = len(codes) - 1
    return [Code(code.coarse, *codes[min(cycle + lead, last)][1:3], code.switched) for cycle, code in enumerate(codes)]


def measure_codes(corner):
    """The line run's written codes and final-stage pattern per cycle, and where each part of it sits.

    Planned per cycle: warm-up and the chain code, one toggle a cycle with the final stage at 1010, then at
    0101 (the first of these cycles holds the pattern change, so its even/odd is not read), one cycle with
    the set path's cell switched in and the fine code at 0, then the coarse walk down to code 0, each code
    held WALK_HOLD cycles. The walk runs down, so that each line edge leaves earlier in its cycle than the
    last and never meets the previous pulse.
    """
    code = Code(*CHAIN_CODE.get(corner, CHAIN_CODE_OTHER))
    planned = [code] * (WARMUP + 1)
    patterns = [0] * (WARMUP + 1)
    chain = [(WARMUP, 0, "base")]
    for pattern, toggles in ((0, FIRST_TOGGLES), (1, SECOND_TOGGLES)):
        for name in toggles:
            code = toggled(code, name)
            chain.append((len(planned), pattern, name))
            planned.append(code)
            patterns.append(pattern)
    changed = patterns.index(1)
    switched = len(planned)
    planned.append(Code(code.coarse, 0, 0, 1))
    walk = len(planned)
    planned += [Code(coarse, 0) for coarse in sorted(walk_codes(corner), reverse=True) for _ in range(WALK_HOLD)]
    patterns += [patterns[-1]] * (len(planned) - len(patterns))
    return written(planned), patterns, {"chain": chain, "changed": changed, "switched": switched, "walk": walk}


def line_stop(corner):
    """End of the line run in s, LINE_END after the last code's cycle."""
    codes, _, _ = measure_codes(corner)
    return FIRST_RISE + len(codes) * PERIOD + LINE_END


def following(clock, output, name):
    """For each clock edge, the delay to the first output edge within one period after it."""
    output = np.asarray(output)
    delays = []
    for edge in clock:
        later = output[(output > edge) & (output < edge + PERIOD)]
        if later.size != 1:
            raise ClockError(f"{name} gave {later.size} edges in the period after a clock edge")
        delays.append(later[0] - edge)
    return np.array(delays)


def line_edges(wave, vdd, corner):
    """ck's rising edge in each cycle of the line run after the warm-up, the one within half a period after
    its source edge. The receiver may still be settling in the warm-up cycles, which are never read."""
    codes, _, _ = measure_codes(corner)
    clock = measure.edges(wave["time"], wave["v(ck)"], vdd / 2, 1)
    sources = FIRST_RISE + PERIOD * np.arange(WARMUP, len(codes))
    found = []
    for source in sources:
        inside = clock[(clock > source) & (clock < source + UI)]
        if inside.size != 1:
            raise ClockError(f"ck gave {inside.size} rising edges in the half period after the source edge at "
                             f"{source * 1e9:.1f} ns")
        found.append(inside[0])
    if wave["time"][-1] < found[-1] + PERIOD:
        raise ClockError("the run ends inside the last code's period")
    return np.concatenate([np.full(WARMUP, np.nan), found])


def cycle_edges(wave, vdd, corner):
    """Per cycle of the line run after the warm-up, ck's rising edge, the set path's and the line's, in s
    (NaN in the warm-up cycles).

    The set path's edge follows its ck edge within a period. The line's edge at the chain code leaves a
    period or more after ck, so in the chain's cycles and the switched cycle it is the first line edge
    after the set path's. The walk's edges are the ones that follow the switched cycle's, one a cycle.
    """
    codes, _, cycles = measure_codes(corner)
    time, half = wave["time"], vdd / 2
    clock = line_edges(wave, vdd, corner)
    set_rise = measure.edges(time, wave["v(set_out)"], half, 1)
    line_rise = measure.edges(time, wave["v(line_out)"], half, 1)
    setp = np.full(len(codes), np.nan)
    line = np.full(len(codes), np.nan)
    setp[WARMUP:] = clock[WARMUP:] + following(clock[WARMUP:], set_rise, "set_out")
    walk = cycles["walk"]
    line[WARMUP:walk] = setp[WARMUP:walk] + following(setp[WARMUP:walk], line_rise, "line_out")
    later = line_rise[line_rise > line[walk - 1]]
    if later.size < len(codes) - walk:
        raise ClockError(f"line_out gave {later.size} edges for the walk's {len(codes) - walk} cycles")
    line[walk:] = later[:len(codes) - walk]
    if np.any(np.diff(line[WARMUP:]) < 0.5 * PERIOD) or np.any(line[WARMUP:] < clock[WARMUP:]):
        raise ClockError("the line's edges do not follow the walk one a cycle")
    return clock, setp, line


def fine_reading(codes, cycles, delay):
    """The fine lead (see FINE_LEADS) under which the chain's steps read as a binary bank, with each bit's
    weight and the half unit's step in ps, from the delays per cycle in ps."""
    readings = []
    for lead in FINE_LEADS:
        runs = applied(codes, lead)
        steps = {}
        for cycle in range(WARMUP + 1, cycles["walk"]):
            before, after = runs[cycle - 1], runs[cycle]
            bits = before.fine ^ after.fine
            if before.coarse != after.coarse or bits and before.half != after.half:
                continue
            if bits and not bits & (bits - 1):
                name, sign = f"f{bits.bit_length() - 1}", 1 if after.fine > before.fine else -1
            elif not bits and before.half != after.half:
                name, sign = "fh", 1 if after.half else -1
            else:
                continue
            steps.setdefault(name, []).append(sign * (delay[cycle] - delay[cycle - 1]))
        names = [f"f{bit}" for bit in range(FINE_BITS)] + ["fh"]
        if any(len(steps.get(name, [])) != 1 for name in names):
            continue
        weights = [steps[f"f{bit}"][0] for bit in range(FINE_BITS)]
        half = steps["fh"][0]
        ratios = [weights[bit + 1] / weights[bit] for bit in range(FINE_BITS - 1)] if min(weights) > 0 else [0]
        if min(weights) > 0 and all(BIT_RATIO[0] <= ratio <= BIT_RATIO[1] for ratio in ratios[1:]) \
                and HALF_RATIO[0] <= half / weights[0] <= HALF_RATIO[1]:
            readings.append((lead, weights, half))
    if len(readings) != 1:
        raise ClockError(f"{len(readings)} readings of the chain cycles give a binary fine bank, one expected")
    return readings[0]


def line_delays(wave, vdd, corner):
    """The coarse codes simulated and calib.LineDelays of this sample from the line run, delays in ps from
    the rising edge of ck, PD offsets 0, and the fine lead that the run read."""
    codes, _, cycles = measure_codes(corner)
    time, half = wave["time"], vdd / 2
    clock, setp, line = cycle_edges(wave, vdd, corner)
    delay = (line - clock) * 1e12

    walk = cycles["walk"]
    read = range(walk + WALK_HOLD - 1, len(codes), WALK_HOLD)
    walked = sorted((codes[cycle].coarse, delay[cycle]) for cycle in read)
    simulated = [code for code, _ in walked]
    values = np.array([value for _, value in walked])
    if np.any(np.diff(values) <= 0):
        raise ClockError("the line delay does not rise with the coarse code")
    top = simulated[-1]
    coarse = np.interp(np.arange(calib.COARSE_CODES), simulated, values)
    coarse[top + 1:] = values[-1] + (values[-1] - values[0]) / top * np.arange(1, calib.COARSE_CODES - top)

    unswitched = [cycle for cycle in range(WARMUP, len(codes)) if cycle != cycles["switched"]]
    set_delay = (setp - clock)[unswitched] * 1e12
    switched = (setp - clock)[cycles["switched"]] * 1e12

    # The bit weights are taken to add, and are scaled so that the table meets the chain code's own delay
    # over the walk's delay at its coarse code.
    lead, weights, half_ps = fine_reading(codes, cycles, delay)
    chain_code = CHAIN_CODE.get(corner, CHAIN_CODE_OTHER)
    table = np.array([sum(weights[bit] for bit in range(FINE_BITS) if code >> bit & 1)
                      for code in range(calib.FINE_CODES)])
    if chain_code[0] not in simulated:
        raise ClockError(f"the walk does not hold the chain code's coarse code {chain_code[0]}")
    scale = (delay[WARMUP] - coarse[chain_code[0]]) / table[chain_code[1]]
    if not ANCHOR[0] <= scale <= ANCHOR[1]:
        raise ClockError(f"the fine bank's steps need a scale of {scale:.3f} to meet the chain code's delay")

    falls = measure.edges(time, wave["v(line_out)"], half, -1)
    rises = [line[cycle] for cycle, _, name in cycles["chain"] if name == "base"]
    highs = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if len(highs) != len(rises):
        raise ClockError("the line's output pulses do not fall")
    return tuple(simulated), calib.LineDelays(
        coarse_ps=tuple(coarse), fine_ps=tuple(coarse[0] + scale * table), set_ps=float(np.mean(set_delay)),
        set_switched_ps=float(switched), period_ps=PERIOD * 1e12, high_ps=float(np.mean(highs)) * 1e12,
        half_ps=float(scale * half_ps)), {"fine_lead": lead, "fine_scale": float(scale)}


def chain_share(wave, vdd, corner):
    """The open-loop and final-stage share of the even/odd, in ps, from the chain's cycles of the line run.

    With the final stage's data held, cycle k crosses at the even boundary (t_e) after ck1g rises and at the
    odd boundary (t_o) after ck1g_b rises. Its UI difference is E = 2 (t_o - t_e) - T, and the line's own
    part of it is 2 (D - T/2) with D the line less the set path. So each cycle gives
    chain = 2 ((t_o - t_e) - D). The pattern 1010 rises at the even boundary and 0101 falls there, so
    the final stage's rise against fall enters the two patterns with opposite signs:
    chain_ps = (chain_1010 + chain_0101) / 2 and pair_ps = (chain_1010 - chain_0101) / 2.
    """
    codes, _, cycles = measure_codes(corner)
    time, half = wave["time"], vdd / 2
    clock, setp, line = cycle_edges(wave, vdd, corner)
    lead, _, _ = fine_reading(codes, cycles, (line - clock) * 1e12)
    runs = applied(codes, lead)
    even_rise = measure.edges(time, wave["v(ck1g)"], half, 1)
    odd_rise = measure.edges(time, wave["v(ck1g_b)"], half, 1)
    mux, direction = measure.crossings(time, wave["v(main_p)"] - wave["v(main_n)"], 0.0)

    def crossing(after, sense):
        later = np.nonzero(mux > after)[0]
        if later.size == 0 or mux[later[0]] > after + UI or direction[later[0]] != sense:
            raise ClockError("the final stage does not cross once, in the pattern's direction, after a clock edge")
        return mux[later[0]]

    def next_edge(edges, after, name):
        later = edges[(edges > after) & (edges < after + UI)]
        if later.size == 0:
            raise ClockError(f"{name} does not rise within half a period after its input")
        return later[0]

    chain_fine = CHAIN_CODE.get(corner, CHAIN_CODE_OTHER)[1]
    shares = {0: [], 1: []}
    for cycle, pattern, name in cycles["chain"]:
        if cycle == cycles["changed"] or abs(runs[cycle].fine - chain_fine) > CHAIN_BITS:
            continue
        even_at = crossing(next_edge(even_rise, setp[cycle], "ck1g"), 1 if pattern == 0 else -1)
        odd_at = crossing(next_edge(odd_rise, line[cycle], "ck1g_b"), -1 if pattern == 0 else 1)
        shares[pattern].append(2 * ((odd_at - even_at) - (line[cycle] - setp[cycle])) * 1e12)
    if not shares[0] or not shares[1]:
        raise ClockError("the chain cycles do not hold both patterns")
    first, second = float(np.mean(shares[0])), float(np.mean(shares[1]))
    spread = max(np.ptp(shares[0]), np.ptp(shares[1]))
    return {"chain_ps": (first + second) / 2, "pair_ps": (first - second) / 2, "chain_spread_ps": float(spread)}


def calibrated(simulated, delays):
    """The code the logic's search settles at over these delays, with the PD offsets that they hold.
    Every coarse code that the walk ends on, the searches read and the load uses must have been simulated."""
    found = calib.calibrate(delays)
    if found.span_error:
        raise ClockError(f"the line cannot be calibrated: {found.reason}")
    needed = {0, found.coarse, found.nc, found.walk_nc, found.walk_nc + 1}
    if not needed <= set(simulated):
        raise ClockError(f"the search reads coarse codes {sorted(needed - set(simulated))}, which were not simulated")
    return found


# TRIM ON THE MODEL
# The detector bench's short deck would give each sample's own detector, but it costs about 110 CPU s a
# sample; its offsets cancel in the trim's four searches, so the corner's nominal figures serve.
def detector_figures(corner):
    """The detector at the corner's nominal figures, printed under names that say so."""
    from bobsled import dcd

    if corner not in dcd.DETECTORS:
        raise ClockError(f"the detector has no figures for corner {corner!r}")
    found = dcd.DETECTORS[corner]
    return found, {f"dcd_nominal_{field.name}": float(getattr(found, field.name))
                   for field in dataclasses.fields(found)}


def trimmed(delays, found, share, sensor):
    """The trim that the logic's four searches find on the model with this sample's line, chain share and
    detector, the model's even/odd before and after it, and the live code it leaves."""
    from bobsled import trim

    result = trim.model_trim(delays, found.coarse, found.fine, share["chain_ps"], sensor, share["pair_ps"])
    before = trim.even_odd_ps(delays, found.coarse, found.fine, 0, share["chain_ps"])
    after = trim.even_odd_ps(delays, found.coarse, result.fine, result.half, share["chain_ps"])
    return Code(found.coarse, result.fine, result.half), {
        "dl_trim": result.t, "dl_trim_stuck": int(result.stuck), "dl_trim_range": int(result.out_of_range),
        **{f"dl_trim_u{index + 1}": value for index, value in enumerate(result.u)},
        "even_odd_before_ps": abs(before), "even_odd_before_signed_ps": before,
        "even_odd_model_after_ps": abs(after), "even_odd_model_after_signed_ps": after,
    }


# REBUILT CLOCK AND FINAL MUXES
REBUILD_COLUMNS = ["v(ck)", "v(set_out)", "v(line_out)", "v(ck1g)", "v(ck1g_b)", "v(main_even)", "v(main_odd)",
                   "v(main_p)", "v(main_n)"]
LINE_COLUMNS = ["v(ck)", "v(set_out)", "v(line_out)", "v(ck1g)", "v(ck1g_b)", "v(main_p)", "v(main_n)"]


def windows():
    """(start, stop) of the 1100 and 0110 windows at 55% duty and of the 45% window, the pattern switch,
    the first 45% cycle and the end of the run."""
    first = (SETTLE, SETTLE + WINDOW)
    switch_at = first[1] + PERIOD / 4
    second = (first[1] + SWITCH_GAP, first[1] + SWITCH_GAP + WINDOW)
    duty_cycle = math.ceil((second[1] - FIRST_RISE) / PERIOD)
    narrow_start = FIRST_RISE + duty_cycle * PERIOD + DUTY_SETTLE
    narrow = (narrow_start, narrow_start + 3 * PERIOD)
    return first, second, narrow, switch_at, duty_cycle, narrow[1] + RUN_END


def window(wave, start, stop):
    pick = (wave["time"] >= start) & (wave["time"] <= stop)
    return {name: values[pick] for name, values in wave.items()}


def segment_figures(wave, vdd):
    """Signed even/odd at the main final mux from the 1100 and 0110 windows, the line's half-period error
    and the difference of the ck1g and ck1g_b halves over the same span, in ps."""
    time, half = wave["time"], vdd / 2
    first, second, *_ = windows()
    mux = wave["v(main_p)"] - wave["v(main_n)"]
    in_phase = measure.periodic_phase(time, mux, PERIOD, *first)
    antiphase = measure.periodic_phase(time, mux, PERIOD, *second)
    set_rise = measure.edges(time, wave["v(set_out)"], half, 1)
    line_rise = measure.edges(time, wave["v(line_out)"], half, 1)
    set_rise = set_rise[(set_rise > SETTLE) & (set_rise < second[1])]
    part = window(wave, SETTLE, second[1])
    first_half, second_half = measure.clock_halves(part["time"], part["v(ck1g)"], part["v(ck1g_b)"], half)
    return {
        "even_odd_signed_ps": 1e12 * measure.segment_ui_difference(in_phase, antiphase, UI),
        "half_error_ps": 1e12 * (float(np.mean(following(set_rise, line_rise, "line_out"))) - UI),
        "clock_halves_ps": 1e12 * (first_half - second_half),
    }


def high_overlap(time, clock, clock_b, level, start):
    """Least overlap of the two clocks above level, in s, over every hand-over after start.

    At each rising edge of one clock the other must fall: the overlap is that fall less the rise, and a
    fall before the rise (a gap) gives a negative overlap. Each rise takes the other clock's fall nearest
    to it, which must lie within a quarter period.
    """
    overlaps = []
    for rising, falling in ((clock_b, clock), (clock, clock_b)):
        rises = measure.edges(time, rising, level, 1)
        falls = measure.edges(time, falling, level, -1)
        rises = rises[(rises > start) & (rises < time[-1] - PERIOD / 4)]
        if rises.size < 2 or falls.size == 0:
            raise ClockError("the rebuilt clocks have too few edges to read their overlap")
        nearest = falls[np.argmin(np.abs(falls[None, :] - rises[:, None]), axis=1)]
        if np.any(np.abs(nearest - rises) > PERIOD / 4):
            raise ClockError("a rising edge of one rebuilt clock has no fall of the other near it")
        overlaps.append(nearest - rises)
    return float(np.min(np.concatenate(overlaps)))


def rebuild_figures(wave, vdd):
    """Even/odd at the main final mux, retime margins at both duties, half-period error, clock halves and
    the rebuilt clocks' overlap."""
    half = vdd / 2
    first, second, narrow, *_ = windows()
    segments = segment_figures(wave, vdd)
    figures = {"even_odd_ps": abs(segments["even_odd_signed_ps"]), **segments}

    for tag, spans in (("55", (first, second)), ("45", (narrow,))):
        margins = []
        offsets = []
        for start, stop in spans:
            part = window(wave, start - PERIOD, stop)
            data = [part["v(main_even)"], part["v(main_odd)"]]
            margins.append(measure.retime_margin(part["time"], data, part["v(ck1g)"], vdd, start))
            changes, _ = measure.crossings(part["time"], part["v(main_even)"], half)
            offsets += list(since(changes[changes > start], measure.edges(part["time"], part["v(ck1g)"], half, 1)))
        figures[f"retime_margin_{tag}_ps"] = 1e12 * min(margins)
        figures[f"change_after_ck1g_{tag}_ps"] = 1e12 * float(np.mean(offsets))

    figures["ck1g_overlap_ps"] = 1e12 * high_overlap(wave["time"], wave["v(ck1g)"], wave["v(ck1g_b)"], half, SETTLE)
    figures["open_loop_ps"] = figures["clock_halves_ps"] - 2 * figures["half_error_ps"]
    figures["final_mux_ps"] = figures["even_odd_signed_ps"] - figures["clock_halves_ps"]
    return figures


def since(events, reference):
    """Time from the latest reference edge to each event after the first reference edge."""
    events = np.sort(np.asarray(events, dtype=float))
    reference = np.sort(np.asarray(reference, dtype=float))
    if reference.size == 0:
        raise ValueError("no reference edge")
    events = events[events > reference[0]]
    if events.size == 0:
        raise ValueError("no event after the first reference edge")
    return events - reference[np.searchsorted(reference, events, side="right") - 1]


# RETIMING LATCH
LATCH_COLUMNS = ["v(lck)", "v(setup_d)", "v(setup_q)", "v(hold_d)", "v(hold_q)"]


def latch_edges():
    """Rising edges of the latch run's clock source, one a cycle for the longer sweep."""
    cycles = LATCH_SETTLE + max(LATCH_SETUP_OFFSETS.size, LATCH_HOLD_OFFSETS.size) + 1
    return FIRST_RISE + PERIOD * np.arange(cycles)


def latch_deck(header, netlist, vdd, lead):
    """Two retiming latches behind the real clock buffer, one swept for setup and one for hold.

    `lead` is the clock's source-to-latch delay, so the data sources aim at the latch's own clock edge.
    """
    edges = latch_edges()
    setup = []
    level = 0
    for index, offset in enumerate(LATCH_SETUP_OFFSETS):
        # the data toggles offset before the clock edge at the latch, one toggle a cycle
        level = 1 - level
        setup.append((edges[LATCH_SETTLE + index] + lead - offset, level))
    hold = []
    for index, offset in enumerate(LATCH_HOLD_OFFSETS):
        edge = edges[LATCH_SETTLE + index] + lead
        hold += [(edge - HOLD_LEAD, 1), (edge + offset, 0)]
    body = (
        f"vsup vdd 0 {vdd}\n"
        f"vck ck_src 0 pulse(0 {vdd} {FIRST_RISE - EDGE / 2:.4e} {EDGE} {EDGE} {UI - EDGE:.4e} {PERIOD})\n"
        "rck ck_src ck_in 50\n"
        "xck1 ck_in ck_b vdd 0 bench_inv\nxck2 ck_b ck_drv vdd 0 bench_inv\n"
        "xbuf ck_drv lck vdd 0 ck1g_buf\n"
        "xckload lck vdd 0 ck1g_load\n"
        + step_source("setup", "setup_src", vdd, setup, 0)
        + step_source("hold", "hold_src", vdd, hold, 0)
        + "xsd setup_src setup_db vdd 0 data_inv\nxsd2 setup_db setup_d vdd 0 data_inv\n"
        "xhd hold_src hold_db vdd 0 data_inv\nxhd2 hold_db hold_d vdd 0 data_inv\n"
        "xsetup setup_d lck setup_q setup_qb vdd 0 fin_latch\n"
        "xhold hold_d lck hold_q hold_qb vdd 0 fin_latch\n"
        "csq setup_q 0 15f\ncsqb setup_qb 0 15f\nchq hold_q 0 15f\nchqb hold_qb 0 15f    $ final-mux data gates\n"
    )
    cells = (
        ".subckt bench_inv in out vdd vss\n"
        "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
        "xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n.ends\n"
        ".subckt data_inv in out vdd vss\n"
        "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18    $ as the 4:2 mux output\n"
        "xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88\n.ends\n"
        # the other latches and the final mux on ck1g, as in the lane
        ".subckt ck1g_load ck vdd vss\n"
        "xl1 0 ck q1 qb1 vdd vss fin_latch\nxl2 0 ck q2 qb2 vdd vss fin_latch\n"
        "xm1 0 vdd 0 vdd ck 0 p1 n1 vdd vss fin_mux\nxm2 0 vdd 0 vdd ck 0 p2 n2 vdd vss fin_mux\n.ends\n"
    )
    stop = edges[-1] + PERIOD
    return (
        "* retiming latch setup and hold\n"
        f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
        f".options {OPTIONS}\n" + cells + body + saved(LATCH_COLUMNS)
        + f".tran 1p {stop:.4e} 0 {REBUILD_STEP:.1e}\n.control\nset numdgt=12\nrun\n"
        + f"wrdata latch.txt {' '.join(LATCH_COLUMNS)}\n.endc\n.end\n"
    )


def latch_setup(time, clock, data, q, vdd, offsets):
    """Least data-before-clock time at which the latch keeps the new bit with its d-to-q delay within
    LATCH_PUSHOUT of the delay of the earliest data. Offsets run from early to late, one a cycle."""
    half = vdd / 2
    rises = measure.edges(time, clock, half, 1)
    falls = measure.edges(time, clock, half, -1)
    data_edges, _ = measure.crossings(time, data, half)
    q_edges, _ = measure.crossings(time, q, half)
    results = []
    for change in data_edges:
        edge = rises[rises > change - PERIOD / 2]
        if edge.size == 0:
            continue
        edge = edge[0]
        close = falls[falls > edge]
        if close.size == 0:
            continue
        new = np.interp(change + 50e-12, time, data) > half
        held = np.interp(close[0] - 20e-12, time, q) > half
        after = q_edges[(q_edges > change) & (q_edges < close[0])]
        delay = after[0] - change if after.size else np.inf
        results.append((edge - change, held == new, delay))
    if len(results) < 4:
        raise ClockError("the setup sweep holds too few data edges")
    reference = results[0][2]
    if not results[0][1] or not np.isfinite(reference):
        raise ClockError("the earliest data edge is not captured")
    passing = [offset for offset, good, delay in results if good and delay <= (1 + LATCH_PUSHOUT) * reference]
    failing = [offset for offset, good, delay in results if not (good and delay <= (1 + LATCH_PUSHOUT) * reference)]
    if not failing:
        raise ClockError("the setup sweep never reaches a failing offset")
    return float(min(offset for offset in passing if offset > max(failing)))


def latch_hold(time, clock, data, q, vdd):
    """Least time after the clock edge at which the data may return without the latch losing its bit or
    its output moving by more than LATCH_GLITCH of the supply."""
    half = vdd / 2
    rises = measure.edges(time, clock, half, 1)
    falls = measure.edges(time, clock, half, -1)
    returns = measure.edges(time, data, half, -1)
    results = []
    for back in returns:
        edge = rises[rises < back + PERIOD / 2]
        if edge.size == 0:
            continue
        edge = edge[-1]
        close = falls[falls > edge]
        if close.size == 0 or close[0] < back:
            continue
        window = (time > edge) & (time < close[0] - 20e-12)
        lowest = float(np.min(q[window])) if np.any(window) else -np.inf
        results.append((back - edge, lowest > (1 - LATCH_GLITCH) * vdd))
    if len(results) < 4:
        raise ClockError("the hold sweep holds too few data edges")
    failing = [offset for offset, good in results if not good]
    if not failing:
        raise ClockError("the hold sweep never reaches a failing offset")
    passing = [offset for offset, good in results if good and offset > max(failing)]
    if not passing:
        raise ClockError("the hold sweep never passes")
    return float(min(passing))


def latch_figures(wave, vdd):
    time = wave["time"]
    return {
        "latch_setup_ps": 1e12 * latch_setup(time, wave["v(lck)"], wave["v(setup_d)"], wave["v(setup_q)"], vdd,
                                             LATCH_SETUP_OFFSETS),
        "latch_hold_ps": 1e12 * latch_hold(time, wave["v(lck)"], wave["v(hold_d)"], wave["v(hold_q)"], vdd),
    }


# CK250 THROUGH CALIBRATION
def calibration_codes(corner):
    """A whole calibration, a trim, then a reset in the middle of the next coarse walk; one code a cycle.

    The searches take alternating decisions, which visits codes on both sides of each step.
    """
    nc = NOMINAL_NC.get(corner, 13)
    base = CHAIN_CODE.get(corner, CHAIN_CODE_OTHER)
    codes = [Code(RESET_COARSE, RESET_FINE)] * 3
    codes += [Code(code, 0) for code in range(1, nc + 2)]

    def search(coarse, switched):
        found = []
        value = 0
        for bit in reversed(range(FINE_BITS)):
            trial = value | (1 << bit)
            found.append(Code(coarse, trial, 0, switched))
            if bit % 2:
                value = trial
        return found

    for _ in range(2):
        codes += search(nc, 0)
    codes += [Code(0, 0, 0, 1)]
    for _ in range(2):
        codes += search(0, 1)
    codes += [Code(0, 0), Code(*base), Code(*base)]
    for t in (-32, 15, -8, 4, -2, 1, 0):
        codes.append(Code(base[0], base[1] + math.floor(t / 2), t % 2))
    walk = [Code(code, 0) for code in range(1, nc // 2 + 3)]
    reset = len(codes) + len(walk)
    codes += walk + [Code(RESET_COARSE, RESET_FINE)] * 4
    return codes, reset


def edge_errors(clock_rises, divided_rises, ratio, start):
    """Missing plus extra rising edges of a divided clock against one edge per `ratio` clock edges.

    The phase is taken from the first divided edge after start, which must follow a clock edge within
    one clock period. Each later group of `ratio` clock edges must hold exactly one divided edge inside
    the period after its first clock edge, and no divided edge may fall anywhere else.
    """
    clock_rises = np.sort(np.asarray(clock_rises, dtype=float))
    divided_rises = np.sort(np.asarray(divided_rises, dtype=float))
    divided_rises = divided_rises[divided_rises > start]
    if clock_rises.size < 2 * ratio or divided_rises.size == 0:
        raise ClockError("too few edges to count")
    first = np.searchsorted(clock_rises, divided_rises[0]) - 1
    if first < 0 or divided_rises[0] - clock_rises[first] > np.median(np.diff(clock_rises)):
        raise ClockError("the first divided edge does not follow a clock edge")
    period = float(np.median(np.diff(clock_rises)))
    slots = clock_rises[first::ratio]
    slots = slots[slots + period <= clock_rises[-1]]
    divided_rises = divided_rises[divided_rises < slots[-1] + period]
    missing = 0
    matched = 0
    for slot in slots:
        count = np.count_nonzero((divided_rises > slot) & (divided_rises <= slot + period))
        missing += int(count == 0)
        matched += min(count, 1)
    return missing + (divided_rises.size - matched)


DIVIDER_COLUMNS = ["v(ck)", "v(ck250)", "v(ck1g)", "v(line_out)"]


def corner_run(header, netlist, run_dir, vdd, corner):
    """ck250 through a calibration, a trim and a reset, and the retiming latch's setup and hold, at the
    corner."""
    codes, reset = calibration_codes(corner)
    stop = FIRST_RISE + (len(codes) + 2) * PERIOD
    sources = clock_source(0.55, vdd) + code_sources(codes, vdd, {reset: 0.3})
    texts = {
        "divider": deck("ck250 through a calibration, a trim and a reset", header, netlist, vdd, sources, "divider",
                        stop, DIVIDER_STEP, DIVIDER_COLUMNS, "divider.txt"),
        "latch": latch_deck(header, netlist, vdd, LATCH_CLOCK_LEAD),
    }
    usage = {name: {} for name in texts}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(spice.run, text, run_dir, name, usage=usage[name]) for name, text in texts.items()]
        for job in jobs:
            job.result()
    wave = read_wave(Path(run_dir) / "divider.txt", DIVIDER_COLUMNS)
    half = vdd / 2
    clock = measure.edges(wave["time"], wave["v(ck)"], half, 1)
    divided = measure.edges(wave["time"], wave["v(ck250)"], half, 1)
    figures = {"ck250_edge_errors": edge_errors(clock, divided, 4, FIRST_RISE + PERIOD),
               "ck250_edges": int(np.count_nonzero(divided > FIRST_RISE)), "calibration_cycles": len(codes)}
    figures.update(latch_figures(read_wave(Path(run_dir) / "latch.txt", LATCH_COLUMNS), vdd))
    figures.update({f"{name}_cpu_s": usage[name]["cpu_s"] for name in texts})
    return figures


# SAMPLE
def small_header(header, netlist, run_dir):
    texts = [Path(netlist).read_text(), pd_deck(header, netlist, 1.8)]
    texts += [(ROOT / "circuits" / "assembly" / f"{name}.sp").read_text() for name in ASSEMBLY]
    return spice.pruned_header(header, texts, Path(run_dir) / "models")


def line_text(header, netlist, vdd, corner):
    codes, patterns, _ = measure_codes(corner)
    sources = clock_source(CALIBRATION_DUTY, vdd) + code_sources(codes, vdd) + held_data(vdd, patterns)
    return deck("line delays and chain share of the sample", header, netlist, vdd, sources, "line",
                line_stop(corner), LINE_STEP, LINE_COLUMNS, "line.txt")


def run_sample(header, netlist, run_dir, vdd, corner):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    header = small_header(header, netlist, run_dir)
    usage = {}
    printed = {}

    def simulate(text, name):
        own = {}
        printed[name] = spice.run(text, run_dir, name, usage=own)
        usage[name] = own["cpu_s"]

    # PD OFFSETS, LINE DELAYS AND CHAIN SHARE
    texts = {"line": line_text(header, netlist, vdd, corner), "pd": pd_deck(header, netlist, vdd)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, text, name) for name, text in texts.items()]
        for job in jobs:
            job.result()
    offsets = pd_offsets(read_wave(run_dir / "pd.txt", PD_COLUMNS), vdd)
    line_wave = read_wave(run_dir / "line.txt", LINE_COLUMNS)
    measured, delays, reading = line_delays(line_wave, vdd, corner)
    delays = dataclasses.replace(delays, offset_normal_ps=offsets[0], offset_swapped_ps=offsets[1])
    share = chain_share(line_wave, vdd, corner)
    found = calibrated(measured, delays)
    figures = {"pd_offset_normal_ps": offsets[0], "pd_offset_swapped_ps": offsets[1], "dl_coarse_code": found.coarse,
               "dl_loaded_fine_code": found.fine, "dl_nc": found.nc, "dl_nr": found.nr, "dl_nf": found.nf,
               "dl_redone": int(found.redone), "dl_predicted_error_ps": found.error_ps, "dl_half_ps": delays.half_ps,
               "dl_fine_step_ps": delays.fine_ps[1] - delays.fine_ps[0], **reading, **share}

    # TRIM ON THE MODEL
    sensor, sensor_figures = detector_figures(corner)
    code, trim_figures = trimmed(delays, found, share, sensor)
    figures.update(sensor_figures)
    figures.update(trim_figures)
    figures.update({"dl_fine_code": code.fine, "dl_half": code.half})

    # REBUILT CLOCK AT THE TRIMMED CODE
    *_, switch_at, duty_cycle, stop = windows()
    duties = [0.55] * duty_cycle + [0.45] * (math.ceil(stop / PERIOD) - duty_cycle)
    sources = duty_clock(duties, vdd) + code_sources([code], vdd) + pattern_sources(vdd, switch_at)
    simulate(deck("rebuilt clock and final mux at the trimmed code", header, netlist, vdd, sources, "full", stop,
                  REBUILD_STEP, REBUILD_COLUMNS, "rebuild.txt"), "rebuild")
    wave = read_wave(run_dir / "rebuild.txt", REBUILD_COLUMNS)
    same_mismatch(fingerprint(printed["line"]), fingerprint(printed["rebuild"]))
    figures.update(rebuild_figures(wave, vdd))
    figures["sim_cpu_s"] = sum(usage.values())
    figures.update({f"{name}_cpu_s": value for name, value in usage.items()})
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    errors = (ClockError, calib.CalibrationError, ImportError)
    if argv == ["corner"]:
        return spice.bench_main("clock_corner", lambda c: corner_run(small_header(c.header, c.netlist, c.run_dir),
                                                                      c.netlist, c.run_dir, c.vdd, c.corner),
                                [], errors=errors)
    return spice.bench_main("clock", lambda c: run_sample(c.header, c.netlist, c.run_dir, c.vdd, c.corner), argv,
                            errors=errors, usage="usage: python3 -m benches.clock [corner]")


if __name__ == "__main__":
    sys.exit(main())
