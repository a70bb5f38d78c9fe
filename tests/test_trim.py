import dataclasses

import numpy as np
import pytest

from bobsled import calib, dcd, trim

IDEAL = dcd.Detector(gain_mv_per_ps=1.8)
SLOPE = 1.5  # ps of E per half step


def linear_read(null, detector=IDEAL, pair_ps=0.0, slope=SLOPE):
    """read_q over E(t) = slope (t - null), in ps, with t in half steps."""
    return lambda t, pattern, swap: dcd.q(detector, slope * (t - null), pair_ps, pattern, swap)


def line(half_ps=0.7, lsb=1.4):
    """A linear line: 75 ps coarse steps on a 400 ps set path, 1000 ps period."""
    return calib.LineDelays(
        coarse_ps=tuple(400.0 + 75.0 * np.arange(calib.COARSE_CODES)),
        fine_ps=tuple(400.0 + lsb * np.arange(calib.FINE_CODES)), set_ps=400.0, set_switched_ps=475.0,
        period_ps=1000.0, high_ps=450.0, half_ps=half_ps)


# APPLIED CODE
@pytest.mark.parametrize("t, code", [(0, (60, 0)), (1, (60, 1)), (-1, (59, 1)), (-2, (59, 0)), (7, (63, 1)),
                                     (-32, (44, 0)), (31, (75, 1))])
def test_applied_code_in_half_steps(t, code):
    assert trim.applied(60, t) == code


@pytest.mark.parametrize("fine0, t, code", [(5, -10, (0, 0)), (5, -11, (0, 0)), (5, -9, (0, 1)),
                                            (120, 16, (127, 0)), (120, 17, (127, 0)), (120, 15, (127, 1))])
def test_applied_code_clamps_at_the_bank_ends_with_the_half_unit_off(fine0, t, code):
    assert trim.applied(fine0, t) == code


@pytest.mark.parametrize("fine0, t", [(60, 32), (60, -33), (60, 1.0), (60, True), (128, 0), (-1, 0), (None, 0)])
def test_applied_refuses_codes_outside_the_ranges(fine0, t):
    with pytest.raises(trim.TrimError):
        trim.applied(fine0, t)


# READ AND SEARCH
def test_read_means_too_long_in_every_search():
    assert [trim.read(1, pattern, swap) for pattern, swap in trim.SEARCHES] == [1, 0, 0, 1]
    assert [trim.read(0, pattern, swap) for pattern, swap in trim.SEARCHES] == [0, 1, 1, 0]
    for bad in ((2, 0, 0), (0, -1, 0), (0, 0, None)):
        with pytest.raises(trim.TrimError):
            trim.read(*bad)


@pytest.mark.parametrize("null, want", [(-7.3, -7), (12.6, 13), (0.0, 0), (-0.2, 0), (0.4, 1), (-30.2, -30),
                                        (29.8, 30)])
def test_ideal_detector_ends_next_to_the_null(null, want):
    found = trim.search(linear_read(null))
    assert found.t == want
    assert not found.stuck and not found.out_of_range


def test_ideal_detector_is_within_a_half_step_each_side_everywhere():
    # each search places the null on a midpoint, so the trim is within one unit (a half fine step) of it
    for null in np.linspace(-30.0, 30.0, 241):
        t = trim.search(linear_read(null)).t
        assert abs(t - null) <= 1.0
        assert abs(SLOPE * (t - null)) <= SLOPE


def test_search_order_and_trials():
    seen = []

    def read_q(t, pattern, swap):
        seen.append((t, pattern, swap))
        return dcd.q(IDEAL, SLOPE * (t - 5.2), 0.0, pattern, swap)

    trim.search(read_q)
    assert [(pattern, swap) for _, pattern, swap in seen[::6]] == list(trim.SEARCHES)
    assert len(seen) == 24
    # first trial of each search is u = 32, t = 0; the second halves the step
    assert [t for t, *_ in seen[:3]] == [0, 16, 8]


@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_comparator_offset_cancels_over_the_swap(offset):
    detector = dcd.Detector(gain_mv_per_ps=1.8, offset_mv=offset)
    clean = trim.search(linear_read(-7.3))
    found = trim.search(linear_read(-7.3, detector))
    assert found.t == clean.t == -7
    # 3 mV is 1.1 half steps, so each position alone ends one unit or more away, on opposite sides
    assert abs(found.u[0] - found.u[1]) >= 2 and abs(found.u[2] - found.u[3]) >= 2
    assert np.sign(found.u[0] - found.u[1]) == np.sign(offset)


@pytest.mark.parametrize("pair", [3.0, -3.0])
def test_pair_term_cancels_between_the_patterns(pair):
    found = trim.search(linear_read(4.3, pair_ps=pair))
    assert found.t == trim.search(linear_read(4.3)).t == 5
    # 3 ps is two half steps, moving pattern 0 and pattern 1 opposite ways
    assert found.u[0] == found.u[1] and found.u[2] == found.u[3]
    assert found.u[0] - found.u[2] == -4 * np.sign(pair)


def test_residual_and_ripple_stay_in_the_null():
    # with all four searches alike the midpoints tie, so the trim lands on the half step above the null
    assert trim.search(linear_read(4.3)).t == 5
    detector = dcd.Detector(gain_mv_per_ps=1.8, residual_ps=3.0, ripple_mv=0.0)
    assert trim.search(linear_read(4.3, detector)).t == 3  # E + 3 ps nulls at t = 2.3
    detector = dcd.Detector(gain_mv_per_ps=1.8, ripple_mv=-5.4)
    assert trim.search(linear_read(4.3, detector)).t == 7  # -5.4 mV is -3 ps of E, null at t = 6.3


@pytest.mark.parametrize("level, pins", [(1, (0, 63, 63, 0)), (0, (63, 0, 0, 63))])
def test_stuck_comparator_sets_stuck_and_leaves_no_trim(level, pins):
    found = trim.search(lambda t, pattern, swap: level, fine0=60)
    assert found.u == pins
    assert found.stuck and not found.out_of_range
    assert (found.t, found.fine, found.half) == (0, 60, 0)


@pytest.mark.parametrize("null, pins", [(40.0, (63, 63, 63, 63)), (-45.0, (0, 0, 0, 0))])
def test_null_beyond_the_range_sets_out_of_range(null, pins):
    found = trim.search(linear_read(null), fine0=60)
    assert found.u == pins
    assert found.out_of_range and not found.stuck
    assert (found.t, found.fine, found.half) == (0, 60, 0)


def test_one_pinned_search_is_out_of_range():
    assert trim.combine((63, 40, 41, 40)) == (0, False, True)
    assert trim.combine((40, 0, 41, 40)) == (0, False, True)
    # pinned at opposite ends across patterns is not stuck
    assert trim.combine((63, 40, 0, 40)) == (0, False, True)
    assert trim.combine((40, 41, 0, 63)) == (0, True, False)


# COMBINE
@pytest.mark.parametrize("u, t", [
    ((32, 32, 32, 32), 1),  # midpoints at +0.5, a tie, goes up
    ((31, 31, 31, 31), 0),  # -0.5 goes up to 0
    ((32, 31, 31, 32), 0),  # mean 0
    ((33, 32, 32, 32), 1),  # 0.75
    ((31, 32, 31, 31), 0),  # -0.25
    ((30, 31, 30, 30), -1),  # -1.25
    ((30, 30, 31, 30), -1),
    ((29, 30, 30, 30), -2),  # -1.75
    ((30, 30, 30, 30), -1),  # -1.5, a tie, goes up
])
def test_combine_rounds_to_the_nearest_and_ties_upward(u, t):
    assert trim.combine(u)[0] == t
    assert trim.combine(u[::-1])[0] == t


@pytest.mark.parametrize("u", [(32, 32, 32), (32, 32, 32, 64), (32, 32, 32, -1), (32, 32, 32, 31.5),
                               (32, 32, 32, True)])
def test_combine_refuses_garbled_results(u):
    with pytest.raises(trim.TrimError):
        trim.combine(u)


def test_search_refuses_a_garbled_decision():
    with pytest.raises(trim.TrimError):
        trim.search(lambda t, pattern, swap: 0.5)
    with pytest.raises(trim.TrimError):
        trim.search(lambda t, pattern, swap: None)


def test_search_fills_the_applied_code():
    found = trim.search(linear_read(-7.3), fine0=60)
    assert (found.t, found.fine, found.half) == (-7, 56, 1)


# EVEN/ODD OF A CODE
def test_even_odd_of_a_code_known_answer():
    delays = line()
    # coarse 1 and fine 60: 475 + 84 = 559 ps, so E = 2 (559 - 400 - 500) + c
    assert trim.even_odd_ps(delays, 1, 60, 0, 0.0) == pytest.approx(-682.0)
    assert trim.even_odd_ps(delays, 1, 60, 0, 3.0) == pytest.approx(-679.0)
    assert trim.even_odd_ps(delays, 1, 60, 1, 0.0) - trim.even_odd_ps(delays, 1, 60, 0, 0.0) == pytest.approx(1.4)
    # a longer line makes E larger
    assert trim.even_odd_ps(delays, 1, 61, 0, 0.0) > trim.even_odd_ps(delays, 1, 60, 1, 0.0)


@pytest.mark.parametrize("chain", [float("nan"), None, "1", float("inf")])
def test_even_odd_refuses_a_garbled_chain_share(chain):
    with pytest.raises(trim.TrimError):
        trim.even_odd_ps(line(), 1, 60, 0, chain)


# THE TRIM ON THE MODEL
def loaded(delays):
    cal = calib.calibrate(delays)
    assert not cal.span_error
    return cal


def test_model_trim_nulls_the_chain_share():
    # a half unit of half a fine step: 0.7 ps of line, 1.4 ps of E per half step
    delays = line()
    cal = loaded(delays)
    before = trim.even_odd_ps(delays, cal.coarse, cal.fine, 0, 9.1)
    found = trim.model_trim(delays, cal.coarse, cal.fine, 9.1, IDEAL)
    after = trim.even_odd_ps(delays, cal.coarse, found.fine, found.half, 9.1)
    # the load leaves 1 ps of half-period error, so E = 11.1 ps and the null sits at t = -7.9
    assert before == pytest.approx(2 * cal.error_ps + 9.1) == pytest.approx(11.1)
    assert found.t == -7 and (found.fine, found.half) == (cal.fine - 4, 1)
    assert after == pytest.approx(1.3)


@pytest.mark.parametrize("chain", [9.1, -9.1])
def test_model_trim_follows_the_sign_of_the_error(chain):
    delays = line()
    cal = loaded(delays)
    found = trim.model_trim(delays, cal.coarse, cal.fine, chain, IDEAL)
    assert np.sign(found.t) == -np.sign(chain)
    assert abs(trim.even_odd_ps(delays, cal.coarse, found.fine, found.half, chain)) <= 1.4


def test_model_trim_without_the_half_unit_keeps_whole_steps():
    # with no half-unit delay every odd t reads as the even code below it
    delays = line(half_ps=0.0)
    cal = loaded(delays)
    after = [abs(trim.even_odd_ps(delays, cal.coarse, *trim.applied(cal.fine, t), 0.0) - 2.2) for t in (-2, -1)]
    assert after[0] == after[1]


def test_model_trim_with_a_slow_filter_reads_the_last_code():
    # 44 cycles against a 2 us filter leave 92% of each step, so the searches miss the null
    delays = line()
    cal = loaded(delays)
    slow = dataclasses.replace(IDEAL, tau_ns=2000.0)
    settled = trim.model_trim(delays, cal.coarse, cal.fine, 9.1, IDEAL)
    assert trim.model_trim(delays, cal.coarse, cal.fine, 9.1, dataclasses.replace(IDEAL, tau_ns=20.0)) == settled
    assert trim.model_trim(delays, cal.coarse, cal.fine, 9.1, slow) != settled
    assert trim.model_trim(delays, cal.coarse, cal.fine, 9.1, slow, settle=False) == settled


# PLANTED FAULT
def test_swap_read_fault_flags_the_trim(tmp_path):
    import shutil
    import subprocess
    import sys
    from pathlib import Path

    root = Path(__file__).resolve().parents[1]
    shutil.copytree(root / "bobsled", tmp_path / "bobsled", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(root / "tests" / "faults" / "trim_swap_read.patch")], cwd=tmp_path,
                   check=True, capture_output=True)
    probe = ("import numpy as np\n"
             "from bobsled import calib, dcd, trim\n"
             "delays = calib.LineDelays(coarse_ps=tuple(400.0 + 75.0 * np.arange(32)),\n"
             "    fine_ps=tuple(400.0 + 1.25 * np.arange(128)), set_ps=400.0, set_switched_ps=475.0,\n"
             "    period_ps=1000.0, high_ps=450.0, half_ps=0.6)\n"
             "found = trim.model_trim(delays, 5, 100, 3.0, dcd.DETECTORS['tt'])\n"
             "print(trim.__file__, int(found.stuck), int(found.out_of_range), found.t)\n")
    for folder, flags in ((root, "0 0"), (tmp_path, "0 1")):
        printed = subprocess.run([sys.executable, "-c", probe], cwd=folder, check=True, capture_output=True,
                                 text=True).stdout.split()
        assert Path(printed[0]).resolve().is_relative_to(folder.resolve())
        assert " ".join(printed[1:3]) == flags
