import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
METAL = {(69, 5): (69, 20), (70, 5): (70, 20)}


def schematic_ports():
    for line in (ROOT / "spice" / "charge_pump.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "charge_pump"]:
            return words[2:]
    raise ValueError("no .subckt charge_pump line")


@pytest.fixture(scope="module")
def top_cell(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "charge_pump.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "charge_pump.py"), str(path)], check=True)
    cells = gdstk.read_gds(str(path)).top_level()
    assert [cell.name for cell in cells] == ["charge_pump"]
    return cells[0]


def test_every_port_labelled_on_its_metal(top_cell):
    ports = schematic_ports()
    assert len(ports) == 12
    labels = {label.text: label for label in top_cell.labels}
    assert sorted(labels) == sorted(ports)
    for port in ports:
        label = labels[port]
        layer, datatype = METAL[(label.layer, label.texttype)]
        shapes = top_cell.get_polygons(layer=layer, datatype=datatype)
        assert any(shape.contain(label.origin) for shape in shapes), port


def test_coordinates_on_the_kit_grid(top_cell):
    for polygon in top_cell.polygons:
        for x, y in polygon.points:
            assert abs(x * 200 - round(x * 200)) < 1e-6 and abs(y * 200 - round(y * 200)) < 1e-6
