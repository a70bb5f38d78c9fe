"""Running ngspice decks and reading what they print."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
KIT_CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


class SimulationError(RuntimeError):
    pass


def kit_header(corner="tt", vdd=1.8, temp=27):
    """Model lines for a design run outside signoff (process corner only, nominal passives)."""
    return f".lib {KIT_LIB} {corner}\n.temp {temp}\n.param vdd={vdd}\n"


def signoff_header():
    """Header and cell netlist that signoff hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run the bench through signoff") from None


def leaf_netlist(cells):
    """Concatenated leaf subcircuits from circuits/, as signoff would hand them."""
    return "".join((ROOT / "circuits" / f"{cell}.sp").read_text() + "\n" for cell in cells)


def parse_figures(text):
    """Every 'name = number' line; a measure that failed is an error, never a value."""
    figures = {}
    for line in text.splitlines():
        low = line.lower()
        if re.match(r"^\s*[a-z_][\w.]*\s*=?\s*failed", low) or "measure" in low and "failed" in low:
            raise SimulationError(f"measurement failed: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def run(deck, workdir, name="deck", timeout_s=None):
    """Run one deck in batch mode, one thread, and return its printed figures."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n")
    log_path = workdir / f"{name}.log"
    with open(log_path, "w") as log_file:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=log_file,
                              stderr=subprocess.STDOUT, text=True, timeout=timeout_s)
    log = log_path.read_text(errors="replace")
    if proc.returncode < 0:
        raise SimulationError(f"ngspice killed by signal {-proc.returncode} on {path} (signal 9: out of memory?)")
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exit {proc.returncode} on {path}; see {name}.log")
    for line in log.splitlines():
        if re.search(r"^\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation interrupted" in line.lower():
            raise SimulationError(f"{path}: {line.strip()}")
        if "timestep too small" in line.lower():
            raise SimulationError(f"{path}: {line.strip()}")
    return parse_figures(log)


def load_wrdata(path, columns):
    """Read an ngspice wrdata file into named arrays (time first, then each vector)."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: expected {2 * len(columns)} columns, got {data.shape}")
    out = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        out[column] = data[:, 2 * index + 1]
    return out
