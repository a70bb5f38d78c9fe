import dataclasses
import re

import numpy as np
import pytest

from bobsled import calib, dcd
from benches import clock

VDD = 1.8
DT = 1e-12
RAMP = 30e-12


def waveform(stop, transitions, start_level=0):
    """A 0/VDD waveform with RAMP edges centred on the (time, level) transitions; stop may be a time axis."""
    time = np.arange(0.0, stop, DT) if np.isscalar(stop) else stop
    value = np.full(time.size, start_level * VDD, dtype=float)
    level = start_level
    for at, new in sorted(transitions):
        if new == level:
            continue
        ramp = np.clip((time - at + RAMP / 2) / RAMP, 0, 1)
        value = np.where(time >= at - RAMP / 2, level * VDD + (new - level) * VDD * ramp, value)
        level = new
    return time, value


def pulses(rises, high):
    return [(rise, 1) for rise in rises] + [(rise + high, 0) for rise in rises]


# CK250 EDGE COUNT
def divided(clock_rises, ratio, delay=150e-12):
    return clock_rises[::ratio] + delay


def test_edge_errors_counts_missing_and_extra():
    rises = 1e-9 + 1e-9 * np.arange(40)
    good = divided(rises, 4)
    assert clock.edge_errors(rises, good, 4, 0.0) == 0
    assert clock.edge_errors(rises, np.delete(good, 4), 4, 0.0) == 1
    assert clock.edge_errors(rises, np.sort(np.append(good, good[3] + 2e-9)), 4, 0.0) == 1
    assert clock.edge_errors(rises, np.sort(np.append(np.delete(good, 6), good[2] + 1.5e-9)), 4, 0.0) == 2
    assert clock.edge_errors(rises, divided(rises, 2), 4, 0.0) == 9
    assert clock.edge_errors(rises, divided(rises, 8), 4, 0.0) == 5


def test_edge_errors_needs_edges():
    rises = 1e-9 * np.arange(40)
    with pytest.raises(clock.ClockError):
        clock.edge_errors(rises, [], 4, 0.0)
    with pytest.raises(clock.ClockError):
        clock.edge_errors(rises[:3], divided(rises, 4), 4, 0.0)


# RETIMING LATCH
def latch_waves(setup, pushout_band=10e-12, delay=60e-12):
    """A transparent-low latch model swept as the setup deck sweeps it. Data arriving at least `setup`
    before the rising clock edge passes in `delay`; up to pushout_band later it still passes, 30% slow;
    later still it waits for the clock to fall."""
    edges = 1e-9 + 1e-9 * np.arange(len(clock.LATCH_SETUP_OFFSETS) + 2)
    clock_time, clock_wave = waveform(edges[-1] + 1e-9, pulses(edges, 500e-12), 1)
    data, q = [], []
    level = 0
    for edge, offset in zip(edges[1:], clock.LATCH_SETUP_OFFSETS):
        level = 1 - level
        change = edge - offset
        data.append((change, level))
        if offset >= setup:
            q.append((change + delay, level))
        elif offset >= setup - pushout_band:
            q.append((change + 1.3 * delay, level))
        else:
            q.append((edge + 500e-12 + delay, level))
    _, data_wave = waveform(clock_time, data)
    _, q_wave = waveform(clock_time, q)
    return clock_time, clock_wave, data_wave, q_wave


@pytest.mark.parametrize("setup, grid", [(35e-12, 40e-12), (75e-12, 80e-12)])
def test_latch_setup_known_answer(setup, grid):
    time, ck, data, q = latch_waves(setup)
    found = clock.latch_setup(time, ck, data, q, VDD, clock.LATCH_SETUP_OFFSETS)
    assert found == pytest.approx(grid, abs=2e-12)


def test_latch_setup_needs_a_failing_offset():
    time, ck, data, q = latch_waves(-500e-12)
    with pytest.raises(clock.ClockError):
        clock.latch_setup(time, ck, data, q, VDD, clock.LATCH_SETUP_OFFSETS)


def hold_waves(hold, delay=60e-12):
    """Data rises HOLD_LEAD before each clock edge and falls `offset` after it; the latch loses its bit when
    the data returns less than `hold` after the edge."""
    edges = 1e-9 + 1e-9 * np.arange(len(clock.LATCH_HOLD_OFFSETS) + 2)
    clock_time, clock_wave = waveform(edges[-1] + 1e-9, pulses(edges, 500e-12), 1)
    data, q = [], []
    for edge, offset in zip(edges[1:], clock.LATCH_HOLD_OFFSETS):
        data += [(edge - clock.HOLD_LEAD, 1), (edge + offset, 0)]
        q.append((edge - clock.HOLD_LEAD + delay, 1))
        q.append((edge + offset + delay if offset < hold else edge + 500e-12 + delay, 0))
    _, data_wave = waveform(clock_time, data)
    _, q_wave = waveform(clock_time, q)
    return clock_time, clock_wave, data_wave, q_wave


@pytest.mark.parametrize("hold, grid", [(-25e-12, -20e-12), (35e-12, 40e-12)])
def test_latch_hold_known_answer(hold, grid):
    time, ck, data, q = hold_waves(hold)
    assert clock.latch_hold(time, ck, data, q, VDD) == pytest.approx(grid, abs=2e-12)


def test_latch_hold_rejects_a_dead_output():
    time, ck, data, _ = hold_waves(0.0)
    with pytest.raises(clock.ClockError):
        clock.latch_hold(time, ck, data, np.zeros_like(time), VDD)


# LINE DELAYS AND CHAIN SHARE OF THE SAMPLE
RECEIVER = 170e-12
SET_DELAY = 650e-12  # so the line's edge at the chain code leaves more than a period after ck
FINE_WEIGHTS = (1.1e-12, 2.3e-12, 4.4e-12, 9.1e-12, 17.6e-12, 35.9e-12, 71.3e-12)  # unequal, so an order slip shows
HALF_STEP = 0.55e-12
EVEN_DELAY = 210e-12  # set_out to ck1g, and ck1g to the even crossing below
ODD_DELAY = 213e-12


def fine_delay(fine):
    return sum(weight for bit, weight in enumerate(FINE_WEIGHTS) if fine >> bit & 1)


def line_run(corner, coarse_step, rise=120e-12, fall=120e-12, fine_weights=None, lead=1, kick=0.0, cut=None):
    """Waveforms of the line run for an ideal line and chain.

    Each coarse code adds coarse_step, each fine bit its weight, the half unit HALF_STEP and the set path's
    cell one coarse step; the fine part of a written code serves the cycle `lead` earlier. A fine change
    moves its own cycle's edge by `kick` times the units it switches in (out makes it later). ck1g rises
    EVEN_DELAY after set_out and ck1g_b ODD_DELAY after line_out; the final stage crosses `rise` after a
    clock edge when it rises and `fall` when it falls, in the cycles before the switched one. A change to
    coarse code k makes its own cycle's edge cut[k] later.
    """
    weights = fine_weights or FINE_WEIGHTS
    codes, patterns, cycles = clock.measure_codes(corner)
    runs = clock.applied(codes, lead)
    ck = clock.FIRST_RISE + clock.PERIOD * np.arange(len(codes) + 2) + RECEIVER
    high = clock.CALIBRATION_DUTY * clock.PERIOD
    line, setp = [], []
    previous = runs[0]
    for edge, code in zip(ck, runs):
        fine = sum(weight for bit, weight in enumerate(weights) if code.fine >> bit & 1)
        units = code.fine - previous.fine + 0.5 * (code.half - previous.half)
        line.append(edge + SET_DELAY + code.coarse * coarse_step + fine + code.half * HALF_STEP - kick * units
                    + (cut or {}).get(code.coarse, 0.0) * (code.coarse != previous.coarse))
        setp.append(edge + SET_DELAY + code.switched * coarse_step)
        previous = code
    even, odd, mux = [], [], []
    for cycle in range(cycles["switched"]):
        even += [(setp[cycle] + EVEN_DELAY, 1), (line[cycle] + ODD_DELAY + 100e-12, 0)]
        odd += [(line[cycle] + ODD_DELAY, 1), (setp[cycle + 1] + EVEN_DELAY + 100e-12, 0)]
        level = 1 - patterns[cycle]
        mux += [(setp[cycle] + 2 * EVEN_DELAY + (rise if level else fall), level),
                (line[cycle] + ODD_DELAY + EVEN_DELAY + (fall if level else rise), 1 - level)]
    stop = max(line) + 2e-9
    wave = {}
    wave["time"], wave["v(ck)"] = waveform(stop, pulses(ck, high))
    _, wave["v(line_out)"] = waveform(stop, pulses(line, high))
    _, wave["v(set_out)"] = waveform(stop, pulses(setp, high))
    _, wave["v(ck1g)"] = waveform(wave["time"], even)
    _, wave["v(ck1g_b)"] = waveform(wave["time"], odd)
    _, wave["v(main_p)"] = waveform(wave["time"], mux)
    wave["v(main_n)"] = VDD - wave["v(main_p)"]
    return wave


def walk_edge(corner, index):
    """Time of the line edge in walk cycle `index` of line_run(corner, 73.1 ps)."""
    codes, _, cycles = clock.measure_codes(corner)
    cycle = cycles["walk"] + index
    return clock.FIRST_RISE + cycle * clock.PERIOD + RECEIVER + SET_DELAY + codes[cycle].coarse * 73.1e-12


def test_code_levels_follow_the_latch_bit_order():
    levels = clock.code_levels(clock.Code(3, 5, 1, 1))
    assert list(levels) == clock.CODE_PINS and len(levels) == 40
    assert [levels[f"c{index}"] for index in range(5)] == [1, 1, 1, 0, 0]
    assert [levels[f"f{bit}"] for bit in range(7)] == [1, 0, 1, 0, 0, 0, 0]
    assert levels["fh"] == 1 and levels["sw"] == 1
    assert clock.code_levels(clock.Code(0, 64))["f6"] == 1 and clock.code_levels(clock.Code(0, 64))["fh"] == 0


def test_measure_codes_toggle_one_bit_a_cycle_around_the_chain_code():
    for corner in ("tt", "ss", "ff"):
        codes, patterns, cycles = clock.measure_codes(corner)
        runs = clock.applied(codes, 1)
        base = clock.Code(*clock.CHAIN_CODE[corner])
        assert len(patterns) == len(codes) and runs[cycles["chain"][0][0]] == base
        toggles = []
        for cycle, pattern, name in cycles["chain"][1:]:
            before, after = runs[cycle - 1], runs[cycle]
            assert patterns[cycle] == pattern and after.coarse == base.coarse and not after.switched
            changed = bin(before.fine ^ after.fine).count("1") + abs(before.half - after.half)
            assert changed == 1
            toggles.append(name)
        assert sorted(toggles) == sorted(["fh"] + [f"f{bit}" for bit in range(7)])
        assert patterns[cycles["changed"]] == 1 and patterns[cycles["changed"] - 1] == 0
        assert {pattern for _, pattern, _ in cycles["chain"]} == {0, 1}
        assert runs[cycles["switched"]] == clock.Code(base.coarse, 0, 0, 1)
        walk = runs[cycles["walk"]:]
        held = sorted(clock.walk_codes(corner), reverse=True)
        assert [code.coarse for code in walk] == [code for code in held for _ in range(clock.WALK_HOLD)]
        assert all(code.fine == 0 and not code.half for code in clock.applied(codes, 0)[cycles["walk"]:])


def test_written_codes_run_as_planned():
    planned = [clock.Code(6, 43), clock.Code(6, 42), clock.Code(6, 42, 1), clock.Code(15, 0, 0, 1)]
    codes = clock.written(planned)
    # the last cycle has no later code to bring its fine part
    assert clock.applied(codes, 1)[:3] == planned[:3]
    assert clock.applied(codes, 0)[1:3] == [clock.Code(6, 43), clock.Code(6, 42)]
    assert codes[3] == clock.Code(15, 42, 1, 1)


@pytest.mark.parametrize("lead", [1, 0])
def test_line_delays_known_answer(lead):
    wave = line_run("tt", 73.1e-12, lead=lead)
    simulated, delays, reading = clock.line_delays(wave, VDD, "tt")
    assert reading["fine_lead"] == lead
    assert reading["fine_scale"] == pytest.approx(1.0, abs=1e-3)
    assert simulated == clock.WALK_CODES["tt"]
    for code in (5, 6, 9, 13, 20, 31):
        assert delays.coarse_ps[code] - delays.coarse_ps[0] == pytest.approx(code * 73.1, abs=0.3)
    assert delays.coarse_ps[0] - delays.set_ps == pytest.approx(0.0, abs=0.3)
    assert delays.set_switched_ps - delays.set_ps == pytest.approx(73.1, abs=0.3)
    for code in (1, 2, 43, 64, 100, 127):
        assert delays.fine_ps[code] - delays.fine_ps[0] == pytest.approx(fine_delay(code) * 1e12, abs=0.3)
    assert delays.half_ps == pytest.approx(HALF_STEP * 1e12, abs=0.1)
    assert delays.offset_normal_ps == 0 and delays.offset_swapped_ps == 0
    found = clock.calibrated(simulated, delays)
    assert found.nc == 13 and found.coarse == 6


def test_line_delays_read_each_walk_code_after_it_has_settled():
    _, delays, reading = clock.line_delays(line_run("tt", 73.1e-12, cut={6: 20e-12, 13: -15e-12}), VDD, "tt")
    for code in (5, 6, 7, 13, 15):
        assert delays.coarse_ps[code] - delays.coarse_ps[0] == pytest.approx(code * 73.1, abs=0.3)
    assert reading["fine_scale"] == pytest.approx(1.0, abs=1e-3)


def test_line_delays_scale_out_the_kick_of_a_toggle():
    _, delays, reading = clock.line_delays(line_run("tt", 73.1e-12, kick=0.04e-12), VDD, "tt")
    # each step reads 0.04 ps a unit short, and the chain code's own delay brings the table back
    assert reading["fine_scale"] > 1.03
    assert delays.fine_ps[43] - delays.fine_ps[0] == pytest.approx(fine_delay(43) * 1e12, abs=0.05)
    assert delays.fine_ps[59] - delays.fine_ps[43] == pytest.approx(fine_delay(16) * 1e12, abs=0.3)


def test_line_delays_refuse_a_scale_outside_the_anchor():
    # 0.08 ps a unit needs a scale near 1.12
    with pytest.raises(clock.ClockError, match="scale"):
        clock.line_delays(line_run("tt", 73.1e-12, kick=0.08e-12), VDD, "tt")


def test_line_delays_refuse_a_bank_that_is_not_binary():
    weights = list(FINE_WEIGHTS)
    weights[3], weights[4] = weights[4], weights[3]
    with pytest.raises(clock.ClockError):
        clock.line_delays(line_run("tt", 73.1e-12, fine_weights=weights), VDD, "tt")


def test_line_delays_refuse_a_bit_that_takes_delay_away():
    weights = list(FINE_WEIGHTS)
    weights[1] = -weights[1]
    with pytest.raises(clock.ClockError):
        clock.line_delays(line_run("tt", 73.1e-12, fine_weights=weights), VDD, "tt")


def test_line_delays_rejects_a_lost_edge():
    wave = line_run("tt", 73.1e-12)
    lost = walk_edge("tt", 6)
    cut = (wave["time"] > lost - 0.2e-9) & (wave["time"] < lost + 0.7e-9)
    wave["v(line_out)"] = np.where(cut, 0.0, wave["v(line_out)"])
    with pytest.raises(clock.ClockError):
        clock.line_delays(wave, VDD, "tt")


def test_line_delays_refuse_a_run_cut_inside_the_last_period():
    wave = line_run("tt", 73.1e-12)
    codes, _, _ = clock.measure_codes("tt")
    last = clock.FIRST_RISE + (len(codes) - 1) * clock.PERIOD + RECEIVER
    for end, fails in ((last + 0.9 * clock.PERIOD, True), (last + 1.1 * clock.PERIOD, False)):
        cut = {name: values[wave["time"] <= end] for name, values in wave.items()}
        if fails:
            with pytest.raises(clock.ClockError):
                clock.line_delays(cut, VDD, "tt")
        else:
            clock.line_delays(cut, VDD, "tt")


def test_line_run_ends_after_the_last_period_at_every_corner():
    for corner in ("tt", "ss", "ff"):
        codes, _, _ = clock.measure_codes(corner)
        last = clock.FIRST_RISE + (len(codes) - 1) * clock.PERIOD
        # ss has the slowest receiver, 220 ps from the source edge to ck
        assert last + 220e-12 + clock.PERIOD < clock.line_stop(corner) < last + 2 * clock.PERIOD


def test_calibrated_refuses_codes_that_were_not_simulated():
    simulated, delays, _ = clock.line_delays(line_run("tt", 73.1e-12), VDD, "tt")
    clock.calibrated(simulated, delays)
    for missing in (0, 6, 13, 14):
        with pytest.raises(clock.ClockError):
            clock.calibrated(tuple(code for code in simulated if code != missing), delays)


def test_line_delays_refuse_a_walk_that_does_not_rise():
    wave = line_run("tt", 73.1e-12)
    lost = walk_edge("tt", 2 * clock.WALK_HOLD - 1)
    late = (wave["time"] > lost - 0.1e-9) & (wave["time"] < lost + 0.3e-9)
    wave["v(line_out)"] = np.where(late, 0.0, wave["v(line_out)"])
    with pytest.raises(clock.ClockError):
        clock.line_delays(wave, VDD, "tt")


@pytest.mark.parametrize("rise, fall, lead", [(120e-12, 124e-12, 1), (124e-12, 120e-12, 0)])
def test_chain_share_known_answer(rise, fall, lead):
    share = clock.chain_share(line_run("tt", 73.1e-12, rise, fall, lead=lead), VDD, "tt")
    # the odd half is ODD_DELAY - EVEN_DELAY longer on each of its two clock edges
    assert share["chain_ps"] == pytest.approx(2 * (ODD_DELAY - EVEN_DELAY) * 1e12, abs=0.2)
    assert share["pair_ps"] == pytest.approx(2 * (fall - rise) * 1e12, abs=0.2)
    assert share["chain_spread_ps"] < 0.3


def test_chain_share_refuses_a_missing_crossing():
    wave = line_run("tt", 73.1e-12)
    _, _, cycles = clock.measure_codes("tt")
    cycle = cycles["chain"][2][0]
    cut = (wave["time"] > clock.FIRST_RISE + cycle * clock.PERIOD) & \
          (wave["time"] < clock.FIRST_RISE + (cycle + 1) * clock.PERIOD)
    wave["v(main_p)"] = np.where(cut, VDD, wave["v(main_p)"])
    wave["v(main_n)"] = np.where(cut, 0.0, wave["v(main_n)"])
    with pytest.raises(clock.ClockError):
        clock.chain_share(wave, VDD, "tt")


def test_chain_share_refuses_one_pattern_throughout():
    wave = line_run("tt", 73.1e-12)
    wave["v(main_p)"], wave["v(main_n)"] = wave["v(main_n)"], wave["v(main_p)"]
    with pytest.raises(clock.ClockError):
        clock.chain_share(wave, VDD, "tt")


# PD OFFSETS
def pd_run(normal, swapped, undecided=False):
    """The PD run's waveforms for a PD whose normal read is 1 below D = normal and whose swapped read is 1
    above D = swapped (ps), q settling 250 ps after its sampling edge."""
    targets = clock.pd_targets()
    sets = clock.FIRST_RISE + clock.PERIOD * np.arange(targets.size) + 180e-12
    lines = sets + targets + 3e-12  # the buffers' own skew
    high = clock.CALIBRATION_DUTY * clock.PERIOD
    q = []
    for cycle, (at, relative) in enumerate(zip(sets, (lines - sets) * 1e12)):
        if cycle < clock.pd_swap_cycle():
            q.append((at + 250e-12, int(relative < normal)))
        else:
            q.append((lines[cycle] + 250e-12, int(relative > swapped)))
    wave = {}
    wave["time"], wave["v(set_out)"] = waveform(sets[-1] + 2e-9, pulses(sets, high))
    _, wave["v(line_out)"] = waveform(wave["time"], pulses(lines, high))
    _, wave["v(pd_q)"] = waveform(wave["time"], q)
    if undecided:
        wave["v(pd_q)"] = 0.5 * wave["v(pd_q)"] + 0.45
    return wave


@pytest.mark.parametrize("normal, swapped", [(-6.3, 5.2), (4.6, -2.7)])
def test_pd_offsets_known_answer(normal, swapped):
    found = clock.pd_offsets(pd_run(normal, swapped), VDD)
    # the sweep's 2 ps grid reads each transition to within 1 ps
    assert found[0] == pytest.approx(normal, abs=1.0)
    assert found[1] == pytest.approx(swapped, abs=1.0)


def test_pd_offsets_refuse_a_transition_outside_the_sweep():
    with pytest.raises(clock.ClockError):
        clock.pd_offsets(pd_run(-30.0, 5.0), VDD)
    with pytest.raises(clock.ClockError):
        clock.pd_offsets(pd_run(-3.0, 25.0), VDD)


def test_pd_offsets_refuse_an_undecided_output():
    with pytest.raises(clock.ClockError):
        clock.pd_offsets(pd_run(-6.3, 5.2, undecided=True), VDD)


def test_pd_offsets_refuse_a_lost_edge_or_a_short_run():
    wave = pd_run(-6.3, 5.2)
    cut = (wave["time"] > 20e-9) & (wave["time"] < 20.9e-9)
    lost = dict(wave, **{"v(line_out)": np.where(cut, 0.0, wave["v(line_out)"])})
    with pytest.raises(clock.ClockError):
        clock.pd_offsets(lost, VDD)
    short = {name: values[wave["time"] < wave["time"][-1] - 1.9e-9] for name, values in wave.items()}
    with pytest.raises(clock.ClockError):
        clock.pd_offsets(short, VDD)


def test_pd_swap_falls_between_the_last_normal_read_and_the_first_swapped_sample(tree):
    swap = re.search(r"^vswap pd_swap 0 pwl\(0 0 (\S+)", clock.pd_deck(*tree, VDD), re.MULTILINE)
    at = float(swap.group(1))
    last_read = clock.FIRST_RISE + (clock.pd_swap_cycle() - 1) * clock.PERIOD + 220e-12 + clock.PD_READ_AFTER
    first_sample = clock.FIRST_RISE + (clock.pd_swap_cycle() + clock.PD_WARMUP) * clock.PERIOD
    assert last_read < at < first_sample


# TRIM ON THE MODEL
def model_line(error_ps, fine_step=1.5, half=0.7):
    """LineDelays whose calibrated code sits error_ps (half-period error) off, with a linear fine bank."""
    coarse = 120 + 73 * np.arange(calib.COARSE_CODES)
    fine = coarse[0] + fine_step * np.arange(calib.FINE_CODES)
    delays = calib.LineDelays(coarse_ps=tuple(coarse), fine_ps=tuple(fine), set_ps=120.0, set_switched_ps=193.0,
                              period_ps=1000.0, high_ps=550.0, half_ps=half)
    found = calib.calibrate(delays)
    shift = error_ps - found.error_ps
    return dataclasses.replace(delays, set_ps=delays.set_ps - shift, set_switched_ps=delays.set_switched_ps - shift)


@pytest.mark.parametrize("error_ps, chain_ps", [(6.0, -4.0), (-6.0, 4.0), (3.0, 5.0)])
def test_trim_on_the_model_nulls_the_even_odd(error_ps, chain_ps):
    delays = model_line(error_ps)
    found = calib.calibrate(delays)
    sensor = dcd.Detector(gain_mv_per_ps=1.8)
    code, figures = clock.trimmed(delays, found, {"chain_ps": chain_ps, "pair_ps": 3.0}, sensor)
    before = 2 * found.error_ps + chain_ps
    assert figures["even_odd_before_signed_ps"] == pytest.approx(before, abs=1e-6)
    assert figures["even_odd_before_ps"] == pytest.approx(abs(before), abs=1e-6)
    # one half step is 0.75 ps of line, 1.5 ps of even/odd
    assert figures["even_odd_model_after_ps"] <= 1.5 + 1e-9
    assert abs(figures["dl_trim"]) == pytest.approx(abs(before) / 1.5, abs=1.01)
    assert np.sign(figures["dl_trim"]) == -np.sign(before)
    assert code.coarse == found.coarse
    assert code.fine + code.half * 0.5 == pytest.approx(found.fine + figures["dl_trim"] / 2)
    assert not figures["dl_trim_stuck"] and not figures["dl_trim_range"]


def test_trim_on_the_model_flags_a_range_it_cannot_reach():
    delays = model_line(30.0)
    found = calib.calibrate(delays)
    code, figures = clock.trimmed(delays, found, {"chain_ps": 0.0, "pair_ps": 0.0}, dcd.Detector(gain_mv_per_ps=1.8))
    assert figures["dl_trim_range"] == 1 and figures["dl_trim"] == 0
    assert code == clock.Code(found.coarse, found.fine, 0)


def test_detector_figures_name_the_nominal_source():
    sensor, figures = clock.detector_figures("tt")
    assert sensor == dcd.DETECTORS["tt"]
    assert figures["dcd_nominal_gain_mv_per_ps"] == dcd.DETECTORS["tt"].gain_mv_per_ps
    assert all(name.startswith("dcd_nominal_") for name in figures)
    with pytest.raises(clock.ClockError):
        clock.detector_figures("nokit")


# REBUILT CLOCK OVERLAP
def rebuilt(overlap_even, overlap_odd, cycles=12):
    """ck1g and ck1g_b with the given high overlaps at the hand-over to ck1g_b and back to ck1g."""
    rises = clock.FIRST_RISE + clock.PERIOD * np.arange(cycles)
    even = [(rise, 1) for rise in rises] + [(rise + clock.UI + overlap_even, 0) for rise in rises]
    odd = [(rise + clock.UI, 1) for rise in rises] + [(rise + clock.PERIOD + overlap_odd, 0) for rise in rises]
    time, ck1g = waveform(rises[-1] + 2e-9, even)
    _, ck1g_b = waveform(time, odd)
    return time, ck1g, ck1g_b


@pytest.mark.parametrize("first, second", [(110e-12, 90e-12), (90e-12, 110e-12)])
def test_high_overlap_takes_the_least(first, second):
    time, ck1g, ck1g_b = rebuilt(first, second)
    assert clock.high_overlap(time, ck1g, ck1g_b, VDD / 2, 2e-9) == pytest.approx(90e-12, abs=1e-12)


def test_high_overlap_reads_a_gap_as_negative():
    time, ck1g, ck1g_b = rebuilt(110e-12, -40e-12)
    assert clock.high_overlap(time, ck1g, ck1g_b, VDD / 2, 2e-9) == pytest.approx(-40e-12, abs=1e-12)


def test_high_overlap_refuses_a_dead_clock():
    time, ck1g, _ = rebuilt(110e-12, 110e-12)
    with pytest.raises(clock.ClockError):
        clock.high_overlap(time, ck1g, np.zeros_like(time), VDD / 2, 2e-9)
    with pytest.raises(clock.ClockError):
        clock.high_overlap(time, ck1g, np.full_like(time, VDD), VDD / 2, 2e-9)


# CODES AND RUNS OF ONE SAMPLE
def test_code_steps_timing():
    pins = clock.code_steps([(0, 0), clock.Code(3, 5, 1, 1)], {})
    at = clock.FIRST_RISE + clock.RECEIVER_LAG + clock.LAUNCH
    assert pins["c2"][1] == (pytest.approx(at), 1)
    assert pins["c3"][1][1] == 0
    assert pins["sw"][1] == (pytest.approx(at), 1) and pins["fh"][1] == (pytest.approx(at), 1)
    assert pins["f0"][1] == (pytest.approx(at), 1)
    assert pins["f1"][1][1] == 0 and pins["f2"][1][1] == 1
    reset = clock.code_steps([(0, 0), (6, 64)], {1: 0.3})
    assert reset["c5"][1][0] == pytest.approx(clock.FIRST_RISE + 1.3 * clock.PERIOD)
    assert reset["f6"][1] == (pytest.approx(clock.FIRST_RISE + 1.3 * clock.PERIOD), 1)


@pytest.mark.parametrize("lag", [150e-12, 220e-12])
def test_codes_are_written_near_the_latch_opening(lag):
    # The latch opens after ck falls (at 45 to 55% of the period) and closes after ck rises, so a code
    # written about 430 ps after the rise passes at the opening and is never near the closing.
    pins = clock.code_steps([clock.Code(0, 0), clock.Code(1, 1)], {})
    since_ck = pins["c0"][1][0] - (clock.FIRST_RISE + lag)
    assert 0.38 * clock.PERIOD < since_ck and since_ck + clock.EDGE < 0.6 * clock.PERIOD


def test_codes_reach_the_line_through_the_latch():
    sources = clock.code_sources([clock.Code(2, 1, 1, 1)], VDD)
    driven = set(re.findall(r"^vcode_\w+ (\S+) 0 ", sources, re.MULTILINE))
    assert driven == {pin + "_d" for pin in clock.CODE_PINS}
    latch = next(line for line in clock.CHAIN.splitlines() if line.startswith("xcodes"))
    pins = latch.split()
    assert pins[1] == "ck" and pins[2:42] == [pin + "_d" for pin in clock.CODE_PINS]
    assert pins[42:82] == clock.CODE_PINS and pins[-1] == "dl_code_latch"
    line = next(line for line in clock.CHAIN.splitlines() if line.startswith("xline"))
    assert line.split()[3:-3] == clock.CODE_PINS[:-1]


def test_held_data_switches_the_pattern_once():
    text = clock.held_data(VDD, [0, 0, 0, 1, 1])
    even = re.search(r"^vmain_even main_even_src 0 pwl\((.*)\)", text, re.MULTILINE).group(1).split()
    odd = re.search(r"^vmain_odd main_odd_src 0 pwl\((.*)\)", text, re.MULTILINE).group(1).split()
    assert float(even[1]) == VDD and float(odd[1]) == 0
    assert float(even[2]) == pytest.approx(clock.FIRST_RISE + 3.5 * clock.PERIOD) and float(even[-1]) == 0
    assert float(odd[-1]) == VDD and len(even) == len(odd) == 6


def test_calibration_codes_visit_every_step():
    codes, reset = clock.calibration_codes("tt")
    coarse = [code.coarse for code in codes]
    assert coarse[3:3 + 14] == list(range(1, 15))
    assert any(code.switched for code in codes) and not codes[-1].switched
    assert any(code.half for code in codes)
    assert codes[reset] == clock.Code(clock.RESET_COARSE, clock.RESET_FINE)
    assert codes[reset - 1].coarse > 0 and codes[reset - 1].coarse != clock.RESET_COARSE


def test_same_mismatch():
    first = {"v(a)": 0.5, "v(b)": 0.9}
    clock.same_mismatch(first, dict(first))
    with pytest.raises(clock.ClockError):
        clock.same_mismatch(first, {"v(a)": 0.5, "v(b)": 0.903})
    with pytest.raises(clock.ClockError):
        clock.same_mismatch(first, {"v(a)": 0.5})
    with pytest.raises(clock.ClockError):
        clock.same_mismatch(first, {"v(a)": 0.5, "v(b)": float("nan")})


def test_windows_keep_their_order():
    first, second, narrow, switch_at, duty_cycle, stop = clock.windows()
    assert first[1] < switch_at < second[0] < second[1] < narrow[0] < narrow[1] < stop
    assert clock.FIRST_RISE + duty_cycle * clock.PERIOD >= second[1]
    assert stop - narrow[1] < clock.PERIOD / 10


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A header, a cell netlist and assembly files, so decks can be written without the real ones."""
    assembly = tmp_path / "circuits" / "assembly"
    assembly.mkdir(parents=True)
    for name in clock.ASSEMBLY:
        (assembly / f"{name}.sp").write_text(f"* {name}\n")
    monkeypatch.setattr(clock, "ROOT", tmp_path)
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return header, netlist


def test_decks_save_what_they_write(tree):
    header, netlist = tree
    text = clock.deck("t", header, netlist, VDD, "", "line", 10e-9, 5e-12, clock.LINE_COLUMNS, "line.txt")
    saved = re.search(r"^\.save (.*)$", text, re.MULTILINE).group(1).split()
    assert sorted(saved) == sorted(clock.LINE_COLUMNS + list(clock.FINGERPRINT.values()))
    assert text.index(".save") < text.index(".tran")
    latch = clock.latch_deck(header, netlist, VDD, clock.LATCH_CLOCK_LEAD)
    assert re.search(r"^\.save (.*)$", latch, re.MULTILINE).group(1).split() == clock.LATCH_COLUMNS
    probe = clock.pd_deck(header, netlist, VDD)
    assert re.search(r"^\.save (.*)$", probe, re.MULTILINE).group(1).split() == clock.PD_COLUMNS
    with pytest.raises(clock.SimulationError):
        clock.deck("t", header, tree[0].parent / "none.spice", VDD, "", "line", 10e-9, 5e-12, clock.LINE_COLUMNS,
                   "l.txt")
    (clock.ROOT / "circuits" / "assembly" / "dcd.sp").unlink()
    with pytest.raises(clock.SimulationError):
        clock.pd_deck(header, netlist, VDD)


def instances(text):
    return [line.split()[0] + " " + line.split()[-1] for line in text.splitlines() if line.startswith("x")]


def test_every_deck_of_a_sample_draws_in_one_order(tree):
    header, netlist = tree
    leading = ["xdcd dcd", "xpd pd_bb", "xrx clk_rx", "xset dl_setpath", "xcodes dl_code_latch", "xline dl_line",
               "xrebuild clk_rebuild", "xfinal ser_final", "xpost_final ser_final"]
    for part in ("line", "full"):
        text = clock.deck("t", header, netlist, VDD, "", part, 10e-9, 5e-12, clock.LINE_COLUMNS, "line.txt")
        assert instances(text)[:len(leading)] == leading
    divider = clock.deck("t", header, netlist, VDD, "", "divider", 10e-9, 5e-12, [], "divider.txt")
    assert instances(divider)[:6] == leading[1:7] and "xfinal ser_final" not in instances(divider)
    assert instances(clock.pd_deck(header, netlist, VDD))[:2] == leading[:2]
    full = instances(clock.deck("t", header, netlist, VDD, "", "full", 10e-9, 5e-12, [], "x.txt"))
    assert full.index("xdiv clk_div") > full.index("xpost_final ser_final")
    with pytest.raises(clock.ClockError):
        clock.devices("nothing")


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "line.txt"
    path.write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    with pytest.raises(ValueError):
        clock.read_wave(path, ["v(ck)", "v(set_out)"])


def test_duty_clock_known_answer():
    text = clock.duty_clock([0.55, 0.55, 0.45], VDD)
    for line in text.splitlines()[:2]:
        numbers = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
        times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
        assert np.all(np.diff(times) > 0)
        time = np.arange(0.0, 5e-9, 1e-12)
        wave = np.interp(time, times, levels)
        sense = 1 if line.startswith("vckp") else -1
        rises = clock.measure.edges(time, sense * (wave - 0.9), 0.0, 1)
        falls = clock.measure.edges(time, sense * (wave - 0.9), 0.0, -1)
        assert rises == pytest.approx([1e-9, 2e-9, 3e-9], abs=0.5e-12)
        assert falls - rises == pytest.approx([550e-12, 550e-12, 450e-12], abs=0.5e-12)


def test_since_takes_the_latest_reference():
    reference = np.array([0.0, 1.0, 2.0]) * 1e-9
    events = np.array([-0.3, 0.7, 1.2, 2.9]) * 1e-9
    assert clock.since(events, reference) == pytest.approx([0.7e-9, 0.2e-9, 0.9e-9])
    with pytest.raises(ValueError):
        clock.since(events, [])
    with pytest.raises(ValueError):
        clock.since([-1e-9], reference)
