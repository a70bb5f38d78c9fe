import json

import pytest

from benches import train
from benches.logic import params
from bobsled import calib, zq


def sweep_of(parameters):
    return {"pull_up": parameters.replicas.pull_up_ohms, "pull_down": parameters.replicas.pull_down_ohms}


def test_half_error_known_answer():
    delays = params.load("tt").delays
    coarse, fine = 4, 10
    want = delays.coarse_ps[4] + delays.fine_ps[10] - delays.fine_ps[0] - delays.set_ps - 500.0
    assert train.half_error_ps(delays, coarse, fine) == pytest.approx(want, abs=1e-9)


def test_parameter_set_round_trip(tmp_path):
    parameters = params.load("ss")
    data = train.parameter_set(parameters.delays, *sweep_of(parameters).values(), 1.71, "round trip")
    (tmp_path / "corner.json").write_text(json.dumps(data))
    again = params.load("corner", tmp_path)
    assert again.delays == parameters.delays
    assert again.replicas.pull_up_ohms == parameters.replicas.pull_up_ohms
    assert again.replicas.vdd == 1.71


def test_parameter_set_needs_line_delays():
    with pytest.raises(train.TrainingError):
        train.parameter_set({"coarse_ps": []}, [50] * 16, [50] * 16, 1.8, "bad")


def trained_file(tmp_path, **change):
    data = dict(tpu=7, tpd=8, coarse=6, fine=66, sw=0, preset_slices=1, ps=1, nc=12, nr2=3, nf2=151,
                half=500, ready=1, err=0, state=4, bringup_us=3.0)
    data.update(change)
    path = tmp_path / "trained.json"
    path.write_text(json.dumps(data))
    return path


def test_read_trained(tmp_path):
    trained = train.read_trained(trained_file(tmp_path))
    assert (trained.pull_up, trained.pull_down, trained.coarse, trained.fine) == (7, 8, 6, 66)
    assert trained.nr == 1.5 and trained.nf == 75.5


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


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_train_matches_the_calibration_models(tmp_path, name):
    parameters = params.load(name)
    trained = train.train(tmp_path, parameters.delays, sweep_of(parameters), parameters.replicas.vdd, name)
    line = calib.calibrate(parameters.delays)
    search = zq.search(parameters.replicas)
    assert (trained.coarse, trained.fine, trained.half) == (line.coarse, line.fine, line.half)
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