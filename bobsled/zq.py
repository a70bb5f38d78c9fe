"""Impedance calibration: replica nodes, the VDD/3 tap, the comparator and the reference search."""

import math
from dataclasses import dataclass

import numpy as np

CODES = 16
SIDE_SLICES = 12
REPLICA_A_SLICES = 6  # pull-up copies against zq
REPLICA_B_UP_SLICES = 3  # pull-up copies at the found code
REPLICA_B_DOWN_SLICES = 6  # pull-down copies under search
STUCK = (None, "high", "low")


class ZqError(ValueError):
    pass


@dataclass(frozen=True)
class Replicas:
    """Per-code side impedances and the comparator's figures.

    pull_up_ohms and pull_down_ohms hold one whole side (twelve slices) at codes 0 to 15, as the driver
    bench measures them. zq_ohms is the resistor at the pin (0 for a short, a large value for an open
    pin), vdd is in volts, offset_mv is the comparator's input offset in mV, and stuck holds its output
    at "high" or "low".
    """

    pull_up_ohms: tuple
    pull_down_ohms: tuple
    zq_ohms: float = 50.0
    vdd: float = 1.8
    offset_mv: float = 0.0
    stuck: str = None

    def __post_init__(self):
        for name in ("pull_up_ohms", "pull_down_ohms"):
            object.__setattr__(self, name, _impedances(getattr(self, name), name))
        for name in ("zq_ohms", "vdd", "offset_mv"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                    or not math.isfinite(value):
                raise ZqError(f"{name} must be a finite number, not {value!r}")
        if self.zq_ohms < 0 or self.vdd <= 0:
            raise ZqError("zq_ohms must not be negative and vdd must be positive")
        if self.stuck not in STUCK:
            raise ZqError(f"stuck must be one of {STUCK}, not {self.stuck!r}")


def _impedances(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ZqError(f"{name} holds something that is not a number") from None
    if array.shape != (CODES,):
        raise ZqError(f"{name} needs {CODES} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ZqError(f"{name} must be finite and positive")
    if np.any(np.diff(array) >= 0):
        raise ZqError(f"{name} must fall with every code step")
    return tuple(float(x) for x in array)


# REPLICA NODES

def _copies(side_ohms, copies):
    """Conductance in S of `copies` slices of a side measured at side_ohms (a slice is 12 times the side)."""
    return copies / (SIDE_SLICES * side_ohms)


def _half_leg(side_ohms, copies):
    """Half of the weight-1 leg of `copies` slices, in S: half the conductance step from code 0 to 1."""
    return (_copies(side_ohms[1], copies) - _copies(side_ohms[0], copies)) / 2


def _code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ZqError(f"trim code must be an integer from 0 to {CODES - 1}, got {code!r}")
    return int(code)


def node_a(replicas, pull_up_code, half=True):
    """Replica A node in V: six pull-up copies (twice the side) plus the half-step leg over zq to ground.

    V = VDD * G_A / (G_A + 1/R_zq), which rises with the pull-up code.
    """
    code = _code(pull_up_code)
    g_a = _copies(replicas.pull_up_ohms[code], REPLICA_A_SLICES)
    if half:
        g_a += _half_leg(replicas.pull_up_ohms, REPLICA_A_SLICES)
    if replicas.zq_ohms == 0:
        return 0.0
    return replicas.vdd * g_a / (g_a + 1 / replicas.zq_ohms)


def node_b(replicas, pull_up_code, pull_down_code, half=True):
    """Replica B node in V: three pull-up copies (four times the side) over six pull-down copies.

    The half-step leg sits in the pull-down. V = VDD * G_up / (G_up + G_down), which falls with the
    pull-down code.
    """
    g_up = _copies(replicas.pull_up_ohms[_code(pull_up_code)], REPLICA_B_UP_SLICES)
    g_down = _copies(replicas.pull_down_ohms[_code(pull_down_code)], REPLICA_B_DOWN_SLICES)
    if half:
        g_down += _half_leg(replicas.pull_down_ohms, REPLICA_B_DOWN_SLICES)
    return replicas.vdd * g_up / (g_up + g_down)


def tap(replicas):
    """The VDD/3 tap of the ladder in V."""
    return replicas.vdd / 3


def decide(replicas, node_v):
    """Comparator decision: 1 when the node is above the tap by more than the offset."""
    if replicas.stuck == "high":
        return 1
    if replicas.stuck == "low":
        return 0
    return int(node_v > tap(replicas) + replicas.offset_mv * 1e-3)


def pull_up_table(replicas):
    """Decision with replica A at each pull-up code, half-step leg in."""
    return [decide(replicas, node_a(replicas, code)) for code in range(CODES)]


def pull_down_table(replicas, pull_up_code):
    """Decision with replica B at the given pull-up code and each pull-down code, half-step leg in."""
    return [decide(replicas, node_b(replicas, pull_up_code, code)) for code in range(CODES)]


# REFERENCE SEARCH

@dataclass(frozen=True)
class ZqResult:
    pull_up: int = None  # None when the search failed
    pull_down: int = None
    error: bool = False


def _table(table, name):
    if len(table) != CODES or any(value not in (0, 1) or isinstance(value, float) for value in table):
        raise ZqError(f"{name} needs {CODES} decisions of 0 or 1")
    return [int(value) for value in table]


def search_side(table, pull_down):
    """Binary search over one side's decisions, then the neighbour check. Returns (code, passed).

    Trial t is tested at code t - 1 with the half-step leg in, so the code ends nearest the target. A
    weak replica reads 0 on the pull-up and 1 on the pull-down. The found code k passes when k plus half
    a step reads strong and k - 1 plus half a step reads weak; code 0 has no test point below it and
    always fails.
    """
    table = _table(table, "pd_table" if pull_down else "pu_table")
    weak = (lambda decision: decision == 1) if pull_down else (lambda decision: decision == 0)
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        if weak(table[trial - 1]):
            code = trial
    passed = code > 0 and not weak(table[code]) and weak(table[code - 1])
    return code, passed


def search_tables(pu_table, pd_table):
    """The search over fixed tables; pd_table is taken at the pull-up code that the search finds."""
    pull_up, passed = search_side(pu_table, pull_down=False)
    if not passed:
        return ZqResult(error=True)
    pull_down, passed = search_side(pd_table, pull_down=True)
    if not passed:
        return ZqResult(error=True)
    return ZqResult(pull_up, pull_down)


def search(replicas):
    """The whole impedance search on the replica model."""
    pull_up, passed = search_side(pull_up_table(replicas), pull_down=False)
    if not passed:
        return ZqResult(error=True)
    return search_tables(pull_up_table(replicas), pull_down_table(replicas, pull_up))
