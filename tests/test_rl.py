import warnings
from pathlib import Path

import numpy as np
import pytest

from benches import driver, rl, spice

CASES = Path(__file__).parent / "cases" / "rl"
FREQUENCY = np.geomspace(rl.START_HZ, rl.STOP_HZ, 34)
CODES = driver.CODES


def loss_of(zdd):
    return float(rl.return_loss_db(zdd))


def waves_from(up, down, worse_state=None, bump=0.0, crossed_error=0.0):
    """Runs of both states from per-code pad impedances (code, frequency); the test current is 1 A.

    The pulling-up pad is txp in state 1 and txn in state 0. worse_state gets `bump` ohm more on its pull-up pad.
    """
    waves = {}
    for state in rl.STATES:
        extra = bump if state == worse_state else 0.0
        for pull_up, pull_down in [(code, code) for code in range(CODES)] + list(rl.CROSSED):
            zu, zd = up[pull_up] + extra, down[pull_down]
            if (pull_up, pull_down) in rl.CROSSED:
                zu = zu * (1 + crossed_error)
            txp, txn = (zu, -zd) if state == 1 else (zd, -zu)
            waves[(state, pull_up, pull_down)] = (FREQUENCY, np.asarray(txp, complex), np.asarray(txn, complex))
    return waves


def flat(values):
    return np.repeat(np.asarray(values, dtype=complex)[:, None], FREQUENCY.size, axis=1)


# RETURN LOSS
def test_known_return_loss():
    assert loss_of(150.0) == pytest.approx(13.979, abs=1e-3)
    assert loss_of(200.0) == pytest.approx(9.542, abs=1e-3)
    assert loss_of(75.0) == pytest.approx(16.902, abs=1e-3)
    assert loss_of(100 - 100j) == pytest.approx(6.990, abs=1e-3)


def test_perfect_match_is_large_and_finite():
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        value = loss_of(100.0)
    assert np.isfinite(value) and value >= 200


@pytest.mark.parametrize("zdd", [np.nan, np.inf, -150.0, complex(np.nan, 1)])
def test_bad_impedance_is_refused(zdd):
    with pytest.raises(rl.ReturnLossError):
        rl.return_loss_db(zdd)


def test_pad_impedances_signs():
    zp, zn = rl.pad_impedances(np.array([75 - 5j]), np.array([-60 + 4j]))
    assert zp[0] == 75 - 5j
    assert zn[0] == 60 - 4j


# PICKING THE WORST
@pytest.mark.parametrize("first, second, index", [(12.0, 15.0, (0, 1)), (15.0, 12.0, (1, 0))])
def test_worst_picks_smaller_in_either_order(first, second, index):
    loss = np.array([[20.0, first], [second, 18.0]])
    value, found = rl.worst(loss)
    assert value == 12.0 and found == index


def test_worst_refuses_nan_and_empty():
    with pytest.raises(rl.ReturnLossError):
        rl.worst(np.array([12.0, np.nan]))
    with pytest.raises(rl.ReturnLossError):
        rl.worst(np.array([]))


def test_combined_adds_every_pair():
    up = flat(50.0 + np.arange(CODES))
    down = flat(65.0 - np.arange(CODES))
    zdd = rl.combined(up, down)
    assert zdd.shape == (CODES, CODES, FREQUENCY.size)
    assert zdd[15, 0, 0] == 130.0 and zdd[0, 15, 0] == 100.0 and zdd[3, 4, 7] == 114.0
    with pytest.raises(rl.ReturnLossError):
        rl.combined(up, down[:, :-1])


def test_figures_flat_150_ohm():
    waves = waves_from(flat(np.full(CODES, 75.0)), flat(np.full(CODES, 75.0)))
    found = rl.figures(waves)
    assert found["min_db"] == pytest.approx(13.979, abs=1e-3)
    assert found["worst_zdd_real_ohm"] == pytest.approx(150.0)


def test_figures_worst_pair_apart():
    # Zdd = 115 + pu - pd, largest at pull-up 15 and pull-down 0
    waves = waves_from(flat(50.0 + np.arange(CODES)), flat(65.0 - np.arange(CODES)))
    found = rl.figures(waves)
    assert (found["worst_pu_code"], found["worst_pd_code"]) == (15, 0)
    assert found["min_db"] == pytest.approx(-20 * np.log10(30 / 230), abs=1e-3)


@pytest.mark.parametrize("pull_up, pull_down", [(0, 15), (15, 0), (4, 11)])
def test_figures_worst_code_and_frequency(pull_up, pull_down):
    up, down = flat(np.full(CODES, 50.0)), flat(np.full(CODES, 50.0))
    up[pull_up, 20] += 10
    down[pull_down, 20] += 10
    found = rl.figures(waves_from(up, down))
    assert (found["worst_pu_code"], found["worst_pd_code"]) == (pull_up, pull_down)
    assert found["worst_freq_mhz"] == pytest.approx(FREQUENCY[20] / 1e6)
    assert found["min_db"] == pytest.approx(loss_of(120.0), abs=1e-6)


@pytest.mark.parametrize("state", rl.STATES)
def test_figures_worst_state(state):
    up, down = flat(np.full(CODES, 55.0)), flat(np.full(CODES, 55.0))
    found = rl.figures(waves_from(up, down, worse_state=state, bump=3.0))
    assert found["worst_state"] == state
    assert found["min_db"] == pytest.approx(loss_of(113.0), abs=1e-6)


def test_capacitive_pads_worst_at_the_top():
    up = np.array([75 / (1 + 2j * np.pi * FREQUENCY * 75 * 0.4e-12)] * CODES)
    found = rl.figures(waves_from(up, up))
    assert found["worst_freq_mhz"] == pytest.approx(2000.0)
    assert found["min_db"] == pytest.approx(12.122, abs=1e-3)


def test_pads_that_do_not_combine_fail():
    up, down = flat(np.full(CODES, 55.0)), flat(np.full(CODES, 50.0))
    assert rl.figures(waves_from(up, down, crossed_error=1e-4))["crossed_error_pct"] < 0.01
    with pytest.raises(rl.ReturnLossError, match="sum of its pads"):
        rl.figures(waves_from(up, down, crossed_error=0.01))


def test_missing_run_fails():
    waves = waves_from(flat(np.full(CODES, 55.0)), flat(np.full(CODES, 50.0)))
    del waves[(0, 9, 9)]
    with pytest.raises(rl.ReturnLossError, match="code 9"):
        rl.figures(waves)
    waves = waves_from(flat(np.full(CODES, 55.0)), flat(np.full(CODES, 50.0)))
    del waves[(1,) + rl.CROSSED[0]]
    with pytest.raises(rl.ReturnLossError):
        rl.figures(waves)


# WRDATA FILES
def test_read_known_pads():
    frequency, txp, txn = rl.read_pads(CASES / "pads_150.txt")
    assert frequency[0] == rl.START_HZ and frequency[-1] == pytest.approx(rl.STOP_HZ)
    assert txp.size == 34
    assert np.allclose(rl.return_loss_db(txp - txn), 13.979, atol=1e-3)


def test_read_capacitive_pads():
    _, txp, txn = rl.read_pads(CASES / "pads_rc.txt")
    loss = rl.return_loss_db(txp - txn)
    assert loss[-1] == pytest.approx(12.122, abs=1e-3)
    assert loss[0] > loss[-1]


@pytest.mark.parametrize("case", ["pads_garbled.txt", "pads_one_vector.txt", "pads_no_end.txt", "absent.txt"])
def test_bad_wrdata_fails(case):
    with pytest.raises(rl.ReturnLossError):
        rl.read_pads(CASES / case)


def test_sweep_needs_twenty_a_decade_and_both_ends():
    rl.check_sweep(np.geomspace(rl.START_HZ, rl.STOP_HZ, 34))
    with pytest.raises(rl.ReturnLossError):
        rl.check_sweep(np.geomspace(rl.START_HZ, rl.STOP_HZ, 33))
    with pytest.raises(rl.ReturnLossError):
        rl.check_sweep(np.geomspace(rl.START_HZ, 1.9e9, 40))
    with pytest.raises(rl.ReturnLossError):
        rl.check_sweep(np.geomspace(rl.STOP_HZ, rl.START_HZ, 40))


# DECK
def test_deck_holds_every_operating_point(tmp_path):
    deck = rl.deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    points = rl.operating_points()
    assert len(points) == 2 * CODES + 4
    assert deck.count(f"\n{rl.SWEEP}\n") == len(points)
    assert "ac dec 21 5e+07 2e+09" in deck
    for state, pull_up, pull_down in points:
        assert f"wrdata {rl.wave_name(state, pull_up, pull_down)} v(txp) v(txn)" in deck
    assert "itest txn txp dc 0 ac 1" in deck
    assert "lteep txp loadp 1" in deck and "rloadp loadp mid 50" in deck
    assert "lteen txn loadn 1" in deck and "rloadn loadn mid 50" in deck
    assert "+ txp txn vdd 0 driver" in deck
    assert all(f"vps{k} ps{k} 0 0" in deck for k in (8, 9, 10, 11))

    # state 0 at code 15: txp low, every trim bit high
    block = deck[deck.index("wrdata state0_pu14_pd14.txt"):deck.index("wrdata state0_pu15_pd15.txt")]
    assert "alter vmainp dc=0" in block and "alter vmainn dc=1.8" in block
    assert all(f"alter v{bank}{bit} dc=1.8" in block for bank in ("tpu", "tpd") for bit in range(4))


def test_run_without_inputs_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        rl.run(tmp_path / "none.spice", tmp_path / "none.spice", tmp_path, 1.8)


def test_main_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert rl.main([]) == 1
    assert rl.main(["extra"]) == 1
