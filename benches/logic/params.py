"""Parameter sets of the logic bench: delay-line figures, replica impedances, the duty detector and failure settings."""

import json
from dataclasses import dataclass
from pathlib import Path

from bobsled import calib, dcd, zq

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "logic"
SECTIONS = ("about", "base", "line", "replicas", "trim", "failures")
PD_MODES = ("clean", "toggle", "noisy")
DCD_MODES = ("model", "stuck_high", "stuck_low", "toggle")
FAILURE_DEFAULTS = {"pd_mode": "clean", "pd_flip_rate": 0.0, "seed": 1, "word_clk_stopped": False,
                    "dcd_mode": "model"}
TRIM_DEFAULTS = {"detector": "tt", "chain_ps": 0.0, "pair_ps": 0.0}


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class ParameterSet:
    name: str
    about: str
    delays: calib.LineDelays
    replicas: zq.Replicas
    detector: dcd.Detector = dcd.DETECTORS["tt"]
    chain_ps: float = 0.0  # open-loop chain and final stage's share of the even/odd UI difference
    pair_ps: float = 0.0  # final stage's rise against fall, as the detector sees it
    pd_mode: str = "clean"
    pd_flip_rate: float = 0.0
    seed: int = 1
    word_clk_stopped: bool = False
    dcd_mode: str = "model"


def _read(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path} does not exist") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path} must hold one object")
    unknown = set(data) - set(SECTIONS)
    if unknown:
        raise ParameterError(f"{path} has unknown keys {sorted(unknown)}")
    return data


def _merged(name, folder, depth=0):
    data = _read(Path(folder) / f"{name}.json")
    if "base" not in data:
        return data
    if depth > 2:
        raise ParameterError(f"{name}: bases nest too deep")
    merged = _merged(data["base"], folder, depth + 1)
    for section in ("line", "replicas", "trim", "failures"):
        if section in data:
            merged[section] = {**merged.get(section, {}), **data[section]}
    merged["about"] = data.get("about", "")
    return merged


def load(name, folder=CASES):
    """One parameter set by name; a set may name a base set and override parts of its sections."""
    data = _merged(name, folder)
    for section in ("about", "line", "replicas"):
        if section not in data:
            raise ParameterError(f"{name} has no {section}")
    failures = {**FAILURE_DEFAULTS, **data.get("failures", {})}
    unknown = set(failures) - set(FAILURE_DEFAULTS)
    if unknown:
        raise ParameterError(f"{name}: unknown failure settings {sorted(unknown)}")
    if failures["pd_mode"] not in PD_MODES:
        raise ParameterError(f"{name}: pd_mode must be one of {PD_MODES}")
    if not 0 <= failures["pd_flip_rate"] < 0.5:
        raise ParameterError(f"{name}: pd_flip_rate must lie in [0, 0.5)")
    if failures["dcd_mode"] not in DCD_MODES:
        raise ParameterError(f"{name}: dcd_mode must be one of {DCD_MODES}")
    trim = {**TRIM_DEFAULTS, **data.get("trim", {})}
    unknown = set(trim) - set(TRIM_DEFAULTS)
    if unknown:
        raise ParameterError(f"{name}: unknown trim settings {sorted(unknown)}")
    try:
        delays = calib.LineDelays(**data["line"])
        replicas = zq.Replicas(**data["replicas"])
        detector = detector_of(trim["detector"])
        chain_ps, pair_ps = (float(trim[key]) for key in ("chain_ps", "pair_ps"))
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name}: {error}") from None
    except (calib.CalibrationError, zq.ZqError, dcd.DetectorError) as error:
        raise ParameterError(f"{name}: {error}") from None
    return ParameterSet(name=name, about=data["about"], delays=delays, replicas=replicas, detector=detector,
                        chain_ps=chain_ps, pair_ps=pair_ps, **failures)


def detector_of(value):
    """A corner's nominal detector by name, or a detector's own figures."""
    if isinstance(value, str):
        if value not in dcd.DETECTORS:
            raise ParameterError(f"no nominal detector for corner {value!r}")
        return dcd.DETECTORS[value]
    if not isinstance(value, dict):
        raise ParameterError(f"a detector is a corner name or a table of figures, not {value!r}")
    return dcd.Detector(**value)


def names(folder=CASES):
    return sorted(path.stem for path in Path(folder).glob("*.json"))
