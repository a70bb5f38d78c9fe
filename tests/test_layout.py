import importlib.util
import re
from pathlib import Path

import pytest

gdstk = pytest.importorskip("gdstk")

ROOT = Path(__file__).resolve().parent.parent
PORTS = "pgate_base pgate0 pgate1 pgate2 pgate3 ngate_base ngate0 ngate1 ngate2 ngate3 pad vdd vss".split()


def load_script():
    spec = importlib.util.spec_from_file_location("drv_slice_layout", ROOT / "layout" / "drv_slice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_devices():
    """Width, length and multiplier of every device line of the slice's schematic."""
    devices = {}
    for line in (ROOT / "circuits" / "drv_slice.sp").read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].startswith("x"):
            continue
        values = dict(re.findall(r"(\w+)=([\d.]+)", line.split("$")[0]))
        devices[fields[0]] = (float(values["w"]), float(values["l"]), int(values.get("m", 1)))
    return devices


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    script = load_script()
    path = tmp_path_factory.mktemp("gds") / "drv_slice.gds"
    script.main(["--gds", str(path)])
    return script, gdstk.read_gds(str(path)).top_level()[0]


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def test_every_port_is_labelled_once_on_metal(drawn):
    _, cell = drawn
    labels = cell.get_labels(depth=0)
    assert sorted(label.text for label in labels) == sorted(PORTS)
    assert {(label.layer, label.texttype) for label in labels} <= {(68, 5), (69, 5), (72, 5)}


def test_resistor_bodies_keep_the_schematic_sizes(drawn):
    script, cell = drawn
    devices = schematic_devices()
    bodies = sorted((round(x1 - x0, 3), round(y1 - y0, 3)) for (x0, y0), (x1, y1) in boxes(cell, script.POLY_RES))
    wanted = sorted((w, l) for name, (w, l, _) in devices.items() if name.startswith("xr"))
    assert bodies == wanted


def test_switches_keep_the_schematic_width(drawn):
    script, _ = drawn
    devices = schematic_devices()
    for name, pfet, nfet, _ in script.LEGS:
        suffix = "base" if name == "base" else name
        for kind, (width, fingers) in (("p", pfet), ("n", nfet)):
            w, _, m = devices[f"x{kind}{suffix}"]
            assert width * fingers == pytest.approx(w * m), f"x{kind}{suffix}"


def test_legs_table_matches_the_schematic_resistors():
    script = load_script()
    devices = schematic_devices()
    for name, _, _, (width, length) in script.LEGS:
        suffix = "base" if name == "base" else name
        assert devices[f"xr{suffix}"][:2] == (width, length)


def test_every_shape_is_on_the_manufacturing_grid(drawn):
    _, cell = drawn
    for polygon in cell.get_polygons():
        for x, y in polygon.points:
            assert abs(x / 0.005 - round(x / 0.005)) < 1e-6 and abs(y / 0.005 - round(y / 0.005)) < 1e-6


def test_a_short_resistor_in_the_table_shows_in_the_drawing(tmp_path):
    script = load_script()
    script.LEGS = [leg if leg[0] != "1" else ("1", leg[1], leg[2], (0.69, 6.56)) for leg in script.LEGS]
    path = tmp_path / "short.gds"
    script.main(["--gds", str(path)])
    cell = gdstk.read_gds(str(path)).top_level()[0]
    lengths = sorted(round(y1 - y0, 3) for (x0, y0), (x1, y1) in boxes(cell, script.POLY_RES))
    assert 14.23 not in lengths and lengths.count(6.56) == 2
