import dataclasses
import math

import pytest

from bobsled import dcd

DETECTOR = dcd.Detector(gain_mv_per_ps=2.0, offset_mv=3.0, residual_ps=0.0, ripple_mv=0.0, tau_ns=20.0)


# SIGN CONVENTIONS
def test_level_known_answer():
    assert dcd.level_mv(DETECTOR, 5.0, 0.0, 0) == pytest.approx(10.0)
    assert dcd.level_mv(DETECTOR, 5.0, 0.0, 1) == pytest.approx(-10.0)
    # the pair term keeps its sign on both patterns
    assert dcd.level_mv(DETECTOR, 5.0, 1.0, 0) == pytest.approx(12.0)
    assert dcd.level_mv(DETECTOR, 5.0, 1.0, 1) == pytest.approx(-8.0)
    shifted = dataclasses.replace(DETECTOR, residual_ps=0.5, ripple_mv=1.0)
    assert dcd.level_mv(shifted, 5.0, 0.0, 0) == pytest.approx(12.0)
    assert dcd.level_mv(shifted, 5.0, 0.0, 1) == pytest.approx(-12.0)


@pytest.mark.parametrize("e_ps, want", [(1.6, 1), (1.4, 0), (-5.0, 0)])
def test_pattern_zero_reads_one_above_the_offset(e_ps, want):
    # 3 mV at 2 mV/ps is 1.5 ps of E
    assert dcd.q(DETECTOR, e_ps, 0.0, 0, 0) == want


def test_swap_exchanges_the_comparator_inputs():
    # swap 1 reads 1 when -V is above the offset: E below -1.5 ps on pattern 0, above 1.5 ps on pattern 1
    assert [dcd.q(DETECTOR, e, 0.0, 0, 1) for e in (-1.6, -1.4, 5.0)] == [1, 0, 0]
    assert [dcd.q(DETECTOR, e, 0.0, 1, 1) for e in (1.6, 1.4, -5.0)] == [1, 0, 0]
    assert [dcd.q(DETECTOR, e, 0.0, 1, 0) for e in (-1.6, -1.4, 5.0)] == [1, 0, 0]


def test_pair_term_on_pattern_zero():
    # E + P above 1.5 ps
    assert dcd.q(DETECTOR, 0.0, 1.6, 0, 0) == 1
    assert dcd.q(DETECTOR, 0.0, 1.4, 0, 0) == 0
    assert dcd.q(DETECTOR, -3.0, 1.6, 1, 0) == 1  # -E + P = 4.6 ps


# SETTLING
def test_settle_known_answer():
    # 16 cycles of 4 ns against 20 ns leaves exp(-3.2) of the step
    assert dcd.settle_mv(DETECTOR, 10.0, 0.0, 16) == pytest.approx(10.0 * math.exp(-3.2))
    assert dcd.settle_mv(DETECTOR, 0.0, 10.0, 5) == pytest.approx(10.0 * (1 - math.exp(-1.0)))
    assert dcd.settle_mv(DETECTOR, 10.0, 0.0, 0) == pytest.approx(10.0)
    assert dcd.settle_mv(dataclasses.replace(DETECTOR, tau_ns=0.0), 10.0, 2.0, 0) == 2.0


def test_unsettled_filter_reads_the_code_before():
    # from -20 mV, 1 cycle towards +10 mV reaches -14.6 mV; after 16 cycles it is past the offset
    assert dcd.q(DETECTOR, 5.0, 0.0, 0, 0) == 1
    assert dcd.q(DETECTOR, 5.0, 0.0, 0, 0, settled=False, start_mv=-20.0, cycles=1) == 0
    assert dcd.q(DETECTOR, 5.0, 0.0, 0, 0, settled=False, start_mv=-20.0, cycles=16) == 1


def test_filter_settles_longer_on_a_pattern_change():
    assert (dcd.TRIM_START_CYCLES, dcd.TRIM_SETTLE_CYCLES) == (64, 44)
    slow = dataclasses.replace(DETECTOR, tau_ns=100.0)
    filtered = dcd.Filter(slow)
    filtered.read(5.0, 0, 0)
    assert filtered.level == pytest.approx(10.0 * (1 - math.exp(-64 * 4 / 100)))
    start = filtered.level
    filtered.read(4.0, 0, 0)
    assert filtered.level == pytest.approx(8.0 + (start - 8.0) * math.exp(-44 * 4 / 100))
    start = filtered.level
    filtered.read(4.0, 0, 1)  # a swap alone leaves the filter where it was
    assert filtered.level == start
    filtered.read(4.0, 1, 1)
    assert filtered.level == pytest.approx(-8.0 + (start + 8.0) * math.exp(-64 * 4 / 100))


# BAD INPUT
@pytest.mark.parametrize("change", [
    dict(gain_mv_per_ps=0.0), dict(gain_mv_per_ps=-1.0), dict(gain_mv_per_ps=float("nan")),
    dict(offset_mv=float("inf")), dict(residual_ps=None), dict(ripple_mv="1"), dict(tau_ns=-1.0),
    dict(tau_ns=float("nan")), dict(offset_mv=True),
])
def test_garbled_detector_is_refused(change):
    with pytest.raises(dcd.DetectorError):
        dataclasses.replace(DETECTOR, **change)


@pytest.mark.parametrize("arguments", [
    (float("nan"), 0.0, 0, 0), (1.0, None, 0, 0), (1.0, 0.0, 2, 0), (1.0, 0.0, 0, -1), (1.0, 0.0, None, 0),
])
def test_garbled_read_is_refused(arguments):
    with pytest.raises(dcd.DetectorError):
        dcd.q(DETECTOR, *arguments)


def test_bad_settling_is_refused():
    with pytest.raises(dcd.DetectorError):
        dcd.q(DETECTOR, 1.0, 0.0, 0, 0, settled=False, start_mv=0.0, cycles=-1)
    with pytest.raises(dcd.DetectorError):
        dcd.q(DETECTOR, 1.0, 0.0, 0, 0, settled=False, start_mv=float("nan"))
    with pytest.raises(dcd.DetectorError):
        dcd.q("detector", 1.0, 0.0, 0, 0)


def test_every_corner_has_a_detector():
    assert set(dcd.DETECTORS) == {"tt", "ss", "ff"}
    assert all(isinstance(detector, dcd.Detector) for detector in dcd.DETECTORS.values())
