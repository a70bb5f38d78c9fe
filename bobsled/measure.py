"""Waveform measurements of the lane: crossings, even/odd UI, eye, bit compare, energy, retime margin."""

import numpy as np


def _check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise ValueError("waveform needs equal 1-D time and value arrays of 3 or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds NaN or infinite points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("waveform time must rise strictly")
    return time, value


def crossings(time, value, level=0.0):
    """Times where value crosses level, interpolated, with direction +1 (rising) or -1 (falling)."""
    time, value = _check_waveform(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    direction = np.where(v1 > v0, 1, -1)
    return times, direction


def boundary_phase(times, ui):
    """Mean position of crossings on a grid of period ui (circular mean)."""
    angle = 2 * np.pi * np.mod(times, ui) / ui
    return float(np.mod(np.angle(np.mean(np.exp(1j * angle))) * ui / (2 * np.pi), ui))


def edge_records(time, value, ui, level=0.0, history=2):
    """Crossings of an NRZ waveform with what even_odd needs of each: time, direction (+1 or -1) and the
    `history` bits before the two that make the edge, read from the waveform at mid-bit. Crossings whose
    history starts before the waveform are left out."""
    time, value = _check_waveform(time, value)
    times, direction = crossings(time, value, level)
    if times.size < 8:
        raise ValueError("too few crossings for an even/odd measurement")
    phase = boundary_phase(times, ui)
    slot = np.round((times - phase) / ui).astype(int)
    # bit s lies between boundary s and boundary s + 1; the edge at s follows bits s-2 ... s-1-history
    lags = np.arange(2, 2 + history)
    centres = phase + (slot[:, None] - lags[None, :] + 0.5) * ui
    inside = np.all((centres >= time[0]) & (centres <= time[-1]), axis=1)
    bits = (np.interp(centres, time, value) > level).astype(np.int8)
    return times[inside], direction[inside], bits[inside]


def even_odd_records(times, direction, bits, ui):
    """Mean even UI and mean odd UI from edge records on one time base (several runs may be joined).

    Each crossing is placed on the bit-boundary grid; boundaries alternate between even and odd. A
    crossing's time also depends on the bits before it (de-emphasis, reflections, ISI), and a short
    pattern need not hold each history equally often at both classes. So crossings are grouped by
    direction and history; the odd-minus-even offset is taken inside each group that holds both classes
    and averaged with weights n_even * n_odd / (n_even + n_odd). A rise/fall skew and a data-dependent
    shift common to both classes drop out. Returns (even_ui, odd_ui, weight), weight being the sum of
    group weights. Which class is called even follows the time base, so only the difference is a figure.
    """
    times = np.asarray(times, dtype=float)
    direction = np.asarray(direction)
    bits = np.asarray(bits)
    if times.size < 8 or direction.shape != times.shape or bits.shape[:1] != times.shape:
        raise ValueError("edge records need equal numbers of times, directions and histories, 8 or more")
    phase = boundary_phase(times, ui)
    slot = np.round((times - phase) / ui).astype(int)
    residual = times - phase - slot * ui
    groups = {}
    for index in range(times.size):
        key = (int(direction[index]), tuple(int(b) for b in np.atleast_1d(bits[index])))
        groups.setdefault(key, ([], []))[slot[index] % 2].append(residual[index])

    total = 0.0
    weight = 0.0
    for even, odd in groups.values():
        if even and odd:
            w = len(even) * len(odd) / (len(even) + len(odd))
            total += w * (np.mean(odd) - np.mean(even))
            weight += w
    if weight == 0:
        raise ValueError("no edge history is seen at both boundary classes")
    shift = total / weight
    return ui + shift, ui - shift, weight


def even_odd(time, value, ui, level=0.0, history=2):
    """even_odd_records of one waveform: (even_ui, odd_ui, weight)."""
    return even_odd_records(*edge_records(time, value, ui, level, history), ui)


def edges(time, value, level, sense):
    """Crossing times of level in one direction (+1 rising, -1 falling)."""
    if sense not in (1, -1):
        raise ValueError("sense must be +1 or -1")
    times, direction = crossings(time, value, level)
    return times[direction == sense]


def edge_delays(trigger, target):
    """Delay from each trigger edge to the one target edge that follows it before the next trigger.

    Targets before the first trigger are start-up and are ignored. An interval between triggers with no
    target or with more than one is an error, so a dead or glitching output cannot pass.
    """
    trigger = np.sort(np.asarray(trigger, dtype=float))
    target = np.sort(np.asarray(target, dtype=float))
    if trigger.size < 2:
        raise ValueError("need two or more trigger edges")
    target = target[target >= trigger[0]]
    slot = np.searchsorted(trigger, target, side="right") - 1
    counts = np.bincount(slot, minlength=trigger.size)
    if np.any(counts[:-1] != 1) or counts[-1] > 1:
        raise ValueError("a trigger interval holds no target edge or more than one")
    return target - trigger[slot]


def clock_halves(time, clock, clock_b, level, start=0.0):
    """Mean time from a rising edge of clock to the next rising edge of clock_b, and from there to the
    next rising edge of clock, over whole periods after start. These are the two UIs that a pair of
    rebuilt clocks sets, clock's UI first."""
    rise = edges(time, clock, level, 1)
    rise = rise[rise > start]
    if rise.size < 2:
        raise ValueError("clock has fewer than two rising edges after the start")
    rise_b = edges(time, clock_b, level, 1)
    rise_b = rise_b[(rise_b > start) & (rise_b < rise[-1])]
    try:
        # rise_b ends before the last rising edge, so there is one delay per whole period
        first = edge_delays(rise, rise_b)
    except ValueError:
        raise ValueError("the two clocks do not alternate") from None
    return float(np.mean(first)), float(np.mean(np.diff(rise) - first))


def sample(time, value, times):
    time, value = _check_waveform(time, value)
    times = np.asarray(times, dtype=float)
    if times.min() < time[0] or times.max() > time[-1]:
        raise ValueError("sampling instants fall outside the waveform")
    return np.interp(times, time, value)


def align(received, sent, max_latency):
    """Latency L in bits, within +-max_latency, for which received[k] best matches sent[k - L]."""
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    best = None
    for latency in range(-max_latency, max_latency + 1):
        rx = received[max(latency, 0):]
        tx = sent[max(-latency, 0):]
        count = min(rx.size, tx.size)
        if count < 16:
            continue
        errors = int(np.count_nonzero(rx[:count] != tx[:count]))
        if best is None or errors < best[1]:
            best = (latency, errors)
    if best is None:
        raise ValueError("no latency leaves bits to compare")
    return best


def eye(time, value, ui, start, sent, max_latency=64, step=1e-12):
    """Far-end eye and bit compare of an NRZ waveform against the sent bits.

    Bits are sampled from `start` onwards at every phase of one UI. The latency is found at the phase of
    the largest opening. The height is the opening (lowest 1 less highest 0) at its best phase; the width
    is taken at the 0 V threshold that decides the bits, so an eye whose opening sits off 0 V is narrower
    than its opening. Returns a dict with eye height (V), eye width (UI), the best phase, the bit boundary
    that starts the sampling grid, the latency, bit errors and bits checked at that phase. Sent bit j
    occupies [start + (j + latency)*ui, start + (j + latency + 1)*ui].
    """
    time, value = _check_waveform(time, value)
    sent = np.asarray(sent, dtype=np.int8)

    # phase grid from one bit boundary to the next
    edges, _ = crossings(time, value)
    edges = edges[edges > start]
    if edges.size < 4:
        raise ValueError("too few crossings after the start time")
    start = start + np.mod(boundary_phase(edges, ui) - start, ui)
    count = int((time[-1] - start) // ui) - 1
    if count < 16:
        raise ValueError("waveform holds too few bits after the start time")
    phases = np.arange(0.0, ui, step)
    grid = start + phases[:, None] + ui * np.arange(count)[None, :]
    levels = np.interp(grid, time, value)

    # latency from the phase whose levels stay furthest from the threshold
    probe = int(np.argmax(np.abs(levels).min(axis=1)))
    latency, _ = align((levels[probe] > 0).astype(np.int8), sent, max_latency)
    # received bit k carries sent bit k - latency
    source = np.arange(count) - latency
    expected = np.full(count, -1, dtype=np.int8)
    inside = (source >= 0) & (source < sent.size)
    expected[inside] = sent[source[inside]]
    valid = expected >= 0
    if np.count_nonzero(valid) < 16:
        raise ValueError("too few bits overlap the sent stream")
    ones = np.where(expected[valid] == 1, levels[:, valid], np.inf).min(axis=1)
    zeros = np.where(expected[valid] == 0, levels[:, valid], -np.inf).max(axis=1)
    opening = ones - zeros
    best = int(np.argmax(opening))

    # width at the 0 V threshold of the bit compare: the run of phases around the best one where every 1
    # stays above 0 V and every 0 below it
    width = 0
    open_at_zero = (ones > 0) & (zeros < 0)
    if open_at_zero[best]:
        closed = np.nonzero(~open_at_zero)[0]
        right = closed[closed > best]
        left = closed[closed < best]
        width = (right[0] if right.size else phases.size) - (left[-1] + 1 if left.size else 0)
    decisions = (levels[best, valid] > 0).astype(np.int8)
    errors = int(np.count_nonzero(decisions != expected[valid]))
    return {
        "height": float(opening[best]),
        "width_ui": float(width * step / ui),
        "phase": float(phases[best]),
        "start": float(start),
        "latency": int(latency),
        "errors": errors,
        "bits": int(np.count_nonzero(valid)),
    }


def energy_per_bit(time, current, vdd, start, stop, bits):
    """Supply energy over [start, stop] per bit, from the current drawn out of the supply."""
    time, current = _check_waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("energy window falls outside the waveform")
    if bits <= 0:
        raise ValueError("bit count must be positive")
    pick = (time >= start) & (time <= stop)
    charge = np.trapezoid(current[pick], time[pick])
    return vdd * charge / bits


def retime_margin(time, data_nets, clock, vdd, start):
    """Least time between a change of any data net and the nearest rising clock edge, after start."""
    edges, sense = crossings(time, clock, vdd / 2)
    rising = edges[sense > 0]
    if rising.size < 2:
        raise ValueError("clock has fewer than two rising edges")
    margin = np.inf
    for net in data_nets:
        changes, _ = crossings(time, net, vdd / 2)
        changes = changes[(changes > start) & (changes > rising[0]) & (changes < rising[-1])]
        if changes.size == 0:
            raise ValueError("a data net never changes inside the window")
        after = rising[np.searchsorted(rising, changes)]
        before = rising[np.searchsorted(rising, changes) - 1]
        margin = min(margin, np.min(after - changes), np.min(changes - before))
    return float(margin)


def mid_bit_after(time, true, complement, start, ui):
    """Half a UI after the pair's first differential crossing past start.

    A pair read from there has both sides of each transition in the window or both out, because a window
    that opens between them leaves a crossing with no partner.
    """
    crossings_at, _ = crossings(time, np.asarray(true) - np.asarray(complement))
    crossings_at = crossings_at[crossings_at > start]
    if crossings_at.size == 0:
        raise ValueError("the pair does not cross after the start time")
    return float(crossings_at[0] + ui / 2)


def pair_skew(time, true, complement, ui, start=0.0):
    """Intra-pair skew of a single-ended pair, in seconds: each side's crossings of its own mid-swing level.

    Each crossing of the true side is paired with the complement's crossing of the opposite direction
    nearest to it, within half a UI. A differential reflection moves both crossings of a pair the same
    way, so it drops out, while a side that moves late does not. Returns (worst, rising, falling): the
    mean of t_true - t_complement over the true side's rising crossings and over its falling ones, and
    the larger of the two in magnitude. A crossing with no partner is an error.
    """
    time, true = _check_waveform(time, true)
    _, complement = _check_waveform(time, complement)
    window = time >= start
    if np.count_nonzero(window) < 3:
        raise ValueError("the start time leaves no waveform")
    time, true, complement = time[window], true[window], complement[window]
    # mid-swing from each side's settled levels, so a duty change of one side does not move the other's level
    true_times, true_sense = crossings(time, true, float(np.mean(np.percentile(true, [10, 90]))))
    other_times, other_sense = crossings(time, complement, float(np.mean(np.percentile(complement, [10, 90]))))
    if true_times.size < 2 or other_times.size < 2:
        raise ValueError("the pair does not switch after the start time")

    means = {}
    for sense in (1, -1):
        own = true_times[true_sense == sense]
        partners = other_times[other_sense == -sense]
        if own.size == 0 or partners.size == 0:
            raise ValueError("the pair has no crossing of one direction")
        nearest = partners[np.argmin(np.abs(own[:, None] - partners[None, :]), axis=1)]
        if np.any(np.abs(own - nearest) > ui / 2):
            raise ValueError("a crossing of one side has no partner on the other within half a UI")
        means[sense] = float(np.mean(own - nearest))
    worst = max(means.values(), key=abs)
    return worst, means[1], means[-1]


def common_mode_swing(time, true, complement, start=0.0):
    """Peak-to-peak of (true + complement)/2 after start, in volts."""
    time, true = _check_waveform(time, true)
    _, complement = _check_waveform(time, complement)
    window = time >= start
    if np.count_nonzero(window) < 3:
        raise ValueError("the start time leaves no waveform")
    common = (true[window] + complement[window]) / 2
    return float(common.max() - common.min())


def periodic_phase(time, value, period, start, stop, level=0.0):
    """Mean crossing phase of a periodic pattern, modulo period, over [start, stop].

    Rising and falling crossings are averaged apart (circular means) and then together, so a rise/fall
    skew moves the result by half its value whatever the pattern. A crossing more than period/8 from its
    direction's mean means the window does not hold one steady pattern, which is an error.
    """
    time, value = _check_waveform(time, value)
    times, direction = crossings(time, value, level)
    pick = (times >= start) & (times <= stop)
    times, direction = times[pick], direction[pick]
    means = []
    for sense in (1, -1):
        own = times[direction == sense]
        if own.size < 2:
            raise ValueError("the periodic window holds fewer than two crossings of one direction")
        mean = boundary_phase(own, period)
        spread = np.abs(np.mod(own - mean + period / 2, period) - period / 2)
        if spread.max() > period / 8:
            raise ValueError("the crossings of the periodic window do not repeat with the period")
        means.append(mean)
    return boundary_phase(np.array(means), period)


def segment_ui_difference(phase_a, phase_b, ui):
    """Even/odd UI difference from the 1100 segment's crossing phase (a) and the 0110 segment's (b).

    Both segments put all their crossings on one boundary parity, and b is a delayed by one UI, so
    their phases differ by one UI less the edge error e of b's boundaries against a's. One UI is then
    ui - e and the next ui + e, so the difference is 2*(phase difference - ui), signed.
    """
    shift = np.mod(phase_b - phase_a, 2 * ui)
    if abs(shift - ui) > ui / 4:
        raise ValueError("the two segments are not one UI apart")
    return float(2 * (shift - ui))
