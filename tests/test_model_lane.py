import numpy as np
import pytest

from bobsled import calib, channel, driver, lane, measure
from bobsled.prbs import prbs7

UI = lane.UI
DELAY = 687.3e-12  # not a whole number of time steps


def matched(rise=30e-12, fall=30e-12, pull_down=None, post_advance=0.0):
    fifty = 50.0 * 1.35 / (1 + 0.05 * np.arange(driver.CODES))  # 50 ohm at code 7
    return driver.DriverParameters(corner="tt", vdd=1.8, pull_up=fifty,
                                   pull_down=fifty if pull_down is None else pull_down, rise=rise, fall=fall,
                                   post_advance=post_advance)


def lossless(z0=50.0, delay=DELAY):
    section = channel.Section(name="lossless", z0=z0, length=0.1, delay=delay, r_dc=0.0, r_skin=0.0,
                              tan_delta=0.0)
    return lane.channel_network((section,), 0.0)


def source_half_swing(wave, bits, params):
    """What a matched source puts on its pad: half the open-circuit level, on the tap's VDD/2 through the load."""
    return 0.5 * params.vdd * lane.slice_state(bits, wave.time, UI, params.rise, params.fall) + 0.25 * params.vdd


# KNOWN ANSWERS
def test_lossless_matched_channel_is_a_pure_delay():
    bits = prbs7(64)
    params = matched()
    wave = lane.simulate(bits, params, 7, 7, 0, network=lossless())
    source = source_half_swing(wave, bits, params)
    assert wave.near_p == pytest.approx(source, abs=1e-6)

    delayed = np.interp(wave.time - DELAY, wave.time, source, period=wave.period)
    # a sub-step delay rings a few mV at the sampled corners of the ramp
    assert np.max(np.abs(wave.far_p - delayed)) < 5e-3
    near, _ = measure.crossings(wave.time, wave.near_p, 0.9)
    far, _ = measure.crossings(wave.time, wave.far_p, 0.9)
    assert far.size == near.size
    period = wave.period
    error = np.mod(far[:, None] - near[None, :] - DELAY + period / 2, period) - period / 2
    assert np.all(np.min(np.abs(error), axis=1) < 1e-12)


def test_far_end_reflection_of_a_high_load():
    # 100 ohm per side at the far end: the far pad steps to (1 + 1/3) of half swing, and the near pad
    # takes the returning third two delays after the edge
    bits = np.array([0] * 32 + [1] * 32, dtype=np.int8)
    wave = lane.simulate(bits, matched(), 7, 7, 0, network=lossless(), load_ohm=100.0)
    edge = 32 * UI
    far_high = np.interp(edge + DELAY + 5 * UI, wave.time, wave.far_p)
    far_low = np.interp(edge - 5 * UI + DELAY, wave.time, wave.far_p)
    assert far_high - far_low == pytest.approx(0.9 * 4 / 3, rel=1e-3)
    before = np.interp(edge + 2 * DELAY - 100e-12, wave.time, wave.near_p)
    after = np.interp(edge + 2 * DELAY + 100e-12, wave.time, wave.near_p)
    assert after - before == pytest.approx(0.9 / 3, rel=1e-3)


def test_rise_and_fall_are_not_swapped():
    # a linear ramp of T at a matched pad spends 0.6 T between 20% and 80%
    bits = prbs7(64)
    wave = lane.simulate(bits, matched(rise=20e-12, fall=60e-12), 7, 7, 0, network=lossless())
    low, high = 0.45, 1.35
    times = {}
    for name, level in (("low", low + 0.2 * 0.9), ("high", high - 0.2 * 0.9)):
        times[name] = measure.crossings(wave.time, wave.near_p, level)
    rise = times["high"][0][times["high"][1] > 0] - times["low"][0][times["low"][1] > 0]
    fall = times["low"][0][times["low"][1] < 0] - times["high"][0][times["high"][1] < 0]
    assert np.mean(rise) == pytest.approx(12e-12, abs=0.5e-12)
    assert np.mean(fall) == pytest.approx(36e-12, abs=0.5e-12)


def test_even_odd_error_moves_odd_boundaries():
    bits = prbs7(254)
    error = 6e-12
    wave = lane.simulate(bits, matched(), 7, 7, 0, even_odd=error, network=lossless(delay=500e-12))
    times, _ = measure.crossings(wave.time, wave.far)
    slot = np.round((times - 500e-12) / UI).astype(int)
    residual = times - 500e-12 - slot * UI
    assert residual[slot % 2 == 0] == pytest.approx(0.0, abs=0.05e-12)
    assert residual[slot % 2 == 1] == pytest.approx(error, abs=0.05e-12)
    even, odd, _ = measure.even_odd(wave.time, wave.far, UI)
    assert abs(even - odd) == pytest.approx(2 * error, abs=0.1e-12)


@pytest.mark.parametrize("advance", [80e-12, -40e-12])
def test_post_slices_switch_early_by_the_advance(advance):
    # One bit high in a run of lows. The rise moves the main slices alone (pad 0.75 to 1.35 V) and stays
    # on its boundary, and the post step two boundaries later (0.45 to 0.75 V) comes `advance` early.
    bits = np.zeros(32, dtype=np.int8)
    bits[10] = 1
    wave = lane.simulate(bits, matched(post_advance=advance), 7, 7, 4, network=lossless())
    times, direction = measure.crossings(wave.time, wave.near_p, 1.05)
    assert times[direction > 0] == pytest.approx([10 * UI], abs=0.1e-12)
    step = 12 * UI - advance
    assert np.interp(step - 40e-12, wave.time, wave.near_p) == pytest.approx(0.45, abs=1e-3)
    assert np.interp(step + 40e-12, wave.time, wave.near_p) == pytest.approx(0.45 + 0.9 * 4 / 12, abs=1e-3)


def test_unequal_banks_settle_and_keep_levels():
    # pull-down 20% weaker: the repeated levels follow the Thevenin source of each state
    weak = 1.2 * 50.0 * 1.35 / (1 + 0.05 * np.arange(driver.CODES))
    params = matched(pull_down=weak)
    bits = np.array([1] * 40 + [0] * 40, dtype=np.int8)
    wave = lane.simulate(bits, params, 7, 7, 0, network=lossless())
    assert wave.iterations > 1
    high = np.interp(35 * UI, wave.time, wave.far)
    low = np.interp(75 * UI, wave.time, wave.far)
    expected = driver.differential_level(params, 7, 7, 12)
    assert high == pytest.approx(expected, rel=1e-4)
    assert low == pytest.approx(-expected, rel=1e-4)


# EYE
# With two post slices a bit after a repeated one starts from 0.6 of full swing, so only the main slices
# move and the 0 V crossing comes 0.1 of the 30 ps ramp early.
@pytest.mark.parametrize("post, height, width", [(0, 1800.0, 1.0), (2, 1200.0, 1 - 3e-12 / UI)])
def test_eye_of_a_clean_channel(post, height, width):
    result = lane.far_end_eye(prbs7(128), matched(), 7, 7, post, network=lossless())
    assert result["height_mv"] == pytest.approx(height, rel=1e-3)
    assert result["width_ui"] == pytest.approx(width, abs=0.003)
    assert result["errors"] == 0 and result["bits"] >= 128


def test_eye_width_loses_the_edge_error():
    result = lane.far_end_eye(prbs7(128), matched(), 7, 7, 0, even_odd=20e-12, network=lossless())
    assert result["width_ui"] == pytest.approx(1 - 20e-12 / UI, abs=0.005)


def test_emphasis_opens_the_specification_channel():
    params = matched(rise=40e-12, fall=40e-12)
    flat = lane.far_end_eye(prbs7(254), params, 7, 7, 0)
    emphasised = lane.far_end_eye(prbs7(254), params, 7, 7, 1)
    assert emphasised["height_mv"] > flat["height_mv"] > 0
    assert 0.6 < flat["width_ui"] < 1.0


# BAD INPUT
@pytest.mark.parametrize("bits", [np.array([0, 1, 2] * 10), np.zeros(3), np.zeros((4, 4)), "0101"])
def test_bad_bits_fail(bits):
    with pytest.raises(driver.ParameterError):
        lane.simulate(bits, matched(), 7, 7, 0)


def test_bad_setup_fails():
    with pytest.raises(driver.ParameterError):
        lane.simulate(prbs7(127), matched(), 7, 7, 0, even_odd=5e-12)
    with pytest.raises(driver.ParameterError):
        lane.simulate(prbs7(128), matched(), 7, 16, 0)
    with pytest.raises(driver.ParameterError):
        lane.simulate(prbs7(128), matched(), 7, 7, 5)
    with pytest.raises(driver.ParameterError):
        lane.eye_of(lane.simulate(prbs7(128), matched(), 7, 7, 0), prbs7(64))


# CLOCK AT A LINE CODE
def line(half_ps=0.6):
    return calib.LineDelays(coarse_ps=tuple(400.0 + 75.0 * np.arange(calib.COARSE_CODES)),
                            fine_ps=tuple(400.0 + 1.25 * np.arange(calib.FINE_CODES)), set_ps=400.0,
                            set_switched_ps=475.0, period_ps=1000.0, high_ps=450.0, half_ps=half_ps)


def test_clock_edge_error_is_half_the_even_odd_of_the_code():
    # coarse 5, fine 100 and the half unit: 900.6 ps of line, h = 0.6 ps, E = 2 h + 3 = 4.2 ps
    assert lane.clock_edge_error(line(), 5, 100, 1, 3.0) == pytest.approx(2.1e-12)
    assert lane.clock_edge_error(line(), 5, 100, 0, 3.0) == pytest.approx(1.5e-12)
    assert lane.clock_edge_error(line(), 5, 99, 0, -3.0) == pytest.approx(-2.75e-12)


def test_clock_edge_error_moves_the_odd_boundaries_by_its_sign():
    error = lane.clock_edge_error(line(), 5, 104, 0, 0.0)  # 5 ps late reset, odd boundaries 5 ps late
    assert error == pytest.approx(5e-12)
    starts = lane.boundaries(4, even_odd=error)
    assert np.diff(starts) == pytest.approx([UI + 5e-12, UI - 5e-12, UI + 5e-12])
