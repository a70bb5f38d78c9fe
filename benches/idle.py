import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bobsled import calib, measure
from benches import dline, lane, skew, spice
from benches.logic import sim

UI = 500e-12
WORD_PERIOD = 8 * UI
DUTY = 0.55  # bench clock, the duty the line is calibrated at
WORDS_BEFORE = 1  # whole words checked on each side of idle
WORDS_AFTER = 1
TAIL = 14e-9  # serializer latency and the last byte, after the last checked launch edge
SETTLED = 20e-3  # differential below which the pads count as settled in idle, V
LOGIC_MODULE = "benches.idle_logic"
LOGIC_SET = "tt"  # model answers that bring the logic to ready; only its streams are used here

PROBES = [
    ("txp", "v(txp)"),
    ("txn", "v(txn)"),
    ("ck250", "v(ck250)"),
    ("supply", "i(vsup)"),
]


class IdleError(RuntimeError):
    pass


# LOGIC STREAMS
def logic_record(run_dir):
    """Per ck250 cycle, the logic's main_o, post_o, idle_o and ps_o, and whether the byte was sent, through
    a word stream, an idle entry and an idle exit (Icarus)."""
    run_dir = Path(run_dir).resolve()
    record = run_dir / "record.json"
    if record.exists():
        record.unlink()
    try:
        simulator = sim.build(run_dir / "sim")
        results = sim.run(simulator, LOGIC_MODULE, run_dir / "sim",
                          {"IDLE_RECORD": str(record), "IDLE_SET": LOGIC_SET}, name="idle")
        _, failed = sim.read_results(results, ["idle_streams"])
    except sim.BenchError as error:
        raise IdleError(str(error)) from None
    if failed:
        raise IdleError(f"the logic run failed (see {run_dir / 'sim' / 'idle.log'})")
    return read_record(record)


def read_record(path):
    try:
        data = json.loads(Path(path).read_text())
        words = [int(word) for word in data["words"]]
        cycles = [{key: int(cycle[key]) for key in ("main", "post", "idle", "sent", "ps")}
                  for cycle in data["cycles"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise IdleError(f"no logic record in {path}: {error}") from None
    if not cycles:
        raise IdleError(f"{path} holds no cycles")
    return words, cycles


def bits_of(value, count=8):
    return [(value >> bit) & 1 for bit in range(count)]


def word_ids(cycles, words):
    """Driven word of each sent byte (its index in `words`), -1 for a byte not sent.

    Each run of sent bytes must be a stretch of the driven words' bytes, low byte first.
    """
    stream = []
    for word in words:
        stream += [word & 0xFF, word >> 8]
    ids = [-1] * len(cycles)
    index = 0
    while index < len(cycles):
        if not cycles[index]["sent"]:
            index += 1
            continue
        end = index
        while end < len(cycles) and cycles[end]["sent"]:
            end += 1
        run = [cycles[k]["main"] for k in range(index, end)]
        places = [start for start in range(len(stream) - len(run) + 1) if stream[start:start + len(run)] == run]
        if len(places) != 1:
            raise IdleError(f"sent bytes {index} to {end - 1} match the driven words in {len(places)} places")
        for k in range(index, end):
            ids[k] = (places[0] + k - index) // 2
        index = end
    return ids


def window(words, cycles, before=WORDS_BEFORE, after=WORDS_AFTER):
    """The cycles that the deck carries: `before` whole words ahead of the first quiet byte, the quiet
    bytes, and `after` whole words past them, extended to the end of the driver's idle."""
    ids = word_ids(cycles, words)
    sent = np.array([cycle["sent"] for cycle in cycles])
    idle = np.array([cycle["idle"] for cycle in cycles])
    started = np.nonzero(sent)[0]
    if started.size == 0:
        raise IdleError("the logic sent no byte")
    quiet = np.nonzero(sent[started[0]:] == 0)[0]
    if quiet.size == 0:
        raise IdleError("the logic never stopped sending")
    first_quiet = started[0] + quiet[0]
    resumed = np.nonzero(sent[first_quiet:])[0]
    if resumed.size == 0:
        raise IdleError("the logic never resumed sending")
    last_quiet = first_quiet + resumed[0] - 1

    whole = {}
    for k, word in enumerate(ids):
        if word >= 0:
            whole.setdefault(word, []).append(k)
    whole = {word: ks for word, ks in whole.items() if len(ks) == 2}
    early = sorted(word for word, ks in whole.items() if ks[1] < first_quiet)
    late = sorted(word for word, ks in whole.items() if ks[0] > last_quiet)
    if len(early) < before or len(late) < after:
        raise IdleError("the record holds too few whole words around idle")
    start = whole[early[-before]][0]
    stop = whole[late[after - 1]][1]
    driver_idle = np.nonzero(idle[first_quiet:])[0]
    if driver_idle.size:
        run_end = first_quiet + driver_idle[0]
        while run_end + 1 < len(cycles) and idle[run_end + 1]:
            run_end += 1
        stop = max(stop, run_end + 1)
    if stop >= len(cycles):
        raise IdleError("the record ends before the driver leaves idle")
    chosen = cycles[start:stop + 1]
    return {
        "main": np.array([bits_of(cycle["main"]) for cycle in chosen], dtype=np.int8),
        "post": np.array([bits_of(cycle["post"]) for cycle in chosen], dtype=np.int8),
        "idle": np.array([cycle["idle"] for cycle in chosen], dtype=np.int8),
        "sent": np.array([cycle["sent"] for cycle in chosen], dtype=np.int8),
        "word": np.array(ids[start:stop + 1]),
        "ps": chosen[0]["ps"],
    }


# DECK
def deck(header, netlist, vdd, codes, word_edges, stop, streams, launch):
    vectors = " ".join(expression for _, expression in PROBES)
    return (
        "* bobsled-lane, idle entry and exit at the near-end pads\n"
        + lane.includes(header, netlist, lane.ASSEMBLY)
        + f".include {spice.ROOT / 'benches' / 'far_end.sp'}\n"
        + ".options klu bypass=1\n"
        + "\n* SUPPLIES\n"
        + f"vsup vdd_lane 0 {vdd}\n"
        + "\n* CLOCK, REFERENCE AND CODES\n"
        + lane.clock_sources(DUTY)
        + "iref vdd_lane iref 100u\n"
        + lane.code_sources(codes, vdd)
        + "\n* LOGIC OUTPUTS, LAUNCHED AS THE KIT FLOP LAUNCHES THEM ON CK250\n"
        + lane.data_sources(word_edges, vdd, streams["main"], streams["post"], launch)
        + lane.launched_source("idle", "idle", streams["idle"], word_edges, vdd, launch)
        + "\n* LANE AND FAR-END LOAD AT THE PADS\n"
        + f"xlane {lane.LANE_PINS} vdd_lane 0 lane\n"
        + "cword word_clk 0 20f\n"
        + "clogic ck250 0 30f\n"
        + "xfar txp txn 0 far_end\n"
        + lane.divider_start(vdd)
        + f".ic v(xfar.tap)={vdd / 2}\n"
        + f".tran 10p {stop:.5e}\n"
        + ".control\n"
        + f"save {vectors}\n"
        + "run\n"
        + f"wrdata idle.txt {vectors}\n"
        + ".endc\n.end\n"
    )


# MEASUREMENTS
def data_threshold(time, diff, start):
    """Half the pads' data level: half the 95th percentile of |diff| after start, on a 5 ps grid."""
    grid = np.arange(start, time[-1], 5e-12)
    if grid.size < 100:
        raise ValueError("too little waveform after the first word")
    level = float(np.percentile(np.abs(np.interp(grid, time, diff)), 95))
    if not level > 0:
        raise ValueError("the pads carry no differential signal")
    return level / 2


def bit_phase(time, diff, threshold, start):
    """Bit boundary phase from the zero crossings that run from one data level to the other in a UI."""
    times, _ = measure.crossings(time, diff)
    times = times[(times > start + UI) & (times < time[-1] - UI)]
    before = np.interp(times - UI / 2, time, diff)
    after = np.interp(times + UI / 2, time, diff)
    clean = (np.abs(before) > threshold) & (np.abs(after) > threshold) & (np.sign(before) != np.sign(after))
    if np.count_nonzero(clean) < 8:
        raise ValueError("fewer than 8 clean data edges at the pads")
    return measure.boundary_phase(times[clean], UI)


def symbols(time, diff, centres, threshold):
    """1 or 0 where the pads sit beyond the threshold, -1 where they are near zero (idle or cut)."""
    value = measure.sample(time, diff, centres)
    return np.where(value > threshold, 1, np.where(value < -threshold, 0, -1)).astype(np.int8)


def align(received, expected, sent, least=0):
    """Bit offset of the expected stream in the received symbols, `least` or more. A sent bit counts as an
    error unless it is received, and a quiet bit (zero data or idle) if the pads carry a one. The best
    offset must beat every other."""
    span = received.size - expected.size + 1
    if span < least + 2:
        raise ValueError("the pads' record is too short to place the stream")
    errors = np.array([np.count_nonzero(np.where(sent, received[start:start + expected.size] != expected,
                                                 received[start:start + expected.size] == 1))
                       if start >= least else expected.size + 1 for start in range(span)])
    order = np.argsort(errors, kind="stable")
    if errors[order[0]] == errors[order[1]]:
        raise ValueError("the stream fits the pads equally well at two offsets")
    return int(order[0]), int(errors[order[0]])


def checked_words(streams):
    """First and last quiet byte, the cycles of each whole word before and after them, and those of each
    word that the logic split (one byte sent, the other quiet)."""
    sent, word = np.asarray(streams["sent"]), np.asarray(streams["word"])
    if not (len(sent) == len(word) == len(streams["main"]) == len(streams["idle"])):
        raise ValueError("the streams differ in length")
    quiet = np.nonzero(sent == 0)[0]
    if quiet.size == 0 or np.any(np.diff(quiet) != 1):
        raise ValueError("the streams need one run of quiet bytes")
    first_quiet, last_quiet = int(quiet[0]), int(quiet[-1])
    groups = {}
    for k in np.nonzero(sent)[0]:
        groups.setdefault(int(word[k]), []).append(int(k))
    before = sorted(ks for ks in groups.values() if len(ks) == 2 and ks[1] < first_quiet)
    after = sorted(ks for ks in groups.values() if len(ks) == 2 and ks[0] > last_quiet)
    if not before or not after:
        raise ValueError("no whole word on one side of idle")
    split = [ks for ks in groups.values() if len(ks) == 1 and before[0][0] < ks[0] < after[-1][1]]
    return first_quiet, last_quiet, before, after, split


def crossing_near(time, value, level, at, sense):
    """Last crossing of level in direction sense before at (sense < 0: falling below), or the first
    after at (sense > 0: rising above)."""
    times, direction = measure.crossings(time, value, level)
    if sense < 0:
        found = times[(times < at) & (direction < 0)]
        return float(found[-1]) if found.size else None
    found = times[(times > at) & (direction > 0)]
    return float(found[0]) if found.size else None


def measure_pads(time, true, complement, supply, word_edges, streams, vdd):
    """Words at the pads, idle level and the entry and exit delays.

    word_edges[k] is the rising edge of ck250 that launches cycle k of the streams.
    """
    diff = np.asarray(true) - np.asarray(complement)
    main, sent, idle = streams["main"], streams["sent"], streams["idle"]
    cycles = len(main)
    if len(word_edges) <= cycles:
        raise ValueError("streams and ck250 edges disagree in length")
    first_quiet, last_quiet, before, after, split = checked_words(streams)
    start = word_edges[0]
    threshold = data_threshold(time, diff, start)
    phase = bit_phase(time, diff, threshold, start)

    # BIT ALIGNMENT UP TO THE LAST CHECKED BYTE
    checked = after[-1][1] + 1
    first = start + np.mod(phase - start, UI)
    centres = first + UI / 2 + UI * np.arange(int((time[-1] - first) // UI) - 1)
    received = symbols(time, diff, centres, threshold)
    expected = main[:checked].reshape(-1)
    # a byte is captured a whole cycle after its launch, so it can reach the pads no sooner
    least = int(np.ceil((start + WORD_PERIOD - centres[0] + UI / 2) / UI))
    offset, _ = align(received, expected, np.repeat(sent[:checked].astype(bool), 8), least)
    latency = centres[offset] - UI / 2 - start
    wrong = (received[offset:offset + expected.size] != expected).reshape(checked, 8).any(axis=1)
    cut = sum(int(wrong[ks].any()) for ks in before + after)

    # DRIVER IDLE AT THE PADS
    idle_cycles = np.nonzero(idle)[0]
    if idle_cycles.size == 0:
        raise ValueError("the driver never idles in the streams")
    first_idle = int(idle_cycles[0])
    last_idle = first_idle
    while last_idle + 1 < cycles and idle[last_idle + 1]:
        last_idle += 1
    enter, leave = word_edges[first_idle], word_edges[last_idle + 1]
    middle = (enter + leave) / 2 + UI
    magnitude = np.abs(diff)
    if np.interp(middle, time, magnitude) >= threshold:
        raise ValueError("the pads carry data in the middle of the driver's idle")
    quiet_from = crossing_near(time, magnitude, threshold, middle, -1)
    quiet_to = crossing_near(time, magnitude, threshold, middle, 1)
    if quiet_from is None or quiet_to is None:
        raise ValueError("the pads' idle has no edge on one side")
    # The pads answer the slice select in two steps (the slices that idle high, then those that idle low),
    # so the level is read in the middle half of the idle span, and the settling is printed on its own.
    span = quiet_to - quiet_from
    inside = (time >= quiet_from + span / 4) & (time <= quiet_to - span / 4)
    if span < 2 * UI or np.count_nonzero(inside) < 3:
        raise ValueError("the pads' idle is shorter than two UI")
    settled = crossing_near(time, magnitude, SETTLED, quiet_from + span / 4, -1)
    if settled is None or settled < quiet_from:
        settled = quiet_to  # not settled by the middle of idle

    entry_delay = quiet_from - enter
    exit_delay = quiet_to - leave
    lead = first_idle - first_quiet
    lag = last_idle - last_quiet
    common = (np.asarray(true) + np.asarray(complement)) / 2
    return {
        "words_before_checked": len(before),
        "words_after_checked": len(after),
        "words_cut": cut + len(split),
        "words_split": len(split),
        "idle_pad_diff_mv": 1e3 * float(np.max(magnitude[inside])),
        "idle_pad_cm_v": float(np.mean(common[inside])),
        "idle_supply_ma": -1e3 * float(np.mean(np.asarray(supply)[inside])),
        "latency_ps": 1e12 * latency,
        "idle_entry_delay_ps": 1e12 * entry_delay,
        "idle_exit_delay_ps": 1e12 * exit_delay,
        "idle_settle_ps": 1e12 * (settled - enter),
        "idle_lead_cycles": lead,
        "idle_lag_cycles": lag,
        "entry_margin_ps": 1e12 * (lead * WORD_PERIOD + entry_delay - latency),
        "exit_margin_ps": 1e12 * (latency - lag * WORD_PERIOD - exit_delay),
        "idle_delay_best_cycles": best_delay(latency, entry_delay, exit_delay),
    }


def delay_margins(cycles, latency, entry_delay, exit_delay):
    """Entry and exit margins in s when the driver idles at cycle m on quiet bytes m - n and m - n - 1:
    entry = (n + 1) T + d_entry - L, exit = L - n T - d_exit, T = 4 ns."""
    return ((cycles + 1) * WORD_PERIOD + entry_delay - latency, latency - cycles * WORD_PERIOD - exit_delay)


def best_delay(latency, entry_delay, exit_delay):
    """Whole ck250 cycles n that give the largest smaller margin."""
    return max(range(8), key=lambda n: min(delay_margins(n, latency, entry_delay, exit_delay)))


def read_pads(path, word_edges, streams, vdd):
    waves = lane.read_waves(path, [name for name, _ in PROBES])
    time = waves["time"]
    edges = lane.rising_edges(time, waves["ck250"], vdd)
    if edges.size == 0:
        raise spice.SimulationError("ck250 never rises in the idle deck")
    launches = np.asarray(word_edges)[np.asarray(word_edges) < time[-1] - UI]
    offsets = np.min(np.abs(edges[:, None] - launches[None, :]), axis=0)
    if offsets.max() > 5e-12:
        raise spice.SimulationError(f"the deck's ck250 is {offsets.max() * 1e12:.0f} ps off the clock run")
    return measure_pads(time, waves["txp"], waves["txn"], waves["supply"], word_edges, streams, vdd)


# CODES OF THE CORNER
def line_code(header, netlist, run_dir, vdd, corner):
    """The line code that the logic's search loads, from the short line measurement of the lane bench. The
    trim moves it by a few ps at most, which idle's word boundaries do not see, so it is left out here."""
    delays = dline.measure_line(header, netlist, run_dir, vdd, fine_walk=False).delays()
    found = calib.calibrate(delays)
    if found.span_error:
        raise IdleError(f"the line cannot be calibrated at corner {corner}: {found.reason}")
    return found


def lane_codes(found, trims, ps):
    codes = {"pd_swap": 0, "dl_sw": 0, "fh": 0, "dcd_en": 0, "dcd_sel": 0, "dcd_swap": 0}
    codes.update({f"c{index}": level for index, level in enumerate(dline.coarse_levels(found.coarse))})
    codes.update({f"f{index}": level for index, level in enumerate(dline.fine_levels(found.fine))})
    for bank, code in zip(("tpu", "tpd"), trims):
        codes.update({f"{bank}{bit}": (code >> bit) & 1 for bit in range(4)})
    codes.update({f"ps{8 + bit}": (ps >> bit) & 1 for bit in range(4)})
    return codes


# BENCH
def run(header, netlist, run_dir, vdd, corner, streams=None):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if streams is None:
        streams = window(*logic_record(run_dir / "logic"))

    small_header = spice.pruned_header(header, [Path(netlist).read_text(), lane.kit_flop(run_dir).read_text()]
                                       + [lane.assembly_text(name) for name in lane.ASSEMBLY], run_dir / "models")
    with ThreadPoolExecutor(max_workers=2) as pool:
        line_job = pool.submit(line_code, small_header, netlist, run_dir / "line", vdd, corner)
        trim_job = pool.submit(skew.trim_codes, header, netlist, run_dir, vdd)
        found, trims = line_job.result(), trim_job.result()
    codes = lane_codes(found, trims, streams["ps"])

    # The words start a cycle ahead of the lane's first word edge, where ck250 already runs steady. The
    # deck's own ck250 is held to these edges.
    edges, launch = lane.word_timing(small_header, netlist, run_dir, vdd, codes, DUTY)
    cycles = len(streams["main"])
    word_edges = edges[0] + WORD_PERIOD * np.arange(-1, cycles)
    stop = word_edges[checked_words(streams)[3][-1][1]] + TAIL
    (run_dir / "pads").mkdir(exist_ok=True)
    (run_dir / "pads" / "streams.json").write_text(json.dumps(
        {"word_edges": word_edges.tolist(), **{name: np.asarray(value).tolist() for name, value in streams.items()}}))
    usage = {}
    spice.run(deck(small_header, netlist, vdd, codes, word_edges, stop, streams, launch), run_dir / "pads", "idle",
              usage=usage)
    figures = read_pads(run_dir / "pads" / "idle.txt", word_edges, streams, vdd)
    figures.update(dl_coarse_code=found.coarse, dl_fine_code=found.fine, trim_pull_up_code=trims[0],
                   trim_pull_down_code=trims[1], deck_cpu_s=usage["cpu_s"],
                   deck_cpu_s_per_bit=usage["cpu_s"] / (stop / UI))
    return figures


def main(argv=None):
    return spice.bench_main("idle", lambda c: run(c.header, c.netlist, c.run_dir, c.vdd, c.corner), argv,
                            errors=(IdleError, calib.CalibrationError))


if __name__ == "__main__":
    sys.exit(main())
