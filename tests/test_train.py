import dataclasses
import json

import pytest

from benches import train
from benches.logic import model, params
from bobsled import calib, dcd, trim, zq


def sweep_of(parameters):
    return {"pull_up": parameters.replicas.pull_up_ohms, "pull_down": parameters.replicas.pull_down_ohms}


def test_half_error_known_answer():
    delays = params.load("tt").delays
    coarse, fine = 4, 10
    want = delays.coarse_ps[4] + delays.fine_ps[10] - delays.fine_ps[0] - delays.set_ps - 500.0
    assert train.half_error_ps(delays, coarse, fine) == pytest.approx(want, abs=1e-9)


def test_parameter_set_round_trip(tmp_path):
    parameters = params.load("ss")
    delays = dataclasses.replace(parameters.delays, half_ps=0.61)
    detector = dcd.Detector(gain_mv_per_ps=1.5, offset_mv=-3.0, residual_ps=0.4, ripple_mv=0.7, tau_ns=12.0)
    data = train.parameter_set(delays, *sweep_of(parameters).values(), 1.71, "round trip", detector, -7.5, 2.0)
    (tmp_path / "corner.json").write_text(json.dumps(data))
    again = params.load("corner", tmp_path)
    assert again.delays == delays
    assert again.replicas.pull_up_ohms == parameters.replicas.pull_up_ohms
    assert again.replicas.vdd == 1.71
    assert (again.detector, again.chain_ps, again.pair_ps) == (detector, -7.5, 2.0)


def test_parameter_set_needs_line_delays_and_a_detector():
    with pytest.raises(train.TrainingError):
        train.parameter_set({"coarse_ps": []}, [50] * 16, [50] * 16, 1.8, "bad", dcd.DETECTORS["tt"])
    with pytest.raises(train.TrainingError):
        train.parameter_set(params.load("tt").delays, [50] * 16, [50] * 16, 1.8, "bad", None)


def test_nominal_detector_by_corner_or_supply():
    assert train.nominal_detector(1.71) == dcd.DETECTORS["ss"]
    assert train.nominal_detector(1.89) == dcd.DETECTORS["ff"]
    assert train.nominal_detector(1.71, "ff") == dcd.DETECTORS["ff"]
    with pytest.raises(train.TrainingError):
        train.nominal_detector(1.75)
    with pytest.raises(train.TrainingError):
        train.nominal_detector(1.8, "nokit")


def trained_file(tmp_path, **change):
    data = dict(tpu=7, tpd=8, coarse=6, fine=66, sw=0, preset_slices=1, ps=1, nc=12, nr2=3, nf2=151,
                half=500, ready=1, err=0, state=4, bringup_us=3.0, half_unit=1, trim=-5, trim_stuck=0, trim_range=1)
    data.update(change)
    path = tmp_path / "trained.json"
    path.write_text(json.dumps(data))
    return path


def test_read_trained(tmp_path):
    trained = train.read_trained(trained_file(tmp_path))
    assert (trained.pull_up, trained.pull_down, trained.coarse, trained.fine) == (7, 8, 6, 66)
    assert trained.nr == 1.5 and trained.nf == 75.5
    assert (trained.half_unit, trained.trim, trained.trim_stuck, trained.trim_range) == (1, -5, 0, 1)


def test_report_holds_the_half_unit_in_the_half_period_error(tmp_path):
    delays = dataclasses.replace(params.load("tt").delays, half_ps=0.5)
    trained = train.read_trained(trained_file(tmp_path))
    want = delays.coarse_ps[6] + delays.fine_ps[66] - delays.fine_ps[0] + 0.5 - delays.set_ps - 500.0
    report = trained.report(delays)
    assert report["dl_half_error_ps"] == pytest.approx(want, abs=1e-9)
    assert (report["dl_trim"], report["dl_half_unit"], report["trim_range"]) == (-5, 1, 1)


def test_read_trained_refuses_a_bringup_without_ready(tmp_path):
    with pytest.raises(train.TrainingError):
        train.read_trained(trained_file(tmp_path, ready=0))


def test_read_trained_keeps_the_error_flags(tmp_path):
    trained = train.read_trained(trained_file(tmp_path, err=1, tpu=8, tpd=8))
    assert trained.err == 1 and (trained.pull_up, trained.pull_down) == (8, 8)
    assert trained.report(params.load("tt").delays)["logic_err"] == 1


def test_read_trained_missing_or_garbled(tmp_path):
    with pytest.raises(train.TrainingError):
        train.read_trained(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ready")
    with pytest.raises(train.TrainingError):
        train.read_trained(tmp_path / "bad.json")
    (tmp_path / "short.json").write_text(json.dumps({"ready": 1, "err": 0}))
    with pytest.raises(train.TrainingError):
        train.read_trained(tmp_path / "short.json")
    data = json.loads(trained_file(tmp_path).read_text())
    del data["trim"]
    (tmp_path / "no_trim.json").write_text(json.dumps(data))
    with pytest.raises(train.TrainingError):
        train.read_trained(tmp_path / "no_trim.json")


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_train_matches_the_calibration_models(tmp_path, name):
    parameters = params.load(name)
    trained = train.train(tmp_path, parameters.delays, sweep_of(parameters), parameters.replicas.vdd, name)
    line = calib.calibrate(parameters.delays)
    search = zq.search(parameters.replicas)
    found = trim.model_trim(parameters.delays, line.coarse, line.fine, 0.0, parameters.detector)
    assert (trained.coarse, trained.half, trained.trim) == (line.coarse, line.half, found.t)
    assert (trained.fine, trained.half_unit) == trim.applied(line.fine, trained.trim)
    assert (trained.pull_up, trained.pull_down) == (search.pull_up, search.pull_down)
    assert trained.preset_slices == 1 and trained.sw == 0
    assert 1 < trained.bringup_us < 20
    assert trained.err == 0


def test_train_with_a_side_too_weak_keeps_the_reset_codes(tmp_path):
    # every code of the pull-up above 75 ohm: the search ends at 15 with no flip, so zq_err and codes kept
    parameters = params.load("tt")
    sweep = sweep_of(parameters)
    sweep["pull_up"] = [2 * ohm for ohm in sweep["pull_up"]]
    trained = train.train(tmp_path, parameters.delays, sweep, parameters.replicas.vdd, "weak")
    assert trained.err & 1 and (trained.pull_up, trained.pull_down) == (8, 8)

@pytest.mark.parametrize("chain_ps", [16.0, -16.0])
def test_train_trims_a_chain_share(tmp_path, chain_ps):
    # tt with a half unit of half its fine step: the trim must leave at most one half step more than the
    # best code, in ps of UI difference
    parameters = params.load("trim_plus")
    trained = train.train(tmp_path, parameters.delays, sweep_of(parameters), parameters.replicas.vdd, "chain",
                          chain_ps=chain_ps)
    line = calib.calibrate(parameters.delays)
    before = trim.even_odd_ps(parameters.delays, line.coarse, line.fine, 0, chain_ps)
    left = trim.even_odd_ps(parameters.delays, trained.coarse, trained.fine, trained.half_unit, chain_ps)
    best_t, best = model.best_trim(parameters.delays, line.coarse, line.fine, chain_ps)
    step = model.half_step_ps(parameters.delays, line.coarse, line.fine, best_t, chain_ps)
    assert abs(before) > 15
    assert abs(left) <= best + step
    assert (trained.trim < 0) == (chain_ps > 0) and not (trained.trim_stuck or trained.trim_range)
