"""The logic's bring-up on the model with this corner's block figures, for the lane and model benches."""

import dataclasses
import json
from dataclasses import dataclass
from pathlib import Path

from bobsled import calib, dcd
from benches.logic import sim

SET_NAME = "corner"
MODULE = "benches.logic.bringup"
CORNER_VDD = {"tt": 1.80, "ss": 1.71, "ff": 1.89}  # the specification's corners


class TrainingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Trained:
    pull_up: int  # trim codes
    pull_down: int
    coarse: int  # line code in use, trimmed
    fine: int
    sw: int
    preset_slices: int  # post slices on
    ps: int  # ps8..ps11 selects, bit k for ps(8+k)
    nc: int
    nr: float
    nf: float
    half: int
    bringup_us: float
    err: int  # recal failed, time-out, dl_span_err, zq_err; a search that fails keeps the codes it had
    half_unit: int = 0  # fh in use
    trim: int = 0  # t in half fine steps
    trim_stuck: int = 0
    trim_range: int = 0

    def report(self, delays):
        """Figures to print, with the line's half-period error at the trained code from the block run."""
        return {
            "trim_pull_up_code": self.pull_up,
            "trim_pull_down_code": self.pull_down,
            "dl_coarse_code": self.coarse,
            "dl_fine_code": self.fine,
            "dl_half_unit": self.half_unit,
            "dl_trim": self.trim,
            "trim_stuck": self.trim_stuck,
            "trim_range": self.trim_range,
            "dl_nc": self.nc,
            "dl_nr": self.nr,
            "dl_nf": self.nf,
            "preset_post_slices": self.preset_slices,
            "bringup_us": self.bringup_us,
            "logic_err": self.err,
            "dl_half_error_ps": half_error_ps(delays, self.coarse, self.fine, self.half_unit),
        }


def half_error_ps(delays, coarse, fine, half=0):
    """Reset edge less half a period at a line code, t_line(c, f, fh) - t_set - T/2 in ps; the UI difference is
    twice this."""
    return float(calib.relative_ps(delays, coarse, fine, half=half) - delays.period_ps / 2)


def nominal_detector(vdd, corner=None):
    """The nominal detector of a corner, named or found by its supply."""
    if corner is None:
        corner = next((name for name, supply in CORNER_VDD.items() if abs(supply - vdd) < 1e-6), None)
        if corner is None:
            raise TrainingError(f"no corner has a supply of {vdd} V; name the corner or give a detector")
    if corner not in dcd.DETECTORS:
        raise TrainingError(f"no nominal detector for corner {corner!r}")
    return dcd.DETECTORS[corner]


def parameter_set(delays, pull_up_ohms, pull_down_ohms, vdd, about, detector=None, chain_ps=0.0, pair_ps=0.0):
    """A logic parameter set (tests/cases/logic format) from block figures."""
    if not isinstance(delays, calib.LineDelays):
        raise TrainingError("the line figures must be calib.LineDelays")
    if not isinstance(detector, dcd.Detector):
        raise TrainingError("the detector must be dcd.Detector")
    line = {name: getattr(delays, name) for name in ("coarse_ps", "fine_ps", "set_ps", "set_switched_ps",
                                                      "period_ps", "high_ps", "offset_normal_ps",
                                                      "offset_swapped_ps", "half_ps")}
    line = {name: (list(map(float, value)) if isinstance(value, tuple) else float(value))
            for name, value in line.items()}
    replicas = {"pull_up_ohms": [float(x) for x in pull_up_ohms],
                "pull_down_ohms": [float(x) for x in pull_down_ohms],
                "zq_ohms": 50.0, "vdd": float(vdd), "offset_mv": 0.0, "stuck": None}
    trim = {"detector": {name: float(value) for name, value in dataclasses.asdict(detector).items()},
            "chain_ps": float(chain_ps), "pair_ps": float(pair_ps)}
    return {"about": about, "line": line, "replicas": replicas, "trim": trim}


def read_trained(path):
    """Trained codes from the bring-up's results file; a bring-up that did not end in ready is an error.

    Ready with an error flag is a result: the logic keeps the codes it had when a search fails, and the
    figures at those codes show what the lane would carry.
    """
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise TrainingError(f"no trained codes in {path}: {error}") from None
    try:
        if data["ready"] != 1:
            raise TrainingError(f"the logic ended without ready (state {data['state']}, err {data['err']:04b})")
        return Trained(pull_up=int(data["tpu"]), pull_down=int(data["tpd"]), coarse=int(data["coarse"]),
                       fine=int(data["fine"]), sw=int(data["sw"]), preset_slices=int(data["preset_slices"]),
                       ps=int(data["ps"]), nc=int(data["nc"]), nr=data["nr2"] / 2, nf=data["nf2"] / 2,
                       half=int(data["half"]), bringup_us=float(data["bringup_us"]), err=int(data["err"]),
                       half_unit=int(data["half_unit"]), trim=int(data["trim"]), trim_stuck=int(data["trim_stuck"]),
                       trim_range=int(data["trim_range"]))
    except (KeyError, TypeError) as error:
        raise TrainingError(f"{path} lacks a field: {error}") from None


def train(run_dir, delays, sweep, vdd, about, detector=None, chain_ps=0.0, pair_ps=0.0, corner=None):
    """Write this corner's parameter set, run the logic's bring-up on it in Icarus, return the codes.

    The detector defaults to the corner's nominal one (the corner named, or the one whose supply is vdd),
    and chain_ps is the open-loop chain's share of the even/odd UI difference that the trim sees.
    """
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if detector is None:
        detector = nominal_detector(vdd, corner)
    data = parameter_set(delays, sweep["pull_up"], sweep["pull_down"], vdd, about, detector, chain_ps, pair_ps)
    (run_dir / f"{SET_NAME}.json").write_text(json.dumps(data, indent=1))
    trained = run_dir / "trained.json"
    if trained.exists():
        trained.unlink()
    try:
        simulator = sim.build(run_dir / "sim")
        results = sim.run(simulator, MODULE, run_dir / "sim",
                          {"BRINGUP_FOLDER": str(run_dir), "BRINGUP_SET": SET_NAME}, name="bringup")
        passed, failed = sim.read_results(results, ["bringup"])
    except sim.BenchError as error:
        raise TrainingError(str(error)) from None
    if failed:
        raise TrainingError(f"the bring-up failed (see {run_dir / 'sim' / 'bringup.log'})")
    return read_trained(trained)
