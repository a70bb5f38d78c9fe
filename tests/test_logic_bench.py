import dataclasses
import json
import math
import re
from pathlib import Path

import pytest

from benches.logic import cases, harness, model, params, run, sim
from bobsled import calib, dcd, trim

CASES = Path(__file__).parent / "cases" / "logic"


# PARAMETER SETS

def test_every_set_loads_and_names_its_origin():
    names = params.names()
    assert {"tt", "ss", "ff", "line_short", "zq_open"} <= set(names)
    for name in names:
        found = params.load(name)
        assert found.about, f"{name} says nothing of where it comes from"


def test_corner_sets_span_the_block_figures():
    steps = {name: params.load(name).delays.coarse_ps[5] - params.load(name).delays.coarse_ps[4]
             for name in ("ff", "tt", "ss")}
    assert steps["ff"] < steps["tt"] < steps["ss"]
    assert 50 < steps["ff"] and steps["ss"] < 110
    for name in ("ff", "tt", "ss"):
        assert not calib.calibrate(params.load(name).delays).span_error


def test_base_set_is_overridden_in_part():
    tt, plus = params.load("tt"), params.load("pd_offset_plus")
    assert (plus.delays.offset_normal_ps, plus.delays.offset_swapped_ps) == (12.0, -12.0)
    assert plus.delays.coarse_ps == tt.delays.coarse_ps and plus.replicas == tt.replicas
    assert params.load("pd_toggle").pd_mode == "toggle" and tt.pd_mode == "clean"


def _write(folder, name, data):
    (folder / f"{name}.json").write_text(json.dumps(data))


@pytest.mark.parametrize("change", [
    {"colour": "red"}, {"line": {"period_ps": -1.0}}, {"replicas": {"stuck": "maybe"}},
    {"failures": {"pd_mode": "lazy"}}, {"failures": {"pd_flip_rate": 0.7}}, {"failures": {"speed": 1}},
    {"line": {"coarse": 1}}, {"base": "absent"}, {"failures": {"dcd_mode": "lazy"}}, {"trim": {"gain": 2.0}},
    {"trim": {"detector": "nokit"}}, {"trim": {"detector": {"gain_mv_per_ps": -1.0}}},
    {"trim": {"detector": {"gain_mv_per_ps": 1.0, "colour": 2}}}, {"trim": {"chain_ps": "large"}},
    {"line": {"half_ps": -0.5}}])
def test_bad_set_is_refused(tmp_path, change):
    _write(tmp_path, "tt", json.loads((CASES / "tt.json").read_text()))
    _write(tmp_path, "bad", {"about": "test", "base": "tt", **change})
    with pytest.raises(params.ParameterError):
        params.load("bad", tmp_path)


def test_missing_and_garbled_sets_are_refused(tmp_path):
    with pytest.raises(params.ParameterError):
        params.load("nothing", tmp_path)
    (tmp_path / "broken.json").write_text("{\"about\": ")
    with pytest.raises(params.ParameterError):
        params.load("broken", tmp_path)
    _write(tmp_path, "bare", {"about": "no line"})
    with pytest.raises(params.ParameterError):
        params.load("bare", tmp_path)


def test_trim_sets_carry_their_detector_and_chain():
    plus, minus, ss = params.load("trim_plus"), params.load("trim_minus"), params.load("ss")
    assert (plus.chain_ps, minus.chain_ps, plus.delays.half_ps) == (16.0, -16.0, 0.46)
    assert plus.detector == dcd.DETECTORS["tt"] and ss.detector == dcd.DETECTORS["ss"]
    assert params.load("trim_dither").dcd_mode == "toggle" and plus.dcd_mode == "model"


# MODELS

def detector_set(**change):
    base = params.load("trim_plus")
    detector = dcd.Detector(gain_mv_per_ps=2.0, offset_mv=1.0, residual_ps=0.0, ripple_mv=0.0, tau_ns=4.0)
    return dataclasses.replace(base, **{"detector": detector, "chain_ps": 0.0, **change})


def settled(detector_model, coarse, fine, half, swap, word, cycles=40):
    for _ in range(cycles):
        q = detector_model.step(coarse, fine, half, 1, swap, 0, word)
    return q


def test_duty_detector_known_answer():
    found = model.DutyDetector(detector_set())
    delays = found.delays
    # a code 3 ps of E above the null: 6 mV against a 1 mV offset
    e_ps = trim.even_odd_ps(delays, 6, 66, 0, 0.0)
    assert abs(e_ps) < 1.0
    chain = 3.0 - e_ps
    found = model.DutyDetector(detector_set(chain_ps=chain))
    assert settled(found, 6, 66, 0, 0, 0x55) == 1  # pattern 0, swap 0: E above the offset
    assert found.level_mv == pytest.approx(6.0, abs=1e-6)
    assert settled(found, 6, 66, 0, 1, 0x55) == 0  # swap exchanges the comparator's inputs
    assert settled(found, 6, 66, 0, 0, 0xAA) == 0  # pattern 1 reverses E
    assert settled(found, 6, 66, 0, 1, 0xAA) == 1
    assert found.level_mv == pytest.approx(-6.0, abs=1e-6)
    found = model.DutyDetector(detector_set(chain_ps=-3.0 - e_ps))
    assert settled(found, 6, 66, 0, 0, 0x55) == 0


def test_duty_detector_settles_with_its_time_constant():
    found = model.DutyDetector(detector_set(chain_ps=10.0))
    target = dcd.level_mv(found.detector, found.even_odd_ps(6, 66, 0), 0.0, 0)
    found.step(6, 66, 0, 1, 0, 0, 0x55)
    assert found.level_mv == pytest.approx(target * (1 - math.exp(-1.0)), rel=1e-9)
    found.step(6, 66, 0, 0, 0, 0, 0x55)
    assert found.level_mv == 0.0, "the filter starts again from 0 mV at each enable"


def test_duty_detector_faults_and_foreign_words():
    for mode, level in (("stuck_high", 1), ("stuck_low", 0)):
        found = model.DutyDetector(detector_set(dcd_mode=mode, chain_ps=-20.0 if level else 20.0))
        assert {found.step(6, 66, 0, 1, swap, 0, 0x55) for swap in (0, 1) for _ in range(5)} == {level}
    found = model.DutyDetector(detector_set(dcd_mode="toggle"))
    assert [found.step(6, 66, 0, 1, 0, 0, 0x55) for _ in range(4)] == [1, 0, 1, 0]
    found = model.DutyDetector(detector_set(chain_ps=20.0))
    assert settled(found, 6, 66, 0, 0, 0x33) == 0 and found.foreign_words == 40 and found.level_mv == 0.0
    assert found.step(6, 66, 0, 0, 0, 0, 0x55) == 0, "an off detector reads 0"
    with pytest.raises(model.ModelError):
        found.step(6, 66, 0, 1, 0, 1, 0x55)


def test_best_trim_and_half_step():
    delays = params.load("trim_plus").delays
    e_zero = trim.even_odd_ps(delays, 6, 66, 0, 0.0)
    step = trim.even_odd_ps(delays, 6, 66, 1, 0.0) - e_zero  # one half step, 2 x 0.46 ps
    assert step == pytest.approx(0.92, abs=1e-9)
    t, error = model.best_trim(delays, 6, 66, 10.0 - e_zero)
    want = min(range(-32, 32), key=lambda k: abs(trim.even_odd_ps(delays, 6, *trim.applied(66, k), 10.0 - e_zero)))
    assert t == want and t < 0 and error < step
    t_low, _ = model.best_trim(delays, 6, 66, -10.0 - e_zero)
    assert t_low > 0, "a negative E is trimmed longer"
    assert model.best_trim(delays, 6, 66, 200.0)[0] == -32
    assert model.half_step_ps(delays, 6, 66, 0, 0.0) >= step


def test_signed_byte_and_trim_limit():
    assert [harness.signed_byte(x) for x in (0, 31, 0xE0, 0xFF)] == [0, 31, -32, -1]
    with pytest.raises(model.ModelError):
        harness.signed_byte(256)
    limits = harness.timeout_limits(harness.TIMEOUT_RESET)
    assert limits["trim"] == 16 << 8 and limits["delay_line"] == 2048
    assert harness.timeout_limits(harness.TIMEOUT_RESET, 0x3)["trim"] == 128


def test_coarse_code_reads_a_thermometer():
    assert model.coarse_code(0) == 0
    assert model.coarse_code(0b111) == 3
    assert model.coarse_code((1 << 31) - 1) == 31
    for bad in (0b101, 0b110, 1 << 31 | 1, (1 << 32) - 1):
        with pytest.raises(model.ModelError):
            model.coarse_code(bad)


def test_history_holds_each_state_for_the_latency():
    history = model.LineHistory(latency_ps=5800)
    assert history.seen(10000) is None
    history.record(0, "a")
    history.record(8000, "b")
    history.record(9000, "b")
    assert history.seen(5799) is None and history.seen(5800) == "a"
    assert history.seen(13799) == "a" and history.seen(13800) == "b"
    with pytest.raises(model.ModelError):
        history.record(100, "c")


def test_pd_model_reads_calib_and_applies_failures():
    tt = params.load("tt")
    pd = model.PhaseDetector(tt)
    for coarse, fine, sw, swap in ((13, 0, 0, 0), (14, 0, 0, 0), (0, 70, 1, 0), (0, 90, 1, 1), (6, 3, 0, 1)):
        want = calib.read(tt.delays, coarse, fine, swapped=bool(swap), switched=bool(sw))
        assert pd.sample((coarse, fine, sw, swap, 1)) == want
    assert pd.sample((13, 0, 0, 0, 0)) == 0 and pd.sample(None) == 0
    toggle = model.PhaseDetector(params.load("pd_toggle"))
    assert [toggle.sample((13, 0, 0, 0, 1)) for _ in range(4)] == [1, 0, 1, 0]
    noisy = model.PhaseDetector(dataclasses.replace(params.load("pd_noisy"), pd_flip_rate=0.25))
    flips = sum(noisy.sample((13, 0, 0, 0, 1)) != 1 for _ in range(4000))
    assert 800 < flips < 1200


def test_table_comparator():
    comparator = model.TableComparator([0] * 7 + [1] * 9, [1] * 3 + [0] * 13)
    assert comparator.decide(0, 6, 0) == 0 and comparator.decide(0, 7, 0) == 1
    assert comparator.decide(1, 7, 2) == 1 and comparator.decide(1, 7, 3) == 0
    with pytest.raises(model.ModelError):
        model.TableComparator([0] * 15, [0] * 16)
    with pytest.raises(model.ModelError):
        model.TableComparator([0] * 15 + [2], [0] * 16)


# RESULTS

def test_results_of_every_case_are_read():
    assert sim.read_results(CASES / "results_pass.xml", ["first", "second"]) == (["first", "second"], [])
    assert sim.read_results(CASES / "results_fail.xml", ["first", "second"]) == (["second"], ["first"])
    assert sim.read_results(CASES / "results_fail.xml", ["second", "first"]) == (["second"], ["first"])


@pytest.mark.parametrize("name, expected", [
    ("results_missing.xml", ["first", "second"]), ("results_garbled.xml", ["first"]),
    ("results_pass.xml", ["first"]), ("absent.xml", ["first"])])
def test_unreadable_or_partial_results_fail(name, expected):
    with pytest.raises(sim.BenchError):
        sim.read_results(CASES / name, expected)


def test_reset_figure(tmp_path):
    path = tmp_path / "reset.json"
    path.write_text(json.dumps({"reset_unknown_outputs": 3, "output_bits": 150}))
    assert run.reset_figure(path) == 3
    for bad in ("{}", "[]", "{\"reset_unknown_outputs\": -1}", "{\"reset_unknown_outputs\": 1.5}", "x"):
        path.write_text(bad)
        with pytest.raises(sim.BenchError):
            run.reset_figure(path)
    with pytest.raises(sim.BenchError):
        run.reset_figure(tmp_path / "absent.json")


def test_case_list_matches_the_cocotb_tests():
    text = (Path(run.__file__).parent / "test_logic.py").read_text()
    decorated = re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)\(", text)
    assert cases.CASES == decorated
    assert len(decorated) >= 16


# CHECKS OVER RECORDED CYCLES

def test_longest_runs_counts_each_state():
    assert harness.longest_runs([0, 0, 1, 1, 1, 2, 1, 1]) == {0: 2, 1: 3, 2: 1}
    assert harness.longest_runs([]) == {}


def test_margin_misses_in_both_orders():
    limits = {"reset_step": 256, "taps": 64}
    assert harness.margin_misses({"reset_step": 128, "taps": 32}, limits, 2) == []
    assert len(harness.margin_misses({"reset_step": 129, "taps": 32}, limits, 2)) == 1
    assert len(harness.margin_misses({"reset_step": 128, "taps": 33}, limits, 2)) == 1
    assert harness.margin_misses({"reset_step": 129, "taps": 32}, limits, 1) == []
    with pytest.raises(model.ModelError):
        harness.margin_misses({"reset_step": 10}, limits, 2)
    with pytest.raises(ValueError):
        harness.margin_misses({"reset_step": 10, "taps": 10}, limits, 0)


def _idle_trace(data, delay):
    return [int(m > delay and not data[m - delay] and not data[m - delay - 1]) for m in range(len(data))]


def test_idle_misses_known_answer():
    data = [False] * 6 + [True] * 5 + [False] * 8 + [True] * 4
    idle = _idle_trace(data, 2)
    assert harness.idle_misses(data, idle, 2) == []
    late = [0] + idle[:-1]
    early = idle[1:] + [idle[-1]]
    assert harness.idle_misses(data, late, 2) and harness.idle_misses(data, early, 2)
    assert harness.idle_misses(data, [1 - x for x in idle], 2)
    single = _idle_trace(data, 3)
    assert harness.idle_misses(data, single, 3) == [] and harness.idle_misses(data, single, 2)


def test_idle_misses_refuses_a_short_or_uneven_trace():
    with pytest.raises(model.ModelError):
        harness.idle_misses([False] * 4, [1] * 3, 1)
    with pytest.raises(model.ModelError):
        harness.idle_misses([False] * 3, [1] * 3, 2)


def test_packages_compile_first(tmp_path):
    for name in ("a.sv", "z_pkg.sv", "c.sv", "b_pkg.sv"):
        (tmp_path / name).write_text("")
    assert [path.name for path in sim.rtl_files(tmp_path)] == ["b_pkg.sv", "z_pkg.sv", "a.sv", "c.sv"]
    with pytest.raises(sim.BenchError):
        sim.rtl_files(tmp_path / "absent")
    names = [path.name for path in sim.rtl_files()]
    assert names[0] == "bobsled_regmap_pkg.sv"
    assert all(not name.endswith("_pkg.sv") for name in names[1:])
    assert names[1:] == sorted(names[1:])


def test_boundary_sets_sit_on_either_side_of_the_redo():
    for corner in ("tt", "ss", "ff"):
        below = calib.calibrate(params.load(f"boundary_{corner}_below").delays)
        above = calib.calibrate(params.load(f"boundary_{corner}_above").delays)
        assert not below.redone and above.redone
        assert above.walk_nc == below.walk_nc + 1 and above.nc == below.nc
