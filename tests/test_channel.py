import math
import re
from dataclasses import replace

import numpy as np
import pytest

from bobsled import channel
from benches import channel_spice
from benches.plots import plot_channel_loss
from benches.spice import SimulationError

LOSSLESS = channel.Section("lossless", z0=50.0, length=0.1, delay=500e-12, r_dc=0.0, r_skin=0.0, tan_delta=0.0)


# EQUATIONS

def test_loss_at_1ghz_is_the_target():
    assert channel.insertion_loss_db(1e9)[0] == pytest.approx(7.0, abs=0.005)


def test_solved_skin_matches_the_constants():
    start = (replace(channel.PACKAGE, r_skin=300.0), replace(channel.BOARD, r_skin=100.0))
    solved = channel.solve_skin_scale(start)
    assert solved[0].r_skin == pytest.approx(channel.PACKAGE.r_skin, rel=1e-4)
    assert solved[1].r_skin == pytest.approx(channel.BOARD.r_skin, rel=1e-4)
    assert channel.insertion_loss_db(1e9, solved)[0] == pytest.approx(7.0, abs=1e-6)


def test_matched_lossless_line_is_a_pure_delay():
    f = np.array([1e8, 1.3e9, 3.7e9])
    response = channel.s21(f, (LOSSLESS,))
    assert np.allclose(np.abs(response), 1.0, atol=1e-12)
    assert np.allclose(response, np.exp(-2j * np.pi * f * LOSSLESS.delay), atol=1e-9)


def test_quarter_wave_45_ohm_step_reflects():
    section = replace(LOSSLESS, z0=45.0)
    quarter = 1 / (4 * section.delay)
    reflection = (45.0**2 / 50 - 50) / (45.0**2 / 50 + 50)
    assert abs(channel.s21(quarter, (section,))[0]) ** 2 == pytest.approx(1 - reflection**2, rel=1e-9)
    assert abs(channel.s21(2 * quarter, (section,))[0]) == pytest.approx(1.0, abs=1e-9)


def test_low_loss_line_attenuation():
    resistive = replace(LOSSLESS, r_dc=20.0)
    expected_db = 20 * np.log10(math.e) * 20.0 * resistive.length / (2 * 50.0)
    assert channel.insertion_loss_db(1e9, (resistive,))[0] == pytest.approx(expected_db, rel=0.01)


def test_skin_resistance_grows_as_root_f():
    section = channel.PACKAGE
    f = np.array([1e9, 4e9])
    internal = channel.series_impedance(section, f) - 2j * np.pi * f * section.inductance
    assert internal.real == pytest.approx([section.r_dc + section.r_skin, section.r_dc + 2 * section.r_skin])
    assert internal.imag == pytest.approx([section.r_skin, 2 * section.r_skin])


def test_dielectric_loss_tangent_and_dispersion():
    for section in channel.SECTIONS:
        y = channel.shunt_admittance(section, 1e9)[0]
        assert y.real / y.imag == pytest.approx(section.tan_delta, rel=1e-9)
        assert y.imag / (2 * np.pi * 1e9) == pytest.approx(section.capacitance, rel=1e-9)
        permittivity = channel.relative_permittivity(section, [1e8, 1e9, 1e10]).real
        assert permittivity[0] > permittivity[1] > permittivity[2]


def test_dc_transfer_is_the_resistive_divider():
    resistance = sum(s.r_dc * s.length for s in channel.SECTIONS)
    assert resistance == pytest.approx(3.17)
    assert channel.transfer(0.0)[0] == pytest.approx(50 / (100 + resistance), rel=1e-9)
    assert channel.transfer(0.0, (LOSSLESS,), z_source=25, z_load=100)[0] == pytest.approx(0.8)


def test_shunt_pad_alone():
    omega = 2 * np.pi * 2e9
    m = channel.shunt_abcd(1j * omega * 200e-15)[0]
    response = 2 / (m[0, 0] + m[0, 1] / 50 + m[1, 0] * 50 + m[1, 1])
    assert response == pytest.approx(2 / (2 + 1j * omega * 200e-15 * 50))
    loss = channel.insertion_loss_db(2e9, pad_capacitance=200e-15)[0]
    assert loss > channel.insertion_loss_db(2e9)[0] + 0.05


def test_lossless_pulse_arrives_after_the_delay():
    time, voltage = channel.pulse_response(500e-12, 30e-12, 1.0, (LOSSLESS,), start=100e-12, span=8e-9)
    assert voltage.max() == pytest.approx(0.5, abs=0.005)
    rising = time[np.argmax(voltage > 0.25)]
    assert rising == pytest.approx(100e-12 + 15e-12 + LOSSLESS.delay, abs=2e-12)
    high = voltage > 0.25
    assert np.count_nonzero(high) * 1e-12 == pytest.approx(500e-12, abs=3e-12)


def test_channel_pulse_area_and_causality():
    time, voltage = channel.pulse_response(500e-12, 30e-12, 2.0)
    step = time[1] - time[0]
    assert voltage.sum() * step == pytest.approx(2.0 * 500e-12 * channel.transfer(0.0)[0], rel=1e-3)
    early = time < channel.total_delay() - 50e-12
    assert np.abs(voltage[early]).max() < 1e-3 * voltage.max()
    assert 0.5 < voltage.max() < 0.8


@pytest.mark.parametrize(
    "change",
    [{"z0": float("nan")}, {"length": -0.01}, {"delay": 0.0}, {"r_skin": -1.0}, {"tan_delta": 0.5},
     {"r_dc": "12.7"}, {"name": ""}],
)
def test_garbled_section_raises(change):
    with pytest.raises(ValueError):
        replace(channel.BOARD, **change)


def test_missing_parameter_raises():
    with pytest.raises(TypeError):
        channel.Section("board", z0=50.0, length=0.1, delay=690e-12, r_dc=12.7, r_skin=478.0)


def test_bad_calls_raise():
    with pytest.raises(ValueError):
        channel.s21([1e9, float("nan")])
    with pytest.raises(ValueError):
        channel.s21(1e9, pad_capacitance=-1e-15)
    with pytest.raises(ValueError):
        channel.s21(1e9, sections=())
    with pytest.raises(ValueError):
        channel.pulse_response(width=20e-12, edge=30e-12)


# LADDER

def test_nonnegative_least_squares():
    matrix = np.array([[1.0, 0.0], [0.0, 1.0], [1.0, 1.0]])
    assert channel_spice.nonnegative_least_squares(matrix, np.array([1.0, 2.0, 3.0])) == pytest.approx([1, 2])
    assert channel_spice.nonnegative_least_squares(matrix, np.array([2.0, -1.0, 1.0])) == pytest.approx([1.5, 0])


def test_ladder_follows_the_equations():
    f = np.logspace(7, np.log10(4e9), 200)
    ladder = channel_spice.ladder_s21(f, channel_spice.fit_channel())
    error = 20 * np.log10(np.abs(ladder) / np.abs(channel.s21(f)))
    assert np.abs(error).max() < 0.1


def test_ladder_line_keeps_delay_and_impedance():
    for fit in channel_spice.fit_channel():
        assert fit.delay == pytest.approx(fit.section.delay, rel=0.05)
        assert fit.z0 == pytest.approx(fit.section.z0, rel=0.1)


def test_fit_rejects_bad_segments():
    with pytest.raises(ValueError):
        channel_spice.fit_section(channel.BOARD, 0)
    with pytest.raises(ValueError):
        channel_spice.fit_channel(segments={"board": 20})


def test_committed_deck_is_current():
    text = channel_spice.DECK.read_text()
    assert text == channel_spice.netlist(channel_spice.fit_channel())
    assert text.startswith("* Generated by benches/channel_spice.py")
    assert ".subckt channel in out vss" in text
    assert not re.search(r"^\s*[ox]\S*\s.*\b(ltra|txl|cpl)\b", text, re.IGNORECASE | re.MULTILINE)


def test_deck_totals():
    text = channel_spice.DECK.read_text()
    body = text.split(".subckt channel in out vss")[1].split(".ends channel")[0]
    for fit in channel_spice.fit_channel():
        name = fit.section.name
        lump = text.split(f".subckt channel_{name}_loss")[1].split(".ends")[0]
        lines = re.findall(rf"^t{name}\S* .*$", body, re.MULTILINE)
        delays = [float(re.search(r"\btd=(\S+)", line).group(1)) for line in lines]
        resistance = float(re.search(r"^rdc \S+ \S+ (\S+)", lump, re.MULTILINE).group(1))
        count = len(re.findall(rf"^x.* channel_{name}_loss$", body, re.MULTILINE))
        assert count == fit.segments
        assert len(lines) == fit.segments + 1
        assert all("rel=10" in line for line in lines)
        assert sum(delays) == pytest.approx(fit.delay, rel=1e-5)
        assert min(delays) == pytest.approx(fit.delay / fit.segments / 2, rel=1e-5)
        assert resistance * count == pytest.approx(fit.section.r_dc * fit.section.length, rel=1e-5)


# NGSPICE

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return channel_spice.check(tmp_path_factory.mktemp("channel"))


def test_ngspice_loss_and_pulse(figures):
    assert figures["loss_1ghz_spice_db"] == pytest.approx(7.0, abs=0.05)
    assert figures["ac_error_max_db"] < 0.15
    assert figures["ac_pads_error_max_db"] < 0.15
    assert abs(figures["pulse_peak_error"]) < 0.01
    assert figures["pulse_rms_error"] < 0.005


def test_check_catches_doubled_skin_branches(tmp_path):
    fits = [replace(fit, series_r=2 * fit.series_r) for fit in channel_spice.fit_channel()]
    deck = tmp_path / "channel.sp"
    deck.write_text(channel_spice.netlist(fits))
    figures = channel_spice.compare(channel_spice.simulate(tmp_path, deck=deck))
    assert figures["loss_1ghz_spice_db"] > 9
    missed = " ".join(channel_spice.failures(figures))
    for name in ("loss_1ghz_spice_db", "ac_error_max_db", "pulse_peak_error", "pulse_rms_error"):
        assert name in missed


def _synthetic_result(gain_db, shift):
    frequency = np.logspace(7, np.log10(4e9), 50)
    time, voltage = channel.pulse_response(
        channel_spice.PULSE_WIDTH, channel_spice.PULSE_EDGE, 1.0, start=channel_spice.PULSE_START, span=16e-9
    )
    keep = (time >= 0) & (time <= 4e-9)
    return {
        "frequency": frequency,
        "s21": channel.s21(frequency) * 10 ** (gain_db / 20),
        "s21_pads": channel.s21(frequency, pad_capacitance=channel.PAD_CAPACITANCE),
        "time": time[keep] + shift,
        "voltage": voltage[keep] * 10 ** (gain_db / 20),
        "ac_cpu_seconds": 0.1,
        "tran_cpu_seconds": 1.0,
    }


@pytest.mark.parametrize("gain_db", [0.5, -0.5])
def test_check_flags_gain_of_either_sign(gain_db):
    missed = " ".join(channel_spice.failures(channel_spice.compare(_synthetic_result(gain_db, 0.0))))
    assert "ac_error_max_db" in missed and "pulse_peak_error" in missed


@pytest.mark.parametrize("shift", [20e-12, -20e-12])
def test_check_flags_late_or_early_pulse(shift):
    missed = " ".join(channel_spice.failures(channel_spice.compare(_synthetic_result(0.0, shift))))
    assert "pulse_peak_time_error_ps" in missed and "pulse_max_error" in missed


def test_failures_reports_missing_figures():
    assert any("missing" in line for line in channel_spice.failures({"loss_1ghz_model_db": 7.0}))


def test_garbled_ngspice_output_raises(tmp_path):
    (tmp_path / "ac.txt").write_text("1e7 0.5\n")
    with pytest.raises(SimulationError):
        channel_spice.read_ac(tmp_path / "ac.txt")
    with pytest.raises(SimulationError):
        channel_spice.read_tran(tmp_path / "missing.txt")


def test_broken_deck_fails(tmp_path):
    deck = tmp_path / "channel.sp"
    deck.write_text(channel_spice.DECK.read_text().replace(".subckt channel in out vss", ".subckt chan in out vss"))
    with pytest.raises(SimulationError):
        channel_spice.simulate(tmp_path, deck=deck)


# PLOT

def test_loss_plot_is_small(tmp_path):
    path = plot_channel_loss(tmp_path / "loss.png", workdir=tmp_path / "run")
    assert path.stat().st_size < 60_000
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(path.read_bytes()[16:20], "big"), int.from_bytes(path.read_bytes()[20:24], "big")
    assert (width, height) == (600, 400)


# NEAR END

@pytest.fixture(scope="module")
def near_model():
    time = np.arange(0.5e-9, channel_spice.NEAR_STOP, 2e-12)
    return (time, *channel_spice.near_end_model(time))


def test_near_model_of_a_matched_lossless_line():
    # matched source, line and load, no pads: half the source at the near end, the far end one delay later
    time = np.arange(0.5e-9, channel_spice.NEAR_STOP, 1e-12)
    near, far = channel_spice.near_end_model(time, (LOSSLESS,), pad_capacitance=0.0)
    middle = channel_spice.NEAR_START + channel_spice.NEAR_WIDTH / 2
    assert np.interp(middle, time, near) == pytest.approx(0.5, abs=1e-3)
    assert np.interp(middle + LOSSLESS.delay, time, far) == pytest.approx(0.5, abs=1e-3)
    assert np.interp(channel_spice.NEAR_START + LOSSLESS.delay - 50e-12, time, far) == pytest.approx(0, abs=2e-3)


def test_near_compare_is_zero_on_the_model(near_model):
    figures = channel_spice.compare_near(*near_model)
    assert figures["near_ripple_mvpp"] < 0.01
    assert abs(figures["near_edge_error_ps"]) < 0.05
    assert figures["far_max_error_mv"] < 0.01


def test_near_compare_reads_ripple(near_model):
    time, near, far = near_model
    ripple = 0.004 * np.sin(2 * np.pi * time / 30e-12)
    figures = channel_spice.compare_near(time, near + ripple, far)
    assert figures["near_ripple_mvpp"] == pytest.approx(8.0, rel=0.05)
    assert channel_spice.failures(figures | {"near_ripple_mvpp": figures["near_ripple_mvpp"]})


@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_near_compare_reads_a_late_or_early_edge(near_model, shift):
    time, _, far = near_model
    late, _ = channel_spice.near_end_model(time - shift)
    figures = channel_spice.compare_near(time, late, far)
    assert figures["near_edge_error_ps"] == pytest.approx(shift * 1e12, abs=0.2)


def test_near_compare_fails_on_garbled_input(near_model):
    time, near, far = near_model
    with pytest.raises(channel_spice.SimulationError):
        channel_spice.compare_near(time[:50], near[:50], far[:50])
    broken = near.copy()
    broken[100] = np.nan
    with pytest.raises(channel_spice.SimulationError):
        channel_spice.compare_near(time, broken, far)
    with pytest.raises(channel_spice.SimulationError):
        channel_spice.compare_near(time, near[:-1], far)
