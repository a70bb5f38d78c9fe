"""Duty detector on the final stage's outputs: its decision as the trim reads it."""

import math
import numbers
from dataclasses import dataclass

CYCLE_NS = 4.0  # ck250
TRIM_START_CYCLES = 64  # after enable and after each pattern change, reset value
TRIM_SETTLE_CYCLES = 44  # after each code change, reset value


class DetectorError(ValueError):
    pass


@dataclass(frozen=True)
class Detector:
    gain_mv_per_ps: float  # filter output per ps of E
    offset_mv: float = 0.0  # comparator, referred to its input
    residual_ps: float = 0.0  # left after chopping
    ripple_mv: float = 0.0  # filter ripple at the sampling instant
    tau_ns: float = 0.0  # filter settling time constant

    def __post_init__(self):
        for name in ("gain_mv_per_ps", "offset_mv", "residual_ps", "ripple_mv", "tau_ns"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise DetectorError(f"{name} must be a finite number, not {value!r}")
        if self.gain_mv_per_ps <= 0:
            raise DetectorError("the detector's gain must be positive")
        if self.tau_ns < 0:
            raise DetectorError("the settling time constant cannot be negative")


# The detector bench's figures without mismatch (signoff sim of dcd at each corner). The comparator's offset
# is the largest of eight mismatch samples at tt, and its null over all four reads goes into residual_ps with
# the ripple, so ripple_mv is 0 here.
DETECTORS = {
    "tt": Detector(gain_mv_per_ps=1.90, offset_mv=5.0, residual_ps=-0.06, ripple_mv=0.0, tau_ns=25.3),
    "ss": Detector(gain_mv_per_ps=1.72, offset_mv=5.0, residual_ps=-0.08, ripple_mv=0.0, tau_ns=30.9),
    "ff": Detector(gain_mv_per_ps=1.96, offset_mv=5.0, residual_ps=-0.15, ripple_mv=0.0, tau_ns=22.3),
}


def _bit(value, name):
    if isinstance(value, bool) or value not in (0, 1):
        raise DetectorError(f"{name} must be 0 or 1, not {value!r}")
    return int(value)


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise DetectorError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def level_mv(detector, e_ps, pair_ps, pattern):
    """Settled filter output, differential, in the comparator's frame with swap 0 (mV).

    V = g (s (E + e_r) + P) + s V_r,  s = +1 on pattern 0 (1010) and -1 on pattern 1 (0101)

    with E and the pair's rise/fall term P in ps. Pattern 1 is pattern 0 inverted, so E and the ripple
    change sign with it and P does not, and the ripple is left in the null by both the chopper and the
    second pattern.
    """
    sign = 1 - 2 * _bit(pattern, "pattern")
    e_ps, pair_ps = _finite(e_ps, "E"), _finite(pair_ps, "the pair term")
    return detector.gain_mv_per_ps * (sign * (e_ps + detector.residual_ps) + pair_ps) + sign * detector.ripple_mv


def settle_mv(detector, start_mv, target_mv, cycles):
    """Filter output after `cycles` of ck250 from start_mv towards target_mv (mV).

    V(t) = V_target + (V_start - V_target) exp(-t / tau),  t = 4 ns x cycles
    """
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 0:
        raise DetectorError(f"cycles must be a whole number of ck250 cycles, not {cycles!r}")
    start_mv, target_mv = _finite(start_mv, "start level"), _finite(target_mv, "target level")
    if detector.tau_ns == 0:
        return target_mv
    return target_mv + (start_mv - target_mv) * math.exp(-cycles * CYCLE_NS / detector.tau_ns)


def decide(detector, filtered_mv, swap):
    """Comparator decision on the filter output: q = 1 when (1 - 2 swap) V > V_os."""
    sign = 1 - 2 * _bit(swap, "swap")
    return int(sign * _finite(filtered_mv, "filter level") > detector.offset_mv)


def q(detector, e_ps, pair_ps, pattern, swap, settled=True, start_mv=0.0, cycles=TRIM_SETTLE_CYCLES):
    """Latched decision (0 or 1) at even/odd E and pair term P (ps).

    Settled, the comparator sees level_mv. Otherwise the filter started at start_mv when the code was
    applied and is sampled `cycles` later (settle_mv).
    """
    if not isinstance(detector, Detector):
        raise DetectorError("q needs a Detector")
    target = level_mv(detector, e_ps, pair_ps, pattern)
    filtered = target if settled else settle_mv(detector, start_mv, target, cycles)
    return decide(detector, filtered, swap)


class Filter:
    """The detector's filter through a trim, reading E as codes and patterns change.

    The filter is at 0 mV at enable. It settles for start_cycles when the detector is enabled or the
    pattern changes and for settle_cycles when only the code changes. The chopper sits after the filter,
    so a swap alone does not disturb it.
    """

    def __init__(self, detector, pair_ps=0.0, start_cycles=TRIM_START_CYCLES, settle_cycles=TRIM_SETTLE_CYCLES):
        if not isinstance(detector, Detector):
            raise DetectorError("the filter needs a Detector")
        self.detector = detector
        self.pair_ps = _finite(pair_ps, "the pair term")
        self.start_cycles = start_cycles
        self.settle_cycles = settle_cycles
        self.level = 0.0
        self.pattern = None
        self.e_ps = None

    def read(self, e_ps, pattern, swap):
        e_ps = _finite(e_ps, "E")
        if pattern != self.pattern:
            cycles = self.start_cycles
        elif e_ps != self.e_ps:
            cycles = self.settle_cycles
        else:
            cycles = 0
        target = level_mv(self.detector, e_ps, self.pair_ps, pattern)
        self.level = settle_mv(self.detector, self.level, target, cycles)
        self.pattern, self.e_ps = pattern, e_ps
        return decide(self.detector, self.level, swap)
