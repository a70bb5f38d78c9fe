from pathlib import Path

import numpy as np
import pytest

from benches import deemph

CASES = Path(__file__).parent / "cases" / "deemph"
START = deemph.LEAD_BITS * deemph.UI


def nrz(time, signs, delay, edge):
    points, values = [0.0], [signs[0]]
    for k in range(1, signs.size):
        at = START + k * deemph.UI + delay - edge / 2
        points += [at, at + edge]
        values += [signs[k - 1], signs[k]]
    return np.interp(time, points, values)


def pads(transition, repeated, delay=415e-12, edge=40e-12, lead=0.0, bits=deemph.PATTERN, step=1e-12):
    """Differential pads from a main and a post part with linear edges. Transition bits sit at +-transition and
    repeated bits at +-repeated, the first bit counting as repeated, and the post edges come `lead` early."""
    signs = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    previous = np.concatenate([signs[:1], signs[:-1]])
    time = np.arange(0, (deemph.LEAD_BITS + signs.size + deemph.TAIL_BITS) * deemph.UI, step)
    main, post = (transition + repeated) / 2, (transition - repeated) / 2
    return time, main * nrz(time, signs, delay, edge) - post * nrz(time, previous, delay - lead, edge)


def figure(time, value, bits=deemph.PATTERN):
    return deemph.deemphasis(deemph.bit_levels(time, value, bits, START), bits)


# KNOWN ANSWERS
def test_known_ratio_of_two():
    db, transition, repeated = figure(*pads(0.9, 0.45))
    assert db == pytest.approx(20 * np.log10(2), abs=1e-3)
    assert (transition, repeated) == pytest.approx((1.8, 0.9), abs=1e-4)


def test_known_ratio_of_three_one_bit_late():
    db, _, _ = figure(*pads(0.9, 0.3, delay=700e-12))
    assert db == pytest.approx(20 * np.log10(3), abs=1e-3)


def test_swapped_classes_read_negative():
    db, _, _ = figure(*pads(0.45, 0.9))
    assert db == pytest.approx(-20 * np.log10(2), abs=1e-3)


def test_level_read_at_bit_centre():
    # Tripling the first and last fifth of every bit must not move the figure.
    time, value = pads(0.9, 0.45)
    phase = np.mod(time - START - 415e-12, deemph.UI)
    value = np.where((phase < 0.2 * deemph.UI) | (phase > 0.8 * deemph.UI), 3 * value, value)
    db, _, _ = figure(time, value)
    assert db == pytest.approx(20 * np.log10(2), abs=1e-3)


def test_case_file_reads_six_db():
    time, value = deemph.read_pads(CASES / "pads_6db.txt")
    db, transition, repeated = figure(time, value)
    assert db == pytest.approx(6.0206, abs=1e-3)
    assert transition == pytest.approx(1.8, abs=1e-4)


def test_post_lead_known():
    time, value = pads(0.9, 0.45, lead=60e-12)
    assert deemph.post_lead(time, value, deemph.PATTERN, START) == pytest.approx(60e-12, abs=0.5e-12)
    assert figure(time, value)[0] == pytest.approx(20 * np.log10(2), abs=1e-3)


def test_post_lead_late_post_reads_negative():
    time, value = pads(0.9, 0.3, lead=-25e-12, delay=640e-12)
    assert deemph.post_lead(time, value, deemph.PATTERN, START) == pytest.approx(-25e-12, abs=0.5e-12)


def test_post_lead_needs_a_post_edge():
    time, value = pads(0.9, 0.9)
    with pytest.raises(deemph.DeemphasisError):
        deemph.post_lead(time, value, deemph.PATTERN, START)


def test_preset_figures_from_case_file(tmp_path):
    (tmp_path / "preset1.txt").write_text((CASES / "pads_6db.txt").read_text())
    found = deemph.preset_figures(tmp_path, presets=(1,))[1]
    assert found["db"] == pytest.approx(6.0206, abs=1e-3)
    assert found["repeated_mvppd"] == pytest.approx(900, abs=0.1)
    assert found["post_lead_ps"] == pytest.approx(0, abs=0.5)


def test_largest_lead_both_orders():
    assert deemph.largest_lead([3.0, -12.0, 5.0]) == pytest.approx(-12.0)
    assert deemph.largest_lead([5.0, -12.0, 3.0]) == pytest.approx(-12.0)
    assert deemph.largest_lead([12.0, 4.0, -5.0, 1.0]) == pytest.approx(12.0)
    assert deemph.largest_lead([1.0, -5.0, 4.0, 12.0]) == pytest.approx(12.0)


@pytest.mark.parametrize("leads", [[], [1.0, float("nan")], [[1.0, 2.0]], [float("inf")]])
def test_largest_lead_bad_input(leads):
    with pytest.raises(deemph.DeemphasisError):
        deemph.largest_lead(leads)


# PRESET STEPS
def test_smallest_step_known():
    assert deemph.smallest_step([0.0, 1.58, 3.52, 6.02, 9.54]) == pytest.approx(1.58)


def test_smallest_step_both_orders():
    assert deemph.smallest_step([0.0, 0.3, 1.3]) == pytest.approx(0.3)
    assert deemph.smallest_step([0.0, 1.0, 1.3]) == pytest.approx(0.3)


def test_smallest_step_falls_negative():
    assert deemph.smallest_step([0.0, 2.0, 1.5, 4.0]) == pytest.approx(-0.5)


@pytest.mark.parametrize("figures", [[6.0], [], [0.0, np.nan, 3.0], [[0.0, 1.0], [2.0, 3.0]]])
def test_smallest_step_bad_input(figures):
    with pytest.raises(deemph.DeemphasisError):
        deemph.smallest_step(figures)


# DECK
@pytest.mark.parametrize("preset", deemph.PRESETS)
def test_post_levels_take_slices_from_eight(preset):
    levels = deemph.post_levels(preset, 1.8)
    assert [levels[f"ps{index}"] for index in (8, 9, 10, 11)] == [1.8] * preset + [0.0] * (4 - preset)


@pytest.mark.parametrize("preset", [-1, 5, 2.0, True, "3"])
def test_post_levels_bad_preset(preset):
    with pytest.raises(deemph.DeemphasisError):
        deemph.post_levels(preset, 1.8)


def test_deck_runs_every_preset_at_the_codes(tmp_path):
    text = deemph.deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.71, 11, 4)
    assert text.count("\ntran ") == 5
    assert text.count("sky130_fd_pr__nfet_01v8 w=6 l=0.15") == 4
    for preset in deemph.PRESETS:
        assert f"wrdata preset{preset}.txt v(txp) v(txn)" in text
    assert "vtpu0 tpu0 0 1.71" in text and "vtpu2 tpu2 0 0" in text and "vtpu3 tpu3 0 1.71" in text
    assert "vtpd2 tpd2 0 1.71" in text and "vtpd0 tpd0 0 0" in text
    assert "xfar txp txn 0 far_end" in text
    assert text.index("alter vps11 dc=1.71") > text.rindex("wrdata preset3.txt")


def test_trained_codes_take_the_nearest(monkeypatch, tmp_path):
    def sweep(header, netlist, workdir, vdd):
        codes = np.arange(16)
        return {"pull_up": 80 / (1 + 0.06 * codes), "pull_down": 70 / (1 + 0.05 * codes)}

    monkeypatch.setattr(deemph.driver, "impedance_sweep", sweep)
    found = deemph.trained_codes("header", "cells", tmp_path, 1.8)
    assert (found["trim_pull_up_code"], found["trim_pull_down_code"]) == (10, 8)


# MISSING OR GARBLED
@pytest.mark.parametrize("name", ["pads_one_column.txt", "pads_garbled.txt", "absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(deemph.DeemphasisError):
        deemph.read_pads(CASES / name)


def test_short_file_fails():
    time, value = deemph.read_pads(CASES / "pads_short.txt")
    with pytest.raises(deemph.DeemphasisError):
        figure(time, value)


def test_swapped_pads_fail():
    time, value = pads(0.9, 0.45)
    with pytest.raises(deemph.DeemphasisError):
        figure(time, -value)


def test_flat_or_broken_waveform_fails():
    time, value = pads(0.9, 0.45)
    with pytest.raises(deemph.DeemphasisError):
        figure(time, np.full_like(time, 0.9))
    broken = value.copy()
    broken[5000] = np.nan
    with pytest.raises(deemph.DeemphasisError):
        figure(time, broken)


def test_pattern_without_repeated_bits_fails():
    bits = np.array([0, 1] * 10, dtype=np.int8)
    with pytest.raises(deemph.DeemphasisError):
        deemph.deemphasis(np.where(bits == 1, 0.9, -0.9), bits)


def test_missing_preset_fails(tmp_path):
    (tmp_path / "preset0.txt").write_text((CASES / "pads_6db.txt").read_text())
    with pytest.raises(deemph.DeemphasisError):
        deemph.preset_figures(tmp_path, presets=(0, 1))


def test_early_stop_fails(tmp_path):
    (tmp_path / "preset0.txt").write_text((CASES / "pads_short.txt").read_text())
    with pytest.raises(deemph.DeemphasisError):
        deemph.preset_figures(tmp_path, presets=(0,))


# COMMAND
def test_main_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert deemph.main([]) == 1
    assert deemph.main(["--corner", "tt"]) == 1


def test_main_fails_when_a_simulation_fails(monkeypatch, tmp_path, capsys):
    def failing(header, netlist, workdir, vdd):
        raise deemph.SimulationError("ngspice exit 1")

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setattr(deemph, "run", failing)
    assert deemph.main([]) == 1
    assert "ngspice exit 1" in capsys.readouterr().err
