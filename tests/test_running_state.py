import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import loop  # noqa: E402

NETLIST = """* cells
.subckt regulator vdd vbg en vreg pgood vss
xmpass vreg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8000 l=0.5 nf=400
xrb taplow fb vss regulator_string5
cwire_pg pg vss 10f $ estimated wire load
.ends regulator
.subckt cp_bias vreg en nbias pbias vss
X0 net_3_79_47_61 net_4_98_4_31 vss sky130_fd_pr__res_high_po_0p69 l=41.3
X1 pbias drive force
+ vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 w=10 l=0.5
C0 drive 0 1.2f
.ends cp_bias
.subckt replica_bias vreg vctrl band0 band1 nbias vbn vss
xa1 vbn vctrl atail vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=1
.ends replica_bias
.subckt delay_cell vreg inp inn outp outn vctrl vbn band0 band1 vss
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.5 nf=3
.ends delay_cell
"""


def test_subckt_nodes_leave_out_ports_and_ground():
    assert blocks.subckt_nodes(NETLIST, "regulator") == ["pg", "taplow", "fb"]
    assert blocks.subckt_nodes(NETLIST, "cp_bias") == ["net_3_79_47_61", "net_4_98_4_31", "drive", "force"]


def test_subckt_nodes_of_a_missing_cell_raise():
    with pytest.raises(blocks.BlockError):
        blocks.subckt_nodes(NETLIST, "charge_pump")


def test_state_nodes_map_the_oscillator_deck_onto_pll():
    averaged, instant = blocks.state_nodes(NETLIST)
    assert ("vreg", "vreg") in averaged
    assert ("xregulator.pg", "xregulator.pg") in averaged
    assert ("xbias.drive", "xcp_bias.drive") in averaged
    assert ("xreplica.atail", "xreplica_bias.atail") in averaged
    assert ("n0", "n0r") in instant and ("p3", "p3") in instant
    assert ("xring.xstage3.tail", "xring.xstage3.tail") in instant


def test_running_state_averages_bias_over_whole_periods_and_takes_the_ring_at_the_end(tmp_path):
    period = 1 / 600e6
    time = np.arange(0, 300e-9, period / 50)
    swing = np.sin(2 * np.pi * time / period)
    ring = np.column_stack([time, 0.9 + 0.4 * swing, 0.9 - 0.4 * swing])
    np.savetxt(tmp_path / "held.txt", ring, header="time v(p3) v(n3)", comments="")

    # vreg ripples at twice the ring frequency around its running level
    vreg = 1.41 + 0.01 * np.cos(4 * np.pi * time / period)
    table = np.column_stack([time, vreg, 0.9 + 0.4 * swing])
    np.savetxt(tmp_path / "held_state_0.txt", table, header="time v(vreg) v(n0)", comments="")
    state = blocks.running_state(tmp_path, "held", [("vreg", "vreg")], [("n0", "n0r")], 300e-9)
    assert state["vreg"] == pytest.approx(1.41, abs=1e-5)
    assert state["n0r"] == pytest.approx(0.9 + 0.4 * swing[-1])


def test_running_state_refuses_a_missing_node(tmp_path):
    period = 1 / 600e6
    time = np.arange(0, 100e-9, period / 50)
    swing = np.sin(2 * np.pi * time / period)
    np.savetxt(tmp_path / "held.txt", np.column_stack([time, swing, -swing]), header="time v(p3) v(n3)",
               comments="")
    np.savetxt(tmp_path / "held_state_0.txt", np.column_stack([time, swing]), header="time v(vreg)", comments="")
    with pytest.raises(blocks.BlockError):
        blocks.running_state(tmp_path, "held", [("vreg", "vreg"), ("vbn", "vbn")], [], 100e-9)


def test_loop_deck_starts_from_the_state(tmp_path):
    setting = blocks.Setting("tt", 1.8, 1.2, "header.spice", str(tmp_path / "cells.spice"), tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    state = {"vreg": 1.4137, "xcp_bias.drive": 1.1, "p0": 0.61, "n0r": 1.19}
    deck = loop.write_deck(setting, 1, 0.52, state=state).read_text()
    assert ".ic v(xpll.vreg)=1.413700" in deck
    assert ".ic v(xpll.xcp_bias.drive)=1.100000" in deck
    assert ".ic v(xpll.vctrl)=0.5200" in deck

    # the ring starts swinging from the state, with no kick
    assert ".ic v(xpll.p0)=0.610000" in deck
    assert "v(xpll.p0)=1.3" not in deck
    assert "v(xpll.p0)=1.3 v(xpll.n0r)=0.7" in loop.write_deck(setting, 1, 0.52).read_text()


def test_ic_on_a_missing_node_voids_the_run():
    log = ["Circuit: hatchring closed loop at tt", "Warning : IC on non-existent node - xpll.pgood, ignored"]
    assert blocks.spice_errors(log) == [log[1]]
    assert blocks.spice_errors(log[:1]) == []
