import re
from pathlib import Path

import numpy as np
import pytest

from benches import tables
from benches.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "tables"


# GM/ID READER

def test_lookup_exact_at_a_row():
    row = tables.lookup("nfet_01v8", "tt", 0.15, 10, directory=CASES)
    assert row["vgs"] == pytest.approx(0.86)
    assert row["id_w"] == pytest.approx(2e-5)
    assert row["ft_ghz"] == pytest.approx(30)
    assert row["vds"] == pytest.approx(0.9)


def test_lookup_halfway_between_rows():
    row = tables.lookup("nfet_01v8", "tt", 0.15, 12.5, directory=CASES)
    assert row["id_w"] == pytest.approx(1.25e-5)
    assert row["vgs"] == pytest.approx(0.80)
    assert row["gm_gds"] == pytest.approx(19)


def test_lookup_takes_the_asked_vds():
    half = tables.lookup("nfet_01v8", "tt", 0.15, 5, directory=CASES)
    low = tables.lookup("nfet_01v8", "tt", 0.15, 5, vds=0.3, directory=CASES)
    assert half["id_w"] == pytest.approx(8e-5)
    assert low["id_w"] == pytest.approx(6e-5)


def test_lookup_outside_the_table_raises():
    with pytest.raises(tables.TableError):
        tables.lookup("nfet_01v8", "tt", 0.15, 4.9, directory=CASES)
    with pytest.raises(tables.TableError):
        tables.lookup("nfet_01v8", "tt", 0.15, 15.1, directory=CASES)
    with pytest.raises(tables.TableError):
        tables.lookup("nfet_01v8", "tt", 0.15, 10, vds=0.5, directory=CASES)


def test_lookup_bad_input_raises():
    with pytest.raises(tables.TableError):
        tables.lookup("nfet_01v8", "ff", 0.15, 10, directory=CASES)
    with pytest.raises(tables.TableError):
        tables.lookup("nfet_01v8", "ss", 0.15, 10, directory=CASES)
    with pytest.raises(tables.TableError):
        tables.lookup("pfet_01v8", "tt", 0.15, 10, directory=CASES)
    with pytest.raises(tables.TableError):
        tables.lookup("nfet_01v8", "sf", 0.15, 10, directory=CASES)


# DELAY READER

def test_delay_reads_the_named_row_and_column():
    assert tables.delay("tt", "inv_fo4_wn0.42", directory=CASES) == pytest.approx(70)
    assert tables.delay("tt", "inv_fo4_wn0.42", "tphl_ps", directory=CASES) == pytest.approx(60)
    assert tables.delay("tt", "inv_fo4_wn0.42", "tplh_ps", directory=CASES) == pytest.approx(80)
    assert tables.delay("tt", "tgmux_data_intrinsic_wn0.42", directory=CASES) == pytest.approx(22)


def test_delay_bad_input_raises():
    with pytest.raises(tables.TableError):
        tables.delay("tt", "inv_fo4_wn0.65", directory=CASES)
    with pytest.raises(tables.TableError):
        tables.delay("tt", "inv_fo4_wn0.42", "name", directory=CASES)
    with pytest.raises(tables.TableError):
        tables.delay("ss", "inv_fo4_wn0.42", directory=CASES)
    with pytest.raises(tables.TableError):
        tables.delay("ff", "inv_fo4_wn0.42", directory=CASES)
    with pytest.raises(tables.TableError):
        tables.delay("tt", "inv_fo4_wn0.42", directory=CASES / "absent")


# GM/ID RESAMPLING

def square_law_sweep(vgs):
    """id = k vgs^2, so gm/id = 2/vgs exactly."""
    k = 1e-4
    return k * vgs**2, 2 * k * vgs


def test_resampling_matches_a_square_law():
    vgs = np.linspace(0.05, 1.8, 351)
    current, gm = square_law_sweep(vgs)
    gds = gm / 20
    cgg = np.full_like(vgs, 1e-15)
    rows = {row["gm_id"]: row for row in tables.gm_id_rows(vgs, current, gm, gds, cgg, 0.9)}

    assert min(rows) == 5 and max(rows) == 25
    assert rows[10]["vgs"] == pytest.approx(0.2, rel=2e-3)
    assert rows[10]["id_w"] == pytest.approx(1e-4 * 0.04 / tables.FINGER_WIDTH, rel=5e-3)
    assert rows[10]["gm_gds"] == pytest.approx(20)
    assert rows[10]["cgg_w"] == pytest.approx(1.0 / tables.FINGER_WIDTH)
    assert rows[5]["ft_ghz"] == pytest.approx(2 * 1e-4 * 0.4 / (2 * np.pi * 1e-15) / 1e9, rel=5e-3)


def test_resampling_skips_a_hump_below_threshold():
    vgs = np.linspace(0.05, 1.8, 351)
    current, gm = square_law_sweep(vgs + 0.1)
    gm = np.where(vgs < 0.3, current * 4, gm)
    gm = np.where(vgs < 0.2, current * 60, gm)
    rows = tables.gm_id_rows(vgs, current, gm, gm / 20, np.full_like(vgs, 1e-15), 0.9)
    assert max(row["gm_id"] for row in rows) <= 2 / 0.4
    assert all(row["vgs"] >= 0.3 for row in rows)


def test_resampling_is_independent_of_sweep_direction():
    vgs = np.linspace(0.05, 1.8, 351)
    current, gm = square_law_sweep(vgs)
    cgg = np.full_like(vgs, 1e-15)
    forward = tables.gm_id_rows(vgs, current, gm, gm / 20, cgg, 0.9)
    backward = tables.gm_id_rows(vgs[::-1], current[::-1], gm[::-1], gm[::-1] / 20, cgg, 0.9)
    assert [row["vgs"] for row in forward] == pytest.approx([row["vgs"] for row in backward])


def test_resampling_rejects_bad_sweeps():
    vgs = np.linspace(0.05, 1.8, 351)
    current, gm = square_law_sweep(vgs)
    cgg = np.full_like(vgs, 1e-15)
    with pytest.raises(SimulationError):
        tables.gm_id_rows(vgs, current, gm, gm, -cgg, 0.9)
    with pytest.raises(SimulationError):
        tables.gm_id_rows(vgs, np.zeros_like(vgs), gm, gm, cgg, 0.9)


# DELAY EDGES

def test_delay_edges_follow_the_cell_polarity(monkeypatch):
    cases = tables.delay_cases()
    figures = {}
    for index, _ in enumerate(cases):
        figures[f"rin_{index}"] = 10e-12
        figures[f"fin_{index}"] = 30e-12
        figures[f"tr_{index}"] = 40e-12
        figures[f"tf_{index}"] = 50e-12
    monkeypatch.setattr(tables, "run", lambda deck, workdir, name: figures)
    rows = {row["name"]: row for row in tables.build_delay("tt", "unused")}

    inverter = rows["inv_fo4_wn0.42"]
    assert (inverter["tphl_ps"], inverter["tplh_ps"]) == pytest.approx((10, 30))
    mux = rows["tgmux_data_intrinsic_wn0.42"]
    assert (mux["tphl_ps"], mux["tplh_ps"]) == pytest.approx((30, 10))
    assert mux["tpd_ps"] == pytest.approx(20)
    assert (mux["trise_ps"], mux["tfall_ps"]) == pytest.approx((40, 50))

    del figures["tf_3"]
    with pytest.raises(SimulationError):
        tables.build_delay("tt", "unused")


# DECKS

@pytest.mark.parametrize("corner", sorted(tables.CORNERS))
def test_decks_use_kit_devices_with_junctions(corner):
    vdd, temp = tables.CORNERS[corner]
    for deck in (tables.gm_id_deck(corner), tables.delay_deck(corner)):
        assert re.search(rf"^\.lib \S+sky130\.lib\.spice {corner}$", deck, re.MULTILINE)
        assert f".temp {temp}" in deck
        devices = [line for line in deck.splitlines() if "sky130_fd_pr__" in line and line.startswith("x")]
        assert devices
        for line in devices:
            assert all(f" {name}=" in line for name in ("w", "l", "ad", "as", "pd", "ps")), line


# GENERATED TABLES

GENERATED = sorted(tables.TABLES.glob("*.csv"))


@pytest.mark.parametrize("path", GENERATED, ids=[path.name for path in GENERATED])
def test_generated_tables_are_small_and_marked(path):
    assert path.read_text().splitlines()[0] == tables.GENERATED
    assert path.stat().st_size < 10_000


def test_every_generated_table_is_present():
    for corner in tables.CORNERS:
        assert tables.delay_path(tables.TABLES, corner).is_file()
        for device in tables.DEVICES:
            for length in tables.LENGTHS:
                assert tables.gm_id_path(tables.TABLES, device, corner, length).is_file()


def test_generated_delays_order_with_the_corners():
    fo4 = {corner: tables.delay(corner, "inv_fo4_wn0.42") for corner in tables.CORNERS}
    assert fo4["ff"] < fo4["tt"] < fo4["ss"]
    assert 20 < fo4["tt"] < 200


def test_generated_nfet_at_gm_id_10_is_plausible():
    nfet = tables.lookup("nfet_01v8", "tt", 0.15, 10)
    lvt = tables.lookup("nfet_01v8_lvt", "tt", 0.15, 10)
    assert 5e-6 < nfet["id_w"] < 1e-4
    assert lvt["id_w"] > nfet["id_w"]
    assert lvt["vgs"] < nfet["vgs"]
    assert 5 < nfet["ft_ghz"] < 100
