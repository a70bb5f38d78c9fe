import json
from pathlib import Path

import numpy as np
import pytest

from benches import dline, spice


def test_coarse_levels_are_a_thermometer():
    assert dline.coarse_levels(0) == [0] * 31
    assert dline.coarse_levels(31) == [1] * 31
    assert dline.coarse_levels(5) == [1] * 5 + [0] * 26


def test_fine_levels_start_at_the_lsb():
    assert dline.fine_levels(5) == [1, 0, 1, 0, 0, 0, 0]
    assert dline.fine_levels(64) == [0, 0, 0, 0, 0, 0, 1]
    assert dline.fine_levels(127) == [1] * 7


@pytest.mark.parametrize("levels, code", [
    (dline.coarse_levels, -1), (dline.coarse_levels, 32), (dline.fine_levels, 128), (dline.fine_levels, -1)])
def test_code_out_of_range_raises(levels, code):
    with pytest.raises(ValueError):
        levels(code)


@pytest.mark.parametrize("code", [1.5, True, "3", None])
def test_code_that_is_no_integer_raises(code):
    with pytest.raises(TypeError):
        dline.fine_levels(code)


def test_step_source_ramps_only_on_changes():
    line = dline._pwl("c0", "c0", 1.8, [(1e-9, 0), (2e-9, 1), (3e-9, 1)], 0)
    assert line == "vc0 c0 0 pwl(0 0 2.000000e-09 0 2.030000e-09 1.8)"


def test_pd_offset_is_the_midpoint_of_the_last_one_and_first_zero():
    relative = np.array([-30.0, -20.0, -10.0, 0.0, 10.0, 20.0])
    ones = np.array([True, True, True, False, False, False])
    assert dline.pd_offset(relative, ones) == -5.0
    order = np.array([4, 0, 5, 2, 1, 3])
    assert dline.pd_offset(relative[order], ones[order]) == -5.0


@pytest.mark.parametrize("relative, ones", [
    ([-20.0, -10.0, 0.0, 10.0], [True, False, True, False]),
    ([-20.0, -10.0, 0.0], [True, True, True]),
    ([-20.0, -10.0, 0.0], [False, False, False]),
    ([-20.0, float("nan"), 0.0], [True, False, False]),
    ([-20.0, 0.0], [1, 0]),
    ([-20.0, 0.0], [True]),
])
def test_pd_offset_refuses_a_sweep_it_cannot_read(relative, ones):
    with pytest.raises(dline.MeasurementError):
        dline.pd_offset(np.array(relative), np.array(ones))


def square(time, rises, high, vdd=1.8, edge=20e-12):
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - high) / edge + 0.5, 0, 1)
    return value * vdd


def test_judge_reads_compares_q_with_the_sampled_level():
    time = np.arange(0, 4e-9, 1e-12)
    data = square(time, [0.2e-9, 1.2e-9, 2.2e-9], 0.45e-9)
    samples = np.array([0.5e-9, 1.9e-9, 2.5e-9])
    reads = samples + 0.3e-9
    right = square(time, [0.6e-9, 2.6e-9], 0.9e-9)
    assert dline.judge_reads(time, right, data, 1.8, samples, reads)[:2] == (0, 3)
    wrong = square(time, [0.6e-9], 0.9e-9)
    assert dline.judge_reads(time, wrong, data, 1.8, samples, reads)[:2] == (1, 3)
    near_edge = np.array([0.64e-9, 1.9e-9, 2.5e-9])
    assert dline.judge_reads(time, right, data, 1.8, near_edge, near_edge + 0.3e-9)[1] == 2


def test_judge_reads_counts_a_read_between_the_rails_as_an_error():
    time = np.arange(0, 2e-9, 1e-12)
    data = square(time, [0.2e-9], 0.45e-9)
    half_way = np.full_like(time, 0.9)
    assert dline.judge_reads(time, half_way, data, 1.8, [0.5e-9], [0.8e-9])[:2] == (1, 1)


def test_judge_reads_refuses_a_read_before_its_sample():
    time = np.arange(0, 2e-9, 1e-12)
    data = square(time, [0.2e-9], 0.45e-9)
    with pytest.raises(dline.MeasurementError):
        dline.judge_reads(time, data, data, 1.8, [0.5e-9], [0.4e-9])


def test_output_edges_pair_with_clock_edges():
    clock = np.arange(4) * 1e-9
    output = clock + 0.3e-9
    assert np.allclose(dline._one_per_edge(clock, output, 4, "out"), output)
    with pytest.raises(dline.MeasurementError):
        dline._one_per_edge(clock, output[:3], 4, "out")
    with pytest.raises(dline.MeasurementError):
        dline._one_per_edge(clock, np.sort(np.append(output, 0.5e-9)), 4, "out")


def test_swapped_window_centres_on_minus_the_normal_offset():
    relative = -70.0 + np.arange(128)
    window = dline.swapped_window(relative, -30.0, 8.0)
    assert window == list(range(92, 109))
    with pytest.raises(dline.MeasurementError):
        dline.swapped_window(relative, -60.0, 8.0)
    with pytest.raises(dline.MeasurementError):
        dline.swapped_window(relative[:100], -30.0, 8.0)


def measurement(coarse_steps, fine_steps):
    coarse = 500.0 + np.concatenate([[0.0], np.cumsum(coarse_steps)])
    fine = 500.0 + np.concatenate([[0.0], np.cumsum(fine_steps)])
    return dline.LineMeasurement(
        coarse_ps=tuple(coarse), fine_ps=tuple(fine), set_ps=500.0, set_switched_ps=575.0, line_high_ps=460.0,
        set_high_ps=460.0, offset_normal_ps=-20.0, offset_swapped_ps=20.0, normal_errors=0, normal_reads=5,
        swapped_errors=0, swapped_reads=5, coarse_power_uw=tuple(np.full(32, 800.0)),
        fine_power_uw=tuple(np.zeros(128)), set_power_uw=500.0)


@pytest.mark.parametrize("where", [0, -1])
def test_figures_pick_the_largest_steps_wherever_they_are(where):
    coarse_steps = np.full(31, 75.0)
    coarse_steps[where] = 80.0
    fine_steps = np.full(127, 1.0)
    fine_steps[where] = 2.5
    found = dline.figures(measurement(coarse_steps, fine_steps))
    assert found["span_ps"] == pytest.approx(30 * 75.0 + 80.0)
    assert found["fine_step_ps"] == pytest.approx(2.5)
    assert found["fine_cover"] == pytest.approx((126 + 2.5) / 80.0)
    assert found["coarse_step_min_ps"] == pytest.approx(75.0)


def test_figures_run_the_calibration_on_the_measured_line():
    found = dline.figures(measurement(np.full(31, 75.0), np.full(127, 1.25)))
    assert found["cal_span_error"] == 0
    assert (found["cal_nc"], found["cal_h"]) == (13, 400)
    assert found["power_uw"] == pytest.approx(1300.0)


def test_own_header_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(dline.MeasurementError):
        dline.own_header(tmp_path, "sf")


def test_measure_line_refuses_missing_files(tmp_path):
    with pytest.raises(dline.MeasurementError):
        dline.measure_line(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8)


# SHORT FORM
def test_fine_table_recovers_a_parabola_at_every_code():
    codes = np.arange(dline.FINE_CODES)
    truth = 580.0 + 1.5 * codes - 0.002 * codes ** 2
    table = dline.fine_table(truth[list(dline.STEP_CODES)])
    assert np.allclose(table, truth, atol=1e-9)
    assert np.allclose(dline.fine_table(2 * truth[list(dline.STEP_CODES)]), 2 * truth, atol=1e-9)


def test_fine_table_keeps_the_step_codes_in_order():
    codes = np.array(dline.STEP_CODES, dtype=float)
    values = 580.0 + 1.5 * codes
    swapped = values.copy()
    swapped[[1, -1]] = swapped[[-1, 1]]
    assert dline.fine_table(swapped)[127] < values[-1] - 50


@pytest.mark.parametrize("values", [np.arange(8.0), np.arange(10.0), np.append(np.arange(8.0), np.nan)])
def test_fine_table_refuses_a_garbled_step_walk(values):
    with pytest.raises(dline.MeasurementError):
        dline.fine_table(values)


def walks():
    return json.loads((Path(__file__).parent / "cases" / "dline" / "walks.json").read_text())


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_fine_table_holds_the_walk(corner):
    walk = np.array(walks()[corner])
    error = np.abs(dline.fine_table(walk[list(dline.STEP_CODES)]) - walk)
    assert error.max() < 0.5
    assert error[32:65].max() < 0.2  # where the calibration settles at every corner


def test_code_window_centres_on_the_given_delay():
    relative = -70.0 + np.arange(128)
    assert dline.code_window(relative, 5.0, 8.0) == list(range(67, 84))
    assert dline.code_window(relative, -5.0, 8.0) == list(range(57, 74))
    with pytest.raises(dline.MeasurementError):
        dline.code_window(relative, -66.0, 8.0)


def test_kit_section_names_the_corner_models(tmp_path):
    text = dline.kit_section("ss")
    assert f".include {spice.KIT_LIB.parent / 'continuous' / 'models_fet.spice'}" in text
    assert "parameters_fet_ss.spice" in text and "parameters_fet_tt.spice" not in text
    with pytest.raises(dline.MeasurementError):
        dline.kit_section("nokit")


def test_small_header_prunes_the_own_header(tmp_path):
    header, netlist, vdd = dline.own_header(tmp_path, "tt")
    small = dline.small_header(header, netlist, tmp_path, vdd, True)
    models = (tmp_path / "models" / "models_fet.pruned.spice").read_text()
    assert f".include {(tmp_path / 'models' / 'models_fet.pruned.spice').resolve()}" in small.read_text()
    kit = (spice.KIT_LIB.parent / "continuous" / "models_fet.spice").read_text()
    assert 0 < models.count(".model") < kit.count(".model") - 60


class FakeDecks:
    """The decks of measure_line with known answers: fine delay d(n) = 580 + 1.5 n - 0.002 n^2 ps and
    D(n) = d(n) - 655 ps, a normal offset of -1 ps and a swapped one of +2 ps."""

    def __init__(self, monkeypatch):
        self.set_ps = 655.0
        self.runs = []
        self.codes = {}
        self.halves = {}
        monkeypatch.setattr(dline, "small_header", lambda header, *args: header)
        monkeypatch.setattr(dline.spice, "run", lambda deck, workdir, name: self.runs.append(name))
        monkeypatch.setattr(dline, "coarse_deck", lambda *args: "coarse")
        monkeypatch.setattr(dline, "pd_deck", lambda *args: "pd")
        monkeypatch.setattr(dline, "fine_deck", self.fine_deck)
        monkeypatch.setattr(dline, "read_coarse", lambda *args: dict(
            coarse_ps=tuple(500.0 + 75.0 * np.arange(32)), set_ps=500.0, set_switched_ps=575.0, line_high_ps=470.0,
            set_high_ps=470.0, normal=(0, 5), coarse_power_uw=tuple(np.full(32, 800.0)), set_power_uw=500.0))
        monkeypatch.setattr(dline, "read_pd", lambda *args: dict(normal=(0, 6), swapped=(0, 6)))
        monkeypatch.setattr(dline, "read_walk", self.read)
        monkeypatch.setattr(dline, "read_fine", lambda *args: dict(self.read(*args), offset_ps=self.offset(args[3])))

    @staticmethod
    def delay(codes):
        codes = np.asarray(codes, dtype=float)
        return 580.0 + 1.5 * codes - 0.002 * codes ** 2

    @staticmethod
    def offset(swapped):
        return 2.0 if swapped else -1.0

    def fine_deck(self, header, netlist, vdd, has_pulse_gen, codes, swapped, data, halves=None):
        self.codes[data] = list(codes)
        self.halves[data] = [0] * len(codes) if halves is None else list(halves)
        return data

    def read(self, path, vdd, codes, swapped):
        delay = self.delay(codes) + 0.6 * np.array(self.halves[Path(path).name])
        return dict(delay_ps=delay, relative_ps=delay - self.set_ps, reads=(0, len(codes)),
                    power_uw=10.0 + 0.1 * delay)


def cells(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return tmp_path / "header.spice", tmp_path / "cells.spice"


def test_short_form_walks_the_step_codes_and_two_windows(tmp_path, monkeypatch):
    decks = FakeDecks(monkeypatch)
    found = dline.measure_line(*cells(tmp_path), tmp_path, 1.8, jobs=1, fine_walk=False)
    assert decks.runs == ["coarse", "fine", "half", "pd", "normal", "swapped"]
    assert decks.codes["fine.txt"] == list(dline.STEP_CODES)
    relative = decks.delay(np.arange(128)) - 655.0
    width = dline.STEP_WINDOW * (relative[-1] - relative[0]) / 127
    assert decks.codes["normal.txt"] == dline.code_window(relative, 0.0, width)
    assert decks.codes["swapped.txt"] == dline.code_window(relative, 1.0, width)
    assert decks.codes["normal.txt"] != decks.codes["swapped.txt"]
    assert np.allclose(found.fine_ps, decks.delay(np.arange(128)))
    assert (found.offset_normal_ps, found.offset_swapped_ps) == (-1.0, 2.0)
    assert np.allclose(found.fine_power_uw, 0.1 * (decks.delay(np.arange(128)) - 580.0))
    assert (found.normal_reads, found.swapped_reads) == (5 + len(decks.codes["normal.txt"]) + 6,
                                                         len(decks.codes["swapped.txt"]) + 6)


def test_full_walk_reads_every_code(tmp_path, monkeypatch):
    decks = FakeDecks(monkeypatch)
    found = dline.measure_line(*cells(tmp_path), tmp_path, 1.8, jobs=1)
    assert decks.runs == ["coarse", "fine", "half", "pd", "swapped"]
    assert decks.codes["fine.txt"] == list(range(128))
    assert decks.halves["fine.txt"] == [0] * 128
    assert found.offset_normal_ps == -1.0


def test_measure_line_reads_the_half_unit(tmp_path, monkeypatch):
    decks = FakeDecks(monkeypatch)
    found = dline.measure_line(*cells(tmp_path), tmp_path, 1.8, jobs=1, fine_walk=False)
    assert list(zip(decks.codes["half.txt"], decks.halves["half.txt"])) == list(dline.HALF_WALK)
    assert found.half_ps == pytest.approx(0.6)
    bit0 = decks.delay(1) - decks.delay(0)
    bit64 = decks.delay(65) - decks.delay(64)
    assert found.half_ratio == pytest.approx(max(0.6 / bit0, 0.6 / bit64, key=lambda ratio: abs(ratio - 0.5)))
    assert found.delays().half_ps == pytest.approx(0.6)
    printed = dline.figures(found)
    assert printed["dl_half_step_ps"] == pytest.approx(0.6)
    assert printed["dl_half_ratio"] == pytest.approx(found.half_ratio)


def half_walk(steps):
    """Delays of HALF_WALK from {(code, fh): delay} with 500 ps at code 0."""
    return [steps[item] for item in dline.HALF_WALK]


def test_half_figures_known_answer():
    delays = half_walk({(0, 0): 500.0, (0, 1): 500.7, (1, 0): 501.4, (64, 0): 590.0, (64, 1): 590.6, (65, 0): 591.5})
    found = dline.half_figures(delays)
    assert found["half_ps"] == pytest.approx(0.6)
    assert found["half_ratio"] == pytest.approx(0.6 / 1.5)


@pytest.mark.parametrize("low, high", [(0.2, 0.55), (0.55, 0.2), (0.8, 0.45), (0.45, 0.8)])
def test_half_ratio_takes_the_code_farthest_from_one_half(low, high):
    delays = half_walk({(0, 0): 500.0, (0, 1): 500.0 + low, (1, 0): 501.0,
                        (64, 0): 590.0, (64, 1): 590.0 + high, (65, 0): 591.0})
    worst = max(low, high, key=lambda ratio: abs(ratio - 0.5))
    assert dline.half_figures(delays)["half_ratio"] == pytest.approx(worst)
    assert dline.half_figures(delays)["half_ps"] == pytest.approx(high)


def test_half_ratio_keeps_the_sign_of_a_half_unit_that_shortens_the_line():
    delays = half_walk({(0, 0): 500.0, (0, 1): 499.5, (1, 0): 501.0, (64, 0): 590.0, (64, 1): 590.5, (65, 0): 591.0})
    assert dline.half_figures(delays)["half_ratio"] == pytest.approx(-0.5)


@pytest.mark.parametrize("delays", [
    [500.0, 500.7, 501.4, 590.0, 590.6],
    [500.0, 500.7, 501.4, 590.0, float("nan"), 591.5],
    [500.0, 500.7, 500.0, 590.0, 590.6, 591.5],
    [500.0, 500.7, 501.4, 590.0, 590.6, 589.0],
])
def test_half_figures_refuse_a_garbled_walk(delays):
    with pytest.raises(dline.MeasurementError):
        dline.half_figures(delays)


def test_fine_deck_drives_fh_from_its_own_source():
    text = dline.fine_deck("h.spice", "c.spice", 1.8, False, [0, 0], 0, halves=[0, 1])
    assert " fh vdd_line 0 dl_fine_bank" in text
    source = next(line for line in text.splitlines() if line.startswith("vfh "))
    assert source.count("1.8") == 1
    with pytest.raises(dline.MeasurementError):
        dline.fine_deck("h.spice", "c.spice", 1.8, False, [0, 0], 0, halves=[0, 2])
    with pytest.raises(dline.MeasurementError):
        dline.fine_deck("h.spice", "c.spice", 1.8, False, [0, 0], 0, halves=[1])


def test_short_form_refuses_a_bank_that_is_not_binary(tmp_path, monkeypatch):
    decks = FakeDecks(monkeypatch)
    smooth = decks.delay

    def bit_six_from_bit_five(codes):
        codes = np.asarray(codes)
        return smooth(codes) + np.where((codes >> 5 & 1) & ~(codes >> 6 & 1), smooth(64) - smooth(0), 0.0)

    monkeypatch.setattr(decks, "delay", bit_six_from_bit_five)
    with pytest.raises(dline.MeasurementError, match="parabola"):
        dline.measure_line(*cells(tmp_path), tmp_path, 1.8, jobs=1, fine_walk=False)


def test_short_form_takes_the_walk_of_every_corner(tmp_path, monkeypatch):
    for corner in ("tt", "ss", "ff"):
        walk = np.array(walks()[corner])
        decks = FakeDecks(monkeypatch)
        monkeypatch.setattr(decks, "delay", lambda codes: walk[np.asarray(codes)])
        decks.set_ps = walk[51]
        found = dline.measure_line(*cells(tmp_path), tmp_path, 1.8, jobs=1, fine_walk=False)
        assert np.abs(np.array(found.fine_ps) - walk).max() < 0.5
