"""Half-period trim: the fine code moved in half steps to the duty detector's null."""

import json
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

from bobsled import calib, dcd, driver

TRIM_BITS = 6
TRIM_CODES = 1 << TRIM_BITS
TRIM_LOW = -(TRIM_CODES // 2)  # t = u - 32
TRIM_HIGH = TRIM_CODES // 2 - 1
SEARCHES = ((0, 0), (0, 1), (1, 0), (1, 1))  # (pattern, swap), in the order run


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Trim:
    t: int  # half fine steps, signed, 0 after either flag
    u: tuple  # result of each search, in SEARCHES order
    stuck: bool
    out_of_range: bool
    fine: int = None  # applied with the f0 given to search
    half: int = None


def _check_trim(t):
    if isinstance(t, bool) or not isinstance(t, numbers.Integral) or not TRIM_LOW <= t <= TRIM_HIGH:
        raise TrimError(f"the trim must be a whole number of half steps in {TRIM_LOW}..{TRIM_HIGH}, not {t!r}")
    return t


def _bit(value, name):
    if isinstance(value, bool) or value not in (0, 1):
        raise TrimError(f"{name} must be 0 or 1, not {value!r}")
    return int(value)


def applied(fine0, t):
    """Live fine code and half unit for trim t on the loaded fine code f0.

    f = f0 + floor(t / 2), fh = t mod 2, and where f leaves 0..127 it is clamped with fh = 0.
    """
    if isinstance(fine0, bool) or not isinstance(fine0, numbers.Integral) or not 0 <= fine0 < calib.FINE_CODES:
        raise TrimError(f"the loaded fine code must lie in 0..{calib.FINE_CODES - 1}, not {fine0!r}")
    fine0, t = int(fine0), int(_check_trim(t))
    fine = fine0 + math.floor(t / 2)
    if not 0 <= fine < calib.FINE_CODES:
        return min(max(fine, 0), calib.FINE_CODES - 1), 0
    return fine, t % 2


def read(q, pattern, swap):
    """Search read r = q xor swap xor pattern; r = 1 means the trim is too long in every search."""
    return _bit(q, "q") ^ _bit(swap, "swap") ^ _bit(pattern, "pattern")


def sar(read_q, pattern, swap):
    """One search: 6-bit successive approximation on u = t + 32, keeping each trial bit that reads r = 0."""
    u = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = u | (1 << bit)
        if not read(read_q(trial + TRIM_LOW, pattern, swap), pattern, swap):
            u = trial
    return u


def combine(u):
    """Trim from the four search results, and the stuck and out-of-range flags.

    t = floor((u1 + u2 + u3 + u4 - 124) / 4), the mean of the midpoints u_k - 31.5 in half steps rounded
    to the nearest, ties upward. A search ending on 0 or 63 is pinned. Either pattern's two searches pinned
    at opposite ends is stuck, any other pin is out of range, and both flags leave t = 0.
    """
    u = tuple(u)
    if len(u) != len(SEARCHES) or any(isinstance(k, bool) or not isinstance(k, numbers.Integral) or not 0 <= k < TRIM_CODES
                                      for k in u):
        raise TrimError(f"four search results in 0..{TRIM_CODES - 1} are needed, not {u!r}")
    ends = (0, TRIM_CODES - 1)
    stuck = any({u[first], u[second]} == set(ends) for first, second in ((0, 1), (2, 3)))
    out_of_range = not stuck and any(k in ends for k in u)
    if stuck or out_of_range:
        return 0, stuck, out_of_range
    return math.floor((sum(int(k) for k in u) - 124) / 4), False, False


def search(read_q, fine0=None):
    """The trim's four searches over read_q(t, pattern, swap), the detector's raw majority decision q.

    With the loaded fine code f0 the result also holds the applied (fine, half).
    """
    results = tuple(sar(read_q, pattern, swap) for pattern, swap in SEARCHES)
    t, stuck, out_of_range = combine(results)
    fine, half = applied(fine0, t) if fine0 is not None else (None, None)
    return Trim(t=t, u=results, stuck=stuck, out_of_range=out_of_range, fine=fine, half=half)


def even_odd_ps(delays, coarse, fine, half, chain_ps):
    """Even/odd UI difference of a line code (ps).

    E = 2 (t_line(c, f, fh) - t_set - T / 2) + c_chain

    with c_chain the open-loop chain's and final stage's own share, signed as the clock bench signs it.
    """
    if not isinstance(delays, calib.LineDelays):
        raise TrimError("even_odd_ps needs calib.LineDelays")
    if isinstance(chain_ps, bool) or not isinstance(chain_ps, numbers.Real) or not math.isfinite(chain_ps):
        raise TrimError(f"the chain's share must be a finite number, not {chain_ps!r}")
    return 2 * (calib.line_ps(delays, coarse, fine, half) - delays.set_ps - delays.period_ps / 2) + chain_ps


def model_trim(delays, coarse, fine0, chain_ps, detector, pair_ps=0.0, settle=True):
    """The trim that the logic finds on the model: search over a detector that reads even_odd_ps.

    With `settle` the detector's filter settles between trials (dcd.Filter); without it every read is
    the settled decision.
    """
    filtered = dcd.Filter(detector, pair_ps) if settle else None

    def read_q(t, pattern, swap):
        e_ps = even_odd_ps(delays, coarse, *applied(fine0, t), chain_ps)
        if filtered is not None:
            return filtered.read(e_ps, pattern, swap)
        return dcd.q(detector, e_ps, pair_ps, pattern, swap)

    return search(read_q, fine0)


def report(delays, coarse, fine0, chain_ps, detector):
    """model_trim after the logic's load, with the even/odd before and after it for a report.

    E = even_odd_ps at (c, f0, fh = 0) before and at the trim's (c, f, fh) after, in ps.
    """
    found = model_trim(delays, coarse, fine0, chain_ps, detector)
    before = even_odd_ps(delays, coarse, fine0, 0, chain_ps)
    after = even_odd_ps(delays, coarse, found.fine, found.half, chain_ps)
    return found, {
        "model_even_odd_ps": abs(after),
        "model_even_odd_signed_ps": after,
        "model_even_odd_before_ps": abs(before),
        "model_trim_code": found.t,
        "model_trim_fine_code": found.fine,
        "model_trim_half": found.half,
        "model_trim_stuck": int(found.stuck),
        "model_trim_out_of_range": int(found.out_of_range),
        "model_trim_flags": int(found.stuck) + int(found.out_of_range),
        "model_half_unit_ps": delays.half_ps,
    }


# LINE FILE
LINE_FORMAT = "bobsled-line"
LINE_VERSION = 1
LINE_FIELDS = ("coarse_ps", "fine_ps", "set_ps", "set_switched_ps", "period_ps", "high_ps", "offset_normal_ps",
               "offset_swapped_ps", "half_ps")


def save_line(path, corner, delays, coarse, fine, chain_ps, source):
    """Write a corner's line figures, the logic's load and the chain's share for the model command."""
    if not isinstance(delays, calib.LineDelays):
        raise TrimError("save_line needs calib.LineDelays")
    document = {
        "format": LINE_FORMAT,
        "version": LINE_VERSION,
        "source": source,
        "corner": corner,
        "delays": {name: _plain(getattr(delays, name)) for name in LINE_FIELDS},
        "coarse": int(coarse),
        "fine": int(fine),
        "chain_ps": float(chain_ps),
    }
    Path(path).write_text(json.dumps(document, indent=1) + "\n")


def _plain(value):
    return [float(item) for item in value] if isinstance(value, tuple) else float(value)


def load_line(path):
    """(corner, delays, coarse, fine, chain_ps) from a line file."""
    path = Path(path)
    document = driver.read_document(path, "line", LINE_FORMAT, LINE_VERSION, TrimError)
    missing = [name for name in ("corner", "delays", "coarse", "fine", "chain_ps") if name not in document]
    if missing:
        raise TrimError(f"{path} has no {', '.join(missing)}")
    fields = document["delays"]
    if not isinstance(fields, dict) or set(fields) != set(LINE_FIELDS):
        raise TrimError(f"{path}: the delays must hold exactly {', '.join(LINE_FIELDS)}")
    try:
        delays = calib.LineDelays(**fields)
    except calib.CalibrationError as error:
        raise TrimError(f"{path}: {error}") from None
    coarse, fine = document["coarse"], document["fine"]
    if isinstance(coarse, bool) or not isinstance(coarse, numbers.Integral) or not 0 <= coarse < calib.COARSE_CODES:
        raise TrimError(f"{path}: coarse code {coarse!r} is outside 0..{calib.COARSE_CODES - 1}")
    applied(fine, 0)
    even_odd_ps(delays, coarse, fine, 0, document["chain_ps"])
    return document["corner"], delays, coarse, fine, float(document["chain_ps"])
