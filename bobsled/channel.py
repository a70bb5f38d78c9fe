import math
from dataclasses import dataclass, replace

import numpy as np

REFERENCE_IMPEDANCE = 50.0  # ohm, port impedance of the loss figure
PAD_CAPACITANCE = 200e-15  # F, pad metal and ESD at each end
LOSS_FREQUENCY = 1e9  # Hz
TARGET_LOSS_DB = 7.0

# Wideband Debye dielectric, after "Wideband Frequency-Domain Characterization of FR-4 and
# Time-Domain Causality" (IEEE Transactions on EMC, 2001). The loss tangent is flat between
# these corners, so the permittivity falls by about 3% per decade on the board.
DIELECTRIC_LOW = 1e3  # Hz
DIELECTRIC_HIGH = 1e12  # Hz


@dataclass(frozen=True)
class Section:
    """One uniform single-ended line. Z0 and delay are the lossless values at 1 GHz."""

    name: str
    z0: float  # ohm
    length: float  # m
    delay: float  # s, whole section
    r_dc: float  # ohm/m
    r_skin: float  # ohm/m at LOSS_FREQUENCY, grows as sqrt(f)
    tan_delta: float  # at LOSS_FREQUENCY

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise ValueError(f"section name must be a non-empty string, got {self.name!r}")
        for field in ("z0", "length", "delay", "r_dc", "r_skin", "tan_delta"):
            value = getattr(self, field)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{self.name}.{field} must be a finite number, got {value!r}")
        if not (self.z0 > 0 and self.length > 0 and self.delay > 0):
            raise ValueError(f"{self.name}: z0, length and delay must be positive")
        if self.r_dc < 0 or self.r_skin < 0:
            raise ValueError(f"{self.name}: resistances must not be negative")
        if not 0 <= self.tan_delta < 0.1:
            raise ValueError(f"{self.name}: tan_delta {self.tan_delta} is outside 0 to 0.1")

    @property
    def inductance(self):
        """External inductance per metre (H/m)."""
        return self.z0 * self.delay / self.length

    @property
    def capacitance(self):
        """Real capacitance per metre at LOSS_FREQUENCY (F/m)."""
        return self.delay / (self.z0 * self.length)


# CHANNEL PARAMETERS
# The skin terms are about three times those of smooth copper of these widths and also
# stand for roughness and return-path loss. solve_skin_scale() sets them together, at 3:1
# per metre between package and board, for TARGET_LOSS_DB.
PACKAGE = Section(
    name="package",
    z0=45.0,
    length=25e-3,  # build-up substrate route
    delay=155e-12,  # 6.2 ps/mm
    r_dc=76.0,  # 15 x 15 um copper
    r_skin=1433.99,
    tan_delta=0.010,
)
BOARD = Section(
    name="board",
    z0=50.0,
    length=100e-3,  # FR4 stripline breakout
    delay=690e-12,  # 6.9 ps/mm
    r_dc=12.7,  # 75 x 18 um copper
    r_skin=478.00,
    tan_delta=0.020,
)
SECTIONS = (PACKAGE, BOARD)


# PER-UNIT-LENGTH TERMS

def _frequencies(frequency):
    f = np.atleast_1d(np.asarray(frequency, dtype=float))
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequencies must be finite and not negative")
    return f


def series_impedance(section, frequency):
    """Z(f) per metre: DC and skin resistance, internal and external inductance."""
    f = _frequencies(frequency)
    skin = section.r_skin * (1 + 1j) * np.sqrt(f / LOSS_FREQUENCY)
    return section.r_dc + skin + 2j * np.pi * f * section.inductance


def relative_permittivity(section, frequency):
    """Complex permittivity normalised to its real part at LOSS_FREQUENCY."""
    f = _frequencies(frequency)
    span = math.log10(DIELECTRIC_HIGH / DIELECTRIC_LOW)

    def shape(x):
        return np.log10((DIELECTRIC_HIGH + 1j * x) / (DIELECTRIC_LOW + 1j * x)) / span

    # spread for tan_delta at 1 GHz
    at_loss = shape(LOSS_FREQUENCY)
    spread = section.tan_delta / -at_loss.imag
    high = 1.0 - spread * at_loss.real
    return high + spread * shape(f)


def shunt_admittance(section, frequency):
    """Y(f) per metre: capacitance and dielectric conductance."""
    f = _frequencies(frequency)
    return 2j * np.pi * f * section.capacitance * relative_permittivity(section, f)


# ABCD MATRICES

def _sinhc(x):
    small = np.abs(x) < 1e-8
    safe = np.where(small, 1.0, x)
    return np.where(small, 1.0 + x * x / 6, np.sinh(safe) / safe)


def line_abcd(section, frequency):
    """ABCD of one section, shape (n, 2, 2)."""
    f = _frequencies(frequency)
    z = series_impedance(section, f) * section.length
    y = shunt_admittance(section, f) * section.length
    gamma_length = np.sqrt(z * y)
    abcd = np.empty((f.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = np.cosh(gamma_length)
    abcd[:, 0, 1] = z * _sinhc(gamma_length)
    abcd[:, 1, 0] = y * _sinhc(gamma_length)
    abcd[:, 1, 1] = abcd[:, 0, 0]
    return abcd


def shunt_abcd(admittance):
    admittance = np.asarray(admittance, dtype=complex)
    abcd = np.zeros((admittance.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1
    abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = admittance
    return abcd


def channel_abcd(frequency, sections=SECTIONS, pad_capacitance=0.0):
    """Cascade of the sections, driver side first, with an optional shunt pad C at each end."""
    f = _frequencies(frequency)
    if not math.isfinite(pad_capacitance) or pad_capacitance < 0:
        raise ValueError(f"pad capacitance must be finite and not negative, got {pad_capacitance!r}")
    if not sections:
        raise ValueError("no channel sections")
    pad = shunt_abcd(2j * np.pi * f * pad_capacitance)
    total = pad
    for section in sections:
        total = total @ line_abcd(section, f)
    return total @ pad


# PORT RESPONSES

def transfer(frequency, sections=SECTIONS, pad_capacitance=0.0, z_source=REFERENCE_IMPEDANCE,
             z_load=REFERENCE_IMPEDANCE):
    """Load voltage over open-circuit source voltage."""
    if not (z_source > 0 and z_load > 0):
        raise ValueError("source and load impedances must be positive")
    m = channel_abcd(frequency, sections, pad_capacitance)
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    return z_load / (a * z_load + b + c * z_source * z_load + d * z_source)


def s21(frequency, sections=SECTIONS, pad_capacitance=0.0):
    """S21 between REFERENCE_IMPEDANCE ports."""
    return 2 * transfer(frequency, sections, pad_capacitance)


def insertion_loss_db(frequency, sections=SECTIONS, pad_capacitance=0.0):
    return -20 * np.log10(np.abs(s21(frequency, sections, pad_capacitance)))


def total_delay(sections=SECTIONS):
    return sum(section.delay for section in sections)


def solve_skin_scale(sections=SECTIONS, target_db=TARGET_LOSS_DB, frequency=LOSS_FREQUENCY):
    """Sections with every r_skin scaled by one factor so that the loss is target_db (no pads)."""

    def loss(scale):
        scaled = [replace(s, r_skin=s.r_skin * scale) for s in sections]
        return insertion_loss_db(frequency, scaled)[0]

    low, high = 0.0, 1.0
    if loss(low) > target_db:
        raise ValueError(f"the channel loses {loss(low):.2f} dB without skin loss, over {target_db} dB")
    while loss(high) < target_db:
        high *= 2
        if high > 1e6:
            raise ValueError("skin loss cannot reach the target")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if loss(middle) < target_db:
            low = middle
        else:
            high = middle
    scale = 0.5 * (low + high)
    return tuple(replace(s, r_skin=s.r_skin * scale) for s in sections)


# PULSE RESPONSE

def pulse_spectrum(frequency, width, edge, amplitude=1.0, start=0.0):
    """Trapezoid with linear edges, width taken at half height, first edge starting at start."""
    if not (width > edge > 0):
        raise ValueError("the pulse needs width > edge > 0")
    f = _frequencies(frequency)
    centre = start + 0.5 * edge + 0.5 * width
    return amplitude * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def pulse_response(width=500e-12, edge=30e-12, amplitude=1.0, sections=SECTIONS, pad_capacitance=0.0,
                   z_source=REFERENCE_IMPEDANCE, z_load=REFERENCE_IMPEDANCE, step=1e-12, span=64e-9,
                   start=0.0, before=1e-9):
    """Load voltage for a trapezoid source pulse, by inverse FFT of the transfer function.

    The channel delay is taken out of the spectrum and added back to the time axis, which
    starts `before` ahead of the pulse's arrival. The skin-effect tail decays slowly and
    folds back into the FFT window, so span stays long (64 ns leaves 0.05% of the peak).
    """
    if not (step > 0 and before >= 0 and span > 20 * step and span > 2 * before):
        raise ValueError("step, span and before must be positive, with span much longer than step")
    count = int(round(span / step))
    count += count % 2
    f = np.fft.rfftfreq(count, step)
    lead = start + total_delay(sections) - before
    spectrum = transfer(f, sections, pad_capacitance, z_source, z_load)
    spectrum = spectrum * pulse_spectrum(f, width, edge, amplitude, start) * np.exp(2j * np.pi * f * lead)
    voltage = np.fft.irfft(spectrum / step, count)
    time = lead + step * np.arange(count)
    return time, voltage
