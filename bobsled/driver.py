"""SST driver of one side: slice impedances per trim code, the output edge and the Thevenin source."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SLICES = 12
MAX_POST_SLICES = 4  # slices 8 to 11
CODES = 16
TARGET_OHM = 50.0

FORMAT = "bobsled-model-parameters"
VERSION = 1


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class DriverParameters:
    """Block figures of the driver at one corner.

    `pull_up` and `pull_down` are the impedances of one whole side (twelve slices in parallel) at trim
    codes 0 to 15, in ohm, as the driver's DC sweep measures them at the transmitted levels. `rise` and
    `fall` are the durations (s) of the linear ramp with which a slice's conductances change, 0 to 100%,
    fitted so that the model's pad edge matches the transistor driver's. `post_advance` (s) is how much
    earlier the post slices switch than the main slices on the same boundary.
    """

    corner: str
    vdd: float  # V
    pull_up: tuple  # ohm per code
    pull_down: tuple  # ohm per code
    rise: float  # s
    fall: float  # s
    post_advance: float  # s

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError(f"corner must be a non-empty string, got {self.corner!r}")
        for name in ("vdd", "rise", "fall", "post_advance"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} must be a finite number, got {value!r}")
        if not 0.5 < self.vdd < 5:
            raise ParameterError(f"vdd {self.vdd} V is not a supply of this kit")
        if not (0 < self.rise < 1e-9 and 0 < self.fall < 1e-9):
            raise ParameterError("rise and fall must lie between 0 and 1 ns")
        if not abs(self.post_advance) < 250e-12:
            raise ParameterError("post_advance must lie within half a UI")
        for name in ("pull_up", "pull_down"):
            object.__setattr__(self, name, _impedances(name, getattr(self, name)))

    def side_impedance(self, pull_up_code, pull_down_code):
        """Pull-up and pull-down impedance of one side at the codes (ohm)."""
        return self.pull_up[check_code(pull_up_code)], self.pull_down[check_code(pull_down_code)]


def _impedances(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} must be a list of {CODES} numbers") from None
    if array.shape != (CODES,):
        raise ParameterError(f"{name} must hold {CODES} impedances, one per code, got shape {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ParameterError(f"{name} impedances must be finite and positive")
    if np.any(np.diff(array) >= 0):
        raise ParameterError(f"{name} impedance must fall with every code step")
    return tuple(float(value) for value in array)


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ParameterError(f"trim code must be an integer from 0 to {CODES - 1}, got {code!r}")
    return int(code)


def check_post_slices(post_slices):
    if isinstance(post_slices, bool) or not isinstance(post_slices, (int, np.integer)) \
            or not 0 <= post_slices <= MAX_POST_SLICES:
        raise ParameterError(f"post slices must be an integer from 0 to {MAX_POST_SLICES}, got {post_slices!r}")
    return int(post_slices)


def nearest_code(impedances, target=TARGET_OHM):
    """Code whose impedance is nearest the target; a tie goes to the lower code."""
    values = np.asarray(_impedances("impedances", impedances))
    return int(np.argmin(np.abs(values - target)))


# SLICES AND SOURCE

def slice_conductances(params, pull_up_code, pull_down_code):
    """Pull-up and pull-down conductance of one slice (S).

    .. math:: g_u = 1 / (12 R_{pu}), \\qquad g_d = 1 / (12 R_{pd})

    with :math:`R_{pu}` and :math:`R_{pd}` the impedances of a whole side at the codes (ohm).
    """
    pull_up, pull_down = params.side_impedance(pull_up_code, pull_down_code)
    return 1 / (SLICES * pull_up), 1 / (SLICES * pull_down)


def thevenin(params, pull_up_code, pull_down_code, slices_up):
    """Open-circuit level (V) and source impedance (ohm) of one side with `slices_up` slices pulled up.

    Every slice drives either its pull-up to VDD or its pull-down to ground, so the side is

    .. math::

        G = n_u g_u + (12 - n_u) g_d \\quad [S]

        V_{oc} = V_{DD} n_u g_u / G \\quad [V], \\qquad Z_s = 1 / G \\quad [\\Omega]

    `slices_up` may be fractional, as it is inside an edge.
    """
    if not 0 <= slices_up <= SLICES:
        raise ParameterError(f"slices pulled up must lie between 0 and {SLICES}, got {slices_up!r}")
    g_up, g_down = slice_conductances(params, pull_up_code, pull_down_code)
    total = slices_up * g_up + (SLICES - slices_up) * g_down
    return params.vdd * slices_up * g_up / total, 1 / total


def differential_level(params, pull_up_code, pull_down_code, slices_up, load_ohm=50.0):
    """DC differential level (V) with `slices_up` slices of txp pulled up and the rest of txn.

    The two sides drive a load of `load_ohm` per side to a floating tap, so

    .. math:: V_d = 2 R_L (V_{oc,p} - V_{oc,n}) / (Z_{s,p} + Z_{s,n} + 2 R_L)
    """
    if not load_ohm > 0:
        raise ParameterError("load impedance must be positive")
    level_p, source_p = thevenin(params, pull_up_code, pull_down_code, slices_up)
    level_n, source_n = thevenin(params, pull_up_code, pull_down_code, SLICES - slices_up)
    return 2 * load_ohm * (level_p - level_n) / (source_p + source_n + 2 * load_ohm)


def deemphasis_db(params, pull_up_code, pull_down_code, post_slices, load_ohm=50.0):
    """De-emphasis of a preset (dB): a transition bit against a repeated bit, at DC into the load.

    On a transition the post slices agree with the main ones, on a repeated bit they oppose them:

    .. math:: D = 20 \\log_{10} (V_d(12) / V_d(12 - n_p))

    which is :math:`20 \\log_{10} (12 / (12 - 2 n_p))` for ideal slices.
    """
    post_slices = check_post_slices(post_slices)
    transition = differential_level(params, pull_up_code, pull_down_code, SLICES, load_ohm)
    repeated = differential_level(params, pull_up_code, pull_down_code, SLICES - post_slices, load_ohm)
    return 20 * math.log10(transition / repeated)


# PARAMETER FILES

def to_dict(params):
    return {
        "vdd": params.vdd,
        "pull_up_ohm": list(params.pull_up),
        "pull_down_ohm": list(params.pull_down),
        "edge_rise_ps": params.rise * 1e12,
        "edge_fall_ps": params.fall * 1e12,
        "post_advance_ps": params.post_advance * 1e12,
    }


def from_dict(corner, entry):
    if not isinstance(entry, dict):
        raise ParameterError(f"corner {corner!r} must be a table of parameters")
    needed = ("vdd", "pull_up_ohm", "pull_down_ohm", "edge_rise_ps", "edge_fall_ps", "post_advance_ps")
    missing = [key for key in needed if key not in entry]
    if missing:
        raise ParameterError(f"corner {corner!r} has no {', '.join(missing)}")
    for key in ("edge_rise_ps", "edge_fall_ps", "post_advance_ps"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"corner {corner!r}: {key} must be a number, got {value!r}")
    return DriverParameters(corner=corner, vdd=entry["vdd"], pull_up=entry["pull_up_ohm"],
                            pull_down=entry["pull_down_ohm"], rise=entry["edge_rise_ps"] * 1e-12,
                            fall=entry["edge_fall_ps"] * 1e-12, post_advance=entry["post_advance_ps"] * 1e-12)


def save(path, corners, source):
    """Write parameter sets (a dict of corner name to DriverParameters) with a note of the runs behind them."""
    document = {
        "format": FORMAT,
        "version": VERSION,
        "source": source,
        "corners": {name: to_dict(params) for name, params in corners.items()},
    }
    Path(path).write_text(json.dumps(document, indent=1) + "\n")


def read_document(path, kind, file_format, version, error):
    """A JSON document of the model's own files, with its format and version checked; `error` is raised with a
    message naming the file as a `kind` file."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{kind} file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as failure:
        raise error(f"{kind} file {path} cannot be read: {failure}") from None
    except json.JSONDecodeError as failure:
        raise error(f"{kind} file {path} is not valid JSON: {failure}") from None
    if not isinstance(document, dict) or document.get("format") != file_format:
        raise error(f"{path} is not a {file_format} file")
    if document.get("version") != version:
        raise error(f"{path} has version {document.get('version')!r}, this model reads {version}")
    return document


def load(path, corner=None):
    """Parameters of one corner from a parameter file; the only corner in it when `corner` is None."""
    path = Path(path)
    document = read_document(path, "parameter", FORMAT, VERSION, ParameterError)
    corners = document.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise ParameterError(f"{path} holds no corners")
    if corner is None:
        if len(corners) != 1:
            raise ParameterError(f"{path} holds corners {', '.join(sorted(corners))}: choose one")
        corner = next(iter(corners))
    if corner not in corners:
        raise ParameterError(f"{path} has no corner {corner!r} (it holds {', '.join(sorted(corners))})")
    try:
        return from_dict(corner, corners[corner])
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
