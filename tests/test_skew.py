import numpy as np
import pytest

from benches import skew, spice

UI = skew.UI
VDD = 1.8
DT = 1e-12
CK1G_DELAY = 200e-12  # set edge to the rising edge of ck1g
PADS_FIRST = 1.0e-9  # first bit at the pads


def nrz(time, bits, first, low, high, rise_shift=0.0, fall_shift=0.0, edge=40e-12):
    """NRZ from low to high, bit k from first + k*UI; rising and falling boundaries move by their shifts."""
    value = np.full(time.shape, high if bits[0] else low)
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        centre = first + k * UI + (rise_shift if bits[k] else fall_shift)
        target, source = (high, low) if bits[k] else (low, high)
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        after = time >= centre - edge / 2
        value[after] = (source + ramp * (target - source))[after]
    return value


def clock(time, first_rise, high=570e-12, edge=30e-12):
    phase = np.mod(time - first_rise, skew.PERIOD)
    return np.clip(np.minimum(phase, high - phase) / edge + 0.5, 0, 1) * VDD


def waves(pads=(0.0, 0.0), mux=(0.0, 0.0), data_phase=skew.DATA_PHASE, bump=0.0, pads_first=PADS_FIRST):
    """Synthetic run: the true side's rising and falling edges move by the given (rise, fall) shifts."""
    bits = skew.stream()
    time = np.arange(0, skew.stop_time(), DT)
    true_pad = nrz(time, bits, pads_first, 0.7, 1.1, *pads)
    true_mux = nrz(time, bits, PADS_FIRST - 0.3e-9, 0.0, VDD, *mux)
    common = bump * np.exp(-(((time - 12e-9) / 60e-12) ** 2))
    periods = np.arange(bits.size // 2)
    level_start = skew.SET_RISE + (periods - 1) * skew.PERIOD + data_phase
    result = {
        "time": time,
        "txp": true_pad + common,
        "txn": nrz(time, bits, pads_first, 1.1, 0.7) + common,
        "main_p": true_mux,
        "main_n": nrz(time, bits, PADS_FIRST - 0.3e-9, VDD, 0.0),
        "post_p": nrz(time, 1 - bits, PADS_FIRST - 0.3e-9 + UI, 0.0, VDD),
        "post_n": nrz(time, bits, PADS_FIRST - 0.3e-9 + UI, 0.0, VDD),
        "ck1g": clock(time, skew.SET_RISE + CK1G_DELAY),
        "ck1g_b": clock(time, skew.SET_RISE + CK1G_DELAY + UI),
        "supply": np.full(time.shape, -20e-3),
    }
    for name, offset in (("main_even", 0), ("main_odd", 1)):
        levels = bits[offset::2]
        value = np.zeros(time.shape)
        for start, level in zip(level_start, levels):
            value[time >= start] = level * VDD
        result[name] = value
    return result, bits


# KNOWN ANSWERS
@pytest.mark.parametrize("rise, fall", [(12e-12, -3e-12), (-3e-12, 12e-12), (-40e-12, 25e-12)])
def test_pad_skew_known_shifts(rise, fall):
    wave, bits = waves(pads=(rise, fall))
    figures = skew.analyse(wave, bits, VDD)
    assert figures["pair_skew_rise_ps"] == pytest.approx(rise * 1e12, abs=0.5)
    assert figures["pair_skew_fall_ps"] == pytest.approx(fall * 1e12, abs=0.5)
    worst = rise if abs(rise) > abs(fall) else fall
    assert figures["pair_skew_ps"] == pytest.approx(worst * 1e12, abs=0.5)
    assert figures["mux_skew_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["bit_errors"] == 0
    assert figures["bits_checked"] == 2 * skew.PRBS_PERIODS


def test_mux_skew_is_kept_apart_from_the_pads():
    wave, bits = waves(pads=(0.0, 0.0), mux=(30e-12, -30e-12))
    figures = skew.analyse(wave, bits, VDD)
    assert figures["mux_skew_rise_ps"] == pytest.approx(30.0, abs=0.5)
    assert figures["mux_skew_fall_ps"] == pytest.approx(-30.0, abs=0.5)
    assert figures["pair_skew_ps"] == pytest.approx(0.0, abs=0.5)


def test_swapped_pads_change_sign():
    wave, bits = waves(pads=(15e-12, 15e-12))
    wave["txp"], wave["txn"] = wave["txn"], wave["txp"]
    figures = skew.analyse(wave, bits, VDD)
    assert figures["pair_skew_ps"] == pytest.approx(-15.0, abs=0.5)


def test_common_mode_bump():
    quiet, bits = waves()
    bumped, _ = waves(bump=0.08)
    assert skew.analyse(quiet, bits, VDD)["common_mode_swing_mv"] == pytest.approx(0.0, abs=1.0)
    assert skew.analyse(bumped, bits, VDD)["common_mode_swing_mv"] == pytest.approx(80.0, abs=1.0)


@pytest.mark.parametrize("pads", [(-20e-12, 20e-12), (20e-12, -20e-12)])
def test_pad_transition_astride_the_start(pads):
    # A transition whose two sides fall either side of the window start is left out whole.
    bits = skew.stream()
    start = skew.SET_RISE + skew.SETTLE_PERIODS * skew.PERIOD
    first = next(k for k in range(2 * skew.SETTLE_PERIODS, bits.size) if bits[k] != bits[k - 1])
    wave, bits = waves(pads=pads, pads_first=start - 10e-12 - first * UI)
    figures = skew.analyse(wave, bits, VDD)
    assert figures["pair_skew_rise_ps"] == pytest.approx(pads[0] * 1e12, abs=0.5)
    assert figures["pair_skew_fall_ps"] == pytest.approx(pads[1] * 1e12, abs=0.5)


def test_supply_power_and_energy():
    wave, bits = waves()
    figures = skew.analyse(wave, bits, VDD)
    assert figures["supply_mw"] == pytest.approx(36.0, rel=1e-3)
    assert figures["energy_pj_per_bit"] == pytest.approx(18.0, rel=1e-3)


def test_supply_energy_follows_the_current():
    wave, bits = waves()
    wave["supply"] = np.where(wave["time"] < 10e-9, -10e-3, -30e-3)
    figures = skew.analyse(wave, bits, VDD)
    start = skew.SET_RISE + skew.SETTLE_PERIODS * skew.PERIOD
    stop = start + int((wave["time"][-1] - start) // UI) * UI
    expected = (10e-3 * (10e-9 - start) + 30e-3 * (stop - 10e-9)) / (stop - start) * VDD
    assert figures["supply_mw"] == pytest.approx(expected * 1e3, rel=1e-3)


def test_garbled_supply_fails():
    wave, bits = waves()
    wave["supply"][5000] = np.nan
    with pytest.raises(ValueError):
        skew.analyse(wave, bits, VDD)


def test_wrong_bits_are_counted():
    wave, bits = waves()
    wrong = bits.copy()
    wrong[20] ^= 1
    assert skew.analyse(wave, wrong, VDD)["bit_errors"] == 1


# FAILURES
def test_dead_side_fails():
    wave, bits = waves()
    wave["txn"] = np.full(wave["time"].shape, 0.9)
    with pytest.raises(ValueError):
        skew.analyse(wave, bits, VDD)


def test_data_on_the_clock_edge_fails():
    wave, bits = waves(data_phase=CK1G_DELAY + 50e-12)
    with pytest.raises(ValueError):
        skew.analyse(wave, bits, VDD)


def test_truncated_waveform_file_fails(tmp_path):
    path = tmp_path / "skew.txt"
    path.write_text("0 0.9 0 0.9\n1e-12 0.9 1e-12 0.9\n")
    with pytest.raises(spice.SimulationError):
        skew.read_waves(path)


def test_bench_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert skew.main([]) == 1


def test_bench_fails_when_the_simulation_fails(monkeypatch, tmp_path):
    def broken(*args, **kwargs):
        raise spice.SimulationError("ngspice exit 1")

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "run", broken)
    assert skew.main([]) == 1


# DECK
def test_deck_drives_the_driver_only_from_the_final_stages():
    bits = skew.stream()
    text = skew.deck("header.spice", "cells.spice", VDD, bits)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    sources = [words for words in lines if words[0][0] in "vi"]
    for net in ("main_p", "main_n", "post_p", "post_n", "ck1g", "ck1g_b", "txp", "txn"):
        assert not any(net in words[1:3] for words in sources), net
    assert sum(words[-1] == "ser_final" for words in lines) == 2
    assert sum(words[-1] == "driver" for words in lines) == 1
    assert sum(words[-1] == "far_end" for words in lines) == 1
    assert sum(words[-1] == "clk_rebuild" for words in lines) == 1


def test_deck_codes_and_post_stream():
    levels = skew.code_levels(11, 2)
    assert [levels[f"ps{index}"] for index in (8, 9, 10, 11)] == [1, 0, 0, 0]
    assert levels["idle"] == 0
    assert [levels[f"tpu{bit}"] for bit in range(4)] == [1, 1, 0, 1]
    assert [levels[f"tpd{bit}"] for bit in range(4)] == [0, 1, 0, 0]
    with pytest.raises(ValueError):
        skew.code_levels(16, 2)
    bits = skew.stream()
    text = skew.deck("header.spice", "cells.spice", VDD, bits)
    even = next(line for line in text.splitlines() if line.startswith("vmain_even "))
    post = next(line for line in text.splitlines() if line.startswith("vpost_odd "))
    # main even level 1 holds bit 2, from DATA_PHASE after the first set edge
    at = skew.SET_RISE + skew.DATA_PHASE
    changes = even.count(" ") > 5
    assert changes
    if bits[2] != bits[0]:
        assert f"{at + skew.EDGE / 2:.4e} {bits[2] * VDD}" in even
    # post odd level 0 is main bit 0, inverted
    assert f"pwl(0 {(1 - bits[0]) * VDD}" in post


def test_deck_rejects_half_periods():
    with pytest.raises(ValueError):
        skew.deck("header.spice", "cells.spice", VDD, skew.stream()[:-1])
