import argparse
import json
import resource
import sys
from pathlib import Path

import numpy as np

from bobsled import measure
from bobsled.measure import edge_delays, edges
from benches import spice

PERIOD = 1e-9
EDGE = 30e-12
LINE_DELAY = 500e-12
DUTIES = (0.45, 0.55)
SETTLE = 3e-9

FRONT_LEAVES = ["clk_rx", "div2"]
REBUILD_LEAVES = ["pulse_gen", "sr_latch", "ck1g_buf"]

# LOAD ESTIMATES
LINE_INPUTS_F = 30e-15  # set path, live line and master line inputs on ck
CK500_LOAD_F = 30e-15
CK250_LOAD_F = 80e-15
WORD_CLK_LOAD_F = 20e-15
CK1G_LOAD_F = 40e-15

BENCH_DRIVER = """.subckt bench_drv in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
"""


def tag(duty):
    return f"{round(duty * 100):d}"


def pulse(low, high, first_rise, high_time):
    """Clock source with its 50% points at first_rise and first_rise + high_time, 30 ps ramps."""
    return (
        f"pulse({low} {high} {first_rise - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} "
        f"{high_time - EDGE:.4e} {PERIOD:.4e})"
    )


# MEASUREMENTS
def high_low(time, value, level):
    """Mean high time and mean low time, over whole pulses only."""
    rising = edges(time, value, level, 1)
    falling = edges(time, value, level, -1)
    if rising.size < 2 or falling.size < 2:
        raise ValueError("waveform needs two rising and two falling edges")
    high = edge_delays(rising, falling)
    low = edge_delays(falling, rising)
    return float(np.mean(high)), float(np.mean(low))


def rise_fall(time, value, low, high):
    """Mean rise and fall times between the levels low and high."""
    if not low < high:
        raise ValueError("low level must sit below the high level")
    rise = edge_delays(edges(time, value, low, 1), edges(time, value, high, 1))
    fall = edge_delays(edges(time, value, high, -1), edges(time, value, low, -1))
    return float(np.mean(rise)), float(np.mean(fall))


def toggles(time, value, level):
    """Crossing times in both directions."""
    times, _ = measure.crossings(time, value, level)
    return times


def since_last(events, reference):
    """Time from the latest reference edge to each event; events before the first reference are dropped."""
    events = np.sort(np.asarray(events, dtype=float))
    reference = np.sort(np.asarray(reference, dtype=float))
    if reference.size == 0:
        raise ValueError("no reference edge")
    events = events[events >= reference[0]]
    if events.size == 0:
        raise ValueError("no event after the first reference edge")
    return events - reference[np.searchsorted(reference, events, side="right") - 1]


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply source over [start, stop]; ngspice gives its current negative."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1:
        raise ValueError("time and current must be equal 1-D arrays")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("power window falls outside the waveform")
    window = (time >= start) & (time <= stop)
    return float(-vdd * np.trapezoid(current[window], time[window]) / (stop - start))


def settled(wave, start):
    pick = wave["time"] >= start
    return {name: values[pick] for name, values in wave.items()}


# FRONT END: RECEIVER AND DIVIDERS
def front_deck(corner, vdd, temp, stop, max_step):
    parts = ["* clock receiver and dividers, 45 and 55 percent duty\n", spice.kit_header(corner, vdd, temp)]
    parts.append(spice.leaf_netlist(FRONT_LEAVES))
    parts.append((spice.ROOT / "circuits" / "assembly" / "clk_div.sp").read_text() + "\n")
    parts.append(f"vbench vdd_bench 0 {vdd}\n")
    initial = []
    probes = []
    for duty in DUTIES:
        t = tag(duty)
        high = duty * PERIOD

        # 50 ohm sources, 0.6 to 1.2 V open circuit
        parts.append(f"vp{t} srcp{t} 0 {pulse(0.6, 1.2, 100e-12, high)}\n")
        parts.append(f"vn{t} srcn{t} 0 {pulse(1.2, 0.6, 100e-12, high)}\n")
        parts.append(f"rp{t} srcp{t} ckp{t} 50\nrn{t} srcn{t} ckn{t} 50\n")
        parts.append(f"iref{t} vdd_bench iref{t} 100u\n")

        parts.append(f"vrx{t} vdd_rx{t} 0 {vdd}\nvdiv{t} vdd_div{t} 0 {vdd}\n")
        parts.append(f"xrx{t} ckp{t} ckn{t} iref{t} ck{t} vdd_rx{t} 0 clk_rx\n")
        parts.append(f"cline{t} ck{t} 0 {LINE_INPUTS_F:.3e}\n")
        parts.append(f"xdiv{t} ck{t} ck500_{t} ck250_{t} word_{t} vdd_div{t} 0 clk_div\n")
        parts.append(f"c500_{t} ck500_{t} 0 {CK500_LOAD_F:.3e}\n")
        parts.append(f"c250_{t} ck250_{t} 0 {CK250_LOAD_F:.3e}\n")
        parts.append(f"cword_{t} word_{t} 0 {WORD_CLK_LOAD_F:.3e}\n")

        # Every divider starts with q high (output low). ck starts low, so the falling-edge stage has its
        # slave open and needs m = q, while the other two have their master open and need m = not q.
        initial.append(
            f"v(xdiv{t}.xd500.q)={vdd} v(xdiv{t}.xd500.m)=0 v(xdiv{t}.xd250.q)={vdd} v(xdiv{t}.xd250.m)=0 "
            f"v(xdiv{t}.xdword.q)={vdd} v(xdiv{t}.xdword.m)=0"
        )
        probes += [
            f"v(ckp{t})", f"v(ckn{t})", f"v(ck{t})", f"v(ck500_{t})", f"v(ck250_{t})", f"v(word_{t})",
            f"i(vrx{t})", f"i(vdiv{t})",
        ]
    parts.append(".ic " + " ".join(initial) + "\n")
    parts.append(transient_tail(stop, max_step, "front_wave.dat", probes))
    return "".join(parts), probes


def transient_tail(stop, max_step, data, probes):
    return (
        f".tran 1p {stop:.4e} 0 {max_step:.4e}\n"
        ".control\nrun\n"
        f"wrdata {data} {' '.join(probes)}\n"
        ".endc\n.end\n"
    )


def front_figures(wave, vdd, duty):
    t = tag(duty)
    mid = vdd / 2
    time = wave["time"]
    figures = {}

    # RECEIVER
    diff = wave[f"v(ckp{t})"] - wave[f"v(ckn{t})"]
    ck = wave[f"v(ck{t})"]
    in_rise = edges(time, diff, 0.0, 1)
    in_fall = edges(time, diff, 0.0, -1)
    ck_rise = edges(time, ck, mid, 1)
    ck_fall = edges(time, ck, mid, -1)
    figures[f"rx{t}_delay_rise_ps"] = float(np.mean(edge_delays(in_rise, ck_rise))) * 1e12
    figures[f"rx{t}_delay_fall_ps"] = float(np.mean(edge_delays(in_fall, ck_fall))) * 1e12
    high, low = high_low(time, ck, mid)
    figures[f"rx{t}_duty_pct"] = 100 * high / (high + low)
    rise, fall = rise_fall(time, ck, 0.2 * vdd, 0.8 * vdd)
    figures[f"rx{t}_rise_ps"] = rise * 1e12
    figures[f"rx{t}_fall_ps"] = fall * 1e12
    figures[f"rx{t}_swing_mvppd"] = float(np.ptp(diff)) * 1e3
    figures[f"rx{t}_power_mw"] = mean_power(time, wave[f"i(vrx{t})"], vdd, time[0], time[-1]) * 1e3

    # DIVIDERS
    ck500 = wave[f"v(ck500_{t})"]
    ck250 = wave[f"v(ck250_{t})"]
    word = wave[f"v(word_{t})"]
    figures[f"div{t}_ck500_delay_ps"] = float(np.mean(edge_delays(ck_fall, toggles(time, ck500, mid)))) * 1e12
    ck500_phase = since_last(toggles(time, ck500, mid), ck_rise)
    figures[f"div{t}_ck500_after_ck_rise_ps"] = float(np.mean(ck500_phase)) * 1e12
    ck500_rise = edges(time, ck500, mid, 1)
    ck250_rise = edges(time, ck250, mid, 1)
    figures[f"div{t}_ck250_delay_ps"] = float(np.mean(edge_delays(ck500_rise, toggles(time, ck250, mid)))) * 1e12
    figures[f"div{t}_word_delay_ps"] = float(np.mean(edge_delays(ck250_rise, toggles(time, word, mid)))) * 1e12
    word_rise = edges(time, word, mid, 1)
    figures[f"div{t}_word_period_ns"] = float(np.mean(np.diff(word_rise))) * 1e9
    for name, net in (("ck500", ck500), ("ck250", ck250), ("word", word)):
        rise, fall = rise_fall(time, net, 0.2 * vdd, 0.8 * vdd)
        figures[f"div{t}_{name}_rise_ps"] = rise * 1e12
        figures[f"div{t}_{name}_fall_ps"] = fall * 1e12
    figures[f"div{t}_power_mw"] = mean_power(time, wave[f"i(vdiv{t})"], vdd, time[0], time[-1]) * 1e3
    return figures


# REBUILT HALF-RATE CLOCK
def rebuild_deck(corner, vdd, temp, stop, max_step):
    parts = ["* clock rebuild, set and line edges 500 ps apart, 45 and 55 percent duty\n"]
    parts.append(spice.kit_header(corner, vdd, temp))
    parts.append(spice.leaf_netlist(REBUILD_LEAVES))
    parts.append((spice.ROOT / "circuits" / "assembly" / "clk_rebuild.sp").read_text() + "\n")
    parts.append(BENCH_DRIVER)
    parts.append(f"vbench vdd_bench 0 {vdd}\n")
    probes = []
    for duty in DUTIES:
        t = tag(duty)
        high = duty * PERIOD

        # two inverters after each source keep the polarity of the source
        for name, first in (("set", 100e-12), ("line", 100e-12 + LINE_DELAY)):
            parts.append(f"v{name}{t} src_{name}{t} 0 {pulse(0, vdd, first, high)}\n")
            parts.append(f"r{name}{t} src_{name}{t} gate_{name}{t} 50\n")
            parts.append(f"xdrv_{name}{t} gate_{name}{t} {name}_in{t} vdd_bench 0 bench_drv\n")

        parts.append(f"vrb{t} vdd_rb{t} 0 {vdd}\n")
        parts.append(f"xrb{t} set_in{t} line_in{t} ck1g_{t} ck1g_b_{t} vdd_rb{t} 0 clk_rebuild\n")
        parts.append(f"cq{t} ck1g_{t} 0 {CK1G_LOAD_F:.3e}\ncqb{t} ck1g_b_{t} 0 {CK1G_LOAD_F:.3e}\n")
        probes += [
            f"v(set_in{t})", f"v(line_in{t})", f"v(ck1g_{t})", f"v(ck1g_b_{t})", f"v(xrb{t}.set_b)",
            f"v(xrb{t}.reset_b)", f"i(vrb{t})",
        ]
    parts.append(transient_tail(stop, max_step, "rebuild_wave.dat", probes))
    return "".join(parts), probes


def rebuild_figures(wave, vdd, duty):
    t = tag(duty)
    mid = vdd / 2
    time = wave["time"]
    figures = {}
    set_rise = edges(time, wave[f"v(set_in{t})"], mid, 1)
    line_rise = edges(time, wave[f"v(line_in{t})"], mid, 1)
    ck1g = wave[f"v(ck1g_{t})"]
    ck1g_b = wave[f"v(ck1g_b_{t})"]
    q_rise = edges(time, ck1g, mid, 1)
    qb_rise = edges(time, ck1g_b, mid, 1)

    # EDGE DELAYS
    set_delay = float(np.mean(edge_delays(set_rise, q_rise)))
    line_delay = float(np.mean(edge_delays(line_rise, qb_rise)))
    figures[f"rb{t}_set_delay_ps"] = set_delay * 1e12
    figures[f"rb{t}_line_delay_ps"] = line_delay * 1e12
    figures[f"rb{t}_delay_mismatch_ps"] = (line_delay - set_delay) * 1e12

    # HALF PERIODS, RISE TO RISE
    first = float(np.mean(edge_delays(q_rise, qb_rise)))
    second = float(np.mean(edge_delays(qb_rise, q_rise)))
    figures[f"rb{t}_ck1g_to_ck1g_b_ps"] = first * 1e12
    figures[f"rb{t}_ck1g_b_to_ck1g_ps"] = second * 1e12
    figures[f"rb{t}_ui_difference_ps"] = (first - second) * 1e12

    # LEVELS AND EDGES
    high, low = high_low(time, ck1g, mid)
    figures[f"rb{t}_ck1g_high_ps"] = high * 1e12
    figures[f"rb{t}_ck1g_low_ps"] = low * 1e12
    overlap = edge_delays(qb_rise, edges(time, ck1g, mid, -1))
    figures[f"rb{t}_overlap_ps"] = float(np.mean(overlap)) * 1e12
    for name, net in (("ck1g", ck1g), ("ck1g_b", ck1g_b)):
        rise, fall = rise_fall(time, net, 0.2 * vdd, 0.8 * vdd)
        figures[f"rb{t}_{name}_rise_ps"] = rise * 1e12
        figures[f"rb{t}_{name}_fall_ps"] = fall * 1e12
    set_pulse, _ = high_low(time, vdd - wave[f"v(xrb{t}.set_b)"], mid)
    reset_pulse, _ = high_low(time, vdd - wave[f"v(xrb{t}.reset_b)"], mid)
    figures[f"rb{t}_set_pulse_ps"] = set_pulse * 1e12
    figures[f"rb{t}_reset_pulse_ps"] = reset_pulse * 1e12
    figures[f"rb{t}_power_mw"] = mean_power(time, wave[f"i(vrb{t})"], vdd, time[0], time[-1]) * 1e3
    return figures


# RUNS
def simulate(text, probes, workdir, name, wave_file):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, workdir, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wave = spice.load_wrdata(Path(workdir) / wave_file, probes)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return wave, cpu


def run_front(workdir, corner="tt", vdd=1.8, temp=27):
    text, probes = front_deck(corner, vdd, temp, stop=27e-9, max_step=2e-12)
    wave, cpu = simulate(text, probes, workdir, "clock_front", "front_wave.dat")
    wave = settled(wave, SETTLE)
    figures = {}
    for duty in DUTIES:
        figures.update(front_figures(wave, vdd, duty))
    figures["front_cpu_s"] = cpu
    return figures


def run_rebuild(workdir, corner="tt", vdd=1.8, temp=27):
    # a max step of 1 ps stalls ngspice at a source breakpoint, so 1.5 ps is used
    text, probes = rebuild_deck(corner, vdd, temp, stop=12e-9, max_step=1.5e-12)
    wave, cpu = simulate(text, probes, workdir, "clock_rebuild", "rebuild_wave.dat")
    wave = settled(wave, SETTLE)
    figures = {}
    for duty in DUTIES:
        figures.update(rebuild_figures(wave, vdd, duty))
    figures["rebuild_cpu_s"] = cpu
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="clock block benches (receiver, dividers, rebuild)")
    parser.add_argument("bench", choices=["front", "rebuild", "all"], nargs="?", default="all")
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "clock"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args(argv)
    figures = {}
    if args.bench in ("front", "all"):
        figures.update(run_front(args.out, args.corner, args.vdd, args.temp))
    if args.bench in ("rebuild", "all"):
        figures.update(run_rebuild(args.out, args.corner, args.vdd, args.temp))
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / f"figures_{args.bench}.json").write_text(json.dumps(figures, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
