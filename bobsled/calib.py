"""Delay-line calibration arithmetic over measured delays: PD reads, coarse walk, searches, half period."""

import math
from dataclasses import dataclass

import numpy as np

COARSE_CODES = 32
FINE_BITS = 7
FINE_CODES = 1 << FINE_BITS
MIN_NC = 4


class CalibrationError(ValueError):
    pass


@dataclass(frozen=True)
class LineDelays:
    """Measured delays in ps from the rising edge of ck, and the clock and PD figures."""

    coarse_ps: tuple  # live line at each coarse code, fine 0
    fine_ps: tuple  # live line at coarse 0 and each fine code, taken as measured even where a bank is not monotonic
    set_ps: float  # set path, sw=0
    set_switched_ps: float  # set path, sw=1
    period_ps: float
    high_ps: float
    offset_normal_ps: float = 0.0
    offset_swapped_ps: float = 0.0
    half_ps: float = 0.0  # added by the half-weight unit (fh) at any code

    def __post_init__(self):
        coarse = _series(self.coarse_ps, COARSE_CODES, "coarse_ps")
        fine = _series(self.fine_ps, FINE_CODES, "fine_ps")
        if np.any(np.diff(coarse) <= 0):
            raise CalibrationError("coarse_ps must rise with the code")
        for name in ("set_ps", "set_switched_ps", "period_ps", "high_ps", "offset_normal_ps", "offset_swapped_ps",
                     "half_ps"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
                    or not math.isfinite(value):
                raise CalibrationError(f"{name} must be a finite number, not {value!r}")
        if self.period_ps <= 0 or not 0 < self.high_ps < self.period_ps:
            raise CalibrationError("the high time must lie inside a positive period")
        if self.half_ps < 0:
            raise CalibrationError("the half unit cannot take delay away")
        if self.set_switched_ps <= self.set_ps:
            raise CalibrationError("switching in the set path's cell must add delay")
        object.__setattr__(self, "coarse_ps", tuple(coarse))
        object.__setattr__(self, "fine_ps", tuple(fine))


def _series(values, count, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CalibrationError(f"{name} holds something that is not a number") from None
    if array.shape != (count,):
        raise CalibrationError(f"{name} needs {count} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise CalibrationError(f"{name} holds a value that is not finite")
    return array


@dataclass(frozen=True)
class Calibration:
    span_error: bool
    reason: str = ""
    nc: int = 0
    nr: float = 0.0
    nf: float = 0.0
    half: int = 0
    coarse: int = 0
    fine: int = 0
    error_ps: float = 0.0  # loaded reset delay less half a period; the UI difference is twice this
    nr_normal: float = 0.0
    nr_swapped: float = 0.0
    nf_normal: float = 0.0
    nf_swapped: float = 0.0
    walk_nc: int = 0  # Nc of the coarse walk; nc is one lower after a boundary redo
    redone: bool = False


# PD READ MODEL

def line_ps(delays, coarse, fine, half=0):
    """Line delay at a code in ps; the fine bank and the half unit add the same increment at every coarse code.

    t = t_coarse[c] + t_fine[f] - t_fine[0] + fh * t_half
    """
    if half not in (0, 1):
        raise CalibrationError(f"the half unit is 0 or 1, not {half!r}")
    return delays.coarse_ps[coarse] + delays.fine_ps[fine] - delays.fine_ps[0] + half * delays.half_ps


def relative_ps(delays, coarse, fine, switched=False, half=0):
    """D: line delay less set-path delay."""
    return line_ps(delays, coarse, fine, half) - (delays.set_switched_ps if switched else delays.set_ps)


def read(delays, coarse, fine, swapped=False, switched=False):
    """Raw PD decision.

    Normal, the PD samples the line on the set path's edge and reads 1 for D in (o - Th, o) modulo the
    period. Swapped, it samples the set path on the line's edge and reads 1 for D in (o, o + Th).
    """
    d = relative_ps(delays, coarse, fine, switched)
    if swapped:
        since = math.fmod(d - delays.offset_swapped_ps, delays.period_ps)
    else:
        since = math.fmod(delays.offset_normal_ps - d, delays.period_ps)
    since %= delays.period_ps
    return int(0 < since < delays.high_ps)


# STEPS OF THE CALIBRATION

def coarse_walk(delays):
    """Nc: the last code of the first run of 1s that follows a 0, from code 1. None if the codes run out."""
    seen_zero = False
    last_one = None
    for code in range(1, COARSE_CODES):
        if read(delays, code, 0):
            if seen_zero:
                last_one = code
        elif last_one is not None:
            return last_one
        else:
            seen_zero = True
    return None


def sar_search(read_code):
    """Binary search for the 1-to-0 transition; returns the midpoint of the last 1 and the first 0."""
    code = 0
    for bit in reversed(range(FINE_BITS)):
        trial = code | (1 << bit)
        if read_code(trial):
            code = trial
    return code + 0.5


def rest_search(delays, nc):
    normal = sar_search(lambda fine: read(delays, nc, fine))
    swapped = sar_search(lambda fine: 1 - read(delays, nc, fine, swapped=True))
    return normal, swapped


def fine_search(delays):
    normal = sar_search(lambda fine: read(delays, 0, fine, switched=True))
    swapped = sar_search(lambda fine: 1 - read(delays, 0, fine, swapped=True, switched=True))
    return normal, swapped


def half_period(nc, nf, nr):
    """H in fine steps, to the nearest step, and its load as (coarse, fine).

    c = floor((H - 3 Nf / 4) / Nf) and f0 = H - c Nf to the nearest step, so f0 lies in [3 Nf / 4, 7 Nf / 4)
    and the trim has room either way.
    """
    half = math.floor((nc * nf + nr) / 2 + 0.5)
    coarse = math.floor((half - 3 * nf / 4) / nf)
    fine = math.floor(half - coarse * nf + 0.5)
    return half, coarse, fine


def calibrate(delays):
    """The whole sequence: coarse walk, rest and fine searches in both PD positions, load.

    When either rest search at Nc ends at its lowest code (0.5), the PD offset has pushed that position's
    transition below coarse Nc, so both are redone at Nc - 1 and H = ((Nc - 1) Nf + Nr) / 2 fine steps.
    """
    if not isinstance(delays, LineDelays):
        raise CalibrationError("calibrate needs LineDelays")
    walk_nc = coarse_walk(delays)
    if walk_nc is None:
        return Calibration(span_error=True, reason="the coarse codes run out before the window ends")
    if walk_nc < MIN_NC:
        return Calibration(span_error=True, reason=f"Nc = {walk_nc} is below {MIN_NC}", nc=walk_nc,
                           walk_nc=walk_nc)

    # boundary redo
    nc = walk_nc
    nr_normal, nr_swapped = rest_search(delays, nc)
    redone = min(nr_normal, nr_swapped) == 0.5
    if redone:
        nc -= 1
        nr_normal, nr_swapped = rest_search(delays, nc)

    nf_normal, nf_swapped = fine_search(delays)
    nr = (nr_normal + nr_swapped) / 2
    nf = (nf_normal + nf_swapped) / 2
    half, coarse, fine = half_period(nc, nf, nr)
    found = dict(nc=nc, nr=nr, nf=nf, half=half, coarse=coarse, fine=fine, nr_normal=nr_normal,
                 nr_swapped=nr_swapped, nf_normal=nf_normal, nf_swapped=nf_swapped, walk_nc=walk_nc,
                 redone=redone)
    if not (0 <= coarse < COARSE_CODES and 0 <= fine < FINE_CODES):
        return Calibration(span_error=True, reason=f"H = {half} cannot be loaded", **found)
    error = relative_ps(delays, coarse, fine) - delays.period_ps / 2
    return Calibration(span_error=False, error_ps=float(error), **found)
