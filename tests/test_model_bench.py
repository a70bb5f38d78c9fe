import dataclasses

import numpy as np
import pytest

from bobsled import calib, dcd, lane, trim
from bobsled import driver as model_driver
from bobsled.prbs import prbs7
from benches import driver, model, spice
from benches.logic import params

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


# HALF-PERIOD SWEEP
def line(step=75.0, lsb=1.25, base=400.0):
    """A linear line whose set path is its zero code, 1000 ps period and 450 ps PD window."""
    return calib.LineDelays(
        coarse_ps=tuple(base + step * np.arange(calib.COARSE_CODES)),
        fine_ps=tuple(base + lsb * np.arange(calib.FINE_CODES)), set_ps=base, set_switched_ps=base + step,
        period_ps=1000.0, high_ps=450.0)


def test_line_at_scales_the_line_and_sets_the_offsets():
    moved = model.line_at(line(), 5.0, 1.02)
    assert moved.coarse_ps[3] == pytest.approx(1.02 * 625.0)
    assert moved.fine_ps[10] == pytest.approx(1.02 * 412.5)
    assert (moved.set_ps, moved.set_switched_ps) == pytest.approx((408.0, 484.5))
    assert (moved.offset_normal_ps, moved.offset_swapped_ps) == (5.0, -5.0)
    assert (moved.period_ps, moved.high_ps) == (1000.0, 450.0)


def test_sweep_known_answer_on_a_linear_line():
    # At 1.02 a fine step is 1.275 ps: Nc = 13, Nr = 4.5, Nf = 60, H = 392 and the reset sits at 499.8 ps.
    found = model.half_period_sweep(line(), [0.0, 45.0], [1.0, 1.02])
    assert found.worst_ps == pytest.approx(0.2) and found.error_ps == pytest.approx(-0.2)
    assert (found.offset_ps, found.scale) == (0.0, 1.02)
    assert (found.failures, found.redone, found.points) == (0, 2, 4)


def test_sweep_counts_span_errors():
    # 240 ps steps: coarse 4 sits at 960 ps, which is 1008 ps at 1.05 and inside the window only for o = 15
    found = model.half_period_sweep(line(step=240.0, lsb=4.0), [-15.0, 0.0, 15.0], [1.0, 1.05])
    assert found.failures == 2 and found.points == 6
    assert (found.offset_ps, found.scale) == (15.0, 1.05)
    assert found.error_ps == pytest.approx(-0.2)


def test_sweep_figures_for_the_bench():
    figures = model.half_period_sweep(line(step=240.0, lsb=4.0), [-15.0, 0.0, 15.0], [1.0, 1.05]).figures()
    assert figures == pytest.approx({"half_period_sweep_ps": 0.2, "half_period_sweep_offset_ps": 15.0,
                                     "half_period_sweep_scale": 1.05, "half_period_sweep_failures": 2})


def tabled(errors, base=400.0):
    """A stand-in for calib.calibrate that returns errors[(offset, scale)], a span error where that is None."""
    seen = []

    def calibrate(delays):
        scale = round(delays.set_ps / base, 6)
        seen.append((delays.offset_normal_ps, delays.offset_swapped_ps, scale))
        error = errors[(delays.offset_normal_ps, scale)]
        if error is None:
            return calib.Calibration(span_error=True, reason="stand-in")
        return calib.Calibration(span_error=False, error_ps=error)

    return calibrate, seen


ERRORS = {(-15.0, 0.95): 1.0, (-15.0, 1.05): -3.0, (0.0, 0.95): 0.5, (0.0, 1.05): None,
          (15.0, 0.95): 2.5, (15.0, 1.05): -0.25}


@pytest.mark.parametrize("offsets", [[-15.0, 0.0, 15.0], [15.0, 0.0, -15.0]])
@pytest.mark.parametrize("scales", [[0.95, 1.05], [1.05, 0.95]])
def test_sweep_worst_does_not_depend_on_the_order(monkeypatch, offsets, scales):
    calibrate, seen = tabled(ERRORS)
    monkeypatch.setattr(calib, "calibrate", calibrate)
    found = model.half_period_sweep(line(), offsets, scales)
    assert (found.worst_ps, found.error_ps, found.offset_ps, found.scale) == (3.0, -3.0, -15.0, 1.05)
    assert found.failures == 1 and len(seen) == 6


@pytest.mark.parametrize("offsets", [[-15.0, 0.0, 15.0], [15.0, 0.0, -15.0]])
@pytest.mark.parametrize("scales", [[0.95, 1.05], [1.05, 0.95]])
def test_sweep_tie_goes_to_the_lowest_offset_then_scale(monkeypatch, offsets, scales):
    errors = {**ERRORS, (-15.0, 1.05): 2.5, (-15.0, 0.95): -2.5}
    monkeypatch.setattr(calib, "calibrate", tabled(errors)[0])
    found = model.half_period_sweep(line(), offsets, scales)
    assert (found.worst_ps, found.error_ps, found.offset_ps, found.scale) == (2.5, -2.5, -15.0, 0.95)


def test_sweep_applies_the_offset_to_each_position_with_its_sign(monkeypatch):
    # errors rise with the normal offset and the line's delay, so a flipped sign or an inverted scale moves the worst
    errors = {(offset, scale): offset / 5 + 100 * (scale - 0.97) for offset in (-15.0, 15.0) for scale in (0.95, 1.05)}
    calibrate, seen = tabled(errors)
    monkeypatch.setattr(calib, "calibrate", calibrate)
    found = model.half_period_sweep(line(), [-15.0, 15.0], [0.95, 1.05])
    assert (found.worst_ps, found.offset_ps, found.scale) == pytest.approx((11.0, 15.0, 1.05))
    assert all(swapped == -normal for normal, swapped, _ in seen)


# The typed sets carry the fine step that the bank's comments gave (Nf 76 to 81), and a load in
# [3 Nf / 4, 7 Nf / 4) passes code 127 there, so part of each sweep is a span error. The bench's own
# line reads Nf near 50.
@pytest.mark.xfail(strict=True, reason="typed sets with Nf near 78 load past fine code 127 under the trim's load rule")
def test_sweep_of_the_typed_sets_sees_the_coarse_boundary():
    # Rounding H and the two midpoint searches leave about a fine step; at the walk's Nc the worst is 7 ps.
    for name in ("tt", "ss", "ff"):
        delays = params.load(name).delays
        fine = np.asarray(delays.fine_ps)
        found = model.half_period_sweep(delays)
        assert found.points == 121 * 41 and found.failures == 0
        assert found.worst_ps < 1.5 * (fine[-1] - fine[0]) / 127
        assert found.redone > 0
        stale = 0.0
        for offset in model.SWEEP_OFFSETS_PS[::4]:
            for scale in model.SWEEP_SCALES[::4]:
                moved = model.line_at(delays, offset, scale)
                cal = calib.calibrate(moved)
                if cal.redone:
                    nr = sum(calib.rest_search(moved, cal.walk_nc)) / 2
                    _, coarse, fine_code = calib.half_period(cal.walk_nc, cal.nf, nr)
                    stale = max(stale, abs(calib.relative_ps(moved, coarse, fine_code) - moved.period_ps / 2))
        assert stale > 5.0


def test_sweep_order_on_a_typed_set():
    delays = params.load("ss").delays
    forward = model.half_period_sweep(delays, model.SWEEP_OFFSETS_PS[::3], model.SWEEP_SCALES[::2])
    backward = model.half_period_sweep(delays, model.SWEEP_OFFSETS_PS[::-3], model.SWEEP_SCALES[::-2])
    assert forward == backward


@pytest.mark.parametrize("delays, offsets, scales", [
    (None, [0.0], [1.0]),
    ({"coarse_ps": [400.0] * 32}, [0.0], [1.0]),
    (line(), [], [1.0]),
    (line(), [0.0], []),
    (line(), [[0.0, 1.0]], [1.0]),
    (line(), ["a"], [1.0]),
    (line(), [float("nan")], [1.0]),
    (line(), [0.0], [1.0, float("inf")]),
    (line(), [0.0], [0.0]),
    (line(), [0.0], None),
])
def test_sweep_garbled_input_fails(delays, offsets, scales):
    with pytest.raises(model.SweepError):
        model.half_period_sweep(delays, offsets, scales)


def test_sweep_where_every_point_fails_is_an_error():
    with pytest.raises(model.SweepError, match="every point"):
        model.half_period_sweep(line(step=20.0, lsb=0.4), [0.0, 5.0], [1.0])


# BENCH FAILURES
def test_missing_block_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_cells.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert model.main([]) == 1
    assert "model bench failed" in capsys.readouterr().err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main([]) == 1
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
    monkeypatch.setattr(model.driver, "small_header", lambda header, *args, **kwargs: header)
    monkeypatch.setattr(model.driver, "impedance_sweep", failing)
    with pytest.raises(spice.SimulationError):
        model.run("header.sp", "cells.sp", tmp_path, 1.8, "tt")


def test_the_edge_run_takes_pruned_models(tmp_path, monkeypatch):
    seen = {}
    sweep = {"pull_up": np.linspace(70.0, 35.0, 16), "pull_down": np.linspace(72.0, 36.0, 16)}

    def small(header, netlist, workdir, texts=()):
        seen["texts"] = texts
        return "small.sp"

    def edges(header, netlist, run_dir, vdd, code):
        seen["edge"] = (header, code)
        raise spice.SimulationError("stop")

    for name in ("header.sp", "cells.sp"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setattr(model.driver, "small_header", small)
    monkeypatch.setattr(model, "pad_edges", edges)
    with pytest.raises(spice.SimulationError):
        model.block_parameters(tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, 1.8, "tt", sweep)
    assert seen["edge"] == ("small.sp", driver.nearest_code(sweep["pull_up"]))
    assert any("xside d_main d_post" in text for text in seen["texts"])


# TRIM ON THE MODEL
IDEAL = dcd.Detector(gain_mv_per_ps=1.8)


def half_line(half_ps=0.6):
    return dataclasses.replace(line(), half_ps=half_ps)


def test_line_delays_take_the_half_unit_from_the_measurement():
    class Measured:
        def __init__(self, delays, **extra):
            self._delays = delays
            self.__dict__.update(extra)

        def delays(self):
            return self._delays

    assert model.line_delays(Measured(line())).half_ps == 0.0
    assert model.line_delays(Measured(line(), half_ps=0.6)).half_ps == 0.6
    assert model.line_delays(Measured(half_line(0.7), half_ps=0.6)).half_ps == 0.7


def test_trimmed_known_answer():
    # H = 400 loads exactly, so E is the chain's 9.1 ps. A fine step is 2.5 ps of E and the half unit 1.2 ps,
    # so t = -8 reads -0.9 ps and t = -7 reads 0.3 ps.
    delays = half_line()
    cal = calib.calibrate(delays)
    found, figures = trim.report(delays, cal.coarse, cal.fine, 9.1, IDEAL)
    assert (found.t, found.fine, found.half) == (-7, cal.fine - 4, 1)
    assert figures["model_even_odd_before_ps"] == pytest.approx(9.1)
    assert figures["model_even_odd_signed_ps"] == pytest.approx(0.3)
    assert figures["model_even_odd_ps"] == pytest.approx(0.3)
    assert (figures["model_trim_code"], figures["model_trim_stuck"], figures["model_trim_out_of_range"]) == (-7, 0, 0)
    assert figures["model_half_unit_ps"] == 0.6


@pytest.mark.parametrize("chain", [9.1, -9.1])
def test_trimmed_keeps_the_sign_apart_from_the_size(chain):
    delays = half_line()
    cal = calib.calibrate(delays)
    _, figures = trim.report(delays, cal.coarse, cal.fine, chain, IDEAL)
    assert figures["model_even_odd_before_ps"] == pytest.approx(9.1)
    assert figures["model_even_odd_ps"] <= 1.3
    assert np.sign(figures["model_trim_code"]) == -np.sign(chain)


def test_stuck_detector_leaves_the_load_and_says_so():
    delays = half_line()
    cal = calib.calibrate(delays)
    deaf = dcd.Detector(gain_mv_per_ps=1.8, offset_mv=1e4)
    found, figures = trim.report(delays, cal.coarse, cal.fine, 9.1, deaf)
    assert found.stuck and figures["model_trim_stuck"] == 1
    assert figures["model_even_odd_ps"] == figures["model_even_odd_before_ps"] == pytest.approx(9.1)


def logic_trained(cal, trim_code=-7, **change):
    from benches import train

    fine, half = trim.applied(cal.fine, trim_code)
    fields = dict(pull_up=7, pull_down=6, coarse=cal.coarse, fine=fine, sw=0, preset_slices=1, ps=1, nc=cal.nc,
                  nr=cal.nr, nf=cal.nf, half=cal.half, bringup_us=3.0, err=0, half_unit=half, trim=trim_code)
    fields.update(change)
    return train.Trained(**fields)


@pytest.mark.parametrize("trim_code", [-7, 5, 0, -32, 31])
def test_loaded_fine_undoes_the_logic_trim(trim_code):
    cal = calib.calibrate(half_line())
    assert model.loaded_fine(logic_trained(cal, trim_code)) == cal.fine


# clamped at either end: f0 = 5 with t = -11 and f0 = 120 with t = 31 leave the half unit off
@pytest.mark.parametrize("change", [dict(half_unit=0), dict(fine=0, half_unit=0, trim=-11),
                                    dict(fine=127, half_unit=0, trim=31)])
def test_loaded_fine_refuses_a_live_code_that_is_not_a_trim(change):
    cal = calib.calibrate(half_line())
    with pytest.raises(model.TrimMismatch):
        model.loaded_fine(logic_trained(cal, **change))


def test_figures_take_the_logic_codes_and_show_the_rule_beside_them():
    # the logic stopping one half step low (t = -8) reads -0.9 ps; the rule's own trim is t = -7 at 0.3 ps
    delays = half_line()
    cal = calib.calibrate(delays)
    figures = model.trimmed_figures(delays, logic_trained(cal, -8), cal.fine, 9.1, IDEAL)
    assert figures["model_even_odd_signed_ps"] == pytest.approx(-0.9)
    assert figures["model_even_odd_ps"] == pytest.approx(0.9)
    assert figures["model_even_odd_before_ps"] == pytest.approx(9.1)
    assert figures["model_trim_even_odd_ps"] == pytest.approx(0.3)
    assert (figures["model_trim_code"], figures["model_trim_logic_difference"]) == (-7, -1)
    figures = model.trimmed_figures(delays, logic_trained(cal, -6), cal.fine, 9.1, IDEAL)
    assert figures["model_even_odd_ps"] == pytest.approx(1.6)
    assert figures["model_trim_logic_difference"] == 1


def test_bench_runs_the_model_at_the_trimmed_code(tmp_path, monkeypatch):
    from benches import chain, dline, train

    delays = half_line()
    cal = calib.calibrate(delays)
    params_tt = model_driver.load("tests/cases/model/params_tt.json")
    seen = {}

    class Line:
        def delays(self):
            return delays

    def trained(*args, **kwargs):
        seen["training"] = kwargs
        return logic_trained(cal, -7)

    def eye(bits, params, pull_up, pull_down, post, even_odd=0.0, network=None):
        seen["even_odd"] = even_odd
        return {"height_mv": 800.0, "width_ui": 0.9, "errors": 0, "bits": 257}

    sweep = {"pull_up": PULL_UP, "pull_down": PULL_DOWN}
    monkeypatch.setattr(dline, "measure_line", lambda *args, **kwargs: Line())
    monkeypatch.setattr(model.driver, "small_header", lambda header, *args, **kwargs: header)
    monkeypatch.setattr(model.driver, "impedance_sweep", lambda *args, **kwargs: sweep)
    monkeypatch.setattr(model, "block_parameters", lambda *args, **kwargs: (params_tt, {}))
    monkeypatch.setattr(chain, "run", lambda *args, **kwargs: {"chain_even_odd_ps": 9.1})
    monkeypatch.setattr(model, "half_period_sweep", lambda delays: model.HalfPeriodSweep(0.2, 0.2, 0.0, 1.0, 0, 0, 1))
    monkeypatch.setattr(train, "train", trained)
    monkeypatch.setattr(lane, "far_end_eye", eye)
    monkeypatch.setitem(dcd.DETECTORS, "tt", IDEAL)
    figures = model.run("header.sp", "cells.sp", tmp_path, 1.8, "tt")
    assert seen["training"] == {"detector": IDEAL, "chain_ps": 9.1, "corner": "tt"}
    assert figures["model_even_odd_before_ps"] == pytest.approx(9.1)
    assert figures["model_even_odd_ps"] == pytest.approx(0.3)
    assert (figures["model_trim_code"], figures["model_trim_fine_code"], figures["model_trim_half"]) == \
        (-7, cal.fine - 4, 1)
    assert figures["model_trim_logic_difference"] == 0 and figures["model_trim_flags"] == 0
    assert seen["even_odd"] == pytest.approx(0.15e-12)
    assert trim.load_line(tmp_path / model.LINE_FILE)[2:] == (cal.coarse, cal.fine, 9.1)
