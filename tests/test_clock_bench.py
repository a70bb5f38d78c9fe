import numpy as np
import pytest

from benches import clock_bench

VDD = 1.8
DT = 0.5e-12
STOP = 10e-9


def clock(first_rise, high, period=1e-9, rise=40e-12, fall=40e-12, stop=STOP):
    """Trapezoid clock from 0 to VDD with 50% points at first_rise + k*period and high time later."""
    time = np.arange(0.0, stop, DT)
    phase = np.mod(time - first_rise + rise / 2, period)
    fall_start = rise / 2 + high - fall / 2
    ramp = np.clip(phase / rise, 0, 1) - np.clip((phase - fall_start) / fall, 0, 1)
    return time, VDD * ramp


# EDGES AND DELAYS
def test_edges_pick_direction():
    time, value = clock(100e-12, 450e-12)
    rising = clock_bench.edges(time, value, VDD / 2, 1)
    falling = clock_bench.edges(time, value, VDD / 2, -1)
    assert rising[:3] == pytest.approx([100e-12, 1100e-12, 2100e-12], abs=0.1e-12)
    assert falling[:3] == pytest.approx([550e-12, 1550e-12, 2550e-12], abs=0.1e-12)
    with pytest.raises(ValueError):
        clock_bench.edges(time, value, VDD / 2, 0)


def test_edge_delays_known_and_swapped():
    time, first = clock(100e-12, 500e-12)
    _, second = clock(223e-12, 500e-12)
    a = clock_bench.edges(time, first, VDD / 2, 1)
    b = clock_bench.edges(time, second, VDD / 2, 1)
    assert np.mean(clock_bench.edge_delays(a, b)) == pytest.approx(123e-12, abs=0.1e-12)
    assert np.mean(clock_bench.edge_delays(b, a)) == pytest.approx(877e-12, abs=0.1e-12)


def test_edge_delays_rejects_missing_and_extra_edges():
    trigger = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    target = trigger + 0.2e-9
    assert clock_bench.edge_delays(trigger, target) == pytest.approx([0.2e-9] * 4)
    with pytest.raises(ValueError):
        clock_bench.edge_delays(trigger, np.delete(target, 1))
    with pytest.raises(ValueError):
        clock_bench.edge_delays(trigger, np.sort(np.append(target, 1.5e-9)))
    with pytest.raises(ValueError):
        clock_bench.edge_delays(trigger[:1], target)


def test_since_last():
    reference = np.array([0.0, 1.0, 2.0]) * 1e-9
    events = np.array([-0.3, 0.7, 1.7, 2.7]) * 1e-9
    assert clock_bench.since_last(events, reference) == pytest.approx([0.7e-9] * 3)
    with pytest.raises(ValueError):
        clock_bench.since_last(events, [])
    with pytest.raises(ValueError):
        clock_bench.since_last([-1e-9], reference)


# LEVELS AND TRANSITIONS
@pytest.mark.parametrize("high", [450e-12, 550e-12])
def test_high_low_both_duties(high):
    time, value = clock(100e-12, high)
    measured_high, measured_low = clock_bench.high_low(time, value, VDD / 2)
    assert measured_high == pytest.approx(high, abs=0.1e-12)
    assert measured_low == pytest.approx(1e-9 - high, abs=0.1e-12)


def test_high_low_needs_whole_pulses():
    time = np.arange(0, 1e-9, DT)
    with pytest.raises(ValueError):
        clock_bench.high_low(time, np.zeros(time.shape), VDD / 2)


def test_rise_fall_unequal_edges():
    time, value = clock(100e-12, 500e-12, rise=60e-12, fall=30e-12)
    rise, fall = clock_bench.rise_fall(time, value, 0.2 * VDD, 0.8 * VDD)
    assert rise == pytest.approx(36e-12, abs=0.2e-12)
    assert fall == pytest.approx(18e-12, abs=0.2e-12)
    with pytest.raises(ValueError):
        clock_bench.rise_fall(time, value, 0.8 * VDD, 0.2 * VDD)


def test_mean_power():
    time = np.arange(0, 1e-9, DT)
    current = np.full(time.shape, -1e-3)
    assert clock_bench.mean_power(time, current, VDD, 0.1e-9, 0.9e-9) == pytest.approx(1.8e-3)
    with pytest.raises(ValueError):
        clock_bench.mean_power(time, current, VDD, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        clock_bench.mean_power(time, current[:-1], VDD, 0.1e-9, 0.9e-9)


# REBUILD FIGURES ON A KNOWN WAVE
def rebuild_wave(set_delay, line_delay, duty=0.45):
    t = clock_bench.tag(duty)
    time, set_in = clock(100e-12, duty * 1e-9)
    _, line_in = clock(600e-12, duty * 1e-9)
    # ck1g rises set_delay after set_in and falls 60 ps after ck1g_b rises, as behind a NAND latch
    _, ck1g = clock(100e-12 + set_delay, 500e-12 + line_delay - set_delay + 60e-12)
    _, ck1g_b = clock(600e-12 + line_delay, 500e-12 + set_delay - line_delay + 60e-12)
    _, set_pulse = clock(130e-12, 120e-12)
    _, reset_pulse = clock(630e-12, 120e-12)
    return {
        "time": time,
        f"v(set_in{t})": set_in,
        f"v(line_in{t})": line_in,
        f"v(ck1g_{t})": ck1g,
        f"v(ck1g_b_{t})": ck1g_b,
        f"v(xrb{t}.set_b)": VDD - set_pulse,
        f"v(xrb{t}.reset_b)": VDD - reset_pulse,
        f"i(vrb{t})": np.full(time.shape, -0.5e-3),
    }


def test_rebuild_figures_sign_and_size():
    figures = clock_bench.rebuild_figures(rebuild_wave(180e-12, 183e-12), VDD, 0.45)
    assert figures["rb45_set_delay_ps"] == pytest.approx(180, abs=0.1)
    assert figures["rb45_line_delay_ps"] == pytest.approx(183, abs=0.1)
    assert figures["rb45_delay_mismatch_ps"] == pytest.approx(3, abs=0.1)
    assert figures["rb45_ck1g_to_ck1g_b_ps"] == pytest.approx(503, abs=0.1)
    assert figures["rb45_ui_difference_ps"] == pytest.approx(6, abs=0.1)
    assert figures["rb45_overlap_ps"] == pytest.approx(60, abs=0.1)
    assert figures["rb45_set_pulse_ps"] == pytest.approx(120, abs=0.1)
    assert figures["rb45_power_mw"] == pytest.approx(0.9)


def test_rebuild_figures_other_order():
    figures = clock_bench.rebuild_figures(rebuild_wave(183e-12, 180e-12), VDD, 0.45)
    assert figures["rb45_delay_mismatch_ps"] == pytest.approx(-3, abs=0.1)
    assert figures["rb45_ui_difference_ps"] == pytest.approx(-6, abs=0.1)


def test_rebuild_figures_missing_probe():
    wave = rebuild_wave(180e-12, 180e-12)
    del wave["v(line_in45)"]
    with pytest.raises(KeyError):
        clock_bench.rebuild_figures(wave, VDD, 0.45)


def test_rebuild_figures_dead_output():
    wave = rebuild_wave(180e-12, 180e-12)
    wave["v(ck1g_b_45)"] = np.zeros(wave["time"].shape)
    with pytest.raises(ValueError):
        clock_bench.rebuild_figures(wave, VDD, 0.45)


# FRONT FIGURES ON A KNOWN WAVE
def front_wave(ck500_after_fall=217e-12):
    stop = 30e-9
    time, ckp = clock(100e-12, 450e-12, stop=stop)
    ckp = 0.75 + ckp / VDD * 0.3
    ckn = 1.8 - ckp
    _, ck = clock(250e-12, 500e-12, stop=stop)
    first = 750e-12 + ck500_after_fall
    _, ck500 = clock(first, 1e-9, period=2e-9, stop=stop)
    _, ck250 = clock(first + 230e-12, 2e-9, period=4e-9, stop=stop)
    _, word = clock(first + 460e-12, 4e-9, period=8e-9, stop=stop)
    return {
        "time": time,
        "v(ckp45)": ckp,
        "v(ckn45)": ckn,
        "v(ck45)": ck,
        "v(ck500_45)": ck500,
        "v(ck250_45)": ck250,
        "v(word_45)": word,
        "i(vrx45)": np.full(time.shape, -1e-3),
        "i(vdiv45)": np.full(time.shape, -0.25e-3),
    }


def test_front_figures_known_wave():
    figures = clock_bench.front_figures(front_wave(), VDD, 0.45)
    assert figures["rx45_delay_rise_ps"] == pytest.approx(150, abs=0.1)
    assert figures["rx45_delay_fall_ps"] == pytest.approx(200, abs=0.1)
    assert figures["rx45_duty_pct"] == pytest.approx(50, abs=0.01)
    assert figures["rx45_swing_mvppd"] == pytest.approx(600, abs=0.1)
    assert figures["div45_ck500_delay_ps"] == pytest.approx(217, abs=0.1)
    assert figures["div45_ck500_after_ck_rise_ps"] == pytest.approx(717, abs=0.1)
    assert figures["div45_ck250_delay_ps"] == pytest.approx(230, abs=0.1)
    assert figures["div45_word_delay_ps"] == pytest.approx(230, abs=0.1)
    assert figures["div45_word_period_ns"] == pytest.approx(8, abs=1e-6)
    assert figures["rx45_power_mw"] == pytest.approx(1.8)


def test_front_figures_divider_on_wrong_edge():
    # a divider that toggles on the rising edge of ck shows up half a period early
    figures = clock_bench.front_figures(front_wave(ck500_after_fall=717e-12), VDD, 0.45)
    assert figures["div45_ck500_after_ck_rise_ps"] == pytest.approx(217, abs=0.1)


def test_front_figures_stuck_divider():
    wave = front_wave()
    wave["v(ck250_45)"] = np.zeros(wave["time"].shape)
    with pytest.raises(ValueError):
        clock_bench.front_figures(wave, VDD, 0.45)
