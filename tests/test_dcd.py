import re
from pathlib import Path

import numpy as np
import pytest

from benches import dcd, spice

CASES = Path(__file__).parent / "cases" / "dcd"
VDD = 1.8
GRID = 25e-12


def synthetic_wave(program, flips, gain_mv_per_ps=1.8, pattern=0, wrong_at=()):
    """A waveform as the deck writes it: ck250, q following r = (E > flip of its chopper position) with
    the reads at `wrong_at` (edge indices) inverted, and inp - inn = (1 - 2 swap) g E."""
    edges = dcd.sampling_edges(program)
    time = np.arange(0.0, dcd.stop_time(program) + GRID, GRID)
    phase = np.mod(time - edges[0], dcd.CK_PERIOD)
    ck = np.where((time >= edges[0]) & (phase < dcd.CK_PERIOD / 2), VDD, 0.0)
    errors_ps = dcd.period_errors(program)
    swaps = np.repeat([segment.swap for segment in program], [segment.cycles for segment in program])
    period = np.floor((edges - dcd.DATA_START) / dcd.PERIOD).astype(int)
    e_edge = errors_ps[period]
    read = np.array([e > flips[swap] for e, swap in zip(e_edge, swaps)], dtype=int)
    read[list(wrong_at)] ^= 1
    q_edge = read ^ swaps ^ pattern
    index = np.searchsorted(edges + 0.5e-9, time, side="right") - 1
    q = np.where(index >= 0, q_edge[np.clip(index, 0, None)] * VDD, 0.0)
    data_period = np.clip(np.floor((time - dcd.DATA_START) / dcd.PERIOD).astype(int), 0, len(errors_ps) - 1)
    starts = dcd.DATA_START + dcd.CK_PERIOD * dcd.segment_starts(program)[:-1]
    segment = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, len(program) - 1)
    position = np.array([item.swap for item in program])[segment]
    signed = (1 - 2 * position) * gain_mv_per_ps * 1e-3 * errors_ps[data_period]
    return {"time": time, "v(ck)": ck, "v(q)": q, "v(xdcd.inp)": VDD / 2 + signed / 2,
            "v(xdcd.inn)": VDD / 2 - signed / 2}


# PROGRAMS AND SOURCES

def test_period_errors_spread_a_ramp_over_its_periods():
    program = [dcd.hold(-5.0, 1, 0), dcd.Segment(-5.0, 5.0, 2, 0)]
    errors_ps = dcd.period_errors(program)
    assert errors_ps.size == 12
    assert np.all(errors_ps[:4] == -5.0)
    assert errors_ps[4] == -5.0 and errors_ps[-1] == 5.0
    assert np.all(np.diff(errors_ps[4:]) > 0)


def test_pattern_zero_keeps_a_p_high_for_the_even_ui():
    rises, falls = dcd.pattern_edges([10.0, -10.0], 0)
    assert np.allclose((falls - rises) * 1e12, [505.0, 495.0])
    rises, falls = dcd.pattern_edges([10.0], 1)
    assert np.allclose((falls - rises) * 1e12, [495.0])


@pytest.mark.parametrize("pattern", [2, -1, "0"])
def test_an_unknown_pattern_is_refused(pattern):
    with pytest.raises(dcd.MeasurementError):
        dcd.pattern_edges([0.0], pattern)


def test_square_points_toggle_with_centred_ramps():
    points = dcd.square_points([1e-9, 2e-9], 0, VDD)
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((1e-9 - dcd.SOURCE_EDGE / 2, 0.0))
    assert points[2] == pytest.approx((1e-9 + dcd.SOURCE_EDGE / 2, VDD))
    assert points[-1] == pytest.approx((2e-9 + dcd.SOURCE_EDGE / 2, 0.0))
    assert dcd.square_points([1e-9], 1, VDD)[-1][1] == 0.0


def test_initial_levels_follow_the_average_and_the_chopper():
    levels = dcd.initial_levels(10.0, 0, 0, VDD)
    assert levels["xfront.f1p"] - levels["xfront.f1n"] == pytest.approx(VDD * 10e-12 / dcd.PERIOD)
    assert levels["inp"] - levels["inn"] == pytest.approx(0.018)
    swapped = dcd.initial_levels(10.0, 1, 0, VDD)
    assert swapped["inp"] - swapped["inn"] == pytest.approx(-0.018)
    assert dcd.initial_levels(10.0, 0, 1, VDD)["xfront.f1p"] < VDD / 2


def test_the_probe_deck_puts_the_detector_first():
    deck = dcd.probe_deck(Path("header.spice"), Path("cells.spice"), VDD)
    instances = [line for line in deck.splitlines() if re.match(r"^[xX]", line)]
    assert instances[0].startswith("xdcd ") and instances[0].split()[-1] == "dcd"
    assert len(instances) == 1
    assert deck.startswith("* ")


def test_a_cold_start_holds_en_low_and_the_filter_at_zero():
    lines = dcd.detector_lines(dcd.cold_program(), VDD, cold=True)
    enable = next(line for line in lines if line.startswith("ven "))
    assert "pwl(" in enable and enable.endswith(f"{dcd.ENABLE_AT + dcd.CK_EDGE:.6e} {VDD:.4g})")
    initial = next(line for line in lines if line.startswith(".ic "))
    assert all(value == "0.00000" for value in re.findall(r"=(\S+)", initial))
    warm = dcd.detector_lines(dcd.cold_program(), VDD)
    assert f"ven en 0 {VDD}" in warm


def test_the_swap_source_changes_once_between_positions():
    program = dcd.probe_program()
    points = dcd.swap_points(program, VDD)
    assert [level for _, level in points] == [0.0, 0.0, VDD]
    change = dcd.DATA_START + dcd.segment_starts(program)[4] * dcd.CK_PERIOD
    assert points[1][0] == pytest.approx(change)


# READS AND FLIPS

def test_reads_follow_q_the_chopper_and_the_pattern():
    program = [dcd.hold(-5.0, 3, 0), dcd.hold(5.0, 3, 1)]
    for pattern in (0, 1):
        found = dcd.reads(synthetic_wave(program, {0: 0.0, 1: 0.0}, pattern=pattern), program, VDD, pattern)
        assert list(found["read"]) == [0, 0, 0, 1, 1, 1]
        assert np.all(found["decided"])
        assert np.allclose(found["filtered"], [-9e-3] * 3 + [-9e-3] * 3)


def test_reads_refuse_a_lost_clock_edge():
    program = [dcd.hold(-5.0, 4, 0)]
    wave = synthetic_wave(program, {0: 0.0})
    wave["v(ck)"][wave["time"] > dcd.sampling_edges(program)[2] - 0.1e-9] = 0.0
    with pytest.raises(dcd.MeasurementError):
        dcd.reads(wave, program, VDD)


def test_reads_refuse_a_waveform_cut_short():
    program = [dcd.hold(-5.0, 4, 0)]
    wave = synthetic_wave(program, {0: 0.0})
    keep = wave["time"] < dcd.sampling_edges(program)[-1] + 1e-9
    with pytest.raises(dcd.MeasurementError):
        dcd.reads({name: values[keep] for name, values in wave.items()}, program, VDD)


def test_a_read_between_rails_is_undecided():
    program = [dcd.hold(-5.0, 2, 0)]
    wave = synthetic_wave(program, {0: 0.0})
    wave["v(q)"][:] = VDD / 2
    assert not np.any(dcd.reads(wave, program, VDD)["decided"])


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_flip_is_the_midpoint_of_the_turn(rising):
    e_ps = np.arange(-5.0, 5.5, 1.0)
    read = (e_ps > 1.2).astype(int)
    if not rising:
        e_ps, read = e_ps[::-1], read[::-1]
    assert dcd.ramp_flip(e_ps, read, rising) == pytest.approx(1.5)


def test_ramp_flip_spans_a_dithering_turn():
    e_ps = np.arange(0.0, 8.0)
    assert dcd.ramp_flip(e_ps, [0, 0, 1, 0, 1, 0, 1, 1], True) == pytest.approx(3.5)


@pytest.mark.parametrize("e_ps, read, rising", [
    ([0.0, 1.0, 2.0], [1, 1, 0], True),
    ([0.0, 1.0, 2.0], [0, 0, 1], False),
    ([0.0, 1.0, 2.0], [0, 0, 0], True),
    ([0.0, 1.0, 2.0], [0, 2, 1], True),
    ([0.0, float("nan"), 2.0], [0, 1, 1], True),
    ([0.0, 1.0], [0, 1, 1], True),
    ([0.0], [0], True),
])
def test_ramp_flip_refuses_a_ramp_it_cannot_read(e_ps, read, rising):
    with pytest.raises(dcd.MeasurementError):
        dcd.ramp_flip(np.array(e_ps), np.array(read), rising)


def test_transfer_finds_each_position_offset_and_gain():
    program = dcd.probe_program()
    wave = synthetic_wave(program, {0: 1.3, 1: -0.7}, gain_mv_per_ps=1.8)
    found = dcd.transfer(wave, program, VDD)
    step = 2 * dcd.RAMP_PS / (dcd.RAMP_CYCLES * 4 - 1)
    assert found["offset_normal_ps"] == pytest.approx(1.3, abs=step)
    assert found["offset_swapped_ps"] == pytest.approx(-0.7, abs=step)
    assert found["offset_ps"] == pytest.approx(0.3, abs=step)
    assert found["gain_mv_per_ps"] == pytest.approx(1.8, rel=1e-6)
    assert found["comparator_offset_mv"] == pytest.approx(-1.8, abs=2 * step)


def test_transfer_on_pattern_one():
    program = dcd.probe_program()
    found = dcd.transfer(synthetic_wave(program, {0: -1.1, 1: 2.3}, pattern=1), program, VDD, pattern=1)
    assert found["offset_normal_ps"] == pytest.approx(-1.1, abs=0.1)
    assert found["offset_swapped_ps"] == pytest.approx(2.3, abs=0.1)
    with pytest.raises(dcd.MeasurementError):
        dcd.transfer(synthetic_wave(program, {0: -1.1, 1: 2.3}, pattern=1), program, VDD, pattern=0)


def test_transfer_of_the_positions_in_the_other_order():
    program = dcd.transfer_program(1) + dcd.transfer_program(0, first_cycles=dcd.HOLD_CYCLES)
    found = dcd.transfer(synthetic_wave(program, {0: -2.1, 1: 0.9}), program, VDD)
    assert found["offset_normal_ps"] == pytest.approx(-2.1, abs=0.1)
    assert found["offset_swapped_ps"] == pytest.approx(0.9, abs=0.1)


def test_transfer_refuses_one_chopper_position():
    program = dcd.transfer_program(0)
    with pytest.raises(dcd.MeasurementError):
        dcd.transfer(synthetic_wave(program, {0: 0.0}), program, VDD)


def test_a_stuck_chopper_fails_the_swapped_flip():
    program = dcd.probe_program()
    wave = synthetic_wave(program, {0: 0.5, 1: 0.5})
    wave["v(q)"] = np.where(wave["time"] > dcd.DATA_START + dcd.segment_starts(program)[4] * dcd.CK_PERIOD,
                            VDD - wave["v(q)"], wave["v(q)"])
    with pytest.raises(dcd.MeasurementError):
        dcd.transfer(wave, program, VDD)


def test_transfer_refuses_a_garbled_file():
    with pytest.raises(spice.SimulationError):
        dcd.transfer(CASES / "garbled_wave.txt")


def save_wave(path, wave):
    """A waveform in wrdata's layout: a time column ahead of every signal."""
    columns = []
    for name in dcd.COLUMNS:
        columns += [wave["time"], wave[name]]
    np.savetxt(path, np.column_stack(columns))


def test_transfer_reads_a_run_folder(tmp_path):
    program = dcd.probe_program()
    save_wave(tmp_path / "probe.txt", synthetic_wave(program, {0: 1.0, 1: 1.0}))
    assert dcd.transfer(tmp_path)["offset_ps"] == pytest.approx(1.0, abs=0.1)


def test_a_stuck_chopper_prints_its_truth_table_and_no_transfer(tmp_path, capsys):
    programs = {swap: dcd.bench_program(swap) for swap in (0, 1)}
    save_wave(tmp_path / "swap0.txt", synthetic_wave(programs[0], {0: 0.5}))
    stuck = synthetic_wave(programs[1], {1: 0.5})
    stuck["v(q)"] = VDD - stuck["v(q)"]  # every read of the swapped position inverted
    save_wave(tmp_path / "swap1.txt", stuck)
    figures = dcd.run_figures(tmp_path, programs, VDD, 3.0)
    reads = 4 * dcd.HOLD_READS
    assert (figures["dcd_normal_errors"], figures["dcd_normal_reads"]) == (0, reads)
    assert (figures["dcd_swapped_errors"], figures["dcd_swapped_reads"]) == (reads, reads)
    assert figures["dcd_input_ff"] == 3.0
    assert "dcd_null_ps" not in figures and "dcd_gain_mv_per_ps" not in figures
    assert "transfer not measured" in capsys.readouterr().err


def test_run_figures_refuse_a_missing_position(tmp_path):
    programs = {swap: dcd.bench_program(swap) for swap in (0, 1)}
    save_wave(tmp_path / "swap0.txt", synthetic_wave(programs[0], {0: 0.5}))
    with pytest.raises(OSError):
        dcd.run_figures(tmp_path, programs, VDD, 3.0)


def test_transfer_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        dcd.transfer(tmp_path / "probe.txt")


# TRUTH TABLE, GAIN, SETTLING, RIPPLE, LOAD

def test_truth_errors_count_wrong_reads_in_the_judged_holds():
    program = dcd.bench_program(0)
    starts = dcd.segment_starts(program)
    late = starts[1] - 1  # last read of the -10 ps hold
    early = starts[1]  # first read of the -5 ps hold, before its judged reads
    found = dcd.reads(synthetic_wave(program, {0: 0.0}, wrong_at=(late, early)), program, VDD)
    assert dcd.truth_errors(found, program) == (1, 4 * dcd.HOLD_READS)
    clean = dcd.reads(synthetic_wave(program, {0: 0.0}), program, VDD)
    assert dcd.truth_errors(clean, program) == (0, 4 * dcd.HOLD_READS)


def test_truth_errors_in_the_swapped_position():
    program = dcd.bench_program(1)
    starts = dcd.segment_starts(program)
    found = dcd.reads(synthetic_wave(program, {1: 0.0}, wrong_at=(starts[4] - 1,)), program, VDD)
    assert dcd.truth_errors(found, program)[0] == 1


def test_an_offset_beyond_five_ps_fails_the_truth_table():
    program = dcd.bench_program(0)
    found = dcd.reads(synthetic_wave(program, {0: 6.0}), program, VDD)
    assert dcd.truth_errors(found, program)[0] == dcd.HOLD_READS


def test_gain_is_the_slope_with_the_swapped_sign_undone():
    levels = [(5.0, 0, 9e-3), (-5.0, 1, 9e-3), (10.0, 1, -18e-3)]
    assert dcd.gain(levels) == pytest.approx(1.8)
    assert dcd.gain(levels[::-1]) == pytest.approx(1.8)
    assert dcd.gain([(5.0, 0, 9e-3), (10.0, 0, 36e-3)]) == pytest.approx(5.4)


@pytest.mark.parametrize("levels", [[(5.0, 0, 9e-3)], [(5.0, 0, 9e-3), (5.0, 1, -9e-3)],
                                    [(5.0, 0, 9e-3), (-5.0, 0, float("nan"))]])
def test_gain_refuses_levels_it_cannot_fit(levels):
    with pytest.raises(dcd.MeasurementError):
        dcd.gain(levels)


def test_hold_levels_skip_the_first_hold_and_the_step():
    program = dcd.bench_program(0)
    found = dcd.reads(synthetic_wave(program, {0: 0.0}, gain_mv_per_ps=2.0), program, VDD)
    levels = dcd.hold_levels(found, program)
    assert sorted(e for e, _, _ in levels) == [-5.0, 5.0, 10.0]
    assert dcd.gain(levels) == pytest.approx(2.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_an_exponential(sign):
    tau, step, tolerance = 25e-9, 0.09, 0.9e-3
    time = 10e-9 + dcd.CK_PERIOD * np.arange(64)
    values = 0.05 + sign * step * np.exp(-(time - 10e-9) / tau)
    settle = dcd.settling(time, values, 10e-9, tolerance)
    expected = tau * np.log(step / tolerance)
    assert expected <= settle < expected + dcd.CK_PERIOD
    assert dcd.time_constant(time, values) == pytest.approx(tau, rel=0.01)
    longer = 10e-9 + dcd.CK_PERIOD * np.arange(128)
    slower = 0.05 + sign * step * np.exp(-(longer - 10e-9) / (2 * tau))
    assert dcd.time_constant(longer, slower) == pytest.approx(2 * tau, rel=0.01)


def test_settling_counts_from_the_step():
    time = 10e-9 + dcd.CK_PERIOD * np.arange(64)
    values = 0.09 * np.exp(-(time - 10e-9) / 25e-9)
    assert dcd.settling(time, values, 6e-9, 0.9e-3) == pytest.approx(dcd.settling(time, values, 10e-9, 0.9e-3) + 4e-9)


@pytest.mark.parametrize("values, tolerance", [
    (0.09 * np.exp(-np.arange(64) / 80.0), 0.9e-3),
    (np.full(64, 0.05), 0.9e-3),
    (0.09 * np.exp(-np.arange(64) / 6.0), 0.0),
    (np.concatenate([0.09 * np.exp(-np.arange(32) / 6.0), [np.nan] * 32]), 0.9e-3),
])
def test_settling_refuses_what_it_cannot_read(values, tolerance):
    time = dcd.CK_PERIOD * np.arange(64)
    with pytest.raises(dcd.MeasurementError):
        dcd.settling(time, values, 0.0, tolerance)


@pytest.mark.parametrize("values", [np.full(64, 0.05), 0.05 + 0.01 * (-1.0) ** np.arange(64),
                                    np.exp(np.arange(64) / 20.0)])
def test_time_constant_refuses_a_tail_it_cannot_fit(values):
    with pytest.raises(dcd.MeasurementError):
        dcd.time_constant(dcd.CK_PERIOD * np.arange(64), values)


def test_ripple_is_half_the_swing_ahead_of_each_edge():
    time = np.arange(0.0, 20e-9, 5e-12)
    wave = {"time": time, "v(xdcd.inp)": 0.9 + 0.2e-3 * np.sin(2 * np.pi * time / dcd.PERIOD),
            "v(xdcd.inn)": 0.9 - 0.1e-3 * np.sin(2 * np.pi * time / dcd.PERIOD)}
    assert dcd.ripple(wave, [5e-9, 9e-9]) == pytest.approx(0.3e-3, rel=0.01)
    with pytest.raises(dcd.MeasurementError):
        dcd.ripple(wave, [0.5e-9])


def test_input_load_is_the_largest_of_the_four():
    figures = spice.parse_figures((CASES / "input.log").read_text())
    assert dcd.input_load(figures) == pytest.approx(5.2)


def test_input_load_refuses_a_missing_input():
    figures = spice.parse_figures((CASES / "input_missing.log").read_text())
    with pytest.raises(dcd.MeasurementError):
        dcd.input_load(figures)


def test_the_bench_refuses_parameters_and_missing_files(monkeypatch, tmp_path, capsys):
    assert dcd.main(["--corner", "tt"]) == 1
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert dcd.main([]) == 1
    assert "does not exist" in capsys.readouterr().err
