"""The lane bench: block measurements, trained codes, and the whole transistor lane carrying PRBS7."""

import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bobsled import channel, measure
from bobsled.prbs import post_stream, prbs7, words
from benches import chain
from benches import model as model_bench
from benches import spice

UI = 500e-12
PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
# Each run of the lane deck holds about 2.8 GB, because every kit MOS instance expands the 48 binned
# models of its subcircuit (about 0.8 MB an instance). Signoff runs the three corners at once, so the
# bench keeps to two runs a corner: six at a time fit in the 23 GB of this machine, and nine did not.
CHUNKS = 2  # parallel runs of the lane, each from the same start state
CHUNK_WORDS = 16  # 128 PRBS7 bits a run, 256 in all
# After its PRBS each run carries a periodic segment, 1100 in the first run and 0110 in the second, for
# the even/odd figure at the pads. Its first bits wait out the reflections of the PRBS before them.
SEGMENTS = ((1, 1, 0, 0), (0, 1, 1, 0))
DUTIES = (0.45, 0.55)  # bench clock of each run, the two ends of its duty range
SEGMENT_WORDS = 4
SEGMENT_SETTLE_BITS = 8
LAUNCH_OHM = 200  # source resistance of the word sources, about a small kit flop's output
SETTLE = 8e-9  # clock receiver and dividers before the launch timing is read
# The receiver leaves its operating point within about 1.3 ns in the whole lane deck at ss and within 0.25 ns
# in the clock run, so a first edge at 1 ns was missed by the lane alone and its dividers ran one ck period
# late. Both decks see a first edge at 3 ns.
FIRST_EDGE = 3e-9
LEAD = 4e-9  # the lane's first word edge is the first edge of ck250 after this
# The last segment bit reaches the pads 11.7 ns after the last word edge at a latency of 13 bits, so the
# tail leaves 2.6 bits of latency in hand.
TAIL = 13e-9
EDGE = 30e-12

ASSEMBLY = ["clk_div", "clk_rebuild", "dl_setpath", "dl_line", "ser_tree", "dcd", "drv_side", "driver", "lane"]


# STIMULUS
def clock_sources(duty=0.55):
    """Bench clock: 50 ohm per side, each side 0.6 to 1.2 V open circuit, 30 ps edges, first rising edge at
    FIRST_EDGE."""
    width = duty * PERIOD - EDGE
    return (
        f"vckp ckp_src 0 pulse(0.6 1.2 {FIRST_EDGE} {EDGE} {EDGE} {width} {PERIOD})\n"
        f"vckn ckn_src 0 pulse(1.2 0.6 {FIRST_EDGE} {EDGE} {EDGE} {width} {PERIOD})\n"
        "rckp ckp_src ckp 50\n"
        "rckn ckn_src ckn 50\n"
    )


def kit_flop(run_dir):
    """Copy the kit's dfxtp_1 and inv_1 subcircuits beside the deck (run-time copy, never committed)."""
    text = spice.KIT_CELLS.read_text()
    cells = []
    for name in ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1"):
        start = text.index(f".subckt {name} ")
        cells.append(text[start : text.index(".ends", start) + len(".ends")])
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    path = Path(run_dir) / "kit_flop.sp"
    path.write_text("\n".join(cells) + "\n")
    return path.resolve()


def launched_source(name, node, levels, word_edges, vdd, launch):
    """One logic output as the kit flop launches it: level n leaves on rising edge n of ck250, after the
    flop's clock-to-output time of its direction and with its edge, through LAUNCH_OHM."""
    points = [f"0 {levels[0] * vdd}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] == levels[cycle - 1]:
            continue
        rising = bool(levels[cycle])
        start = word_edges[cycle] + launch["rise_delay" if rising else "fall_delay"]
        edge = launch["rise_edge" if rising else "fall_edge"]
        points.append(f"{start - edge / 2:.5e} {levels[cycle - 1] * vdd}")
        points.append(f"{start + edge / 2:.5e} {levels[cycle] * vdd}")
    return f"v{name} {node}_src 0 pwl({' '.join(points)})\nr{name} {node}_src {node} {LAUNCH_OHM}\n"


def data_sources(word_edges, vdd, main, post, launch):
    """Main and post words at the capture flops' inputs, as the logic's flops launch them, with the
    clock-to-output times and edges of the kit flop in the clock run."""
    return "".join(launched_source(f"{name}{bit}", f"{name[0]}d{bit}", stream[:, bit], word_edges, vdd, launch)
                   for bit in range(8) for name, stream in (("main", main), ("post", post)))


def code_sources(codes, vdd):
    return "".join(f"vcode_{net} {net} 0 {level * vdd}\n" for net, level in codes.items())


# DECKS
def assembly_path(name):
    return spice.ROOT / "circuits" / "assembly" / f"{name}.sp"


def assembly_text(name):
    return assembly_path(name).read_text()


def includes(header, netlist, assemblies):
    lines = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    lines += [f".include {assembly_path(name)}" for name in assemblies]
    return "\n".join(lines) + "\n"


def divider_start(vdd):
    """Divider states at t = 0 with ck low: every q high, every master open."""
    return (
        f".ic v(xlane.xdiv.xd500.q)={vdd} v(xlane.xdiv.xd500.m)=0"
        f" v(xlane.xdiv.xd250.q)={vdd} v(xlane.xdiv.xd250.m)=0"
        f" v(xlane.xdiv.xdword.q)={vdd} v(xlane.xdiv.xdword.m)=0\n"
    )


def word_clock_deck(header, netlist, vdd, stop, flop, codes, duty):
    """The clock path as the lane holds it, to find the rising edges of ck250 for the data sources, with one
    kit flop on ck250 into a capture flop, whose launch timing the data sources copy.

    ck250 follows ck's rising edge through two dividers, so ck, ck500 and ck250 carry the lane's own
    loads here: the set path and the live line at the lane's codes, and both serializer trees with their
    data and rebuilt clocks held low.
    """
    code_pins = [f"c{i}" for i in range(31)] + [f"f{i}" for i in range(7)] + ["fh", "dl_sw"]
    line_pins = " ".join(code_pins[:-1])
    latched = " ".join(f"l{pin}" for pin in code_pins)
    return (
        "* ck250 edges and the launch timing of a kit flop for the lane's data sources\n"
        + includes(header, netlist, ["clk_div", "dl_setpath", "dl_line", "ser_tree"])
        + f".include {flop}\n"
        + f"vsup vdd_lane 0 {vdd}\n"
        + clock_sources(duty)
        + "iref vdd_lane iref 100u\n"
        + code_sources({net: level for net, level in codes.items() if net in code_pins}, vdd)
        + f".subckt lane_clocks ckp ckn iref ck250 q {line_pins} dl_sw vdd vss\n"
        + "xrx ckp ckn iref ck vdd vss clk_rx\n"
        + "xdiv ck ck500 ck250 word_clk vdd vss clk_div\n"
        + "cword word_clk vss 20f\n"
        + f"xcodes ck {' '.join(code_pins)} {latched} vdd vss dl_code_latch\n"
        + "xset ck set_out ldl_sw vdd vss dl_setpath\n"
        + f"xline ck line_out {' '.join(f'l{pin}' for pin in code_pins[:-1])} vdd vss dl_line\n"
        + f"xser_main q {' '.join(['vss'] * 7)} ck250 ck500 vss vss main_p main_n vdd vss ser_tree\n"
        + f"xser_post {' '.join(['vss'] * 8)} ck250 ck500 vss vss post_p post_n vdd vss ser_tree\n"
        + ".ends\n"
        + f"xlane ckp ckn iref ck250 q {line_pins} dl_sw vdd_lane 0 lane_clocks\n"
        + "clogic ck250 0 30f\n"
        + "xlaunch ck250 dflop 0 0 vdd_lane vdd_lane q sky130_fd_sc_hd__dfxtp_1\n"
        + "xtoggle q 0 0 vdd_lane vdd_lane dflop sky130_fd_sc_hd__inv_1\n"
        + divider_start(vdd)
        + ".options klu bypass=1\n"
        + f".tran 10p {stop}\n"
        + ".control\nrun\nwrdata ck250.txt v(ck250) v(q)\n.endc\n.end\n"
    )


def launch_timing(time, ck250, q, vdd, after):
    """Kit flop launch: delay from ck250's rising edge to q's mid level, and q's edge as a 0-100% ramp taken
    from its 20-80% time, per direction, over edges after `after`. A q edge missing after a clock edge, or
    a spread of over 2 ps between edges, is an error."""
    clock = measure.edges(time, ck250, vdd / 2, 1)
    clock = clock[clock > after]
    toggles, _ = measure.crossings(time, q, vdd / 2)
    try:
        measure.edge_delays(clock[:-1], toggles[toggles < clock[-1] - WORD_PERIOD])
    except ValueError:
        raise spice.SimulationError("the launch flop does not toggle once on every edge of ck250") from None
    figures = {}
    for sense, name in ((1, "rise"), (-1, "fall")):
        mids = measure.edges(time, q, vdd / 2, sense)
        mids = mids[mids > clock[0]]
        if mids.size < 2:
            raise spice.SimulationError(f"the launch flop's q has fewer than two {name} edges")
        before = clock[np.searchsorted(clock, mids) - 1]
        delays = mids - before
        if delays.max() - delays.min() > 2e-12 or delays.max() > WORD_PERIOD / 2:
            raise spice.SimulationError(f"the launch flop's {name} delays spread or run late: {delays}")
        low = measure.edges(time, q, 0.2 * vdd, sense)
        high = measure.edges(time, q, 0.8 * vdd, sense)
        first, second = (low, high) if sense > 0 else (high, low)
        spans = [second[second > m - 100e-12][0] - first[first > m - 300e-12][0] for m in mids]
        figures[f"{name}_delay"] = float(np.mean(delays))
        figures[f"{name}_edge"] = float(np.mean(spans)) / 0.6
    return figures


LANE_PINS = (
    "ckp ckn iref " + " ".join(f"md{i}" for i in range(8)) + " " + " ".join(f"pd{i}" for i in range(8))
    + " " + " ".join(f"c{i}" for i in range(31)) + " " + " ".join(f"f{i}" for i in range(7))
    + " fh dl_sw pd_swap ps8 ps9 ps10 ps11 idle tpu0 tpu1 tpu2 tpu3 tpd0 tpd1 tpd2 tpd3"
    + " dcd_en dcd_sel dcd_swap txp txn ck250 word_clk pd_q dcd_q"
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


def settled_start(vdd):
    """Pads already driving a bit and the far-end tap at its running level, VDD/2, at t = 0.

    Left to itself the operating point puts both mux outputs at one level: 0.11 V at tt, where both pads
    sit at 0 V and the tap is empty, and 0.8 V at ff, with 1.06 A through the driver. The tap then charges
    with tau = 100 pF * (50 + 3 + 50 ohm) / 2 = 5.2 ns and closed the first PRBS bits by 30 to 40 mV at tt.
    main_p and main_n hold their charge until the first window of the final mux.
    """
    return (f".ic v(xfar.tap)={vdd / 2} v(xlane.main_p)={vdd} v(xlane.main_n)=0"
            f" v(xlane.post_p)=0 v(xlane.post_n)={vdd}\n")


def lane_deck(header, netlist, vdd, codes, word_edges, stop, main, post, launch, duty):
    data = data_sources(word_edges, vdd, main, post, launch)
    vectors = " ".join(expression for _, expression in PROBES)
    deck = (
        "* bobsled-lane, whole transistor lane with PRBS7 through pads and channel\n"
        + includes(header, netlist, ASSEMBLY)
        + f".include {spice.ROOT / 'benches' / 'channel.sp'}\n"
        + f".include {spice.ROOT / 'benches' / 'far_end.sp'}\n"
        + ".options klu bypass=1\n"
        + "\n* SUPPLIES\n"
        + f"vsup vdd_lane 0 {vdd}\n"
        + "\n* CLOCK, REFERENCE AND CODES\n"
        + clock_sources(duty)
        + "iref vdd_lane iref 100u\n"
        + code_sources(codes, vdd)
        + "\n* WORDS, LAUNCHED AS THE KIT FLOP LAUNCHES THEM ON CK250\n"
        + data
        + "\n* LANE, CHANNEL AND FAR END\n"
        + f"xlane {LANE_PINS} vdd_lane 0 lane\n"
        + "cword word_clk 0 20f\n"
        + "clogic ck250 0 30f    $ the logic's clock input, which the word sources stand for\n"
        + "xchp txp rxp 0 channel\n"
        + "xchn txn rxn 0 channel\n"
        + "xfar rxp rxn 0 far_end\n"
        + divider_start(vdd)
        + settled_start(vdd)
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
def trained_codes(header, netlist, run_dir, vdd, corner):
    """Block runs at this corner, then the logic's bring-up on the model built from them."""
    from benches import dline, driver, train

    run_dir = Path(run_dir)
    delays = dline.measure_line(header, netlist, run_dir / "dline", vdd, fine_walk=False).delays()
    sweep = driver.impedance_sweep(driver.small_header(header, netlist, run_dir / "trim"), netlist, run_dir / "trim",
                                   vdd)
    # The trim sees the open-loop chain's own even/odd, from its block run at this corner
    chain_figures = chain.run(header, netlist, run_dir / "chain", vdd)
    trained = train.train(run_dir / "training", delays, sweep, vdd,
                          f"lane bench at corner {corner}: dline block run, chain block run and the driver's "
                          "impedance sweep", chain_ps=chain_figures["chain_even_odd_ps"], corner=corner)
    codes = {"idle": 0, "pd_swap": 0, "dl_sw": trained.sw, "fh": trained.half_unit, "dcd_en": 0, "dcd_sel": 0,
             "dcd_swap": 0}
    codes.update({f"c{index}": level for index, level in enumerate(dline.coarse_levels(trained.coarse))})
    codes.update({f"f{index}": level for index, level in enumerate(dline.fine_levels(trained.fine))})
    for bank, code in (("tpu", trained.pull_up), ("tpd", trained.pull_down)):
        codes.update({f"{bank}{bit}": level for bit, level in enumerate(driver.code_bits(code))})
    codes.update({f"ps{8 + bit}": (trained.ps >> bit) & 1 for bit in range(4)})
    report = trained.report(delays)
    report["chain_even_odd_ps"] = chain_figures["chain_even_odd_ps"]
    report.update(trim_pull_up_ohm=sweep["pull_up"][trained.pull_up],
                  trim_pull_down_ohm=sweep["pull_down"][trained.pull_down])
    return codes, report, sweep


# BENCH
def chunk_streams():
    """Main and post words of each run: its share of the PRBS, then its periodic segment. The post stream
    is the logic's, one bit late and inverted across the whole sequence that each run stands for."""
    stream = prbs7(CHUNKS * CHUNK_WORDS * 8)
    runs = []
    for index, pattern in enumerate(SEGMENTS):
        first, last = index * CHUNK_WORDS * 8, (index + 1) * CHUNK_WORDS * 8
        segment = np.tile(np.array(pattern, dtype=np.int8), SEGMENT_WORDS * 8 // len(pattern))
        sequence = np.concatenate([stream[:last], segment])
        runs.append((words(sequence[first:]), words(post_stream(sequence)[first:])))
    return runs


def word_timing(header, netlist, run_dir, vdd, codes, duty, first=SETTLE):
    """Rising edges of ck250 from the first after `first`, and the kit flop's launch timing read after
    SETTLE, at one duty of the bench clock."""
    clocks_dir = Path(run_dir) / f"clocks{round(100 * duty)}"
    flop = kit_flop(clocks_dir)
    spice.run(word_clock_deck(header, netlist, vdd, SETTLE + 4 * WORD_PERIOD, flop, codes, duty), clocks_dir,
              "clocks")
    waves = read_waves(clocks_dir / "ck250.txt", ["ck250", "q"])
    edges = rising_edges(waves["time"], waves["ck250"], vdd)
    edges = edges[edges > first]
    if edges.size < 2 or abs(edges[1] - edges[0] - WORD_PERIOD) > 10e-12:
        raise spice.SimulationError(f"ck250 is not a steady 250 MHz clock after settling at {duty:.0%} duty")
    launch = launch_timing(waves["time"], waves["ck250"], waves["q"], vdd, SETTLE - WORD_PERIOD)
    return edges[0] + WORD_PERIOD * np.arange(CHUNK_WORDS + SEGMENT_WORDS), launch


def run(header, netlist, run_dir, vdd, corner):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)

    figures = {}
    codes, report, sweep = trained_codes(header, netlist, run_dir, vdd, corner)
    figures.update(report)

    # words are placed from the edges of ck250, found at each duty in a short run of the clock path with
    # one kit flop
    small_header = spice.pruned_header(header, [Path(netlist).read_text(), kit_flop(run_dir).read_text()]
                                       + [assembly_text(name) for name in ASSEMBLY], run_dir / "models")
    with ThreadPoolExecutor(max_workers=len(DUTIES)) as pool:
        timing = list(pool.map(lambda duty: word_timing(small_header, netlist, run_dir, vdd, codes, duty, LEAD),
                               DUTIES))
    for duty, (_, launch) in zip(DUTIES, timing):
        figures.update({f"launch_{name}_{round(100 * duty)}_ps": 1e12 * value for name, value in launch.items()})
    stop = max(edges[-1] for edges, _ in timing) + TAIL

    # the PRBS is cut into runs, each simulated from the same start state, the first at 45% duty
    streams = chunk_streams()
    with ThreadPoolExecutor(max_workers=CHUNKS) as pool:
        jobs = [
            pool.submit(lane_chunk, small_header, netlist, vdd, codes, word_edges, stop, run_dir / f"lane{index}",
                        main, post, launch, duty)
            for index, ((main, post), duty, (word_edges, launch)) in enumerate(zip(streams, DUTIES, timing))
        ]
        chunks = [job.result() for job in jobs]
    sim_cpu = sum(chunk["cpu_s"] for chunk in chunks)

    even_ui, odd_ui, _ = joined_even_odd([chunk["mux_edges"] for chunk in chunks])
    transistor_height = 1e3 * min(chunk["height"] for chunk in chunks)
    transistor_width = min(chunk["width_ui"] for chunk in chunks)

    # the model on the same bits and codes, with this corner's block figures, the line's loaded error and
    # the open-loop chain's own even/odd
    model_start = children_cpu()
    figures.update(chain.run(header, netlist, run_dir / "chain", vdd))
    prbs = np.concatenate([main[:CHUNK_WORDS].reshape(-1) for main, _ in streams])
    eye, _ = model_bench.model_eye(header, netlist, run_dir / "model", vdd, corner, prbs,
                                   figures["trim_pull_up_code"], figures["trim_pull_down_code"],
                                   figures["preset_post_slices"], sweep=sweep,
                                   even_odd=model_bench.edge_error(figures["dl_half_error_ps"],
                                                                   figures["chain_even_odd_ps"]))
    figures.update(model_bench.compare(eye, transistor_height, transistor_width))
    figures["model_cpu_s"] = children_cpu() - model_start
    skews = [chunk["skew"] for chunk in chunks]
    figures.update(
        bit_errors=sum(chunk["errors"] for chunk in chunks),
        bits_checked=sum(chunk["bits"] for chunk in chunks),
        eye_height_mv=transistor_height,
        eye_width_ui=transistor_width,
        even_odd_ps=1e12 * abs(measure.segment_ui_difference(chunks[0]["segment_phase"],
                                                             chunks[1]["segment_phase"], UI)),
        even_odd_mux_ps=1e12 * abs(even_ui - odd_ui),
        clock_even_odd_ps=1e12 * abs(chunks[0]["clock_halves"][0] - chunks[0]["clock_halves"][1]),
        pair_skew_ps=1e12 * max(skews, key=abs),
        common_mode_mvpp=1e3 * max(chunk["common_mode"] for chunk in chunks),
        energy_pj_per_bit=1e12 * sum(chunk["energy"] for chunk in chunks) / sum(c["energy_bits"] for c in chunks),
        retime_margin_ps=1e12 * min(chunk["margin"] for chunk in chunks),
        **{f"retime_margin_{round(100 * duty)}_ps": 1e12 * chunk["margin"] for duty, chunk in zip(DUTIES, chunks)},
        latency_bits=chunks[0]["latency"],
        lane_sim_cpu_s=sim_cpu,
        lane_cpu_s_per_bit=sim_cpu / (CHUNKS * stop / UI),
        lane_peak_rss_mb=max(chunk["peak_rss_mb"] for chunk in chunks),
    )
    return figures


def joined_even_odd(records):
    """even_odd_records over the edges of several runs on the same time base."""
    times, direction, bits = (np.concatenate(parts) for parts in zip(*records))
    return measure.even_odd_records(times, direction, bits, UI)


def lane_chunk(header, netlist, vdd, codes, word_edges, stop, chunk_dir, main, post, launch, duty):
    """One run of the whole lane deck, measured on its own."""
    deck = lane_deck(header, netlist, vdd, codes, word_edges, stop, main, post, launch, duty)
    usage = {}
    spice.run(deck, chunk_dir, "lane", usage=usage)
    return measure_chunk(chunk_dir, vdd, word_edges, main) | usage


def measure_chunk(chunk_dir, vdd, word_edges, main):
    """Figures of one run. `main` holds CHUNK_WORDS words of PRBS, then the periodic segment."""
    waves = read_waves(chunk_dir / "lane.txt", [name for name, _ in PROBES])
    time = waves["time"]

    # the lane's own ck250 must launch the words where the clock run put them
    lane_edges = rising_edges(time, waves["ck250"], vdd)
    offsets = np.min(np.abs(lane_edges[:, None] - word_edges[None, :]), axis=0)
    if offsets.max() > 5e-12:
        raise spice.SimulationError(f"the lane's ck250 is {offsets.max() * 1e12:.0f} ps off the clock run")

    start = word_edges[0] + 2e-9
    window = time >= start
    far = waves["rxp"] - waves["rxn"]
    near = waves["txp"] - waves["txn"]
    prbs = main[:CHUNK_WORDS].reshape(-1)
    eye = measure.eye(time[window], far[window], UI, start, prbs, max_latency=60)

    # Far-end bit j sits at far_bit(j); the pads carry it a channel delay earlier and the final mux a little
    # earlier still, so the PRBS windows close a nanosecond ahead of the segment there.
    def far_bit(j):
        return eye["start"] + (j + eye["latency"]) * UI

    channel_delay = channel.total_delay()
    prbs_end = far_bit(prbs.size) - channel_delay - 1e-9
    prbs_window = window & (time <= prbs_end)
    segment_start = far_bit(prbs.size + SEGMENT_SETTLE_BITS) - channel_delay
    segment_stop = far_bit(main.size) - channel_delay - UI
    if segment_stop > time[-1] or segment_stop - segment_start < 8 * UI:
        raise spice.SimulationError("the run ends before its periodic segment has reached the pads")

    # Even/odd at the final 2:1 output over the PRBS, where the rebuilt clock sets each boundary; the row's
    # figure comes from the segments at the pads, joined across runs by the caller.
    mux = waves["main_p"] - waves["main_n"]
    pads = prbs_window & (time >= measure.mid_bit_after(time, waves["txp"], waves["txn"], start, UI))
    energy_bits = int((prbs_end - start) / UI)
    energy = energy_bits * measure.energy_per_bit(time, -waves["supply"], vdd, start, start + energy_bits * UI,
                                                  energy_bits)
    return {
        "errors": eye["errors"],
        "bits": eye["bits"],
        "height": eye["height"],
        "width_ui": eye["width_ui"],
        "latency": eye["latency"],
        "mux_edges": measure.edge_records(time[prbs_window], mux[prbs_window], UI),
        "segment_phase": measure.periodic_phase(time, near, 2 * UI, segment_start, segment_stop),
        "skew": measure.pair_skew(time[pads], waves["txp"][pads], waves["txn"][pads], UI)[0],
        "common_mode": measure.common_mode_swing(time[prbs_window], waves["txp"][prbs_window],
                                                 waves["txn"][prbs_window]),
        "clock_halves": measure.clock_halves(time, waves["ck1g"], waves["ck1g_b"], vdd / 2, start),
        "energy": energy,
        "energy_bits": energy_bits,
        "margin": measure.retime_margin(time, [waves["even"], waves["odd"]], waves["ck1g"], vdd, start),
    }


def children_cpu():
    import resource

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    return spice.bench_main("lane", lambda c: run(c.header, c.netlist, c.run_dir, c.vdd, c.corner), argv)


if __name__ == "__main__":
    sys.exit(main())
