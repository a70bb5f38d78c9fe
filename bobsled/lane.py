"""Bit-by-bit lane: the driver's Thevenin source through pads and channel into the far-end bench load."""

from dataclasses import dataclass

import numpy as np

from bobsled import channel, measure, trim
from bobsled.driver import SLICES, ParameterError, check_code, check_post_slices, slice_conductances

UI = 500e-12
STEP = 1e-12  # s, timing resolution
FAR_LOAD_OHM = 50.0  # per side, to the tap
TAP_DECOUPLING = 100e-12
PAD_CAPACITANCE = channel.PAD_CAPACITANCE
TOLERANCE = 1e-7  # V, fixed point on the near-end pads
MAX_ITERATIONS = 200


@dataclass(frozen=True)
class Waveforms:
    """One period of the lane's single-ended pad voltages (V) on a uniform time grid (s)."""

    time: np.ndarray
    near_p: np.ndarray
    near_n: np.ndarray
    far_p: np.ndarray
    far_n: np.ndarray
    iterations: int

    @property
    def near(self):
        return self.near_p - self.near_n

    @property
    def far(self):
        return self.far_p - self.far_n

    @property
    def period(self):
        return self.time[1] * self.time.size


def check_bits(bits, minimum=4):
    try:
        array = np.asarray(bits)
    except (TypeError, ValueError):
        raise ParameterError("bits must be an array of 0 and 1") from None
    if array.ndim != 1 or array.size < minimum:
        raise ParameterError(f"bits must be a 1-D stream of {minimum} or more bits")
    if not np.all((array == 0) | (array == 1)):
        raise ParameterError("bits must hold only 0 and 1")
    return array.astype(np.int8)


def periodic_post_stream(bits):
    """Post-cursor stream of a repeating pattern: the main stream one bit late and inverted, wrapping."""
    return np.roll(1 - np.asarray(bits, dtype=np.int8), 1)


def boundaries(count, ui=UI, even_odd=0.0):
    """Start time of every bit. Bit k starts at k*UI, and every odd boundary moves by `even_odd` (s).

    An edge error e of the rebuilt clock makes one UI e longer and the next e shorter, so the even/odd
    UI difference is 2e.
    """
    index = np.arange(count)
    return index * ui + even_odd * (index % 2)


def clock_edge_error(delays, coarse, fine, half, chain_ps):
    """Edge error e (s) of the rebuilt clock at a line code, as `even_odd` takes it.

    e = 1e-12 E / 2, with E = 2 (t_line(c, f, fh) - t_set - T / 2) + c_chain in ps (trim.even_odd_ps), so
    the trimmed lane takes the trim's fine code and half unit.
    """
    return 0.5e-12 * trim.even_odd_ps(delays, coarse, fine, half, chain_ps)


# SLICE STATES

def slice_state(stream, time, ui, rise, fall, even_odd=0.0, advance=0.0):
    """Share of a group of slices pulled up (0 to 1) at every point of one period's time grid.

    Each change of the group's stream at boundary :math:`t_k` is a linear ramp of duration T, centred
    on the boundary less `advance` (T = rise for 0 to 1, fall for 1 to 0):

    .. math:: s(t) = s_0 + \\sum_k \\Delta_k \\, \\mathrm{clip}((t - t_k + t_a)/T + 1/2, 0, 1)

    `time` must start at 0 and hold one period of the stream in equal steps.
    """
    stream = np.asarray(stream, dtype=float)
    step = time[1] - time[0]
    count = time.size
    period = count * step
    bit_starts = boundaries(stream.size, ui, even_odd)
    starts = bit_starts - advance

    # step version, then each ramp swapped in around its boundary
    index = np.searchsorted(bit_starts, np.mod(time + advance, period), side="right") - 1
    state = stream[index]
    change = stream - np.roll(stream, 1)
    edges = np.nonzero(change)[0]
    if edges.size == 0:
        return state
    duration = np.where(change[edges] > 0, rise, fall)
    half_window = int(np.ceil(duration.max() / (2 * step))) + 2
    if 2 * half_window + 1 >= count:
        raise ParameterError("the edge is longer than the pattern")
    offsets = np.arange(-half_window, half_window + 1)
    centre = np.round(starts[edges] / step).astype(int)
    points = centre[:, None] + offsets[None, :]
    at = points * step - starts[edges][:, None]
    ramp = np.clip(at / duration[:, None] + 0.5, 0.0, 1.0) - (at >= 0)
    np.add.at(state, np.mod(points, count), change[edges][:, None] * ramp)
    return state


# NETWORK

def channel_network(sections=channel.SECTIONS, pad_capacitance=PAD_CAPACITANCE):
    """ABCD from near-end pad to far-end pad, pads included: the specification's channel by default."""
    return lambda frequency: channel.channel_abcd(frequency, sections, pad_capacitance)


def pad_network(capacitance):
    """ABCD of a single node loaded by `capacitance` (F): a driver into its bench load, no channel."""
    if not capacitance >= 0:
        raise ParameterError("capacitance must not be negative")
    return lambda frequency: channel.shunt_abcd(2j * np.pi * np.asarray(frequency) * capacitance)


def port_responses(abcd, source_conductance, load_admittance):
    """Near-end impedance and far-to-near ratio for a Norton source of conductance G0 (S).

    With the network's ABCD and a load admittance :math:`Y_L` at the far end,

    .. math::

        Y_{in} = (C + D Y_L) / (A + B Y_L)

        V_1 / I_N = 1 / (G_0 + Y_{in}) \\quad [\\Omega], \\qquad V_2 / V_1 = 1 / (A + B Y_L)
    """
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    through = a + b * load_admittance
    near = 1 / (source_conductance + (c + d * load_admittance) / through)
    return near, 1 / through


def mode_loads(frequency, load_ohm, tap_capacitance):
    """Load admittance per side of the differential and common modes (S).

    The two far-end resistors meet at a tap decoupled by C_t, which carries both sides' common current:

    .. math:: Y_{dm} = 1 / R_L, \\qquad Y_{cm} = j\\omega C_t / (2 + j\\omega C_t R_L)
    """
    jw = 2j * np.pi * frequency
    differential = np.full(frequency.shape, 1 / load_ohm, dtype=complex)
    return differential, jw * tap_capacitance / (2 + jw * tap_capacitance * load_ohm)


# LANE

def simulate(bits, params, pull_up_code, pull_down_code, post_slices, even_odd=0.0, network=None,
             load_ohm=FAR_LOAD_OHM, tap_capacitance=TAP_DECOUPLING, ui=UI, step=STEP):
    """Pad voltages of both sides for the bit stream repeated without end.

    Each side is a Norton source whose current and conductance follow its slices,

    .. math:: I(t) = V_{DD} g_u n_u(t), \\qquad G(t) = g_u n_u(t) + g_d (12 - n_u(t))

    with :math:`n_u` the slices pulled up (main slices on the stream, post slices on the periodic post
    stream and `post_advance` early, txn on the complements). The network is linear for a fixed
    conductance G0 (the mean of both sides), so the rest is carried as a current
    :math:`-(G(t) - G_0) v_1(t)` and the near-end voltage is found by fixed-point iteration. Both sides
    share the channel, which is solved by FFT in its differential and common modes with the ABCD of
    `network` (default: the specification's channel with 200 fF pads) and the far-end load of
    `load_ohm` per side to the tap.
    """
    bits = check_bits(bits)
    check_code(pull_up_code)
    check_code(pull_down_code)
    post_slices = check_post_slices(post_slices)
    if not (0 < step <= ui / 20):
        raise ParameterError("step must be positive and 1/20 UI or finer")
    if not (load_ohm > 0 and tap_capacitance > 0):
        raise ParameterError("load and tap decoupling must be positive")
    if not abs(even_odd) < ui / 4:
        raise ParameterError(f"even/odd edge error {even_odd!r} s is not within a quarter UI")
    if even_odd and bits.size % 2:
        raise ParameterError("an even/odd edge error needs an even number of bits to repeat")
    network = network or channel_network()

    # time grid, a whole number of points per UI
    per_ui = int(np.ceil(ui / step - 1e-9))
    count = bits.size * per_ui
    time = np.arange(count) * (ui / per_ui)

    # slices pulled up on each side
    post = periodic_post_stream(bits)
    main_slices = SLICES - post_slices
    up = {}
    for side, main_stream, post_stream in (("p", bits, post), ("n", 1 - bits, 1 - post)):
        up[side] = main_slices * slice_state(main_stream, time, ui, params.rise, params.fall, even_odd)
        if post_slices:
            up[side] = up[side] + post_slices * slice_state(post_stream, time, ui, params.rise, params.fall,
                                                            even_odd, params.post_advance)
    g_up, g_down = slice_conductances(params, pull_up_code, pull_down_code)
    current = {side: params.vdd * g_up * up[side] for side in up}
    conductance = {side: g_up * up[side] + g_down * (SLICES - up[side]) for side in up}
    g0 = 0.5 * (conductance["p"].mean() + conductance["n"].mean())

    # transfer of each mode
    frequency = np.fft.rfftfreq(count, time[1])
    abcd = network(frequency)
    load_dm, load_cm = mode_loads(frequency, load_ohm, tap_capacitance)
    near_dm, far_dm = port_responses(abcd, g0, load_dm)
    near_cm, far_cm = port_responses(abcd, g0, load_cm)

    def solve(current_p, current_n):
        differential = np.fft.rfft(0.5 * (current_p - current_n)) * near_dm
        common = np.fft.rfft(0.5 * (current_p + current_n)) * near_cm
        return differential, common

    near_p = np.zeros(count)
    near_n = np.zeros(count)
    for iteration in range(1, MAX_ITERATIONS + 1):
        differential, common = solve(current["p"] - (conductance["p"] - g0) * near_p,
                                     current["n"] - (conductance["n"] - g0) * near_n)
        dm = np.fft.irfft(differential, count)
        cm = np.fft.irfft(common, count)
        change = max(np.max(np.abs(cm + dm - near_p)), np.max(np.abs(cm - dm - near_n)))
        near_p, near_n = cm + dm, cm - dm
        if change < TOLERANCE:
            break
    else:
        raise RuntimeError(f"the near-end pads did not settle in {MAX_ITERATIONS} iterations")

    far_differential = np.fft.irfft(differential * far_dm, count)
    far_common = np.fft.irfft(common * far_cm, count)
    return Waveforms(time=time, near_p=near_p, near_n=near_n, far_p=far_common + far_differential,
                     far_n=far_common - far_differential, iterations=iteration)


# EYE

def eye_of(wave, bits, max_latency=64):
    """Far-end eye of a simulated period, taken as the transistor lane takes it (`measure.eye`).

    The second period is measured, so every bit has passed the channel. Returns height (mVppd), width
    (UI, at the 0 V threshold), bit errors, bits checked, latency (bits) and the model's iterations.
    """
    bits = check_bits(bits, 16)
    period = wave.period
    if wave.time.size != bits.size * int(round(UI / wave.time[1])):
        raise ParameterError("the waveform does not hold one period of these bits")
    extra = wave.time < 4 * UI
    time = np.concatenate([wave.time, wave.time + period, wave.time[extra] + 2 * period])
    far = np.concatenate([wave.far, wave.far, wave.far[extra]])
    result = measure.eye(time, far, UI, period, np.tile(bits, 3), max_latency=max_latency)
    return {
        "height_mv": 1e3 * result["height"],
        "width_ui": result["width_ui"],
        "errors": result["errors"],
        "bits": result["bits"],
        "latency": result["latency"],
        "iterations": wave.iterations,
    }


def far_end_eye(bits, params, pull_up_code, pull_down_code, post_slices, even_odd=0.0, network=None):
    """Model's far-end eye for a stream, trim codes and preset; `even_odd` is the clock's edge error (s)."""
    wave = simulate(bits, params, pull_up_code, pull_down_code, post_slices, even_odd, network)
    return eye_of(wave, bits)
