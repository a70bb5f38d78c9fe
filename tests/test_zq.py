import numpy as np
import pytest

from bobsled import zq


def linear_side(target_code=7.0, step=0.05):
    """Side impedances whose conductance rises by `step` of 1/50 ohm per code, 50 ohm at target_code."""
    g = (1 + step * (np.arange(zq.CODES) - target_code)) / 50.0
    return tuple(1 / g)


def replicas(**changes):
    values = dict(pull_up_ohms=linear_side(), pull_down_ohms=linear_side(), zq_ohms=50.0, vdd=1.8)
    values.update(changes)
    return zq.Replicas(**values)


def test_balanced_replicas_sit_on_the_tap():
    r = replicas()
    assert zq.tap(r) == pytest.approx(0.6)
    assert zq.node_a(r, 7, half=False) == pytest.approx(0.6)
    assert zq.node_b(r, 7, 7, half=False) == pytest.approx(0.6)
    assert zq.node_a(replicas(zq_ohms=100.0), 7, half=False) == pytest.approx(0.9)


def test_half_leg_is_half_a_code_step():
    r = replicas()
    g = lambda code: 6 / (12 * r.pull_up_ohms[code])
    g_half = (g(4) + g(5)) / 2
    assert zq.node_a(r, 4) == pytest.approx(1.8 * g_half / (g_half + 1 / 50.0))
    gd = lambda code: 6 / (12 * r.pull_down_ohms[code])
    gu = 3 / (12 * r.pull_up_ohms[7])
    gd_half = (gd(9) + gd(10)) / 2
    assert zq.node_b(r, 7, 9) == pytest.approx(1.8 * gu / (gu + gd_half))


def test_polarity_of_both_replicas():
    r = replicas()
    a = [zq.node_a(r, code) for code in range(zq.CODES)]
    b = [zq.node_b(r, 7, code) for code in range(zq.CODES)]
    assert np.all(np.diff(a) > 0) and np.all(np.diff(b) < 0)
    assert zq.pull_up_table(r) == [0] * 7 + [1] * 9
    assert zq.pull_down_table(r, 7) == [1] * 7 + [0] * 9


def test_open_and_shorted_pin():
    assert zq.node_a(replicas(zq_ohms=1e9), 0) == pytest.approx(1.8, abs=1e-6)
    assert zq.node_a(replicas(zq_ohms=0.0), 15) == 0.0


@pytest.mark.parametrize("offset_mv, node_mv, decision", [
    (12.0, 610.0, 0), (12.0, 613.0, 1), (-12.0, 590.0, 1), (-12.0, 587.0, 0), (0.0, 600.5, 1)])
def test_offset_sign(offset_mv, node_mv, decision):
    assert zq.decide(replicas(offset_mv=offset_mv), node_mv / 1000) == decision


def test_stuck_comparator():
    assert zq.decide(replicas(stuck="high"), 0.0) == 1
    assert zq.decide(replicas(stuck="low"), 1.8) == 0


@pytest.mark.parametrize("table, pull_down, found", [
    ([0] * 7 + [1] * 9, False, (7, True)),
    ([0] * 15 + [1], False, (15, True)),
    ([0] * 16, False, (15, False)),
    ([1] * 16, False, (0, False)),
    ([0] + [1] * 15, False, (1, True)),
    ([1] * 3 + [0] * 13, True, (3, True)),
    ([0] * 16, True, (0, False)),
    ([1] * 16, True, (15, False)),
])
def test_search_side_known_tables(table, pull_down, found):
    assert zq.search_side(table, pull_down) == found


def test_search_ends_on_the_nearest_code():
    for target in (3.2, 3.8, 7.0, 10.4, 10.6, 13.9):
        r = replicas(pull_up_ohms=linear_side(target), pull_down_ohms=linear_side(target + 1))
        result = zq.search(r)
        assert (result.pull_up, result.error) == (round(target), False)
        assert result.pull_down is not None


def test_offset_moves_the_pull_up_more_than_the_pull_down():
    base = zq.search(replicas())
    up = zq.search(replicas(offset_mv=30.0))
    down = zq.search(replicas(offset_mv=-30.0))
    assert up.pull_up > base.pull_up > down.pull_up


def test_failed_search_returns_no_codes():
    assert zq.search(replicas(zq_ohms=0.0)) == zq.ZqResult(error=True)
    assert zq.search_tables([0] * 7 + [1] * 9, [1] * 16) == zq.ZqResult(error=True)
    assert zq.search_tables([0] * 7 + [1] * 9, [1] * 5 + [0] * 11) == zq.ZqResult(7, 5)


@pytest.mark.parametrize("changes", [
    dict(pull_up_ohms=(50.0,) * 16), dict(pull_down_ohms=linear_side()[:15]), dict(zq_ohms=-1.0),
    dict(offset_mv=float("nan")), dict(stuck="sideways"), dict(pull_up_ohms=("a",) * 16), dict(vdd=True)])
def test_garbled_replicas_raise(changes):
    with pytest.raises(zq.ZqError):
        replicas(**changes)


@pytest.mark.parametrize("table", [[0] * 15, [0, 2] * 8, [0.0] * 16])
def test_garbled_table_raises(table):
    with pytest.raises(zq.ZqError):
        zq.search_side(table, False)


def test_code_out_of_range_raises():
    with pytest.raises(zq.ZqError):
        zq.node_a(replicas(), 16)
