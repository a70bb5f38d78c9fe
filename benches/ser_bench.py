import argparse
import json
import re
import resource
import sys
from pathlib import Path

import numpy as np

from bobsled import measure
from bobsled.prbs import WORD_BITS, prbs7
from benches import spice

UI = 500e-12
PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
EDGE = 30e-12
MARKER_WORDS = 2
PRBS_WORDS = 10
LEAVES = ["ser_ckbuf", "ser_flop", "ser_latch", "ser_mux2", "fin_latch", "fin_mux"]
CLOCK_PINS = ["ck250", "ck500", "ck1g", "ck1g_b"]
SLICES = 12

# PHASES AGAINST A RISING EDGE OF ck AT 0
CK1G_RISE = 300e-12
CK500_RISE = 650e-12
CK250_RISE = 800e-12
OVERLAP = 70e-12  # ck1g and ck1g_b are both high this long after each rising edge, as the NAND latch gives
PREDRIVER_INPUT = 6.1e-15  # one predriver data input with its route share, from a charge simulation at tt

PROBES = {
    "outp": "v(outp)",
    "outn": "v(outn)",
    "m42_even": "v(xdut.m42_even)",
    "m42_odd": "v(xdut.m42_odd)",
    "ck250": "v(ck250)",
    "ck500": "v(ck500)",
    "ck1g": "v(ck1g)",
    "ck1g_b": "v(ck1g_b)",
    "c250": "v(xdut.c250)",
    "d4": "v(d4)",
    "q4": "v(xdut.q4)",
    "i_ck250": "i(vi_ck250)",
    "i_ck500": "i(vi_ck500)",
    "i_ck1g": "i(vi_ck1g)",
    "i_ck1g_b": "i(vi_ck1g_b)",
    "i_core": "i(vdd_core)",
    "i_fin": "i(vdd_fin)",
}

BENCH_DRIVER = """.subckt bench_drv in out vdd vss wn=1
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58}
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends
"""


# STIMULUS
def sent_words(markers=MARKER_WORDS, prbs=PRBS_WORDS):
    """Marker words (d0 alone, then d7 alone), then PRBS7 words; row k holds d0..d7 of word k."""
    marks = np.zeros((markers, WORD_BITS), dtype=np.int8)
    for index in range(markers):
        marks[index, 0 if index % 2 == 0 else WORD_BITS - 1] = 1
    return np.vstack([marks, prbs7(prbs * WORD_BITS).reshape(prbs, WORD_BITS)])


def pulse_clock(name, rise, high, period, vdd, strength=2):
    """Ideal clock through 50 ohm and a kit inverter pair; 50% points at rise and rise + high."""
    return (
        f"v{name} src_{name} 0 pulse(0 {vdd} {rise - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} "
        f"{high - EDGE:.4e} {period:.4e})\n"
        f"r{name} src_{name} gate_{name} 50\n"
        f"xdrv_{name} gate_{name} drv_{name} vdd_bench 0 bench_drv wn={strength}\n"
    )


def data_pwl(name, node, levels, changes, vdd):
    points = [f"0 {levels[0] * vdd}"]
    for previous, level, at in zip(levels[:-1], levels[1:], changes[1:]):
        if level != previous:
            points.append(f"{at - EDGE / 2:.4e} {previous * vdd}")
            points.append(f"{at + EDGE / 2:.4e} {level * vdd}")
    return f"{name} {node} 0 pwl({' '.join(points)})\n"


def kit_flop():
    text = spice.KIT_CELLS.read_text()
    start = text.index(".subckt sky130_fd_sc_hd__dfxtp_1 ")
    return text[start : text.index(".ends", start) + len(".ends")] + "\n"


def split_tree(text):
    """ser_tree with its final stage on its own supply pin vdd_fin, for the power split."""
    lines = []
    inside = False
    for line in text.splitlines():
        body = line.split("$")[0].split()
        if body[:2] == [".subckt", "ser_tree"]:
            inside = True
            line = line.replace(".subckt ser_tree ", ".subckt ser_tree_split ").replace(" vdd vss", " vdd vdd_fin vss")
        elif body[:1] == [".ends"]:
            inside = False
        elif inside and body and body[0].lower().startswith("x") and body[-1] == "ser_final":
            line = re.sub(r" vdd vss ", " vdd_fin vss ", line)
        lines.append(line)
    out = "\n".join(lines) + "\n"
    if ".subckt ser_tree_split " not in out or " vdd_fin vss ser_final" not in out:
        raise spice.SimulationError("ser_tree was not split: its subckt line or final-stage instance has changed")
    return out


def predriver_loads(net, vdd_net):
    """Twelve predriver inputs on one output, slice on main data, idle off, outputs left open."""
    lines = []
    for index in range(SLICES):
        tag = f"{net}{index}"
        outputs = " ".join(f"{tag}_{pin}" for pin in ["pb", "p0", "p1", "p2", "p3", "nb", "n0", "n1", "n2", "n3"])
        lines.append(
            f"xload_{tag} {net} 0 {vdd_net} 0 {vdd_net} 0 0 0 0 {vdd_net} {vdd_net} {vdd_net} "
            f"{outputs} {vdd_net} 0 predrv\n"
        )
    return "".join(lines)


def deck(words, overlap=OVERLAP, load="predrv", corner="tt", vdd=1.8, temp=27, max_step=10e-12):
    root = spice.ROOT / "circuits"
    count = len(words)
    stop = CK250_RISE + WORD_PERIOD * (count + 2) + 2 * PERIOD
    parts = [f"* ser_tree bench, {count} words, overlap {overlap * 1e12:.0f} ps, load {load}\n"]
    parts.append(spice.kit_header(corner, vdd, temp))
    parts.append(kit_flop())
    parts.append(BENCH_DRIVER)
    parts.append(spice.leaf_netlist(LEAVES))
    parts.append(split_tree((root / "assembly" / "ser_tree.sp").read_text()))
    if load == "predrv":
        parts.append((root / "predrv.sp").read_text() + "\n")

    # SUPPLIES
    parts.append(f"vdd_bench vdd_bench 0 {vdd}\nvdd_core vdd_core 0 {vdd}\nvdd_fin vdd_fin 0 {vdd}\n")
    parts.append(f"vdd_load vdd_load 0 {vdd}\n")

    # CLOCKS
    parts.append(pulse_clock("ck1g", CK1G_RISE, UI + overlap, PERIOD, vdd, 7))
    parts.append(pulse_clock("ck1g_b", CK1G_RISE + UI, UI + overlap, PERIOD, vdd, 7))
    parts.append(pulse_clock("ck500", CK500_RISE, PERIOD, 2 * PERIOD, vdd))
    parts.append(pulse_clock("ck250", CK250_RISE, 2 * PERIOD, WORD_PERIOD, vdd))
    parts.append("xdrv_launch gate_ck250 ck_launch vdd_bench 0 bench_drv wn=3\n")
    for pin in CLOCK_PINS:
        parts.append(f"vi_{pin} drv_{pin} {pin} 0\n")

    # LAUNCH FLOPS
    changes = [0.0] + [CK250_RISE + WORD_PERIOD * (index - 0.5) for index in range(1, count)]
    for bit in range(WORD_BITS):
        parts.append(data_pwl(f"vd{bit}", f"src_d{bit}", words[:, bit], changes, vdd))
        parts.append(f"rd{bit} src_d{bit} dd{bit} 50\n")
        parts.append(f"xlaunch{bit} ck_launch dd{bit} 0 0 vdd_bench vdd_bench d{bit} sky130_fd_sc_hd__dfxtp_1\n")

    # TREE AND LOADS
    pins = " ".join(f"d{bit}" for bit in range(WORD_BITS))
    parts.append(f"xdut {pins} {' '.join(CLOCK_PINS)} outp outn vdd_core vdd_fin 0 ser_tree_split\n")
    if load == "predrv":
        parts.append(predriver_loads("outp", "vdd_load"))
        parts.append(predriver_loads("outn", "vdd_load"))
    else:
        load_cap = SLICES * PREDRIVER_INPUT
        parts.append(f"cloadp outp 0 {load_cap:.4e}\ncloadn outn 0 {load_cap:.4e}\n")

    probes = " ".join(PROBES.values())
    parts.append(
        f".tran 1p {stop:.4e} 0 {max_step:.4e}\n"
        ".control\nrun\n"
        f"wrdata ser_wave.dat {probes}\n"
        ".endc\n.end\n"
    )
    return "".join(parts)


# MEASUREMENTS
def locate(received, sent):
    """Offset of the whole sent stream inside the received one, its errors, and the next best errors."""
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    if sent.ndim != 1 or received.ndim != 1 or sent.size == 0:
        raise ValueError("streams must be non-empty 1-D bit arrays")
    if not (np.isin(sent, (0, 1)).all() and np.isin(received, (0, 1)).all()):
        raise ValueError("streams must hold only 0 and 1")
    span = received.size - sent.size + 1
    if span < 2:
        raise ValueError("received stream is too short to place the sent one in two positions")
    errors = np.array([np.count_nonzero(received[start : start + sent.size] != sent) for start in range(span)])
    order = np.argsort(errors, kind="stable")
    return int(order[0]), int(errors[order[0]]), int(errors[order[1]])


def transition_times(time, value, low, high):
    """Rise and fall times between the levels low and high, one per complete edge."""
    if not low < high:
        raise ValueError("low level must sit below the high level")
    low_times, low_sense = measure.crossings(time, value, low)
    high_times, high_sense = measure.crossings(time, value, high)
    rises, falls = [], []
    for at, sense in zip(high_times, high_sense):
        if sense > 0:
            start = low_times[(low_times < at) & (low_sense > 0)]
            if start.size:
                rises.append(at - start[-1])
    for at, sense in zip(low_times, low_sense):
        if sense < 0:
            start = high_times[(high_times < at) & (high_sense < 0)]
            if start.size:
                falls.append(at - start[-1])
    if not rises or not falls:
        raise ValueError("waveform has no complete rising or falling edge")
    return np.array(rises), np.array(falls)


def retime_window(changes, clock_rising):
    """Least time from a data change to the next rising clock edge, and from the edge before it."""
    changes = np.sort(np.asarray(changes, dtype=float))
    clock_rising = np.sort(np.asarray(clock_rising, dtype=float))
    if clock_rising.size < 2:
        raise ValueError("clock needs two rising edges")
    changes = changes[(changes > clock_rising[0]) & (changes < clock_rising[-1])]
    if changes.size == 0:
        raise ValueError("no data change between the first and last clock edge")
    after = clock_rising[np.searchsorted(clock_rising, changes, side="right")]
    before = clock_rising[np.searchsorted(clock_rising, changes, side="right") - 1]
    return float(np.min(after - changes)), float(np.min(changes - before))


def edge_charge(time, current, voltage, vdd, before, after):
    """Mean charge into a pin over its rising edges and out of it over its falling edges."""
    edges, sense = measure.crossings(time, voltage, vdd / 2)
    inside = (edges - before > time[0]) & (edges + after < time[-1])
    charges = {}
    for name, want in (("rise", 1), ("fall", -1)):
        picked = edges[inside & (sense == want)]
        if picked.size == 0:
            raise ValueError(f"no complete {name} edge inside the waveform")
        values = []
        for at in picked:
            window = (time >= at - before) & (time <= at + after)
            values.append(want * np.trapezoid(current[window], time[window]))
        charges[name] = float(np.mean(values))
    return charges["rise"], charges["fall"]


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply source over [start, stop]; ngspice gives its current negative."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("power window falls outside the waveform")
    window = (time >= start) & (time <= stop)
    return -vdd * np.trapezoid(current[window], time[window]) / (stop - start)


def analyse(wave, words, vdd, overlap):
    time = wave["time"]
    sent = words.reshape(-1)
    count = len(words)
    diff = wave["outp"] - wave["outn"]
    figures = {}

    # BIT ORDER
    start = CK250_RISE + WORD_PERIOD
    crossings, _ = measure.crossings(time, diff)
    crossings = crossings[crossings > start]
    phase = measure.boundary_phase(crossings, UI)
    first = start + np.mod(phase - start, UI) + UI / 2
    centres = first + UI * np.arange(int((time[-1] - first) // UI))
    received = (measure.sample(time, diff, centres) > 0).astype(np.int8)
    offset, errors, runner_up = locate(received, sent)
    figures["bit_errors"] = errors
    figures["bits_checked"] = sent.size
    figures["next_alignment_errors"] = runner_up
    figures["latency_ns"] = (centres[offset] - UI / 2 - (CK250_RISE + WORD_PERIOD)) * 1e9

    # OUTPUT EDGES
    for net in ("outp", "outn"):
        rises, falls = transition_times(time, wave[net], 0.2 * vdd, 0.8 * vdd)
        figures[f"{net}_rise_ps"] = float(np.median(rises)) * 1e12
        figures[f"{net}_fall_ps"] = float(np.median(falls)) * 1e12
        figures[f"{net}_rise_max_ps"] = float(np.max(rises)) * 1e12
        figures[f"{net}_fall_max_ps"] = float(np.max(falls)) * 1e12
    window = (time > start) & (time < time[-1])
    even_ui, odd_ui, _ = measure.even_odd(time[window], diff[window], UI)
    figures["even_odd_ps"] = abs(even_ui - odd_ui) * 1e12

    # DELAY FROM THE RISING CLOCK TO THE OUTPUT CROSSING
    edges, sense = measure.crossings(time, wave["ck1g"], vdd / 2)
    ck_rise = edges[sense > 0]
    edges_b, sense_b = measure.crossings(time, wave["ck1g_b"], vdd / 2)
    ckb_rise = edges_b[sense_b > 0]
    clock_rise = np.sort(np.concatenate([ck_rise, ckb_rise]))
    previous = clock_rise[np.searchsorted(clock_rise, crossings) - 1]
    figures["clock_to_out_ps"] = float(np.median(crossings - previous)) * 1e12
    figures["clock_to_out_spread_ps"] = float(np.ptp(crossings - previous)) * 1e12
    for net in ("outp", "outn"):
        edges, sense = measure.crossings(time, wave[net], vdd / 2)
        edges, sense = edges[edges > start], sense[edges > start]
        delay = edges - clock_rise[np.searchsorted(clock_rise, edges) - 1]
        figures[f"{net}_rise_delay_ps"] = float(np.median(delay[sense > 0])) * 1e12
        figures[f"{net}_fall_delay_ps"] = float(np.median(delay[sense < 0])) * 1e12

    # 4:2 TO ck1g
    changes = np.concatenate(
        [measure.crossings(time, wave[net], vdd / 2)[0] for net in ("m42_even", "m42_odd")]
    )
    setup, hold = retime_window(changes[changes > start], ck_rise)
    figures["m42_setup_ps"] = setup * 1e12
    figures["m42_hold_ps"] = hold * 1e12

    # CAPTURE FLOPS AND X LATCHES
    edges, sense = measure.crossings(time, wave["c250"], vdd / 2)
    setup, hold = retime_window(measure.crossings(time, wave["d4"], vdd / 2)[0], edges[sense > 0])
    figures["capture_setup_ps"] = setup * 1e12
    figures["capture_hold_ps"] = hold * 1e12
    _, hold = retime_window(measure.crossings(time, wave["q4"], vdd / 2)[0], edges[sense > 0])
    figures["x_latch_hold_ps"] = hold * 1e12

    # CLOCK PIN LOADS
    for pin in CLOCK_PINS:
        rise, fall = edge_charge(time, wave[f"i_{pin}"], wave[pin], vdd, 100e-12, 250e-12)
        figures[f"{pin}_load_ff"] = (rise + fall) / 2 / vdd * 1e15
        rises, falls = transition_times(time, wave[pin], 0.2 * vdd, 0.8 * vdd)
        figures[f"{pin}_edge_ps"] = float(np.median(np.concatenate([rises, falls]))) * 1e12

    # POWER OVER WHOLE WORDS OF PRBS
    stop = CK250_RISE + WORD_PERIOD * (count + 1)
    begin = stop - WORD_PERIOD * min(PRBS_WORDS - 2, count - 2)
    figures["power_core_mw"] = supply_power(time, wave["i_core"], vdd, begin, stop) * 1e3
    figures["power_final_mw"] = supply_power(time, wave["i_fin"], vdd, begin, stop) * 1e3
    figures["overlap_ps"] = overlap * 1e12
    return figures


def run(workdir, overlap=OVERLAP, load="predrv", corner="tt", vdd=1.8, temp=27):
    workdir = Path(workdir)
    words = sent_words()
    text = deck(words, overlap, load, corner, vdd, temp)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, workdir, "ser_tree_bench")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wave = spice.load_wrdata(workdir / "ser_wave.dat", list(PROBES))
    figures = analyse(wave, words, vdd, overlap)
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    (workdir / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="ser_tree block bench")
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "ser"))
    parser.add_argument("--overlap-ps", type=float, default=OVERLAP * 1e12)
    parser.add_argument("--load", choices=["predrv", "cap"], default="predrv")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args(argv)
    figures = run(args.out, args.overlap_ps * 1e-12, args.load, args.corner, args.vdd, args.temp)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if figures["bit_errors"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
