"""The lane bench: block measurements, trained codes, and the whole transistor lane carrying PRBS7."""

import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bobsled import measure
from bobsled.prbs import post_stream, prbs7, words
from benches import spice

UI = 500e-12
PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
# Each run of the lane deck holds about 2.8 GB, because every kit MOS instance expands the 48 binned
# models of its subcircuit (about 0.8 MB an instance). Signoff runs the three corners at once, so the
# bench keeps to two runs a corner: six at a time fit in the 23 GB of this machine, and nine did not.
CHUNKS = 2  # parallel runs of the lane, each from the same start state
CHUNK_WORDS = 16  # 128 bits a run, 256 in all
SETTLE = 8e-9  # clock receiver and dividers before the first word
TAIL_WORDS = 4  # pipeline and channel after the last word
EDGE = 30e-12

ASSEMBLY = ["clk_div", "clk_rebuild", "dl_setpath", "dl_line", "ser_tree", "drv_side", "driver", "lane"]


# STIMULUS
def clock_sources(duty=0.55):
    """Bench clock: 50 ohm per side, each side 0.6 to 1.2 V open circuit, 30 ps edges."""
    width = duty * PERIOD - EDGE
    return (
        f"vckp ckp_src 0 pulse(0.6 1.2 1n {EDGE} {EDGE} {width} {PERIOD})\n"
        f"vckn ckn_src 0 pulse(1.2 0.6 1n {EDGE} {EDGE} {width} {PERIOD})\n"
        "rckp ckp_src ckp 50\n"
        "rckn ckn_src ckn 50\n"
    )


def pwl(name, node, levels, changes, vdd):
    """Piecewise-linear logic source: level[i] holds from changes[i] on, with 30 ps edges."""
    points = [f"0 {levels[0] * vdd}"]
    for level, previous, at in zip(levels[1:], levels[:-1], changes[1:]):
        if level != previous:
            points.append(f"{at:.4e} {previous * vdd}")
            points.append(f"{at + EDGE:.4e} {level * vdd}")
    return f"{name} {node} 0 pwl({' '.join(points)})\n"


def kit_flop(run_dir):
    """Copy the kit's dfxtp_1 subcircuit beside the deck (run-time copy, never committed)."""
    text = spice.KIT_CELLS.read_text()
    start = text.index(".subckt sky130_fd_sc_hd__dfxtp_1 ")
    end = text.index(".ends", start) + len(".ends")
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    path = Path(run_dir) / "kit_dfxtp_1.sp"
    path.write_text(text[start:end] + "\n")
    return path.resolve()


def data_sources(word_edges, vdd, main, post):
    """Main and post words as PWL sources, each word held around one rising edge of ck250."""
    # word n sits at the flip-flop inputs from half a cycle before edge n to half a cycle after
    changes = [0.0] + [edge - WORD_PERIOD / 2 for edge in word_edges[1 : len(main)]]
    lines = []
    for bit in range(8):
        lines.append(pwl(f"vmain{bit}", f"dmain{bit}", main[:, bit], changes, vdd))
        lines.append(pwl(f"vpost{bit}", f"dpost{bit}", post[:, bit], changes, vdd))
        lines.append(f"xfmain{bit} ck250 dmain{bit} 0 0 vdd_bench vdd_bench md{bit} sky130_fd_sc_hd__dfxtp_1\n")
        lines.append(f"xfpost{bit} ck250 dpost{bit} 0 0 vdd_bench vdd_bench pd{bit} sky130_fd_sc_hd__dfxtp_1\n")
    return "".join(lines)


def code_sources(codes, vdd):
    return "".join(f"vcode_{net} {net} 0 {level * vdd}\n" for net, level in codes.items())


# DECKS
def includes(header, netlist, assemblies):
    lines = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    lines += [f".include {spice.ROOT / 'circuits' / 'assembly' / name}.sp" for name in assemblies]
    return "\n".join(lines) + "\n"


def divider_start(vdd):
    """Divider states at t = 0 with ck low: every q high, each master open where its clock is low."""
    return (
        f".ic v(xlane.xdiv.xd500.q)={vdd} v(xlane.xdiv.xd500.m)={vdd}"
        f" v(xlane.xdiv.xd250.q)={vdd} v(xlane.xdiv.xd250.m)=0"
        f" v(xlane.xdiv.xdword.q)={vdd} v(xlane.xdiv.xdword.m)=0\n"
    )


def word_clock_deck(header, netlist, vdd, stop):
    """Clock receiver and dividers alone, to find the rising edges of ck250 for the data sources."""
    return (
        "* ck250 edges for the lane's data sources\n"
        + includes(header, netlist, ["clk_div"])
        + f"vsup vdd_lane 0 {vdd}\n"
        + clock_sources()
        + "iref vdd_lane iref 100u\n"
        + ".subckt lane_clocks ckp ckn iref ck250 vdd vss\n"
        + "xrx ckp ckn iref ck vdd vss clk_rx\n"
        + "xdiv ck ck500 ck250 word_clk vdd vss clk_div\n"
        + ".ends\n"
        + "xlane ckp ckn iref ck250 vdd_lane 0 lane_clocks\n"
        + "cload250 ck250 0 80f\n"
        + divider_start(vdd)
        + f".tran 10p {stop}\n"
        + ".control\nrun\nwrdata ck250.txt v(ck250)\n.endc\n.end\n"
    )


LANE_PINS = (
    "ckp ckn iref " + " ".join(f"md{i}" for i in range(8)) + " " + " ".join(f"pd{i}" for i in range(8))
    + " " + " ".join(f"c{i}" for i in range(31)) + " " + " ".join(f"f{i}" for i in range(7))
    + " dl_sw pd_swap ps8 ps9 ps10 ps11 idle tpu0 tpu1 tpu2 tpu3 tpd0 tpd1 tpd2 tpd3"
    + " txp txn ck250 word_clk pd_q"
)

PROBES = [
    ("txp", "v(txp)"),
    ("txn", "v(txn)"),
    ("rxp", "v(rxp)"),
    ("rxn", "v(rxn)"),
    ("supply", "i(vsup)"),
    ("ck1g", "v(xlane.ck1g)"),
    ("ck1g_b", "v(xlane.ck1g_b)"),
    ("main_p", "v(xlane.main_p)"),
    ("main_n", "v(xlane.main_n)"),
    ("ck250", "v(ck250)"),
    ("even", "v(xlane.xser_main.m42_even)"),
    ("odd", "v(xlane.xser_main.m42_odd)"),
]


def lane_deck(header, netlist, vdd, codes, word_edges, stop, run_dir, main, post):
    data = data_sources(word_edges, vdd, main, post)
    vectors = " ".join(expression for _, expression in PROBES)
    deck = (
        "* bobsled-lane, whole transistor lane with PRBS7 through pads and channel\n"
        + includes(header, netlist, ASSEMBLY)
        + f".include {spice.ROOT / 'benches' / 'channel.sp'}\n"
        + f".include {spice.ROOT / 'benches' / 'far_end.sp'}\n"
        + f".include {kit_flop(run_dir)}\n"
        + ".options klu bypass=1\n"
        + "\n* SUPPLIES\n"
        + f"vsup vdd_lane 0 {vdd}\n"
        + f"vbench vdd_bench 0 {vdd}\n"
        + "\n* CLOCK, REFERENCE AND CODES\n"
        + clock_sources()
        + "iref vdd_lane iref 100u\n"
        + code_sources(codes, vdd)
        + "\n* WORDS, LAUNCHED BY KIT FLIP-FLOPS ON CK250\n"
        + data
        + "\n* LANE, CHANNEL AND FAR END\n"
        + f"xlane {LANE_PINS} vdd_lane 0 lane\n"
        + "cword word_clk 0 20f\n"
        + "xchp txp rxp 0 channel\n"
        + "xchn txn rxn 0 channel\n"
        + "xfar rxp rxn 0 far_end\n"
        + divider_start(vdd)
        + f".tran 10p {stop}\n"
        + ".control\n"
        + f"save {vectors}\n"
        + "run\n"
        + f"wrdata lane.txt {vectors}\n"
        + ".endc\n.end\n"
    )
    return deck


def read_waves(path, names):
    """wrdata columns as arrays on one strictly rising time axis (repeated breakpoints dropped)."""
    waves = spice.load_wrdata(path, names)
    keep = np.concatenate([[True], np.diff(waves["time"]) > 0])
    return {name: value[keep] for name, value in waves.items()}


def rising_edges(time, value, vdd):
    edges, sense = measure.crossings(time, value, vdd / 2)
    return edges[sense > 0]


# TRAINED CODES
def delay_codes(header, netlist, run_dir, vdd):
    """Delay-line code from the plan's calibration arithmetic over this corner's block measurements."""
    from bobsled import calib
    from benches import dline

    found = dline.measure_line(header, netlist, Path(run_dir) / "dline", vdd)
    result = calib.calibrate(found.delays())
    if result.span_error:
        raise spice.SimulationError(f"delay-line calibration failed: {result.reason}")
    levels = {f"c{index}": level for index, level in enumerate(dline.coarse_levels(result.coarse))}
    levels.update({f"f{index}": level for index, level in enumerate(dline.fine_levels(result.fine))})
    report = {
        "dl_nc": result.nc,
        "dl_nr": result.nr,
        "dl_nf": result.nf,
        "dl_coarse_code": result.coarse,
        "dl_fine_code": result.fine,
        "dl_half_error_ps": result.error_ps,
    }
    return levels, report


def trim_codes(header, netlist, run_dir, vdd):
    from benches import driver

    sweep = driver.impedance_sweep(header, netlist, Path(run_dir) / "trim", vdd)
    pull_up, pull_down = driver.choose_codes(sweep["pull_up"], sweep["pull_down"])
    levels = {}
    for bank, code in (("tpu", pull_up), ("tpd", pull_down)):
        for bit, level in enumerate(driver.code_bits(code)):
            levels[f"{bank}{bit}"] = level
    report = {
        "trim_pull_up_code": pull_up,
        "trim_pull_down_code": pull_down,
        "trim_pull_up_ohm": sweep["pull_up"][pull_up],
        "trim_pull_down_ohm": sweep["pull_down"][pull_down],
    }
    return levels, report


def preset_codes():
    from bobsled import preset

    pulse, samples = preset.channel_pulse()
    post_slices, _ = preset.choose(pulse, samples)
    levels = {f"ps{slice_index}": int(slice_index < 8 + post_slices) for slice_index in (8, 9, 10, 11)}
    return levels, {"preset_post_slices": post_slices}


# BENCH
def run(header, netlist, run_dir, vdd):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cpu_start = clock.process_time() + children_cpu()

    figures = {}
    codes = {"idle": 0, "pd_swap": 0, "dl_sw": 0}
    for part in (delay_codes(header, netlist, run_dir, vdd), trim_codes(header, netlist, run_dir, vdd),
                 preset_codes()):
        levels, report = part
        codes.update(levels)
        figures.update(report)

    # words are placed from the edges of ck250, found in a short run of the clock path
    clocks_dir = run_dir / "clocks"
    spice.run(word_clock_deck(header, netlist, vdd, SETTLE + 3 * WORD_PERIOD), clocks_dir, "clocks")
    waves = read_waves(clocks_dir / "ck250.txt", ["ck250"])
    edges = rising_edges(waves["time"], waves["ck250"], vdd)
    edges = edges[edges > SETTLE]
    if edges.size < 2 or abs(edges[1] - edges[0] - WORD_PERIOD) > 10e-12:
        raise spice.SimulationError("ck250 is not a steady 250 MHz clock after settling")
    word_edges = edges[0] + WORD_PERIOD * np.arange(CHUNK_WORDS)
    stop = word_edges[-1] + TAIL_WORDS * WORD_PERIOD

    # the PRBS is cut into chunks, each simulated from the same start state
    stream = prbs7(CHUNKS * CHUNK_WORDS * 8)
    main_words, post_words = words(stream), words(post_stream(stream))
    sim_start = children_cpu()
    with ThreadPoolExecutor(max_workers=CHUNKS) as pool:
        jobs = [
            pool.submit(lane_chunk, header, netlist, vdd, codes, word_edges, stop, run_dir / f"lane{index}",
                        main_words[index * CHUNK_WORDS : (index + 1) * CHUNK_WORDS],
                        post_words[index * CHUNK_WORDS : (index + 1) * CHUNK_WORDS])
            for index in range(CHUNKS)
        ]
        chunks = [job.result() for job in jobs]
    sim_cpu = children_cpu() - sim_start

    bits = sum(chunk["bits"] for chunk in chunks)
    even_ui, odd_ui, _ = joined_even_odd([chunk["mux_edges"] for chunk in chunks])
    pads_even_ui, pads_odd_ui, _ = joined_even_odd([chunk["pad_edges"] for chunk in chunks])
    figures.update(
        bit_errors=sum(chunk["errors"] for chunk in chunks),
        bits_checked=bits,
        eye_height_mv=1e3 * min(chunk["height"] for chunk in chunks),
        eye_width_ui=min(chunk["width_ui"] for chunk in chunks),
        even_odd_ps=1e12 * abs(even_ui - odd_ui),
        even_odd_pads_ps=1e12 * abs(pads_even_ui - pads_odd_ui),
        clock_even_odd_ps=1e12 * abs(chunks[0]["clock_halves"][0] - chunks[0]["clock_halves"][1]),
        energy_pj_per_bit=1e12 * sum(chunk["energy"] for chunk in chunks) / sum(c["energy_bits"] for c in chunks),
        retime_margin_ps=1e12 * min(chunk["margin"] for chunk in chunks),
        latency_bits=chunks[0]["latency"],
        lane_sim_cpu_s=sim_cpu,
        lane_cpu_s_per_bit=sim_cpu / (CHUNKS * stop / UI),
        bench_cpu_s=clock.process_time() + children_cpu() - cpu_start,
    )
    return figures


def joined_even_odd(records):
    """even_odd_records over the edges of several runs on the same time base."""
    times, direction, bits = (np.concatenate(parts) for parts in zip(*records))
    return measure.even_odd_records(times, direction, bits, UI)


def lane_chunk(header, netlist, vdd, codes, word_edges, stop, chunk_dir, main, post):
    """One run of the whole lane deck, measured on its own."""
    deck = lane_deck(header, netlist, vdd, codes, word_edges, stop, chunk_dir, main, post)
    spice.run(deck, chunk_dir, "lane")
    return measure_chunk(chunk_dir, vdd, word_edges, main)


def measure_chunk(chunk_dir, vdd, word_edges, main):
    waves = read_waves(chunk_dir / "lane.txt", [name for name, _ in PROBES])
    time = waves["time"]

    # each word must sit still around the edge of the lane's own ck250 that launches it
    lane_edges = rising_edges(time, waves["ck250"], vdd)
    nearest = np.min(np.abs(lane_edges[:, None] - (word_edges[1:] - WORD_PERIOD / 2)[None, :]))
    if nearest < WORD_PERIOD / 4:
        raise spice.SimulationError(f"a word changes {nearest * 1e12:.0f} ps from an edge of ck250")

    start = word_edges[0] + 2e-9
    window = time >= start
    far = waves["rxp"] - waves["rxn"]
    near = waves["txp"] - waves["txn"]
    eye = measure.eye(time[window], far[window], UI, start, main.reshape(-1), max_latency=60)
    # Even/odd UI at the final 2:1 output, where the rebuilt clock sets each boundary. The predrivers and
    # slices treat every bit alike and add no even/odd term, while the pad crossings carry about 15 ps rms
    # of pattern jitter from the channel; the pad figure is printed beside it for comparison.
    # Runs share one time base and one clock, so their edges are joined before the classes are named.
    mux = waves["main_p"] - waves["main_n"]
    energy_bits = int((time[-1] - start) / UI) - 1
    energy = energy_bits * measure.energy_per_bit(time, -waves["supply"], vdd, start, start + energy_bits * UI,
                                                  energy_bits)
    return {
        "errors": eye["errors"],
        "bits": eye["bits"],
        "height": eye["height"],
        "width_ui": eye["width_ui"],
        "latency": eye["latency"],
        "mux_edges": measure.edge_records(time[window], mux[window], UI),
        "pad_edges": measure.edge_records(time[window], near[window], UI),
        "clock_halves": measure.clock_halves(time, waves["ck1g"], waves["ck1g_b"], vdd / 2, start),
        "energy": energy,
        "energy_bits": energy_bits,
        "margin": measure.retime_margin(time, [waves["even"], waves["odd"]], waves["ck1g"], vdd, start),
    }


def children_cpu():
    import resource

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    header, netlist = spice.signoff_header()
    run_dir = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "lane"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        figures = run(header, netlist, run_dir, vdd)
    except (spice.SimulationError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
