import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import area_estimate  # noqa: E402

CASES = Path(__file__).parent / "cases" / "area"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def tiny():
    subcircuits = area_estimate.read_subcircuits([CASES / "tiny.spice"])
    sizes = area_estimate.read_lef_sizes(CASES / "tiny.lef")
    return subcircuits, sizes


def tiny_area(halo):
    # pfet of 2 fingers 2 um wide, 0.5 um gates, 0.3 um strips: 2 x (2 x 0.5 + 3 x 0.3)
    pfet = (2 + 2 * halo) * (1.9 + 2 * halo)
    resistor = (0.69 + 2 * halo) * (10 + 2 * halo)
    units = 2 * (2 + 2 * halo) * (1.6 + 2 * halo)
    return pfet + resistor + units + 200 + 1.38 * 2.72


def test_block_with_no_halo_is_its_bodies():
    subcircuits, sizes = tiny()
    found = area_estimate.devices("block", subcircuits, sizes)
    assert [device.kind for device in found].count("mos") == 3
    assert area_estimate.area_um2(found, 0.0) == pytest.approx(3.8 + 6.9 + 200 + 3.7536 + 6.4)


def test_block_with_one_um_halo():
    subcircuits, sizes = tiny()
    found = area_estimate.devices("block", subcircuits, sizes)
    assert area_estimate.area_um2(found, 1.0) == pytest.approx(280.4336)
    assert area_estimate.area_um2(found, 0.5) == pytest.approx(tiny_area(0.5))


def test_mim_capacitance_from_kit_density():
    subcircuits, sizes = tiny()
    found = area_estimate.devices("block", subcircuits, sizes)
    density = area_estimate.read_mim_density(CASES / "mim_density.spice")
    assert density == pytest.approx((2e-15, 2e-16))
    # m = 2 of 10 x 10 and one 10 x 5, area and perimeter
    assert area_estimate.mim_capacitance(found, density) == pytest.approx(522e-15)


def test_stacked_mim_takes_the_larger_layer_in_both_orders():
    lower = area_estimate.Device("mim", "here", 10, 10, layer="m3")
    upper = area_estimate.Device("mim", "here", 10, 4, count=3, layer="m4")
    assert area_estimate.mim_um2([lower, upper]) == pytest.approx(120)
    lower = area_estimate.Device("mim", "here", 10, 20, layer="m3")
    assert area_estimate.mim_um2([upper, lower]) == pytest.approx(200)


def test_calibration_recovers_the_halo():
    subcircuits, sizes = tiny()
    blocks = {"block": area_estimate.devices("block", subcircuits, sizes),
              "unit": area_estimate.devices("unit", subcircuits, sizes)}
    unit = (2 + 2 * 0.8) * (1.6 + 2 * 0.8)
    halo = area_estimate.calibrate(blocks, {"block": tiny_area(0.8), "unit": unit})
    assert halo == pytest.approx(0.8, abs=1e-9)


def test_calibration_fails_when_no_halo_fits():
    subcircuits, sizes = tiny()
    blocks = {"block": area_estimate.devices("block", subcircuits, sizes)}
    with pytest.raises(area_estimate.AreaError):
        area_estimate.calibrate(blocks, {"block": 100.0})
    with pytest.raises(area_estimate.AreaError):
        area_estimate.calibrate(blocks, {})


def test_estimate_counts_placements_and_uses_measured_area():
    subcircuits, sizes = tiny()
    density = (2e-15, 2e-16)
    halo, rows = area_estimate.estimate(["block", "unit"], subcircuits, sizes, density,
                                        {"unit": (2 + 2) * (1.6 + 2)}, top="top")
    assert halo == pytest.approx(1.0)
    by_name = {row["block"]: row for row in rows}
    assert by_name["block"]["placed"] == 2
    assert by_name["block"]["estimate_um2"] == pytest.approx(280.4336)
    assert by_name["block"]["overhead"] == pytest.approx((15.6 + 32.28 + 28.8) / (3.8 + 6.9 + 6.4))
    # a listed block inside another is counted in its parent's area alone
    assert by_name["unit"]["placed"] == 0
    assert area_estimate.total_um2(rows) == pytest.approx(2 * 280.4336)


def test_garbled_number_fails():
    with pytest.raises(area_estimate.AreaError):
        area_estimate.read_subcircuits([CASES / "garbled_value.spice"])


@pytest.mark.parametrize("case", ["missing_diffusion.spice", "unknown_device.spice", "ideal_resistor.spice",
                                  "multiplied_subcircuit.spice"])
def test_unreadable_device_fails(case):
    with pytest.raises(area_estimate.AreaError):
        subcircuits = area_estimate.read_subcircuits([CASES / case])
        area_estimate.devices("block", subcircuits, {})


def test_subcircuit_without_ends_fails():
    with pytest.raises(area_estimate.AreaError):
        area_estimate.read_subcircuits([CASES / "no_ends.spice"])


def test_missing_netlist_fails():
    with pytest.raises(OSError):
        area_estimate.read_subcircuits([CASES / "absent.spice"])


def test_kit_cell_missing_from_lef_fails():
    subcircuits, _ = tiny()
    with pytest.raises(area_estimate.AreaError):
        area_estimate.devices("block", subcircuits, {"sky130_fd_sc_hd__inv_2": (1.38, 2.72)})


def test_garbled_lef_fails():
    with pytest.raises(area_estimate.AreaError):
        area_estimate.read_lef_sizes(CASES / "garbled.lef")


def test_density_missing_fails():
    with pytest.raises(area_estimate.AreaError):
        area_estimate.read_mim_density(CASES / "tiny.lef")


def test_project_table(tmp_path):
    table = tmp_path / "area.csv"
    area_estimate.main(["--csv", str(table),
                        "--lef", str(KIT / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"),
                        "--mim", str(KIT / "libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice")])
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# generated by tools/area_estimate.py")
    blocks = [line.split(",")[0] for line in lines[2:]]
    assert blocks[-1] == "total"
    assert {"regulator", "charge_pump", "cp_bias", "delay_cell", "pfd"} <= set(blocks)
