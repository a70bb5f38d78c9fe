import numpy as np
import pytest

from benches import ser_bench, spice

VDD = 1.8


def ramp_clock(rise, fall, period=1e-9, count=4, step=1e-12):
    """Trapezoid clock from 0 to VDD, linear edges of the given 0-100% durations."""
    time = np.arange(0, count * period, step)
    phase = np.mod(time, period)
    up = np.clip((phase - 100e-12) / rise, 0, 1)
    down = np.clip((phase - 600e-12) / fall, 0, 1)
    return time, VDD * (up - down)


# BIT ORDER
def test_locate_finds_offset_and_margin():
    rng = np.random.default_rng(5)
    sent = rng.integers(0, 2, 64).astype(np.int8)
    received = np.concatenate([np.zeros(7, np.int8), sent, rng.integers(0, 2, 9).astype(np.int8)])
    offset, errors, runner_up = ser_bench.locate(received, sent)
    assert (offset, errors) == (7, 0)
    assert runner_up > 10


def test_locate_counts_errors_of_a_swapped_word_order():
    sent = ser_bench.sent_words()
    received = np.concatenate([np.zeros(5, np.int8), sent[:, ::-1].reshape(-1), np.zeros(5, np.int8)])
    _, errors, _ = ser_bench.locate(received, sent.reshape(-1))
    assert errors > 0


@pytest.mark.parametrize(
    "received, sent",
    [
        (np.array([0, 1, 2, 1]), np.array([1, 0])),
        (np.array([0, 1]), np.array([0, 1])),
        (np.array([0, 1, 1]), np.array([], dtype=np.int8)),
    ],
)
def test_locate_rejects_garbled_or_short_streams(received, sent):
    with pytest.raises(ValueError):
        ser_bench.locate(received, sent)


def test_sent_words_start_with_markers():
    words = ser_bench.sent_words()
    assert words.shape == (ser_bench.MARKER_WORDS + ser_bench.PRBS_WORDS, 8)
    assert list(words[0]) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert list(words[1]) == [0, 0, 0, 0, 0, 0, 0, 1]


# EDGES
def test_transition_times_keep_rise_and_fall_apart():
    time, value = ramp_clock(rise=100e-12, fall=50e-12)
    rises, falls = ser_bench.transition_times(time, value, 0.2 * VDD, 0.8 * VDD)
    assert np.allclose(rises, 60e-12, atol=1e-12)
    assert np.allclose(falls, 30e-12, atol=1e-12)


def test_transition_times_need_both_edges():
    time = np.arange(0, 1e-9, 1e-12)
    value = np.clip((time - 100e-12) / 100e-12, 0, 1) * VDD
    with pytest.raises(ValueError):
        ser_bench.transition_times(time, value, 0.2 * VDD, 0.8 * VDD)
    with pytest.raises(ValueError):
        ser_bench.transition_times(time, value, 0.8 * VDD, 0.2 * VDD)


# RETIMING WINDOW
def test_retime_window_takes_each_side_from_its_own_worst():
    clock = np.array([0.0, 1e-9, 2e-9, 3e-9])
    setup, hold = ser_bench.retime_window([0.3e-9, 1.6e-9], clock)
    assert setup == pytest.approx(0.4e-9)
    assert hold == pytest.approx(0.3e-9)
    setup, hold = ser_bench.retime_window([1.6e-9, 0.3e-9], clock)
    assert setup == pytest.approx(0.4e-9)
    assert hold == pytest.approx(0.3e-9)
    setup, hold = ser_bench.retime_window([0.8e-9, 1.1e-9], clock)
    assert setup == pytest.approx(0.2e-9)
    assert hold == pytest.approx(0.1e-9)


def test_retime_window_rejects_missing_data():
    with pytest.raises(ValueError):
        ser_bench.retime_window([5e-9], [0.0, 1e-9])
    with pytest.raises(ValueError):
        ser_bench.retime_window([0.5e-9], [0.0])


# PIN CHARGE AND POWER
def test_edge_charge_of_a_capacitor_on_each_edge():
    time, value = ramp_clock(rise=40e-12, fall=40e-12)
    slope = np.gradient(value, time)
    current = np.where(slope > 0, 20e-15, 30e-15) * slope
    rise, fall = ser_bench.edge_charge(time, current, value, VDD, 100e-12, 250e-12)
    assert rise / VDD == pytest.approx(20e-15, rel=0.02)
    assert fall / VDD == pytest.approx(30e-15, rel=0.02)
    rise_double, _ = ser_bench.edge_charge(time, 2 * current, value, VDD, 100e-12, 250e-12)
    assert rise_double == pytest.approx(2 * rise)


def test_edge_charge_needs_an_edge():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        ser_bench.edge_charge(time, np.zeros_like(time), np.zeros_like(time), VDD, 100e-12, 250e-12)


def test_supply_power_sign_and_window():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -1e-3)
    assert ser_bench.supply_power(time, current, VDD, 2e-9, 8e-9) == pytest.approx(1.8e-3)
    assert ser_bench.supply_power(time, 2 * current, VDD, 2e-9, 8e-9) == pytest.approx(3.6e-3)
    with pytest.raises(ValueError):
        ser_bench.supply_power(time, current, VDD, 2e-9, 12e-9)


# NETLIST
def test_split_tree_moves_only_the_final_stage():
    text = (spice.ROOT / "circuits" / "assembly" / "ser_tree.sp").read_text()
    split = ser_bench.split_tree(text)
    assert ".subckt ser_tree_split " in split
    inside = False
    for line in split.splitlines():
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", "ser_tree_split"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif words and words[0].startswith("x"):
            supply = "vdd_fin" if inside and words[-1] == "ser_final" else "vdd"
            assert words[-3:-1] == [supply, "vss"], line
    assert sum(" vdd_fin vss " in line for line in split.splitlines()) == 1


def test_split_tree_rejects_a_tree_without_final_stage():
    with pytest.raises(spice.SimulationError):
        ser_bench.split_tree(".subckt ser_tree a vdd vss\nx1 a b vdd vss ser_latch\n.ends\n")


def test_deck_loads_each_output_with_twelve_predrivers():
    text = ser_bench.deck(ser_bench.sent_words(), load="predrv")
    assert sum(line.startswith("xload_outp") for line in text.splitlines()) == 12
    assert sum(line.startswith("xload_outn") for line in text.splitlines()) == 12
    for pin in ser_bench.CLOCK_PINS:
        assert f"vi_{pin} drv_{pin} {pin} 0" in text
    assert "cloadp" not in text
