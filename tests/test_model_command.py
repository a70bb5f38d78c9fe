import json

import numpy as np
import pytest

from bobsled import __main__ as command
from bobsled import calib, dcd, trim

CASES = "tests/cases/model"


def figures(text):
    values = {}
    for line in text.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def test_command_prints_the_eye(tmp_path, capsys):
    plot = tmp_path / "eye.png"
    assert command.main(["--params", f"{CASES}/params_tt.json", "--preset", "1", "--plot", str(plot)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["trim_pull_up_code"] == 7 and printed["trim_pull_down_code"] == 6
    assert printed["model_zpu_ohm"] == pytest.approx(50.0) and printed["model_zpd_ohm"] == pytest.approx(50.0)
    assert printed["model_deemph_db"] == pytest.approx(1.58, abs=0.01)
    assert 300 < printed["model_eye_height_mv"] < 1800
    assert 0.5 < printed["model_eye_width_ui"] < 1.0
    assert printed["model_bit_errors"] == 0
    pytest.importorskip("matplotlib")
    assert plot.stat().st_size > 0


def test_command_takes_codes_and_even_odd(tmp_path, capsys):
    assert command.main(["--params", f"{CASES}/params_tt.json", "--preset", "0", "--codes", "3", "12",
                         "--even-odd-ps", "10", "--plot", str(tmp_path / "eye.png")]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["model_zpu_ohm"] == pytest.approx(67.5 / 1.15, rel=1e-4)
    assert printed["model_zpd_ohm"] == pytest.approx(65.0 / 1.6, rel=1e-4)
    assert printed["model_deemph_db"] < 0.5


@pytest.mark.parametrize("arguments, message", [
    (["--params", f"{CASES}/absent.json"], "does not exist"),
    (["--params", f"{CASES}/params_garbled.json"], "not valid JSON"),
    (["--params", f"{CASES}/params_no_pull_down.json"], "pull_down_ohm"),
    (["--params", f"{CASES}/params_tt.json", "--corner", "ss"], "no corner 'ss'"),
    (["--params", f"{CASES}/params_tt.json", "--preset", "5"], "post slices"),
    (["--params", f"{CASES}/params_tt.json", "--codes", "3", "16"], "trim code"),
])
def test_bad_input_fails_with_a_message(arguments, message, capsys):
    assert command.main(arguments) == 1
    assert message in capsys.readouterr().err


def test_parameter_file_is_required(capsys):
    with pytest.raises(SystemExit) as stop:
        command.main([])
    assert stop.value.code != 0


# TRIMMED CLOCK
def linear_line(path, chain_ps=9.1, change=None):
    """A line file whose H = 400 fine steps loads exactly: 75 ps coarse steps, 1.25 ps fine, 0.6 ps half unit."""
    delays = calib.LineDelays(coarse_ps=tuple(400.0 + 75.0 * np.arange(calib.COARSE_CODES)),
                              fine_ps=tuple(400.0 + 1.25 * np.arange(calib.FINE_CODES)), set_ps=400.0,
                              set_switched_ps=475.0, period_ps=1000.0, high_ps=450.0, half_ps=0.6)
    cal = calib.calibrate(delays)
    trim.save_line(path, "tt", delays, cal.coarse, cal.fine, chain_ps, "linear line of the command's tests")
    if change:
        document = json.loads(path.read_text())
        document.update(change)
        path.write_text(json.dumps(document))
    return cal


def test_command_trims_the_clock_on_a_line_file(tmp_path, capsys, monkeypatch):
    # a fine step is 2.5 ps of E and the half unit 1.2 ps, so from 9.1 ps the trim stops at t = -7 on 0.3 ps
    monkeypatch.setitem(dcd.DETECTORS, "tt", dcd.Detector(gain_mv_per_ps=1.8))
    cal = linear_line(tmp_path / "line.json")
    assert command.main(["--params", f"{CASES}/params_tt.json", "--preset", "1", "--line", str(tmp_path / "line.json"),
                         "--plot", str(tmp_path / "eye.png")]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["model_even_odd_before_ps"] == pytest.approx(9.1)
    assert printed["model_even_odd_ps"] == pytest.approx(0.3)
    assert (printed["model_trim_code"], printed["model_trim_fine_code"], printed["model_trim_half"]) == \
        (-7, cal.fine - 4, 1)
    assert printed["model_trim_stuck"] == 0 and printed["model_trim_out_of_range"] == 0


def test_command_eye_follows_the_trim(tmp_path, capsys, monkeypatch):
    # a deaf detector leaves 30 ps of even/odd untrimmed, an edge error of 15 ps, which the eye loses in width
    widths = []
    for detector in (dcd.Detector(gain_mv_per_ps=1.8), dcd.Detector(gain_mv_per_ps=1.8, offset_mv=1e4)):
        monkeypatch.setitem(dcd.DETECTORS, "tt", detector)
        linear_line(tmp_path / "line.json", chain_ps=30.0)
        assert command.main(["--params", f"{CASES}/params_tt.json", "--preset", "1", "--line",
                             str(tmp_path / "line.json"), "--plot", str(tmp_path / "eye.png")]) == 0
        widths.append(figures(capsys.readouterr().out)["model_eye_width_ui"])
    assert widths[0] - widths[1] == pytest.approx(15e-12 / 500e-12, abs=0.004)


@pytest.mark.parametrize("change, message", [
    (dict(corner="ss"), "holds corner 'ss'"),
    (dict(format="other"), "not a bobsled-line file"),
    (dict(version=2), "version 2"),
    (dict(chain_ps=None), "chain's share"),
    (dict(fine=128), "loaded fine code"),
    (dict(coarse=-1), "coarse code"),
    (dict(delays={"coarse_ps": [1.0]}), "exactly"),
])
def test_command_refuses_a_bad_line_file(tmp_path, capsys, change, message):
    linear_line(tmp_path / "line.json", change=change)
    assert command.main(["--params", f"{CASES}/params_tt.json", "--line", str(tmp_path / "line.json")]) == 1
    assert message in capsys.readouterr().err


def test_command_refuses_a_missing_or_garbled_line_file(capsys):
    for name, message in (("absent_line.json", "does not exist"), ("line_garbled.json", "not valid JSON")):
        assert command.main(["--params", f"{CASES}/params_tt.json", "--line", f"{CASES}/{name}"]) == 1
        assert message in capsys.readouterr().err


def test_line_and_even_odd_cannot_both_be_given(capsys):
    with pytest.raises(SystemExit) as stop:
        command.main(["--params", f"{CASES}/params_tt.json", "--line", f"{CASES}/line_garbled.json",
                      "--even-odd-ps", "3"])
    assert stop.value.code != 0
