import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import loop  # noqa: E402
from hatchring import ripple  # noqa: E402
from hatchring.measure import MeasureError  # noqa: E402


def edges(errors, offsets):
    ref = 10e-9 + np.arange(100) / 50e6
    out = 10.2e-9 + np.arange(1200) / 600e6 + offsets
    return ref, ref + errors, out


def test_checks_fall_at_whole_ripple_periods():
    assert ripple.ripple_checks(1.1e-6, 2e-6) == pytest.approx([1.26e-6, 1.46e-6, 1.66e-6, 1.86e-6])
    assert ripple.ripple_checks(1.26e-6, 1.3e-6) == pytest.approx([1.26e-6])
    with pytest.raises(MeasureError, match="no whole ripple period"):
        ripple.ripple_checks(1.27e-6, 1.4e-6)


def test_periodicity_reads_a_drifting_phase_error():
    drift = np.arange(100) * 0.5e-12
    figures = ripple.loop_ripple_figures(*edges(drift, np.zeros(1200)), 1.06e-6, 1.86e-6, 600e6)

    # 40 cycles from the first ripple period's middle to the last one's
    assert figures["periodicity_ps"] == pytest.approx(15.0, abs=0.01)
    assert figures["phase_error_pp_ps"] == pytest.approx(19.5, abs=0.01)


@pytest.mark.parametrize("first, second", [(30e-12, -5e-12), (-5e-12, 30e-12)])
def test_steady_ripple_repeats(first, second):
    errors = np.where((np.arange(100) % 10) < 5, first, second)
    figures = ripple.loop_ripple_figures(*edges(errors, np.zeros(1200)), 1.06e-6, 1.86e-6, 600e6)
    assert figures["periodicity_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["phase_error_pp_ps"] == pytest.approx(35.0, abs=0.01)


def test_window_without_clock_edges_fails():
    ref, div, out = edges(np.zeros(100), np.zeros(1200))
    with pytest.raises(MeasureError, match="clk_out edges"):
        ripple.loop_ripple_figures(ref, div, out[:10], 1.06e-6, 1.86e-6, 600e6)


def deck(tmp_path, where):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    folder = tmp_path / str(where)
    folder.mkdir()
    setting = blocks.Setting(corner="ss", vdd=1.71, vbg=1.2, header="header.spice", netlist=str(netlist), folder=folder)
    return loop.write_deck(setting, 3, 0.559, ripple=where).read_text().splitlines()


def test_clock_ripple_stays_off_the_regulator(tmp_path):
    lines = deck(tmp_path, "clock")
    assert "vsupply vdd 0 1.71" in lines
    assert "vclock_supply vdd_clock 0 pulse(1.71 1.6600 60n 1n 1n 99n 200n)" in lines
    pll = next(line for line in lines if line.startswith("xpll"))
    assert pll.split()[1:3] == ["vdd", "vdd_clock"]

    # N = 12 is 0011 from n0: the modulus lines come from the clock path's buffers
    assert pll.split()[12:16] == ["clock_low", "clock_low", "clock_high", "clock_high"]


def test_regulator_ripple_stays_off_the_clock_path(tmp_path):
    lines = deck(tmp_path, "regulator")
    assert "vsupply vdd 0 pulse(1.71 1.6600 60n 1n 1n 99n 200n)" in lines
    assert "vclock_supply vdd_clock 0 1.71" in lines


def test_plain_deck_has_one_supply(tmp_path):
    lines = deck(tmp_path, None)
    assert not any(line.startswith(("vclock_supply", "xtie_clock")) for line in lines)
    assert next(line for line in lines if line.startswith("xpll")).split()[1:3] == ["vdd", "vdd"]


def test_unknown_ripple_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="none of"):
        deck(tmp_path, "reference")
