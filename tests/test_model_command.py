import pytest

from bobsled import __main__ as command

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
