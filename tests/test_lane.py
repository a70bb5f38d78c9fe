"""measure_chunk of the lane bench on a synthetic run with known answers."""

import numpy as np
import pytest

from bobsled.prbs import prbs7, words
from benches import lane

UI = lane.UI
VDD = 1.8
DT = 1e-12
FIRST_EDGE = 10e-9  # first rising edge of ck250 that launches a word


def clock(time, period, rise, high, edge=20e-12):
    """0 to VDD clock rising at rise + k*period, high for `high`, linear edges."""
    phase = np.mod(time - rise, period)
    return np.clip(np.minimum(phase, high - phase) / edge + 0.5, 0, 1) * VDD


def nrz(time, bits, first, low, high, even_shift=0.0, rise=40e-12):
    """NRZ between low and high, bit k from first + k*UI; boundaries at even k move by even_shift."""
    value = np.full(time.shape, high if bits[0] else low)
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        centre = first + k * UI + (even_shift if k % 2 == 0 else 0.0)
        target = high if bits[k] else low
        ramp = np.clip((time - centre) / rise + 0.5, 0, 1)
        after = time >= centre - rise / 2
        value[after] = ((1 - ramp) * (low + high - target) + ramp * target)[after]
    return value


def write_run(folder, even_shift=3e-12, pads_shift=-5e-12, ck_b_late=2e-12, flip=None, supply_ma=10.0,
              out_shift=0.0):
    main = words(prbs7(lane.CHUNK_WORDS * 8))
    word_edges = FIRST_EDGE + lane.WORD_PERIOD * np.arange(lane.CHUNK_WORDS)
    stop = word_edges[-1] + lane.TAIL_WORDS * lane.WORD_PERIOD
    time = np.arange(0, stop, DT)
    sent = main.reshape(-1).copy()
    received = sent.copy()
    if flip is not None:
        received[flip] ^= 1
    # the stream leaves the mux 12 bits after the first word's edge and reaches the far end 1.5 ns later
    out_first = FIRST_EDGE + 12 * UI
    waves = {
        "txp": 0.9 + nrz(time, sent, out_first, -0.2, 0.2, pads_shift) / 2,
        "rxp": 0.9 + nrz(time, received, out_first + 1.5e-9, -0.15, 0.15) / 2,
        "supply": np.full(time.shape, -supply_ma * 1e-3),
        "ck1g": clock(time, 2 * UI, 0.1e-9, 0.6e-9),
        "ck1g_b": clock(time, 2 * UI, 0.1e-9 + UI + ck_b_late, 0.6e-9),
        "ck250": clock(time, lane.WORD_PERIOD, FIRST_EDGE, lane.WORD_PERIOD / 2),
        # 4:2 outputs change 250 ps after a rising edge of ck1g
        "even": clock(time, 4 * UI, 0.35e-9, 2 * UI),
        "odd": clock(time, 4 * UI, 0.35e-9, 2 * UI),
        "main_p": nrz(time, sent, out_first + out_shift - even_shift / 2, 0.0, VDD, even_shift),
    }
    waves["txn"] = 1.8 - waves["txp"]
    waves["rxn"] = 1.8 - waves["rxp"]
    waves["main_n"] = VDD - waves["main_p"]
    columns = []
    for name, _ in lane.PROBES:
        columns += [time, waves[name]]
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "lane.txt", np.column_stack(columns), fmt="%.9e")
    return word_edges, main


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    word_edges, main = write_run(folder)
    return lane.measure_chunk(folder, VDD, word_edges, main)


def test_chunk_counts_every_bit_without_error(clean):
    assert clean["errors"] == 0
    assert clean["bits"] == lane.CHUNK_WORDS * 8
    assert clean["height"] == pytest.approx(0.3, abs=5e-3)


def test_chunk_even_odd_from_the_mux_output(clean):
    # boundaries at even k are 3 ps late: the UI before them is 3 ps longer, the one after 3 ps shorter
    even_ui, odd_ui, _ = lane.joined_even_odd([clean["mux_edges"]])
    assert abs(even_ui - odd_ui) == pytest.approx(6e-12, abs=0.3e-12)
    # the pads carry their own shift, and are kept apart
    even_ui, odd_ui, _ = lane.joined_even_odd([clean["pad_edges"]])
    assert abs(even_ui - odd_ui) == pytest.approx(10e-12, abs=0.3e-12)


def test_joined_runs_share_one_grid(tmp_path):
    # two runs whose boundaries sit either side of the grid's wrap point (1 ps early and 1 ps late against
    # a multiple of the UI) must still name the same boundaries even; measured apart, one of them flips
    records = []
    for name, offset in (("early", -1e-12), ("late", 1e-12)):
        folder = tmp_path / name
        word_edges, main = write_run(folder, out_shift=offset)
        records.append(lane.measure_chunk(folder, VDD, word_edges, main)["mux_edges"])
    even_ui, odd_ui, _ = lane.joined_even_odd(records)
    assert abs(even_ui - odd_ui) == pytest.approx(6e-12, abs=0.5e-12)


def test_chunk_clock_halves(clean):
    first, second = clean["clock_halves"]
    assert first - second == pytest.approx(4e-12, abs=0.3e-12)


def test_chunk_energy_and_margin(clean):
    # 10 mA from 1.8 V is 9 pJ in each 500 ps bit
    assert clean["energy"] / clean["energy_bits"] == pytest.approx(9e-12, rel=1e-3)
    assert clean["margin"] == pytest.approx(250e-12, abs=2e-12)


def test_chunk_counts_a_flipped_bit(tmp_path):
    word_edges, main = write_run(tmp_path, flip=40)
    assert lane.measure_chunk(tmp_path, VDD, word_edges, main)["errors"] == 1


def test_chunk_rejects_a_missing_column(tmp_path):
    word_edges, main = write_run(tmp_path)
    data = np.loadtxt(tmp_path / "lane.txt")
    np.savetxt(tmp_path / "lane.txt", data[:, :-2], fmt="%.9e")
    with pytest.raises(Exception):
        lane.measure_chunk(tmp_path, VDD, word_edges, main)
