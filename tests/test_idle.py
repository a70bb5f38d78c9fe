import json

import numpy as np
import pytest

from benches import idle, spice

UI = idle.UI
T = idle.WORD_PERIOD
VDD = 1.8
DT = 1e-12
FIRST_EDGE = 5.6e-9
LATENCY = 8e-9
LEVEL = 0.45  # each pad's swing about the common mode
COMMON = 0.9

WORDS = [0x4F14, 0x5734, 0x70BE, 0x5B24, 0x637B, 0xCEE9, 0x7F54, 0x1820]


def record(rule, quiet_words=(3, 4), quiet_bytes=None):
    """Logic record over WORDS: the words in `quiet_words` (or the bytes in `quiet_bytes`) are not sent, and
    the driver idles by `rule` (None: with the quiet byte itself, n: on quiet bytes m - n and m - n - 1)."""
    if quiet_bytes is None:
        quiet_bytes = [2 * word + half for word in quiet_words for half in (0, 1)]
    cycles = []
    for index, word in enumerate(WORDS):
        for half, byte in enumerate((word & 0xFF, word >> 8)):
            sent = 2 * index + half not in quiet_bytes
            cycles.append(dict(main=byte if sent else 0, post=0, idle=0, sent=int(sent), ps=1))
    quiet = [1 - cycle["sent"] for cycle in cycles]
    for m, cycle in enumerate(cycles):
        if rule is None:
            cycle["idle"] = quiet[m]
        elif m - rule - 1 >= 0:
            cycle["idle"] = quiet[m - rule] & quiet[m - rule - 1]
    return cycles


def streams_for(rule):
    return idle.window(WORDS, record(rule))


def pads(streams, latency, entry_delay, exit_delay, residual=(), tail=(0.0, 0.0), swap=False, edge=40e-12):
    """txp and txn: byte k bit b from word_edges[k] + latency + b UI, zero differential from each driver idle
    run's entry plus entry_delay to its exit plus exit_delay (the first tail[0] seconds of it at tail[1]
    volts), first and last bytes held beyond the record."""
    cycles = len(streams["main"])
    word_edges = FIRST_EDGE + T * np.arange(cycles + 1)
    time = np.arange(0, word_edges[idle.checked_words(streams)[3][-1][1]] + idle.TAIL, DT)
    bits = streams["main"].reshape(-1)
    slot = np.floor((time - FIRST_EDGE - latency) / UI).astype(int)
    index = np.where(slot < 0, np.mod(slot, 8), np.where(slot >= bits.size, bits.size - 8 + np.mod(slot, 8), slot))
    diff = np.where(bits[index] == 1, 2 * LEVEL, -2 * LEVEL).astype(float)
    on = np.nonzero(streams["idle"])[0]
    if on.size:
        start = on[0]
        end = start
        while end + 1 < cycles and streams["idle"][end + 1]:
            end += 1
        quiet = (time >= word_edges[start] + entry_delay) & (time < word_edges[end + 1] + exit_delay)
        diff[quiet] = 0.0
        late = (time >= word_edges[start] + entry_delay) & (time < word_edges[start] + entry_delay + tail[0])
        diff[late] = tail[1]
    for at, volts in residual:
        diff[np.abs(time - at) < 20e-12] = volts
    width = int(edge / DT)
    diff = np.convolve(np.pad(diff, width, mode="edge"), np.ones(width) / width, mode="same")[width:-width]
    true, complement = COMMON + diff / 2, COMMON - diff / 2
    if swap:
        true, complement = complement, true
    return time, true, complement, word_edges


def measured(streams, latency, entry_delay, exit_delay, **options):
    time, true, complement, word_edges = pads(streams, latency, entry_delay, exit_delay, **options)
    return idle.measure_pads(time, true, complement, np.full(time.shape, -5e-3), word_edges, streams, VDD)


# KNOWN STREAM
def test_whole_words_and_timing():
    streams = streams_for(1)
    figures = measured(streams, LATENCY, 0.5e-9, 0.9e-9)
    assert figures["words_before_checked"] == 1 and figures["words_after_checked"] == 1
    assert figures["words_cut"] == 0 and figures["words_split"] == 0
    assert figures["latency_ps"] == pytest.approx(8000, abs=3)
    assert figures["idle_entry_delay_ps"] == pytest.approx(500, abs=3)
    assert figures["idle_exit_delay_ps"] == pytest.approx(900, abs=3)
    assert (figures["idle_lead_cycles"], figures["idle_lag_cycles"]) == (2, 1)
    assert figures["entry_margin_ps"] == pytest.approx(2 * 4000 + 500 - 8000, abs=5)
    assert figures["exit_margin_ps"] == pytest.approx(8000 - 4000 - 900, abs=5)
    assert figures["idle_pad_diff_mv"] < 1
    assert figures["idle_pad_cm_v"] == pytest.approx(COMMON, abs=1e-3)
    assert figures["idle_supply_ma"] == pytest.approx(5, rel=1e-6)
    assert figures["idle_delay_best_cycles"] == 1


def test_words_kept_in_order():
    # the two bytes of the word after idle swapped: every bit sits in its place except in that word
    streams = streams_for(1)
    swapped = dict(streams)
    swapped["main"] = streams["main"].copy()
    last = np.nonzero(streams["sent"])[0][-2:]
    swapped["main"][last] = streams["main"][last[::-1]]
    time, true, complement, word_edges = pads(swapped, LATENCY, 0.5e-9, 0.9e-9)
    figures = idle.measure_pads(time, true, complement, np.zeros(time.shape), word_edges, streams, VDD)
    assert figures["words_cut"] == 1


# CUT WORDS
def test_undelayed_idle_cuts_the_last_word():
    figures = measured(streams_for(None), LATENCY, 0.5e-9, 0.5e-9)
    assert figures["words_cut"] == 1
    assert figures["entry_margin_ps"] == pytest.approx(500 - 8000, abs=5)
    assert figures["exit_margin_ps"] > 0


def test_late_exit_cuts_the_first_word():
    figures = measured(streams_for(2), LATENCY, 0.5e-9, 0.9e-9)
    assert figures["words_cut"] == 1
    assert figures["entry_margin_ps"] > 0
    assert figures["exit_margin_ps"] == pytest.approx(8000 - 2 * 4000 - 900, abs=5)


def test_words_split_by_the_logic_are_cut():
    # idle starts at the high byte of a word and ends at the low byte of another
    streams = idle.window(WORDS, record(1, quiet_bytes=(7, 8, 9, 10)))
    figures = measured(streams, LATENCY, 0.5e-9, 0.9e-9)
    assert figures["words_split"] == 2
    assert figures["words_cut"] == 2


def test_swapped_polarity_is_caught():
    streams = streams_for(1)
    try:
        figures = measured(streams, LATENCY, 0.5e-9, 0.9e-9, swap=True)
    except ValueError:
        return
    assert figures["words_cut"] == figures["words_before_checked"] + figures["words_after_checked"]


# IDLE LEVEL
@pytest.mark.parametrize("first, second", [(0.012, -0.030), (-0.030, 0.012)])
def test_idle_differential_is_the_worst_of_either_sign(first, second):
    streams = streams_for(1)
    middle = FIRST_EDGE + 5 * T
    figures = measured(streams, LATENCY, 0.5e-9, 0.9e-9, residual=[(middle, first), (middle + 2e-9, second)])
    assert figures["idle_pad_diff_mv"] == pytest.approx(30, abs=0.5)


def test_slow_half_of_the_entry_is_its_settling():
    # one pad reaches the common mode 600 ps after the other, leaving -0.29 V meanwhile
    figures = measured(streams_for(1), LATENCY, 0.5e-9, 0.9e-9, tail=(600e-12, -0.29))
    assert figures["idle_entry_delay_ps"] == pytest.approx(500, abs=15)
    assert figures["idle_settle_ps"] == pytest.approx(1100, abs=25)
    assert figures["idle_pad_diff_mv"] < 1
    plain = measured(streams_for(1), LATENCY, 0.5e-9, 0.9e-9)
    assert plain["idle_settle_ps"] == pytest.approx(500, abs=25)


def test_data_in_idle_fails():
    streams = streams_for(1)
    no_idle = dict(streams)
    no_idle["idle"] = np.zeros_like(streams["idle"])
    time, true, complement, word_edges = pads(no_idle, LATENCY, 0.5e-9, 0.9e-9)
    with pytest.raises(ValueError, match="carry data"):
        idle.measure_pads(time, true, complement, np.zeros(time.shape), word_edges, streams, VDD)


def test_best_delay_sits_between_the_margins():
    assert idle.best_delay(8.3e-9, 0.5e-9, 0.5e-9) == 1
    assert idle.best_delay(9.5e-9, 0.5e-9, 0.9e-9) == 2
    entry, leave = idle.delay_margins(2, 9.5e-9, 0.5e-9, 0.9e-9)
    assert (entry, leave) == pytest.approx((3.0e-9, 0.6e-9))


# RECORD
def test_word_ids_follow_the_driven_words():
    ids = idle.word_ids(record(2), WORDS)
    assert ids[:6] == [0, 0, 1, 1, 2, 2]
    assert ids[6:10] == [-1] * 4
    assert ids[10:12] == [5, 5]


def test_window_takes_whole_words_around_idle():
    streams = streams_for(1)
    assert list(streams["sent"]) == [1, 1, 0, 0, 0, 0, 1, 1]
    assert list(streams["idle"]) == [0, 0, 0, 0, 1, 1, 1, 0]
    assert list(streams["word"][:2]) == [2, 2]


def test_bytes_not_from_the_words_fail():
    cycles = record(2)
    cycles[1]["main"] ^= 0x10
    with pytest.raises(idle.IdleError, match="match the driven words"):
        idle.word_ids(cycles, WORDS)


def test_record_without_idle_fails():
    with pytest.raises(idle.IdleError, match="never stopped"):
        idle.window(WORDS, record(2, quiet_words=()))


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(idle.IdleError):
        idle.read_record(tmp_path / "record.json")
    (tmp_path / "record.json").write_text(json.dumps({"words": WORDS, "cycles": [{"main": 1}]}))
    with pytest.raises(idle.IdleError):
        idle.read_record(tmp_path / "record.json")


# WAVEFORM FILE
def write_waves(path, time, columns):
    data = np.column_stack([np.column_stack([time, column]) for column in columns])
    np.savetxt(path, data)


def test_waveform_file_is_read(tmp_path):
    streams = streams_for(1)
    time, true, complement, word_edges = pads(streams, LATENCY, 0.5e-9, 0.9e-9)
    time, true, complement = time[::5], true[::5], complement[::5]
    phase = np.mod(time - FIRST_EDGE, T)
    ck250 = np.where(phase < T / 2, VDD, 0.0)
    write_waves(tmp_path / "idle.txt", time, [true, complement, ck250, np.full(time.shape, -5e-3)])
    figures = idle.read_pads(tmp_path / "idle.txt", word_edges, streams, VDD)
    assert figures["words_cut"] == 0


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(OSError):
        idle.read_pads(tmp_path / "idle.txt", FIRST_EDGE + T * np.arange(10), streams_for(1), VDD)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "idle.txt").write_text("0 0.9 0 0.9\n1e-12 0.9 1e-12\n")
    with pytest.raises((ValueError, spice.SimulationError)):
        idle.read_pads(tmp_path / "idle.txt", FIRST_EDGE + T * np.arange(10), streams_for(1), VDD)
    write_waves(tmp_path / "idle.txt", np.arange(4) * 1e-12, [np.zeros(4)] * 3)
    with pytest.raises(spice.SimulationError):
        idle.read_pads(tmp_path / "idle.txt", FIRST_EDGE + T * np.arange(10), streams_for(1), VDD)


def test_deck_holds_the_logic_outputs_and_the_far_end():
    streams = streams_for(1)
    launch = dict(rise_delay=300e-12, fall_delay=280e-12, rise_edge=60e-12, fall_edge=50e-12)
    codes = {"pd_swap": 0, "dl_sw": 0}
    text = idle.deck("header.spice", "cells.spice", VDD, codes, FIRST_EDGE + T * np.arange(10), 50e-9, streams,
                     launch)
    assert text.startswith("* ")
    assert "xfar txp txn 0 far_end" in text and "channel" not in text
    idle_line = next(line for line in text.splitlines() if line.startswith("vidle "))
    assert f"{FIRST_EDGE + 4 * T + 300e-12 - 30e-12:.5e}" in idle_line
    assert "ridle idle_src idle 200" in text
