import numpy as np
import pytest

from bobsled import driver as model_driver
from bobsled.prbs import prbs7
from benches import model, spice

PULL_UP = 50.0 * 1.35 / (1 + 0.05 * np.arange(16))
PULL_DOWN = 50.0 * 1.30 / (1 + 0.05 * np.arange(16))


def pad_edges(rise, fall, advance=0.0, delay=0.0):
    params = model_driver.DriverParameters(corner="tt", vdd=1.8, pull_up=PULL_UP, pull_down=PULL_DOWN,
                                           rise=rise, fall=fall, post_advance=advance)
    return model.model_pad_edges(params, 7, delay)


# EDGE FIT
def test_pad_edges_slow_down_with_the_pad_load():
    # With one post slice the levels are 0.525 and 1.275 V, and a near step heads for 1.35 V on about
    # 25 ohm and 400 fF, so it takes 1.10 RC between 20% and 80% of the levels.
    rise, fall = pad_edges(2e-12, 2e-12)[:2]
    assert rise == pytest.approx(1.097 * 25 * 400e-15, abs=0.6e-12)
    assert fall == pytest.approx(1.097 * 25 * 400e-15, abs=0.6e-12)
    rise, fall = pad_edges(30e-12, 60e-12)[:2]
    assert fall > rise > 18e-12


@pytest.mark.parametrize("advance", [0.0, 100e-12, -60e-12])
def test_post_advance_is_read_from_the_pad(advance):
    assert pad_edges(40e-12, 50e-12, advance)[2] == pytest.approx(advance, abs=2e-12)


def test_edge_delay_is_read_and_kept_apart():
    early, late = pad_edges(40e-12, 50e-12, 80e-12), pad_edges(40e-12, 50e-12, 80e-12, 410e-12)
    assert late[3] - early[3] == pytest.approx(410e-12, abs=1e-12)
    assert late[:3] == pytest.approx(early[:3], abs=0.5e-12)


@pytest.mark.parametrize("rise, fall, advance, delay",
                         [(30e-12, 60e-12, 100e-12, 410e-12), (60e-12, 30e-12, -20e-12, 0.0),
                          (120e-12, 90e-12, 100e-12, 520e-12)])
def test_fit_recovers_known_edges(rise, fall, advance, delay):
    measured = pad_edges(rise, fall, advance, delay)[:3]
    params = model.fit_edges("tt", 1.8, PULL_UP, PULL_DOWN, 7, *measured, delay)
    assert params.rise == pytest.approx(rise, abs=0.5e-12)
    assert params.fall == pytest.approx(fall, abs=0.5e-12)
    assert params.post_advance == pytest.approx(advance, abs=0.5e-12)


def test_fit_fails_outside_the_ramp_range():
    with pytest.raises(model.FitError, match="rise"):
        model.fit_edges("tt", 1.8, PULL_UP, PULL_DOWN, 7, 5e-12, 40e-12, 0.0)
    with pytest.raises(model.FitError, match="fall"):
        model.fit_edges("tt", 1.8, PULL_UP, PULL_DOWN, 7, 40e-12, 2e-9, 0.0)


def test_pad_without_post_steps_fails():
    time = np.arange(0, 6e-9, 1e-12)
    flat = np.full(time.shape, 0.45)
    with pytest.raises(model.FitError):
        model.switch_delays(time, flat, model.EDGE_PATTERN, 0.0)


# EDGE DECK
def test_edge_deck_sets_the_code_and_pattern(tmp_path):
    header, netlist = tmp_path / "header.sp", tmp_path / "cells.sp"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    deck = model.edge_deck(header, netlist, 1.8, 6)
    # code 6 is bits 1 and 2 of both banks
    assert "vtpu0 tpu0 0 0" in deck and "vtpu1 tpu1 0 1.8" in deck and "vtpd2 tpd2 0 1.8" in deck
    assert "vtpd3 tpd3 0 0" in deck
    # the inverter inputs fall at each rising bit of their streams, the post stream one bit after the main
    first_rise = model.EDGE_LEAD + 2 * 500e-12
    assert f"{first_rise:.5e} 1.8 {first_rise + 30e-12:.5e} 0.0" in deck.split("vpost")[0]
    post_fall = model.EDGE_LEAD + 3 * 500e-12
    assert f"{post_fall:.5e} 0.0 {post_fall + 30e-12:.5e} 1.8" in deck.split("vpost")[1]
    assert "vps8 ps8 0 1.8" in deck and "vps9 ps9 0 0" in deck
    assert "vtap tap 0 0.9" in deck and "rterm pad tap 50" in deck


def test_edge_deck_needs_its_inputs(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        model.edge_deck(tmp_path / "absent.sp", tmp_path / "absent_cells.sp", 1.8, 7)


# AGREEMENT
def test_compare_known_answer():
    figures = model.compare({"height_mv": 600.0, "width_ui": 0.9}, 750.0, 0.75)
    assert figures["model_eye_height_error_pct"] == pytest.approx(20.0)
    assert figures["model_eye_width_error_pct"] == pytest.approx(20.0)
    figures = model.compare({"height_mv": 750.0, "width_ui": 0.75}, 600.0, 0.9)
    assert figures["model_eye_height_error_pct"] == pytest.approx(25.0)
    assert figures["model_eye_width_error_pct"] == pytest.approx(100 * 0.15 / 0.9)


def test_compare_with_a_closed_eye_fails():
    with pytest.raises(ValueError):
        model.compare({"height_mv": 600.0, "width_ui": 0.9}, 0.0, 0.8)


def test_model_eye_for_the_lane(tmp_path, monkeypatch):
    params = model_driver.load("tests/cases/model/params_tt.json")
    monkeypatch.setattr(model, "block_parameters", lambda *args, **kwargs: (params, {}))
    eye, used = model.model_eye("header.sp", "cells.sp", tmp_path, 1.8, "tt", prbs7(128), 7, 6, 1)
    assert used is params
    assert 300 < eye["height_mv"] < 1800 and 0.5 < eye["width_ui"] < 1 and eye["errors"] == 0
    closed = model.model_eye("header.sp", "cells.sp", tmp_path, 1.8, "tt", prbs7(128), 0, 15, 1,
                             even_odd=100e-12)[0]
    assert closed["width_ui"] < eye["width_ui"] - 0.15


# BENCH FAILURES
def test_missing_block_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_cells.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert model.main() == 1
    assert "model bench failed" in capsys.readouterr().err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def failing(*args, **kwargs):
    raise spice.SimulationError("ngspice exit 1")


def test_failed_line_run_stops_the_bench(tmp_path, monkeypatch):
    from benches import dline

    monkeypatch.setattr(dline, "measure_line", failing)
    with pytest.raises(spice.SimulationError):
        model.run("header.sp", "cells.sp", tmp_path, 1.8, "tt")


def test_failed_sweep_stops_the_bench(tmp_path, monkeypatch):
    from benches import dline
    from benches.logic import params

    class Line:
        def delays(self):
            return params.load("tt").delays

    monkeypatch.setattr(dline, "measure_line", lambda *args, **kwargs: Line())
    monkeypatch.setattr(model.driver, "impedance_sweep", failing)
    with pytest.raises(spice.SimulationError):
        model.run("header.sp", "cells.sp", tmp_path, 1.8, "tt")
