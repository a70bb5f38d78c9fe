"""Comparator, PD and duty detector models that answer the logic in simulation, from the bobsled models."""

import random

from bobsled import calib, dcd, trim, zq

# PD LATENCY
# From the output flop that moves a line code to the PD's q: the line at code 31 keeps old edges for
# 4.5 ns at ss, the next set edge follows within 1 ns and q settles 300 ps later (dline bench).
PD_LATENCY_PS = 5800
COMPARATOR_DELAY_PS = 1000  # comparator clock to decision
COMPARATOR_SETTLE_PS = 7000  # replica and tap settling after the logic moves them


class ModelError(AssertionError):
    pass


def coarse_code(levels, width=31):
    """Coarse code of a thermometer of selects; anything else is an error."""
    levels = int(levels)
    count = bin(levels).count("1")
    if levels != (1 << count) - 1 or count > width:
        raise ModelError(f"coarse selects {levels:#x} are not a thermometer")
    return count


class LineHistory:
    """Line states in the order they reached the logic's outputs; the PD sees each after a latency."""

    def __init__(self, latency_ps=PD_LATENCY_PS):
        self.latency_ps = latency_ps
        self.changes = []

    def record(self, time_ps, state):
        if self.changes and time_ps < self.changes[-1][0]:
            raise ModelError("line states must be recorded in time order")
        if not self.changes or self.changes[-1][1] != state:
            self.changes.append((time_ps, state))
        if len(self.changes) > 64:
            del self.changes[:32]

    def seen(self, time_ps):
        """The state that the PD reads at time_ps, or None before the first one arrives."""
        found = None
        for changed, state in self.changes:
            if changed + self.latency_ps <= time_ps:
                found = state
            else:
                break
        return found


class PhaseDetector:
    """PD decisions from calib.read, with the failure settings of a parameter set."""

    def __init__(self, parameters):
        self.delays = parameters.delays
        self.mode = parameters.pd_mode
        self.flip_rate = parameters.pd_flip_rate
        self.random = random.Random(parameters.seed)
        self.toggle = 0

    def sample(self, state):
        """state: (coarse, fine, sw, swap, enabled) as the PD sees them."""
        if state is None:
            return 0
        coarse, fine, sw, swap, enabled = state
        if not enabled:
            return 0
        if self.mode == "toggle":
            self.toggle ^= 1
            return self.toggle
        value = calib.read(self.delays, coarse, fine, swapped=bool(swap), switched=bool(sw))
        if self.mode == "noisy" and self.random.random() < self.flip_rate:
            value ^= 1
        return value


# PATTERN WORDS OF THE TRIM ON main_o, BIT 0 FIRST AND EVEN
PATTERN_WORDS = {0x55: 0, 0xAA: 1}


class DutyDetector:
    """Duty detector on the final stage, stepped once a ck250 cycle.

    The filter starts at 0 mV when the detector is enabled and moves toward the settled level of the
    line code and pattern that it sees, V <- V_target + (V - V_target) exp(-4 ns / tau), and the comparator
    decides on it (dcd.level_mv, dcd.settle_mv, dcd.decide). Off, or with a word on main_o that is not a
    trim pattern, the target is 0 mV.
    """

    def __init__(self, parameters):
        self.delays = parameters.delays
        self.detector = parameters.detector
        self.chain_ps = parameters.chain_ps
        self.pair_ps = parameters.pair_ps
        self.mode = parameters.dcd_mode
        self.level_mv = 0.0
        self.toggle = 0
        self.foreign_words = 0

    def even_odd_ps(self, coarse, fine, half):
        return trim.even_odd_ps(self.delays, coarse, fine, half, self.chain_ps)

    def step(self, coarse, fine, half, enabled, swap, select, word):
        """One cycle of the filter and the comparator's decision q."""
        if not enabled:
            self.level_mv = 0.0
            return 0
        if select:
            raise ModelError("the detector reads ck1g in training")
        pattern = PATTERN_WORDS.get(word)
        if pattern is None:
            self.foreign_words += 1
            target = 0.0
        else:
            target = dcd.level_mv(self.detector, self.even_odd_ps(coarse, fine, half), self.pair_ps, pattern)
        self.level_mv = dcd.settle_mv(self.detector, self.level_mv, target, 1)
        if self.mode == "stuck_high":
            return 1
        if self.mode == "stuck_low":
            return 0
        if self.mode == "toggle":
            self.toggle ^= 1
            return self.toggle
        return dcd.decide(self.detector, self.level_mv, swap)


def best_trim(delays, coarse, fine0, chain_ps):
    """The trim t in -32..31 whose even/odd UI difference is closest to zero, and that difference in ps."""
    found = []
    for t in range(trim.TRIM_LOW, trim.TRIM_HIGH + 1):
        fine, half = trim.applied(fine0, t)
        found.append((abs(trim.even_odd_ps(delays, coarse, fine, half, chain_ps)), t))
    error, t = min(found)
    return t, error


def half_step_ps(delays, coarse, fine0, t, chain_ps):
    """Largest change of the even/odd UI difference for one half step either side of trim t (ps)."""
    here = trim.even_odd_ps(delays, coarse, *trim.applied(fine0, t), chain_ps)
    steps = [abs(trim.even_odd_ps(delays, coarse, *trim.applied(fine0, near), chain_ps) - here)
             for near in (t - 1, t + 1) if trim.TRIM_LOW <= near <= trim.TRIM_HIGH]
    return max(steps)


class ReplicaComparator:
    """Comparator decision from the replica model at the logic's replica controls."""

    def __init__(self, replicas):
        self.replicas = replicas

    def decide(self, select_b, pull_up, pull_down):
        if select_b:
            return zq.decide(self.replicas, zq.node_b(self.replicas, pull_up, pull_down))
        return zq.decide(self.replicas, zq.node_a(self.replicas, pull_up))


class TableComparator:
    """Comparator decision from fixed tables, replica B taken at the pull-up code the search found."""

    def __init__(self, pu_table, pd_table):
        self.pu_table = [int(x) for x in pu_table]
        self.pd_table = [int(x) for x in pd_table]
        if len(self.pu_table) != zq.CODES or len(self.pd_table) != zq.CODES:
            raise ModelError(f"decision tables need {zq.CODES} entries")
        if any(x not in (0, 1) for x in self.pu_table + self.pd_table):
            raise ModelError("decisions must be 0 or 1")

    def decide(self, select_b, pull_up, pull_down):
        return self.pd_table[pull_down] if select_b else self.pu_table[pull_up]
