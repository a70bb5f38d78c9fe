import dataclasses
import math

import numpy as np
import pytest

from bobsled import calib


def linear(step=75.0, lsb=1.25, normal=0.0, swapped=0.0, codes=calib.COARSE_CODES, base=400.0):
    """An ideal line: the set path is the zero-code path and one coarse step is 60 fine steps."""
    coarse = base + step * np.arange(codes)
    return calib.LineDelays(
        coarse_ps=tuple(coarse), fine_ps=tuple(base + lsb * np.arange(calib.FINE_CODES)), set_ps=base,
        set_switched_ps=base + step, period_ps=1000.0, high_ps=450.0, offset_normal_ps=normal,
        offset_swapped_ps=swapped)


def test_ideal_line_gives_known_codes():
    cal = calib.calibrate(linear())
    assert not cal.span_error
    assert (cal.nc, cal.nr, cal.nf, cal.half) == (13, 20.0, 60.0, 400)
    # H = 400 loads as 5 coarse steps and 100 fine, not 6 and 40, so the trim has room either way
    assert (cal.coarse, cal.fine) == (5, 100)
    assert cal.error_ps == pytest.approx(0.0)


def test_searches_end_on_midpoints_each_side_of_the_edge():
    cal = calib.calibrate(linear())
    assert (cal.nr_normal, cal.nr_swapped) == (19.5, 20.5)
    assert (cal.nf_normal, cal.nf_swapped) == (59.5, 60.5)


@pytest.mark.parametrize("normal, swapped", [(-5.0, 5.0), (5.0, -5.0)])
def test_offsets_of_either_sign_cancel(normal, swapped):
    cal = calib.calibrate(linear(normal=normal, swapped=swapped))
    assert (cal.nr, cal.nf, cal.half, cal.coarse, cal.fine) == (20.0, 60.0, 400, 5, 100)
    assert cal.nf_normal - cal.nf_swapped == pytest.approx(2 * normal / 1.25 - 1)


def test_one_position_alone_keeps_the_offset():
    delays = linear(normal=-5.0, swapped=5.0)
    nc = calib.coarse_walk(delays)
    nr = calib.rest_search(delays, nc)[0]
    nf = calib.fine_search(delays)[0]
    half = calib.half_period(nc, nf, nr)[0]
    assert half != calib.calibrate(delays).half
    assert half == math.floor((13 * 55.5 + 15.5) / 2 + 0.5)


def test_swapped_read_must_be_inverted():
    delays = linear(normal=-5.0, swapped=5.0)
    raw = calib.sar_search(lambda fine: calib.read(delays, 0, fine, swapped=True, switched=True))
    nf = (calib.fine_search(delays)[0] + raw) / 2
    assert raw == 0.5
    assert nf != calib.calibrate(delays).nf


def test_read_windows_in_both_positions():
    delays = linear()
    d = lambda coarse, fine: calib.relative_ps(delays, coarse, fine)
    assert d(8, 0) == 600.0 and calib.read(delays, 8, 0) == 1
    assert calib.read(delays, 7, 0) == 0
    assert d(13, 0) == 975.0 and calib.read(delays, 13, 0) == 1
    assert calib.read(delays, 14, 0) == 0
    assert calib.read(delays, 1, 0) == 0 and calib.read(delays, 1, 0, swapped=True) == 1
    assert calib.read(delays, 6, 0, swapped=True) == 0
    assert calib.read(delays, 0, 20, switched=True) == 1
    assert calib.read(delays, 0, 20, swapped=True, switched=True) == 0


def test_walk_skips_ones_before_the_first_zero():
    cal = calib.calibrate(linear(normal=80.0, swapped=-80.0))
    assert calib.read(linear(normal=80.0, swapped=-80.0), 1, 0) == 1
    assert cal.walk_nc == 14


def test_line_too_short_is_a_span_error():
    cal = calib.calibrate(linear(step=20.0, lsb=0.4))
    assert cal.span_error and "run out" in cal.reason


def test_few_coarse_cells_in_a_period_is_a_span_error():
    cal = calib.calibrate(linear(step=300.0, lsb=5.0))
    assert cal.span_error and cal.nc == 3


def test_loaded_fine_code_sits_between_three_and_seven_quarters_of_nf():
    for step in (60.0, 75.0, 90.0, 100.0):
        cal = calib.calibrate(linear(step=step, lsb=step / 60))
        assert not cal.span_error
        assert 3 * cal.nf / 4 <= cal.fine < 7 * cal.nf / 4
        assert abs(cal.error_ps) <= step / 60


@pytest.mark.parametrize("half, load", [
    (400, (5, 100)),  # 400 - 45 = 355 is 5.92 Nf
    (405, (6, 45)),  # 360 is exactly 6 Nf, so the lowest fine code is 3 Nf / 4
    (404, (5, 104)),  # 104 is the highest below 7 Nf / 4 = 105
])
def test_load_rule_at_and_beside_its_edges(half, load):
    # Nc = 13 and Nf = 60 give H = (780 + Nr) / 2, so Nr = 2 H - 780
    assert calib.half_period(13, 60.0, 2 * half - 780) == (half, *load)


def test_load_rule_with_a_half_step_nf():
    # Nf = 50.5: 3 Nf / 4 = 37.875, and H = 391 gives c = floor(353.125 / 50.5) = 6, f0 = 391 - 303 = 88
    half, coarse, fine = calib.half_period(7, 50.5, 428.5)
    assert (half, coarse, fine) == (391, 6, 88)
    assert 3 * 50.5 / 4 <= fine < 7 * 50.5 / 4


# HALF UNIT

def test_half_unit_adds_its_delay_at_any_code():
    delays = dataclasses.replace(linear(), half_ps=0.6)
    assert calib.line_ps(delays, 5, 100) == pytest.approx(400 + 375 + 125)
    assert calib.line_ps(delays, 5, 100, 1) - calib.line_ps(delays, 5, 100) == pytest.approx(0.6)
    assert calib.line_ps(delays, 0, 0, 1) - calib.line_ps(delays, 0, 0) == pytest.approx(0.6)
    assert calib.relative_ps(delays, 5, 100, half=1) == pytest.approx(500.6)
    assert calib.line_ps(linear(), 5, 100, 1) == calib.line_ps(linear(), 5, 100)


@pytest.mark.parametrize("half", [2, -1, 0.5, None])
def test_half_unit_is_a_bit(half):
    with pytest.raises(calib.CalibrationError):
        calib.line_ps(linear(), 5, 100, half)


def test_half_unit_leaves_the_search_alone():
    assert calib.calibrate(dataclasses.replace(linear(), half_ps=0.7)) == calib.calibrate(linear())


@pytest.mark.parametrize("change", [
    dict(coarse_ps=tuple(range(31))),
    dict(fine_ps=(0.0,) * 127),
    dict(coarse_ps=tuple([1.0] * 32)),
    dict(fine_ps=tuple([float("nan")] * 128)),
    dict(coarse_ps=("a",) * 32),
    dict(high_ps=1000.0),
    dict(period_ps=-1.0),
    dict(set_switched_ps=400.0),
    dict(offset_normal_ps=float("inf")),
    dict(set_ps=None),
    dict(half_ps=-0.1),
    dict(half_ps=float("nan")),
    dict(half_ps="0.6"),
])
def test_garbled_input_raises(change):
    good = linear()
    fields = {name: getattr(good, name) for name in good.__dataclass_fields__}
    fields.update(change)
    with pytest.raises(calib.CalibrationError):
        calib.LineDelays(**fields)


def test_missing_input_raises():
    with pytest.raises(TypeError):
        calib.LineDelays(coarse_ps=tuple(range(32)), fine_ps=tuple(range(128)), set_ps=0.0)
    with pytest.raises(calib.CalibrationError):
        calib.calibrate(None)


def test_a_fine_bank_that_is_not_monotonic_is_searched_as_measured():
    # bit 6 of 48 units and bit 5 of 48: the search runs over the real delays and misses the half period
    from benches.logic import params

    delays = params.load("ss").delays
    fine = np.asarray(delays.fine_ps)
    lsb = (fine[-1] - fine[0]) / 127
    weights = [1, 2, 4, 8, 16, 48, 48]
    broken = [fine[0] + lsb * sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in range(128)]
    assert np.any(np.diff(broken) < 0)
    good = calib.calibrate(delays)
    bad = calib.calibrate(dataclasses.replace(delays, fine_ps=tuple(broken)))
    assert abs(good.error_ps) < 2
    assert not bad.span_error and abs(bad.error_ps) > 10


# COARSE BOUNDARY
# On linear() with a PD offset o (normal +o, swapped -o) the normal rest transition sits at D = 1000 + o and
# the swapped one at 1000 - o. The walk stops on coarse 13 (D = 975) for -25 < o < 50, so the swapped
# search at Nc ends at its lowest code once 1000 - o falls below fine code 1 (D = 976.25), at o > 23.75.

def pd_offset(offset, **change):
    return dataclasses.replace(linear(normal=offset, swapped=-offset), **change)


def error_at_walk_nc(delays):
    nc = calib.coarse_walk(delays)
    nr = sum(calib.rest_search(delays, nc)) / 2
    nf = sum(calib.fine_search(delays)) / 2
    _, coarse, fine = calib.half_period(nc, nf, nr)
    return calib.relative_ps(delays, coarse, fine) - delays.period_ps / 2


def test_swapped_search_at_its_lowest_code_is_redone_one_coarse_code_lower():
    delays = pd_offset(45.0)
    assert calib.rest_search(delays, 13) == (55.5, 0.5)
    cal = calib.calibrate(delays)
    assert cal.redone and (cal.walk_nc, cal.nc) == (13, 12)
    assert (cal.nr_normal, cal.nr_swapped, cal.nr, cal.half) == (115.5, 44.5, 80.0, 400)
    assert abs(cal.error_ps) <= 1.25
    # at the walk's Nc the swapped search stops 16 steps short, which leaves 8 steps in Nr and 4 in H
    assert error_at_walk_nc(delays) == pytest.approx(5.0)


def test_boundary_error_at_walk_nc_grows_with_the_offset():
    errors = [error_at_walk_nc(pd_offset(offset)) for offset in (30.0, 45.0, 48.0)]
    assert errors == pytest.approx([1.25, 5.0, 6.25])
    for offset in (30.0, 45.0, 48.0):
        cal = calib.calibrate(pd_offset(offset))
        assert cal.redone and cal.error_ps == pytest.approx(0.0)


# The walk's Nc reads 1 in the normal position, so the normal transition lies above coarse Nc and a normal
# search at its lowest code is off by less than one fine step.
def test_normal_search_at_its_lowest_code_is_redone_and_costs_under_a_fine_step():
    delays = pd_offset(-24.0)
    assert calib.rest_search(delays, 13) == (0.5, 39.5)
    assert abs(error_at_walk_nc(delays)) < 1.25
    cal = calib.calibrate(delays)
    assert cal.redone and (cal.walk_nc, cal.nc) == (13, 12)
    assert (cal.nr_normal, cal.nr_swapped, cal.half) == (60.5, 99.5, 400)
    assert abs(cal.error_ps) <= 1.25


@pytest.mark.parametrize("offset, lowest", [(23.5, (38.5, 1.5)), (-23.5, (1.5, 38.5))])
def test_transition_past_fine_code_one_needs_no_redo(offset, lowest):
    cal = calib.calibrate(pd_offset(offset))
    assert not cal.redone and cal.nc == cal.walk_nc == 13
    assert (cal.nr_normal, cal.nr_swapped) == lowest
    assert cal.error_ps == pytest.approx(0.0)
    assert calib.calibrate(pd_offset(24.0 if offset > 0 else -24.0)).redone


@pytest.mark.parametrize("period, error", [(996.0, -0.5), (1004.0, 0.5)])
def test_redone_error_keeps_its_sign(period, error):
    # T / 2 is 398.4 or 401.6 fine steps, and H rounds to 398 or 402
    cal = calib.calibrate(pd_offset(45.0, period_ps=period))
    assert cal.redone and cal.nc == 12
    assert cal.error_ps == pytest.approx(error)
    assert cal.error_ps == pytest.approx(1.25 * cal.half - period / 2)


def test_offset_past_the_boundary_makes_the_reset_late():
    assert error_at_walk_nc(pd_offset(45.0, period_ps=996.0)) == pytest.approx(5.75)
    assert error_at_walk_nc(pd_offset(45.0, period_ps=1004.0)) == pytest.approx(4.25)
