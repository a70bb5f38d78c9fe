import json
import math

import numpy as np
import pytest

from bobsled import driver

CASES = "tests/cases/model"


def side(at_code_zero, step=0.05):
    return at_code_zero / (1 + step * np.arange(driver.CODES))


def parameters(pull_up=None, pull_down=None, rise=30e-12, fall=40e-12, post_advance=-20e-12):
    return driver.DriverParameters(corner="tt", vdd=1.8,
                                   pull_up=side(50.0) if pull_up is None else pull_up,
                                   pull_down=side(40.0) if pull_down is None else pull_down,
                                   rise=rise, fall=fall, post_advance=post_advance)


# THEVENIN SOURCE
def test_thevenin_levels_known_answer():
    # side 50 ohm up and 40 ohm down at code 0: slices of 600 and 480 ohm
    params = parameters()
    assert driver.thevenin(params, 0, 0, 12) == pytest.approx((1.8, 50.0))
    assert driver.thevenin(params, 0, 0, 0) == pytest.approx((0.0, 40.0))
    level, source = driver.thevenin(params, 0, 0, 6)
    assert source == pytest.approx(1 / (6 / 600 + 6 / 480))
    assert level == pytest.approx(1.8 * (6 / 600) * source)
    assert level == pytest.approx(0.8)


def test_thevenin_follows_each_bank_and_code():
    params = parameters()
    swapped = parameters(pull_up=side(40.0), pull_down=side(50.0))
    assert driver.thevenin(swapped, 0, 0, 6)[0] == pytest.approx(1.0)
    # code 4 of the pull-up is 50 / 1.2 ohm, the pull-down stays at code 0
    assert driver.thevenin(params, 4, 0, 12)[1] == pytest.approx(50 / 1.2)
    assert driver.thevenin(params, 0, 4, 12)[1] == pytest.approx(50.0)


def test_differential_level_into_the_load():
    params = parameters(pull_down=side(50.0))
    # 50 ohm sides into 50 ohm per side: pads at 1.35 and 0.45 V
    assert driver.differential_level(params, 0, 0, 12) == pytest.approx(0.9)
    assert driver.differential_level(params, 0, 0, 0) == pytest.approx(-0.9)
    assert driver.differential_level(params, 0, 0, 6) == pytest.approx(0.0)


@pytest.mark.parametrize("post, expected", [(0, 0.0), (1, 1.58), (2, 3.52), (3, 6.02), (4, 9.54)])
def test_deemphasis_of_ideal_slices(post, expected):
    params = parameters(pull_down=side(50.0))
    assert driver.deemphasis_db(params, 3, 3, post) == pytest.approx(expected, abs=0.01)
    assert driver.deemphasis_db(params, 3, 3, post) == pytest.approx(20 * math.log10(12 / (12 - 2 * post)))


def test_deemphasis_of_unequal_banks_differs():
    ideal = driver.deemphasis_db(parameters(pull_down=side(50.0)), 0, 0, 4)
    assert driver.deemphasis_db(parameters(), 0, 0, 4) != pytest.approx(ideal, abs=0.01)


@pytest.mark.parametrize("post", [-1, 5, 1.5, True])
def test_bad_preset_fails(post):
    with pytest.raises(driver.ParameterError):
        driver.deemphasis_db(parameters(), 0, 0, post)


# CODES AND PARAMETERS
def test_nearest_code_tie_takes_lower_code():
    values = np.array([80, 76, 72, 68, 64, 60, 56, 53, 51, 49, 46, 44, 42, 40, 38, 36], dtype=float)
    assert driver.nearest_code(values) == 8
    values[8], values[9] = 51.5, 49.0
    assert driver.nearest_code(values) == 9


@pytest.mark.parametrize("values", [side(50.0)[:15], np.append(side(50.0)[:15], np.nan), -side(50.0),
                                    side(50.0)[::-1], "fifty"])
def test_garbled_impedances_fail(values):
    with pytest.raises(driver.ParameterError):
        parameters(pull_up=values)


@pytest.mark.parametrize("change", [{"rise": 0.0}, {"fall": 2e-9}, {"post_advance": 300e-12},
                                    {"rise": float("nan")}, {"post_advance": "early"}])
def test_bad_edges_fail(change):
    with pytest.raises(driver.ParameterError):
        parameters(**change)


@pytest.mark.parametrize("code", [-1, 16, 2.5, True])
def test_bad_code_fails(code):
    with pytest.raises(driver.ParameterError):
        parameters().side_impedance(code, 0)


# PARAMETER FILES
def test_file_round_trip(tmp_path):
    params = parameters()
    path = tmp_path / "params.json"
    driver.save(path, {"tt": params}, "unit test")
    loaded = driver.load(path)
    assert loaded.pull_up == params.pull_up and loaded.pull_down == params.pull_down
    assert loaded.rise == pytest.approx(30e-12) and loaded.fall == pytest.approx(40e-12)
    assert loaded.post_advance == pytest.approx(-20e-12)


def test_committed_case_loads():
    params = driver.load(f"{CASES}/params_tt.json", "tt")
    assert driver.nearest_code(params.pull_up) == 7
    assert driver.nearest_code(params.pull_down) == 6


@pytest.mark.parametrize("name, message", [
    ("absent.json", "does not exist"),
    ("params_garbled.json", "not valid JSON"),
    ("params_no_pull_down.json", "pull_down_ohm"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(driver.ParameterError, match=message):
        driver.load(f"{CASES}/{name}")


def test_wrong_corner_and_format_fail(tmp_path):
    with pytest.raises(driver.ParameterError, match="no corner 'ss'"):
        driver.load(f"{CASES}/params_tt.json", "ss")
    path = tmp_path / "other.json"
    path.write_text(json.dumps({"format": "something else", "corners": {}}))
    with pytest.raises(driver.ParameterError, match="is not a"):
        driver.load(path)
    driver.save(path, {"tt": parameters(), "ss": parameters()}, "unit test")
    with pytest.raises(driver.ParameterError, match="choose one"):
        driver.load(path)
