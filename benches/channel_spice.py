import argparse
import math
import resource
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bobsled import channel, measure
from benches.spice import ROOT, SimulationError, run

DECK = ROOT / "benches" / "channel.sp"
RUN_DIR = ROOT / "build" / "chan"

FIT_LOW = 10e6  # Hz
FIT_HIGH = 10e9  # Hz
POLES_PER_DECADE = 2
POLE_MARGIN = 3
SEGMENTS = {"package": 8, "board": 32}

PULSE_WIDTH = 500e-12
PULSE_EDGE = 30e-12
PULSE_START = 100e-12
TRAN_STEP = 1e-12
TRAN_STOP = 4e-9


@dataclass(frozen=True)
class LadderFit:
    """Per-metre fit of one section with the line's own L and C taken out into a T line."""

    section: channel.Section
    series_poles: np.ndarray  # Hz
    series_r: np.ndarray  # ohm/m per parallel RL branch
    shunt_poles: np.ndarray  # Hz
    shunt_c: np.ndarray  # F/m per series RC branch
    line_inductance: float  # H/m
    line_capacitance: float  # F/m
    segments: int

    @property
    def z0(self):
        return math.sqrt(self.line_inductance / self.line_capacitance)

    @property
    def delay(self):
        return self.section.length * math.sqrt(self.line_inductance * self.line_capacitance)


# FITTING

def _poles():
    # Poles run past both ends of the fit band so its edges are not the last branches.
    low, high = FIT_LOW / POLE_MARGIN, FIT_HIGH * POLE_MARGIN
    count = int(round(math.log10(high / low) * POLES_PER_DECADE)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def nonnegative_least_squares(matrix, target, iterations=500):
    """Lawson-Hanson active set: minimise |A x - b| with x >= 0."""
    columns = matrix.shape[1]
    solution = np.zeros(columns)
    active = np.zeros(columns, dtype=bool)
    for _ in range(iterations):
        gradient = matrix.T @ (target - matrix @ solution)
        free = ~active & (gradient > 1e-12 * np.abs(gradient).max(initial=1.0))
        if not free.any():
            return solution
        active[np.argmax(np.where(free, gradient, -np.inf))] = True
        for _ in range(columns + 1):
            trial = np.zeros(columns)
            trial[active] = np.linalg.lstsq(matrix[:, active], target, rcond=None)[0]
            if np.all(trial[active] > 0):
                solution = trial
                break
            blocked = active & (trial <= 0)
            step = np.min(solution[blocked] / (solution[blocked] - trial[blocked]))
            solution = solution + step * (trial - solution)
            active &= solution > 1e-15 * np.abs(solution).max(initial=1.0)
            solution[~active] = 0
        else:
            break
    raise ValueError("non-negative fit did not converge")


def _fit(columns, target, weight_real, weight_imag):
    matrix = np.vstack([columns.real * weight_real[:, None], columns.imag * weight_imag[:, None]])
    goal = np.concatenate([target.real * weight_real, target.imag * weight_imag])
    scale = np.linalg.norm(matrix, axis=0)
    return nonnegative_least_squares(matrix / scale, goal) / scale


def fit_section(section, segments):
    """Foster fit of skin impedance (parallel RL) and dielectric capacitance (series RC)."""
    if not isinstance(segments, int) or segments < 1:
        raise ValueError(f"{section.name}: segment count must be a positive integer")
    f = np.logspace(math.log10(FIT_LOW), math.log10(FIT_HIGH), 241)
    omega = 2 * np.pi * f
    poles = _poles()

    # Skin: R_dc is kept exact. The RL branches and an inductance of either sign take the rest.
    internal = channel.series_impedance(section, f) - section.r_dc - 1j * omega * section.inductance
    branches = [(1j * f / p) / (1 + 1j * f / p) for p in poles]
    columns = np.array([1j * omega, -1j * omega] + branches).T
    weight = 1 / np.abs(internal)
    solution = _fit(columns, internal, weight, weight)
    extra_inductance = solution[0] - solution[1]
    series_r = solution[2:]

    # Dielectric: real and imaginary parts are weighted apart so the loss term fits closely.
    permittivity = channel.relative_permittivity(section, f)
    columns = np.array([np.ones_like(f)] + [1 / (1 + 1j * f / p) for p in poles]).T
    solution = _fit(columns, permittivity, 1 / permittivity.real, 1 / permittivity.imag)

    inductance = section.inductance + extra_inductance
    if inductance <= 0 or solution[0] <= 0:
        raise ValueError(f"{section.name}: the line left by the fit has no positive L and C")
    keep_series = series_r > 0
    keep_shunt = solution[1:] > 0
    return LadderFit(
        section=section,
        series_poles=poles[keep_series],
        series_r=series_r[keep_series],
        shunt_poles=poles[keep_shunt],
        shunt_c=solution[1:][keep_shunt] * section.capacitance,
        line_inductance=inductance,
        line_capacitance=solution[0] * section.capacitance,
        segments=segments,
    )


def fit_channel(sections=channel.SECTIONS, segments=None):
    segments = SEGMENTS if segments is None else segments
    missing = [s.name for s in sections if s.name not in segments]
    if missing:
        raise ValueError(f"no segment count for {missing}")
    return [fit_section(s, segments[s.name]) for s in sections]


# LADDER RESPONSE IN PYTHON

def _lossless_abcd(z0, delay, f):
    theta = 2 * np.pi * f * delay
    abcd = np.empty((f.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = np.cos(theta)
    abcd[:, 0, 1] = 1j * z0 * np.sin(theta)
    abcd[:, 1, 0] = 1j * np.sin(theta) / z0
    abcd[:, 1, 1] = np.cos(theta)
    return abcd


def cell_abcd(fit, frequency):
    """Half T line, series Z, shunt Y, half T line: one segment as the deck draws it."""
    f = np.atleast_1d(np.asarray(frequency, dtype=float))
    piece = fit.section.length / fit.segments
    ratio = 1j * f[:, None] / fit.series_poles[None, :]
    z = (fit.section.r_dc + (fit.series_r * ratio / (1 + ratio)).sum(axis=1)) * piece
    ratio = 1j * f[:, None] / fit.shunt_poles[None, :]
    y = (2j * np.pi * f * (fit.shunt_c / (1 + ratio)).sum(axis=1)) * piece
    half = _lossless_abcd(fit.z0, fit.delay / fit.segments / 2, f)
    series = np.zeros_like(half)
    series[:, 0, 0] = series[:, 1, 1] = 1
    series[:, 0, 1] = z
    return half @ series @ channel.shunt_abcd(y) @ half


def ladder_s21(frequency, fits, pad_capacitance=0.0):
    f = np.atleast_1d(np.asarray(frequency, dtype=float))
    pad = channel.shunt_abcd(2j * np.pi * f * pad_capacitance)
    total = pad
    for fit in fits:
        cell = cell_abcd(fit, f)
        total = total @ np.linalg.matrix_power(cell, fit.segments)
    total = total @ pad
    a, b, c, d = total[:, 0, 0], total[:, 0, 1], total[:, 1, 0], total[:, 1, 1]
    z = channel.REFERENCE_IMPEDANCE
    return 2 / (a + b / z + c * z + d)


# NETLIST

def _value(number):
    return f"{number:.6g}"


def _lump_subckt(fit):
    """Series skin branches and shunt dielectric branches of one segment, with no line."""
    name = f"channel_{fit.section.name}_loss"
    piece = fit.section.length / fit.segments
    lines = [f".subckt {name} a b vss"]
    count = len(fit.series_r)
    nodes = ["a"] + [f"s{index + 1}" for index in range(count)] + ["b"]
    lines.append(f"rdc {nodes[0]} {nodes[1]} {_value(fit.section.r_dc * piece)}")
    for index, (pole, resistance) in enumerate(zip(fit.series_poles, fit.series_r)):
        r = resistance * piece
        lines.append(f"rs{index} {nodes[index + 1]} {nodes[index + 2]} {_value(r)}")
        lines.append(f"ls{index} {nodes[index + 1]} {nodes[index + 2]} {_value(r / (2 * np.pi * pole))}")

    for index, (pole, capacitance) in enumerate(zip(fit.shunt_poles, fit.shunt_c)):
        c = capacitance * piece
        lines.append(f"rg{index} b g{index} {_value(1 / (2 * np.pi * pole * c))}")
        lines.append(f"cg{index} g{index} vss {_value(c)}")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def netlist(fits):
    """Each segment is half a line, a loss lump and half a line. Back-to-back halves of one section are
    drawn as one line, because a line shorter than the lane's time step holds the step down."""
    sections = ", ".join(
        f"{fit.section.name} {fit.section.z0:g} ohm {fit.section.length * 1e3:g} mm" for fit in fits
    )
    lines = [
        "* Generated by benches/channel_spice.py (python3 -m benches.channel_spice --write) from bobsled/channel.py",
        f"* {sections}, single-ended. Pad capacitance is not included.",
        "",
    ]
    for fit in fits:
        lines += [_lump_subckt(fit), ""]
    lines.append(".subckt channel in out vss")
    node = "in"
    count = 0
    for number, fit in enumerate(fits):
        segment = fit.delay / fit.segments
        for index in range(fit.segments):
            count += 1
            delay = segment / 2 if index == 0 else segment
            lines.append(f"t{fit.section.name}{index} {node} vss l{count} vss z0={_value(fit.z0)} "
                         f"td={_value(delay)} rel=10")
            following = f"n{count}"
            lines.append(f"x{fit.section.name}{index} l{count} {following} vss channel_{fit.section.name}_loss")
            node = following
        last = "out" if number == len(fits) - 1 else f"j{number}"
        lines.append(f"t{fit.section.name}_end {node} vss {last} vss z0={_value(fit.z0)} "
                     f"td={_value(segment / 2)} rel=10")
        node = last
    lines += [".ends channel", ""]
    return "\n".join(lines)


def write_deck(path=DECK):
    path = Path(path)
    path.write_text(netlist(fit_channel()))
    return path


# CHECK IN NGSPICE

def _ac_deck(channel_path, far_end_path):
    z = channel.REFERENCE_IMPEDANCE
    pad = channel.PAD_CAPACITANCE
    return f"""* Channel S21 between 50 ohm ports
.include {channel_path}
.include {far_end_path}

* SINGLE-ENDED, NO PADS
vac in 0 dc 0 ac 1
rsa in a {z:g}
xa a b 0 channel
rla b 0 {z:g}

* DIFFERENTIAL, PADS AT BOTH ENDS AND THE FAR-END LOAD
vdp dp 0 dc 0 ac 0.5
vdn dn 0 dc 0 ac -0.5
rdp dp nearp {z:g}
rdn dn nearn {z:g}
cnp nearp 0 {pad:g}
cnn nearn 0 {pad:g}
xdp nearp farp 0 channel
xdn nearn farn 0 channel
xload farp farn 0 far_end

.control
ac dec 40 10meg 4g
wrdata ac.txt v(b) v(farp,farn)
.endc
.end
"""


def _tran_deck(channel_path):
    z = channel.REFERENCE_IMPEDANCE
    flat = PULSE_WIDTH - PULSE_EDGE
    return f"""* Channel pulse response between 50 ohm ports
.include {channel_path}

vpulse pin 0 pulse(0 1 {PULSE_START:g} {PULSE_EDGE:g} {PULSE_EDGE:g} {flat:g} 1)
rsp pin pa {z:g}
xp pa pb 0 channel
rlp pb 0 {z:g}

.control
tran {TRAN_STEP:g} {TRAN_STOP:g}
wrdata tran.txt v(pb)
.endc
.end
"""


NEAR_WIDTH = 2e-9
NEAR_START = 1e-9
NEAR_STOP = 6e-9
LANE_STEP = 10e-12  # the lane deck's .tran step, which is also its largest time step


def _near_deck(channel_path):
    """The lane's differential pads behind an ideal 50 ohm source, at the lane deck's solver settings."""
    z = channel.REFERENCE_IMPEDANCE
    pad = channel.PAD_CAPACITANCE
    flat = NEAR_WIDTH - PULSE_EDGE
    source = f"pulse(0 {{level}} {NEAR_START:g} {PULSE_EDGE:g} {PULSE_EDGE:g} {flat:g} 1)"
    return f"""* Channel near end between the lane's pads, lane solver settings
.include {channel_path}
.options klu bypass=1

vnp sp 0 {source.format(level=0.5)}
vnn sn 0 {source.format(level=-0.5)}
rnp sp nearp {z:g}
rnn sn nearn {z:g}
cnp nearp 0 {pad:g}
cnn nearn 0 {pad:g}
xnp nearp farp 0 channel
xnn nearn farn 0 channel
cfp farp 0 {pad:g}
cfn farn 0 {pad:g}
rfp farp tap {z:g}
rfn farn tap {z:g}
ctap tap 0 100p

.control
tran {LANE_STEP:g} {NEAR_STOP:g}
wrdata near.txt v(nearp,nearn) v(farp,farn)
.endc
.end
"""


def near_end_model(time, sections=channel.SECTIONS, pad_capacitance=channel.PAD_CAPACITANCE):
    """Differential near-end and far-end voltages for the near deck's source, from the equations.

    V_near/V_s = Z_in/(Z_s + Z_in), Z_in = (A Z_l + B)/(C Z_l + D), with the pads in the ABCD; the far
    end is channel.transfer. The 1 V differential source is taken per side as 0.5 V into the
    single-ended half circuit and doubled.
    """
    step = 1e-12
    count = 65536
    f = np.fft.rfftfreq(count, step)
    z = channel.REFERENCE_IMPEDANCE
    m = channel.channel_abcd(f, sections, pad_capacitance)
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    z_in = (a * z + b) / (c * z + d)
    source = channel.pulse_spectrum(f, NEAR_WIDTH, PULSE_EDGE, 1.0, NEAR_START)
    near = np.fft.irfft(source * z_in / (z + z_in) / step, count)
    far = np.fft.irfft(source * channel.transfer(f, sections, pad_capacitance) / step, count)
    grid = step * np.arange(count)
    return np.interp(time, grid, near), np.interp(time, grid, far)


EDGE_GUARD = 150e-12  # around each source edge, where the time step rather than the line sets the error


def compare_near(time, near, far, sections=channel.SECTIONS):
    """The ngspice near and far ends against the equations.

    Away from the source's two edges the near end's departure from the model is ripple (mVpp). At the
    edges it is read as time: each edge's crossing of half its step, less the model's (ps). The far end
    is held as its largest departure (mV).
    """
    time = np.asarray(time, dtype=float)
    near = np.asarray(near, dtype=float)
    far = np.asarray(far, dtype=float)
    if time.ndim != 1 or time.size < 100 or near.shape != time.shape or far.shape != time.shape:
        raise SimulationError("the near-end transient holds too few points or unequal columns")
    if not (np.all(np.isfinite(near)) and np.all(np.isfinite(far))) or np.any(np.diff(time) <= 0):
        raise SimulationError("the near-end transient is garbled")
    model_near, model_far = near_end_model(time, sections)
    edges = np.array([NEAR_START, NEAR_START + NEAR_WIDTH]) + PULSE_EDGE / 2
    quiet = (time >= NEAR_START) & np.all(np.abs(time[:, None] - edges[None, :]) > EDGE_GUARD, axis=1)
    if quiet.sum() < 50:
        raise SimulationError("the near-end transient does not cover the pulse")
    ripple = near[quiet] - model_near[quiet]

    shifts = []
    for edge in edges:
        window = np.abs(time - edge) <= EDGE_GUARD
        level = 0.5 * (model_near[window].max() + model_near[window].min())
        spice_times, _ = measure.crossings(time[window], near[window], level)
        model_times, _ = measure.crossings(time[window], model_near[window], level)
        if spice_times.size != 1 or model_times.size != 1:
            raise SimulationError("a near-end edge does not cross its mid level exactly once")
        shifts.append(spice_times[0] - model_times[0])
    return {
        "near_ripple_mvpp": float(1e3 * (ripple.max() - ripple.min())),
        "near_edge_error_ps": float(1e12 * max(shifts, key=abs)),
        "far_max_error_mv": float(1e3 * np.abs(far[time >= NEAR_START] - model_far[time >= NEAR_START]).max()),
    }


def simulate_near(workdir=RUN_DIR / "near", deck=DECK):
    """Run the near-end deck; return time, differential near end and far end."""
    deck = Path(deck).resolve()
    if not deck.exists():
        raise SimulationError(f"{deck} is missing")
    workdir = Path(workdir)
    (workdir / "near.txt").unlink(missing_ok=True)
    run(_near_deck(deck), workdir, "channel_near")
    data = _read_columns(workdir / "near.txt", 4)
    keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
    return data[keep, 0], data[keep, 1], data[keep, 3]


def _read_columns(path, count):
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: unexpected data of shape {data.shape}")
    return data


def read_ac(path):
    """Frequency, single-ended S21 without pads, differential S21 with pads."""
    data = _read_columns(path, 6)
    frequency = data[:, 0]
    single = 2 * (data[:, 1] + 1j * data[:, 2])
    # Each side of the differential source is 0.5 V behind 50 ohm, so 1 V differential.
    differential = 2 * (data[:, 4] + 1j * data[:, 5])
    return frequency, single, differential


def read_tran(path):
    data = _read_columns(path, 2)
    return data[:, 0], data[:, 1]


def _cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(workdir=RUN_DIR / "check", deck=DECK, far_end=ROOT / "benches" / "far_end.sp"):
    """Run the ladder in ngspice; return its AC and transient results and their CPU seconds."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not installed")
    for path in (deck, far_end):
        if not Path(path).exists():
            raise SimulationError(f"{path} is missing")
    deck, far_end = Path(deck).resolve(), Path(far_end).resolve()
    workdir = Path(workdir)
    for stale in ("ac.txt", "tran.txt"):
        (workdir / stale).unlink(missing_ok=True)

    start = _cpu_seconds()
    run(_ac_deck(deck, far_end), workdir, "channel_ac")
    middle = _cpu_seconds()
    run(_tran_deck(deck), workdir, "channel_tran")
    end = _cpu_seconds()

    frequency, single, differential = read_ac(workdir / "ac.txt")
    time, voltage = read_tran(workdir / "tran.txt")
    return {
        "frequency": frequency,
        "s21": single,
        "s21_pads": differential,
        "time": time,
        "voltage": voltage,
        "ac_cpu_seconds": middle - start,
        "tran_cpu_seconds": end - middle,
    }


def compare(result, sections=channel.SECTIONS):
    """Figures of the ngspice ladder against the equations."""
    frequency = result["frequency"]
    model = channel.s21(frequency, sections)
    model_pads = channel.s21(frequency, sections, channel.PAD_CAPACITANCE)
    ac_error = np.abs(20 * np.log10(np.abs(result["s21"]) / np.abs(model)))
    pads_error = np.abs(20 * np.log10(np.abs(result["s21_pads"]) / np.abs(model_pads)))
    loss_spice = -20 * np.log10(np.interp(1e9, frequency, np.abs(result["s21"])))

    time, voltage = result["time"], result["voltage"]
    model_time, model_voltage = channel.pulse_response(
        PULSE_WIDTH, PULSE_EDGE, 1.0, sections, step=TRAN_STEP, start=PULSE_START
    )
    inside = (time >= model_time[0]) & (time <= model_time[-1])
    if inside.sum() < 100:
        raise SimulationError("the transient does not overlap the model's pulse response")
    error = voltage[inside] - np.interp(time[inside], model_time, model_voltage)
    peak = model_voltage.max()
    duration = time[-1] - time[0]
    return {
        "loss_1ghz_model_db": float(channel.insertion_loss_db(1e9, sections)[0]),
        "loss_1ghz_spice_db": float(loss_spice),
        "ac_error_max_db": float(ac_error.max()),
        "ac_pads_error_max_db": float(pads_error.max()),
        "pulse_peak_model_v": float(peak),
        "pulse_peak_spice_v": float(voltage.max()),
        "pulse_peak_error": float(voltage.max() / peak - 1),
        "pulse_peak_time_error_ps": float((time[np.argmax(voltage)] - model_time[np.argmax(model_voltage)]) * 1e12),
        "pulse_rms_error": float(np.sqrt(np.mean(error**2)) / peak),
        "pulse_max_error": float(np.abs(error).max() / peak),
        "ac_cpu_s": float(result["ac_cpu_seconds"]),
        "tran_cpu_s": float(result["tran_cpu_seconds"]),
        "tran_cpu_s_per_ns": float(result["tran_cpu_seconds"] / (duration * 1e9)),
    }


# Limits of the check. Errors are relative to the model's pulse peak.
LIMITS = {
    "loss_1ghz_model_db": (channel.TARGET_LOSS_DB - 0.01, channel.TARGET_LOSS_DB + 0.01),
    "loss_1ghz_spice_db": (channel.TARGET_LOSS_DB - 0.05, channel.TARGET_LOSS_DB + 0.05),
    "ac_error_max_db": (0, 0.15),
    "ac_pads_error_max_db": (0, 0.15),
    "pulse_peak_error": (-0.01, 0.01),
    "pulse_peak_time_error_ps": (-5, 5),
    "pulse_rms_error": (0, 0.005),
    "pulse_max_error": (0, 0.01),
    "ac_cpu_s": (0, 30),
    "tran_cpu_s": (0, 30),
    "near_ripple_mvpp": (0, 5),
    "near_edge_error_ps": (-2, 2),
    "far_max_error_mv": (0, 5),
}


def failures(figures):
    """Every figure outside its limit, or missing, as a line of text."""
    found = []
    for name, (low, high) in LIMITS.items():
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            found.append(f"{name} is missing")
        elif not low <= value <= high:
            found.append(f"{name} = {value:.6g} is outside {low:g} to {high:g}")
    return found


def check(workdir=RUN_DIR / "check"):
    """Confirm the committed deck is current, simulate it and hold it to LIMITS."""
    if not DECK.exists() or DECK.read_text() != netlist(fit_channel()):
        raise SimulationError(f"{DECK} is missing or stale: run python3 -m benches.channel_spice --write")
    figures = compare(simulate(workdir))
    figures.update(compare_near(*simulate_near(Path(workdir) / "near")))
    missed = failures(figures)
    if missed:
        raise SimulationError("channel check failed: " + "; ".join(missed))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Write or check the SPICE channel ladder.")
    parser.add_argument("--write", action="store_true", help="regenerate benches/channel.sp")
    parser.add_argument("--check", action="store_true", help="simulate it and compare with the model")
    arguments = parser.parse_args()
    if arguments.write:
        print(f"wrote {write_deck()}")
    if arguments.check:
        for name, value in check().items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
