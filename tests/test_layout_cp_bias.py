import importlib.util
import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "cp_bias.py"
SCHEMATIC = ROOT / "spice" / "cp_bias.spice"
MET2 = (69, 20)
MET2_LABEL = (69, 5)


def load_script():
    spec = importlib.util.spec_from_file_location("cp_bias_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_ports():
    for line in SCHEMATIC.read_text().splitlines():
        if line.startswith(".subckt cp_bias"):
            return line.split()[2:]
    raise AssertionError("no .subckt cp_bias line")


@pytest.fixture(scope="module")
def top(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "cp_bias.gds"
    subprocess.run([sys.executable, str(SCRIPT), str(path)], check=True, capture_output=True)
    cells = gdstk.read_gds(str(path)).top_level()
    assert len(cells) == 1
    return cells[0]


def test_top_cell_name(top):
    assert top.name == "cp_bias"


def test_every_port_labelled_on_met2(top):
    labels = {label.text: label.origin for label in top.labels
              if (label.layer, label.texttype) == MET2_LABEL}
    ports = schematic_ports()
    assert ports == ["vreg", "en", "nbias", "pbias", "vss"]
    assert sorted(labels) == sorted(ports)
    met2 = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == MET2]
    for port, origin in labels.items():
        assert any(polygon.contain(origin) for polygon in met2), port


def test_coordinates_on_grid(top):
    for polygon in top.polygons:
        for x, y in polygon.points:
            assert abs(x / 0.005 - round(x / 0.005)) < 1e-6
            assert abs(y / 0.005 - round(y / 0.005)) < 1e-6


def test_no_output_path_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("first, second, net, fails", [
    ((0, 0, 0.17, 1), (0.27, 0, 0.44, 1), "b", True),    # 0.10 between two nets
    ((0.27, 0, 0.44, 1), (0, 0, 0.17, 1), "b", True),    # same, other order
    ((0, 0, 0.17, 1), (0.34, 0, 0.51, 1), "b", False),   # exactly li.3
    ((0, 0, 0.17, 1), (0.27, 0, 0.44, 1), "a", True),    # one net, a notch
    ((0, 0, 0.17, 1), (0.17, 0, 0.34, 1), "a", False),   # one net, touching
])
def test_routing_check(first, second, net, fails):
    module = load_script()
    drawing = module.Drawing()
    drawing.rect("li", *first, "a")
    drawing.rect("li", *second, net)
    if fails:
        with pytest.raises(RuntimeError):
            drawing.check()
    else:
        drawing.check()


def test_off_grid_and_empty_rectangles_rejected():
    module = load_script()
    drawing = module.Drawing()
    with pytest.raises(ValueError):
        drawing.rect("li", 0, 0, 0, 1, "a")
    assert module.snap(0.1234) == 0.125
