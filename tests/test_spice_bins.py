import re
import shutil

import numpy as np
import pytest

from benches import spice

COMBINED = spice.PDK_ROOT / "sky130A" / "libs.tech" / "combined"


def header_text(corner="tt"):
    """The include lines that signoff writes for a corner, with nominal passives."""
    continuous = COMBINED / "continuous"
    names = [f"parameters_fet_{corner}", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
             "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {continuous / name}.spice" for name in names]
    lines += [f".include {COMBINED / 'corners' / corner}.spice",
              f".include {COMBINED / 'corners' / corner / 'specialized_cells.spice'}",
              f".include {COMBINED / 'rescap' / 'res_typical__cap_typical.spice'}",
              f".include {COMBINED / 'rescap' / 'res_typical__cap_typical__lin.spice'}",
              ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


MODELS = """.subckt dev_a d g s b
.param l = 1 w = 1
M1 d g s b model_a l = {l} w = {w}
.model model_a.1 nmos
+ lmin = 1.5e-07 lmax = 5e-07 wmin = 4.2e-07 wmax = 1e-06
+ vth0 = 1
.model model_a.2 nmos
+ lmin = 1.5e-07 lmax = 5e-07 wmin = 1e-06 wmax = 5e-06
+ vth0 = 2
.model model_a.3 nmos
+ lmin = 5e-07 lmax = 1e-06 wmin = 4.2e-07 wmax = 1e-06
+ vth0 = 3
.ends dev_a
.subckt dev_b d g s b
.model model_b.1 pmos
+ lmin = 1.5e-07 lmax = 5e-07 wmin = 4.2e-07 wmax = 1e-06
.ends dev_b
"""


def test_spice_numbers():
    assert spice.spice_number("420000u") == pytest.approx(0.42)
    assert spice.spice_number("1e+06u") == pytest.approx(1.0)
    assert spice.spice_number("3.56") == 3.56
    assert spice.spice_number("10meg") == pytest.approx(1e7)
    assert spice.spice_number("2n") == pytest.approx(2e-9)
    assert spice.spice_number("{w}") is None
    assert spice.spice_number("abc") is None


def test_device_sizes_reads_instances():
    text = "x1 a b c d dev_a w=0.42\n+ l=0.15 m=4\nX2 a b c d dev_a w = 2 l = 0.15 nf=2\nx3 a b dev_c w=1 l=1\n"
    sizes = spice.device_sizes([text], {"dev_a", "dev_b"})
    assert set(sizes) == {"dev_a"}
    assert any(abs(l - 0.15e-6) < 1e-12 and abs(w - 0.42e-6) < 1e-12 for l, w in sizes["dev_a"])
    assert any(abs(w - 1e-6) < 1e-12 for _, w in sizes["dev_a"])  # two fingers of 2 um
    assert spice.device_sizes(["x1 a b c d dev_a w={width} l=0.15\n"], {"dev_a"}) == {"dev_a": None}


def test_prune_keeps_only_used_bins():
    text = spice.prune_models(MODELS, {"dev_a": {(0.15e-6, 0.5e-6)}})
    assert "model_a.1" in text and "model_a.2" not in text and "model_a.3" not in text
    assert "vth0 = 1" in text and "vth0 = 2" not in text
    assert "model_b.1" in text  # unused device left alone
    assert text.count(".ends") == 2


def test_prune_keeps_both_bins_at_an_edge_and_all_for_unknown_sizes():
    edge = spice.prune_models(MODELS, {"dev_a": {(0.15e-6, 1e-6)}})
    assert "model_a.1" in edge and "model_a.2" in edge and "model_a.3" not in edge
    unknown = spice.prune_models(MODELS, {"dev_a": None})
    assert unknown == MODELS


def test_pruned_header_fails_without_models(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(spice.SimulationError):
        spice.pruned_header(header, ["x1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"], tmp_path / "run")
    header.write_text(f".include {tmp_path / 'missing' / 'models_fet.spice'}\n")
    with pytest.raises(spice.SimulationError):
        spice.pruned_header(header, ["x1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"], tmp_path / "run")


CELLS = """.subckt chain in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=2 mult=2
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
xn3 out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5
.ends
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_pruned_models_give_identical_waveforms(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(header_text())
    pruned = spice.pruned_header(header, [CELLS], tmp_path / "pruned")
    assert pruned.stat().st_size < 2000
    models = (tmp_path / "pruned" / "models_fet.pruned.spice").read_text()
    for device in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"):
        body = re.split(rf"\.subckt\s+sky130_fd_pr__{device}\s", models)[1].split(".ends")[0]
        assert 1 <= body.count(".model") <= 4

    def deck(path):
        return (f"* bins\n.include {path}\n{CELLS}vdd vdd 0 1.8\n"
                "vin in 0 pulse(0 1.8 100p 30p 30p 400p 1n)\nxc in out vdd 0 chain\ncl out 0 5f\n"
                ".control\ntran 2p 2n\nwrdata out.txt v(out) i(vdd)\n.endc\n.end\n")

    spice.run(deck(header), tmp_path / "full", "full")
    spice.run(deck(pruned), tmp_path / "small", "small")
    full = (tmp_path / "full" / "out.txt").read_bytes()
    assert full == (tmp_path / "small" / "out.txt").read_bytes()
    assert np.loadtxt(tmp_path / "full" / "out.txt").shape[0] > 100


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_run_reports_its_own_usage(tmp_path):
    usage = {}
    deck = "* usage\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    spice.run(deck, tmp_path, "usage", usage=usage)
    assert 0 <= usage["cpu_s"] < 10
    assert 1 < usage["peak_rss_mb"] < 2000
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nr1 a\n.end\n", tmp_path, "broken")
