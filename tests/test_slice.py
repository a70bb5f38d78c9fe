from pathlib import Path

import numpy as np
import pytest

from benches import driver, slice, spice

CASES = Path(__file__).parent / "cases" / "slice"
VDD = 1.8


def sweep(at_7, at_8):
    """A falling sweep with codes 7 and 8 at the given values and every other code over 80 ohm from 600."""
    return np.concatenate([np.linspace(900.0, 700.0, 7), [at_7, at_8], np.linspace(520.0, 400.0, 7)])


# PAD VOLTAGE TO RESISTANCE
def test_resistance_known_answers():
    assert slice.pull_up_ohm(1.35, VDD) == pytest.approx(600.0)
    assert slice.pull_up_ohm(1.2, VDD) == pytest.approx(1200.0)
    assert slice.pull_down_ohm(0.45, VDD) == pytest.approx(600.0)
    assert slice.pull_down_ohm(0.3, VDD) == pytest.approx(300.0)


@pytest.mark.parametrize("pad", [0.45, 0.9, 1.8, 2.0])
def test_pull_up_pad_outside_its_range(pad):
    with pytest.raises(slice.SliceError):
        slice.pull_up_ohm(pad, VDD)


@pytest.mark.parametrize("pad", [1.35, 0.9, 0.0, -0.1])
def test_pull_down_pad_outside_its_range(pad):
    with pytest.raises(slice.SliceError):
        slice.pull_down_ohm(pad, VDD)


# ERROR FROM 600 OHM
def test_target_is_a_twelfth_slice():
    assert slice.TARGET_OHM == 600.0
    assert slice.LOAD_OHM == 600.0


@pytest.mark.parametrize(
    "pull_up, pull_down, codes, chosen",
    [
        (sweep(660.0, 530.0), sweep(640.0, 570.0), (7, 8), (660.0, 570.0)),
        (sweep(640.0, 570.0), sweep(660.0, 530.0), (8, 7), (570.0, 660.0)),
    ],
)
def test_larger_error_either_side(pull_up, pull_down, codes, chosen):
    found = slice.impedance_error(pull_up, pull_down)
    assert found["z_error_pct"] == pytest.approx(10.0)
    assert (found["pu_code"], found["pd_code"]) == codes
    assert (found["zpu_ohm"], found["zpd_ohm"]) == chosen


def test_nearest_code_at_600_not_50():
    values = 600.0 * (1 + 0.05 * (7 - np.arange(driver.CODES)))
    found = slice.impedance_error(values, values)
    assert (found["pu_code"], found["pd_code"], found["z_error_pct"]) == (7, 7, 0.0)
    doubled = slice.impedance_error(2 * values, 2 * values)
    assert doubled["pu_code"] == driver.CODES - 1
    assert doubled["z_error_pct"] == pytest.approx(20.0)


def test_sweep_that_does_not_fall_is_refused():
    values = 600.0 * (1 + 0.05 * (7 - np.arange(driver.CODES)))
    rising = values.copy()
    rising[9] = rising[8] + 1
    with pytest.raises(driver.DriverError):
        slice.impedance_error(rising, values)
    with pytest.raises(driver.DriverError):
        slice.impedance_error(values, values[::-1])


# PRINTED FIGURES
def test_tt_log_of_the_schematic():
    figures = spice.parse_figures((CASES / "tt.log").read_text())
    sweep = slice.sweep_from(figures, VDD)
    assert sweep["pull_up"][0] == pytest.approx(806.3, abs=0.1)
    assert sweep["pull_down"][15] == pytest.approx(464.2, abs=0.1)
    found = slice.impedance_error(sweep["pull_up"], sweep["pull_down"])
    assert (found["pu_code"], found["pd_code"]) == (7, 7)
    assert found["zpu_ohm"] == pytest.approx(600.65, abs=0.01)
    assert found["zpd_ohm"] == pytest.approx(599.94, abs=0.01)
    assert found["z_error_pct"] == pytest.approx(0.108, abs=0.001)


@pytest.mark.parametrize("case, name", [("no_down_15.log", "down_15"), ("nan.log", "up_9")])
def test_missing_or_garbled_figure_fails(case, name):
    figures = spice.parse_figures((CASES / case).read_text())
    with pytest.raises(spice.SimulationError, match=name):
        slice.sweep_from(figures, VDD)


# DECK
def test_deck_sets_every_code(tmp_path):
    deck = slice.deck(tmp_path / "header.spice", tmp_path / "cells.spice", VDD)
    assert deck.startswith("* ")
    assert deck.count("\nop\n") == driver.CODES
    assert "xup 0 pu0 pu1 pu2 pu3 0 0 0 0 0 padu vdd 0 drv_slice" in deck
    assert "xdown vdd vdd vdd vdd vdd vdd pd0 pd1 pd2 pd3 padd vdd 0 drv_slice" in deck
    assert "rloadu padu mid 600" in deck and "rloadd padd mid 600" in deck
    assert "vmid mid 0 0.9" in deck
    # code 15: every pull-up gate low, every pull-down gate high
    last = deck[deck.index("print up_14"):]
    assert "alter vpu3 dc=0" in last and "alter vpd3 dc=1.8" in last
    assert "print up_15 down_15" in deck


def test_run_without_inputs_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        slice.run(tmp_path / "none.spice", tmp_path / "none.spice", tmp_path, VDD)


def test_main_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert slice.main([]) == 1
    assert slice.main(["extra"]) == 1
