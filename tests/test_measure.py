import numpy as np
import pytest

from bobsled import measure
from bobsled.prbs import prbs7, post_stream, words

UI = 500e-12


def nrz(bits, amplitude=0.2, rise=60e-12, even_shift=0.0, odd_shift=0.0, rise_skew=0.0, run_shift=0.0, delay=1e-9,
        dt=1e-12, fall_skew=0.0):
    """Linear-edge NRZ wave; boundary k sits at delay + k*UI plus its class shift, plus run_shift after a run."""
    time = np.arange(0, delay + (len(bits) + 2) * UI, dt)
    value = np.full(time.shape, -amplitude if bits[0] == 0 else amplitude)
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        centre = delay + k * UI + (even_shift if k % 2 == 0 else odd_shift)
        centre += rise_skew if bits[k] else fall_skew
        centre += run_shift if k >= 2 and bits[k - 2] == bits[k - 1] else 0.0
        level = amplitude if bits[k] else -amplitude
        ramp = np.clip((time - centre) / rise + 0.5, 0, 1)
        after = time >= centre - rise / 2
        value[after] = (-level + 2 * level * ramp)[after]
    return time, value


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert np.count_nonzero(bits[:127]) == 64
    assert not np.array_equal(prbs7(127, seed=1), bits[:127])


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


def test_post_stream_is_late_and_inverted():
    main = np.array([1, 0, 0, 1, 1, 1, 0, 1], dtype=np.int8)
    post = post_stream(main)
    assert np.array_equal(post[1:], 1 - main[:-1])
    assert words(np.zeros(16)).shape == (2, 8)
    with pytest.raises(ValueError):
        words(np.zeros(12))


def test_crossings_direction_and_time():
    time = np.linspace(0, 1, 101)
    value = np.sin(2 * np.pi * 2 * time + 0.1)
    times, direction = measure.crossings(time, value)
    assert direction[0] == -1 and direction[1] == 1
    assert times[0] == pytest.approx((np.pi - 0.1) / (4 * np.pi), abs=2e-3)


@pytest.mark.parametrize("even, odd", [(3e-12, 0.0), (0.0, 3e-12)])
def test_even_odd_known_split(even, odd):
    time, value = nrz(prbs7(200), even_shift=even, odd_shift=odd)
    even_ui, odd_ui = measure.even_odd(time, value, UI)[:2]
    assert abs(even_ui - odd_ui) == pytest.approx(6e-12, abs=0.3e-12)
    assert even_ui + odd_ui == pytest.approx(2 * UI, abs=0.1e-12)


def test_even_odd_sign_follows_shift():
    time, value = nrz(prbs7(200), even_shift=4e-12)
    first = measure.even_odd(time, value, UI)[:2]
    time, value = nrz(prbs7(200), odd_shift=4e-12)
    second = measure.even_odd(time, value, UI)[:2]
    assert (first[0] - first[1]) * (second[0] - second[1]) < 0


def test_even_odd_ignores_rise_fall_skew():
    time, value = nrz(prbs7(200), rise_skew=8e-12)
    even_ui, odd_ui = measure.even_odd(time, value, UI)[:2]
    assert abs(even_ui - odd_ui) < 0.3e-12


def test_even_odd_ignores_history_shift_that_classes_hold_unequally():
    # 80 bits in which runs end at even boundaries 15 times and at odd ones 5 times
    bits = prbs7(80)
    runs = [k for k in range(2, 80) if bits[k] != bits[k - 1] and bits[k - 2] == bits[k - 1]]
    assert sum(k % 2 == 0 for k in runs) != sum(k % 2 == 1 for k in runs)
    time, value = nrz(bits, run_shift=20e-12)
    even_ui, odd_ui = measure.even_odd(time, value, UI)[:2]
    assert abs(even_ui - odd_ui) < 0.3e-12
    time, value = nrz(bits, run_shift=20e-12, even_shift=5e-12)
    even_ui, odd_ui = measure.even_odd(time, value, UI)[:2]
    assert odd_ui - even_ui == pytest.approx(10e-12, abs=0.3e-12)


def test_even_odd_rejects_flat_input():
    time = np.linspace(0, 1e-8, 1000)
    with pytest.raises(ValueError):
        measure.even_odd(time, np.zeros_like(time), UI)


def clock_wave(period, high, delay, stop=20e-9, dt=1e-12, edge=20e-12):
    """1.8 V clock: rises at delay + k*period and stays high for `high`, linear edges."""
    time = np.arange(0, stop, dt)
    phase = np.mod(time - delay, period)
    value = np.clip(np.minimum(phase, high - phase) / edge + 0.5, 0, 1) * 1.8
    return time, value


@pytest.mark.parametrize("late", [520e-12, 480e-12])
def test_clock_halves_known_split_in_both_orders(late):
    time, clock = clock_wave(1e-9, 500e-12, 0.1e-9)
    _, clock_b = clock_wave(1e-9, 500e-12, 0.1e-9 + late)
    first, second = measure.clock_halves(time, clock, clock_b, 0.9, start=1e-9)
    assert first == pytest.approx(late, abs=0.5e-12)
    assert second == pytest.approx(1e-9 - late, abs=0.5e-12)


def test_clock_halves_rejects_clocks_that_do_not_alternate():
    time, clock = clock_wave(1e-9, 500e-12, 0.1e-9)
    _, clock_b = clock_wave(0.5e-9, 250e-12, 0.2e-9)
    with pytest.raises(ValueError):
        measure.clock_halves(time, clock, clock_b, 0.9)


def test_eye_known_height_width_and_latency():
    sent = prbs7(300)
    time, value = nrz(sent, amplitude=0.15, rise=40e-12, even_shift=20e-12, odd_shift=-20e-12)
    result = measure.eye(time, value, UI, start=1e-9 + 0.1 * UI, sent=sent)
    assert result["height"] == pytest.approx(0.30, abs=2e-3)
    assert result["width_ui"] == pytest.approx((UI - 40e-12) / UI, abs=0.01)
    assert result["errors"] == 0
    assert result["bits"] > 250


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_eye_width_is_taken_at_0_v(offset):
    # edges from -0.1 to 0.3 V over 100 ps cross 0 V a quarter of the edge early (rising) or late (falling),
    # so the eye is open at 0 V for UI - 50 ps while its opening spans nearly the whole UI
    sent = prbs7(300)
    time, value = nrz(sent, amplitude=0.2, rise=100e-12)
    result = measure.eye(time, value + offset, UI, start=1e-9 + 0.1 * UI, sent=sent)
    assert result["height"] == pytest.approx(0.4, abs=2e-3)
    assert result["width_ui"] == pytest.approx((UI - 50e-12) / UI, abs=0.005)
    assert result["errors"] == 0


def test_eye_off_0_v_fails():
    sent = prbs7(300)
    time, value = nrz(sent, amplitude=0.2, rise=100e-12)
    with pytest.raises(ValueError):
        measure.eye(time, value + 0.25, UI, start=1e-9 + 0.1 * UI, sent=sent)


def test_eye_counts_errors_of_a_flipped_bit():
    sent = prbs7(300)
    wrong = sent.copy()
    wrong[150] ^= 1
    time, value = nrz(wrong)
    result = measure.eye(time, value, UI, start=1e-9 + 0.1 * UI, sent=sent)
    assert result["errors"] == 1
    assert result["height"] < 1e-6
    assert result["width_ui"] == 0


def test_eye_rejects_garbled_waveform():
    sent = prbs7(300)
    time, value = nrz(sent)
    value[100] = np.nan
    with pytest.raises(ValueError):
        measure.eye(time, value, UI, start=1e-9, sent=sent)


def test_energy_per_bit_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, 10e-3)
    energy = measure.energy_per_bit(time, current, 1.8, 0.0, 100e-9, 200)
    assert energy == pytest.approx(1.8 * 10e-3 * 100e-9 / 200)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, current, 1.8, 0.0, 200e-9, 200)


def square(time, period, delay, vdd=1.8):
    return np.where(np.mod(time - delay, period) < period / 2, vdd, 0.0)


def test_retime_margin_picks_nearest_edge():
    time = np.arange(0, 20e-9, 1e-12)
    clock = square(time, 1e-9, 0.3e-9)
    early = square(time, 2e-9, 0.1e-9)
    late = square(time, 2e-9, 0.45e-9)
    assert measure.retime_margin(time, [early], clock, 1.8, 1e-9) == pytest.approx(0.2e-9, abs=2e-12)
    assert measure.retime_margin(time, [early, late], clock, 1.8, 1e-9) == pytest.approx(0.15e-9, abs=2e-12)
    assert measure.retime_margin(time, [late, early], clock, 1.8, 1e-9) == pytest.approx(0.15e-9, abs=2e-12)


def test_retime_margin_rejects_still_data():
    time = np.arange(0, 20e-9, 1e-12)
    clock = square(time, 1e-9, 0.3e-9)
    with pytest.raises(ValueError):
        measure.retime_margin(time, [np.zeros_like(time)], clock, 1.8, 1e-9)


def pair(bits, skew_rise=0.0, skew_fall=0.0, reflection=0.0, amplitude=0.3, mid=0.9):
    """Single-ended pair: the true side's rising and falling edges move by their skews, a differential term added."""
    time, base = nrz(bits, amplitude=1.0)
    _, late = nrz(bits, amplitude=1.0, rise_skew=skew_rise, fall_skew=skew_fall)
    ripple = reflection * np.sin(2 * np.pi * time / 730e-12)
    true = mid + amplitude * late / 2 + ripple
    complement = mid - amplitude * base / 2 - ripple
    return time, true, complement


@pytest.mark.parametrize("rise, fall", [(12e-12, 0.0), (0.0, -12e-12), (5e-12, -20e-12), (-20e-12, 5e-12)])
def test_pair_skew_known_shifts(rise, fall):
    time, true, complement = pair(prbs7(60), skew_rise=rise, skew_fall=fall)
    worst, rising, falling = measure.pair_skew(time, true, complement, UI)
    assert rising == pytest.approx(rise, abs=0.5e-12)
    assert falling == pytest.approx(fall, abs=0.5e-12)
    assert worst == pytest.approx(rise if abs(rise) > abs(fall) else fall, abs=0.5e-12)


def test_pair_skew_ignores_a_differential_reflection():
    time, true, complement = pair(prbs7(60), skew_rise=8e-12, reflection=0.03)
    worst = measure.pair_skew(time, true, complement, UI)[0]
    assert worst == pytest.approx(8e-12, abs=1e-12)


def test_pair_skew_swapped_sides_change_sign():
    time, true, complement = pair(prbs7(60), skew_rise=10e-12, skew_fall=10e-12)
    assert measure.pair_skew(time, true, complement, UI)[0] == pytest.approx(10e-12, abs=0.5e-12)
    assert measure.pair_skew(time, complement, true, UI)[0] == pytest.approx(-10e-12, abs=0.5e-12)


def test_pair_skew_fails_without_a_partner():
    time, true, complement = pair(prbs7(60))
    with pytest.raises(ValueError):
        measure.pair_skew(time, true, np.full(time.shape, 0.9 - 0.15), UI)
    with pytest.raises(ValueError):
        measure.pair_skew(time, true, complement[:-1], UI)


def test_common_mode_swing():
    time, true, complement = pair(prbs7(60))
    assert measure.common_mode_swing(time, true, complement) == pytest.approx(0.0, abs=1e-9)
    bump = 0.2 * np.exp(-(((time - 5e-9) / 50e-12) ** 2))
    assert measure.common_mode_swing(time, true + 2 * bump, complement) == pytest.approx(0.2, rel=1e-3)


def segment(pattern, repeats, late_odd=0.0, rise_skew=0.0):
    """A periodic segment: boundaries at odd k move by late_odd, rising ones by rise_skew as well."""
    bits = np.tile(pattern, repeats)
    return nrz(bits, amplitude=0.3, rise=50e-12, odd_shift=late_odd, rise_skew=rise_skew, delay=0.0)


@pytest.mark.parametrize("late", [6e-12, -6e-12])
def test_segments_read_the_whole_ui_difference(late):
    # 1100 crosses only on even boundaries and 0110 only on odd ones; odd boundaries 6 ps late make the
    # UI before them 506 ps and the one after 494 ps, 12 ps apart, not the 6 ps of the phase shift alone
    period = 2 * UI
    time_a, a = segment([1, 1, 0, 0], 8)
    time_b, b = segment([0, 1, 1, 0], 8, late_odd=late)
    phase_a = measure.periodic_phase(time_a, a, period, 2e-9, 14e-9)
    phase_b = measure.periodic_phase(time_b, b, period, 2e-9, 14e-9)
    assert measure.segment_ui_difference(phase_a, phase_b, UI) == pytest.approx(2 * late, abs=0.2e-12)
    assert measure.segment_ui_difference(phase_b, phase_a, UI) == pytest.approx(-2 * late, abs=0.2e-12)


def test_segments_drop_a_rise_fall_skew():
    period = 2 * UI
    time_a, a = segment([1, 1, 0, 0], 8, rise_skew=15e-12)
    time_b, b = segment([0, 1, 1, 0], 8, rise_skew=15e-12)
    phase_a = measure.periodic_phase(time_a, a, period, 2e-9, 14e-9)
    phase_b = measure.periodic_phase(time_b, b, period, 2e-9, 14e-9)
    assert measure.segment_ui_difference(phase_a, phase_b, UI) == pytest.approx(0.0, abs=0.2e-12)


def test_segments_fail_on_a_wrong_pattern_or_window():
    period = 2 * UI
    time, value = nrz(prbs7(60), amplitude=0.3, delay=0.0)
    with pytest.raises(ValueError):
        measure.periodic_phase(time, value, period, 2e-9, 25e-9)
    time_a, a = segment([1, 1, 0, 0], 8)
    with pytest.raises(ValueError):
        measure.periodic_phase(time_a, a, period, 2e-9, 2.8e-9)
    with pytest.raises(ValueError):
        measure.segment_ui_difference(0.0, 0.0, UI)


def test_mid_bit_after_known_answer():
    ui = 500e-12
    time = np.arange(0, 4e-9, 1e-12)
    true = np.where((time // ui) % 2 == 1, 1.0, 0.0)
    complement = 1.0 - true
    # differential crossings at odd multiples of the UI edges: 500 ps, 1000 ps, ...
    assert measure.mid_bit_after(time, true, complement, 0.7e-9, ui) == pytest.approx(1.25e-9, abs=2e-12)
    assert measure.mid_bit_after(time, true, complement, 0.2e-9, ui) == pytest.approx(0.75e-9, abs=2e-12)


def test_mid_bit_after_fails_without_a_crossing():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        measure.mid_bit_after(time, np.ones_like(time), np.zeros_like(time), 0.0, 500e-12)
