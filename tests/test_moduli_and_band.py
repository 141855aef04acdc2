"""The loop bench at every modulus from 10 to 14, and the band it takes from the calibration counts."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import loop  # noqa: E402
from hatchring import model  # noqa: E402
from hatchring.measure import MeasureError  # noqa: E402
from hatchring.waveform import Waveform  # noqa: E402

VDD = 1.8
STEP = 33e-12
EDGE = 80e-12
FIRST = 12.15e-9


def divider_edges(divide, lead_fraction, count=6):
    """Clock edges at divide times 50 MHz from 2 ns; div edges 250 ps after every divide-th one, and a
    first one at release, lead_fraction of a clock period ahead of where a counted edge would be."""
    period = 1 / (divide * loop.F_REF)
    clock = 2e-9 + period * np.arange(divide * count)
    counted = clock[divide - 1::divide] + 250e-12
    release = clock[0] + 250e-12 - lead_fraction * period
    return np.concatenate([[release], counted]), clock


@pytest.mark.parametrize("divide", loop.MODULI)
@pytest.mark.parametrize("lead_fraction", [0.05, 0.1, 0.3, 0.7])
def test_first_count_at_every_modulus(divide, lead_fraction):
    # at small leads the release falls after the first clock edge, and the first interval holds N - 1
    # clock edges, as the divider gives it at release
    div, clock = divider_edges(divide, lead_fraction)
    first = div[0]
    inside = clock[(clock >= first) & (clock < div[1])]
    assert len(inside) == (divide - 1 if lead_fraction * 1 / (divide * loop.F_REF) < 250e-12 else divide)
    assert loop.first_count(div, clock) == pytest.approx(divide - 1 + lead_fraction, abs=1e-9)


@pytest.mark.parametrize("divide", loop.MODULI)
def test_first_count_refuses_a_missing_clock_edge_at_every_modulus(divide):
    div, clock = divider_edges(divide, 0.1)
    with pytest.raises(MeasureError):
        loop.first_count(div, np.delete(clock, divide + 3))
    with pytest.raises(MeasureError):
        loop.first_count(div, np.delete(clock, [3, divide + 3]))


def levels(time, edges, period):
    corners = np.column_stack([edges - EDGE / 2, edges + EDGE / 2, edges + (period - EDGE) / 2,
                               edges + (period + EDGE) / 2]).ravel()
    return np.interp(time, corners, np.tile([0.0, VDD, VDD, 0.0], len(edges)), left=0.0, right=0.0)


def record(divide, errors, stop):
    """A wrdata record of a loop at modulus divide whose div edges lead the ref edges by errors."""
    ref = FIRST + loop.T_REF * np.arange(len(errors))
    time = np.arange(0, stop + STEP / 2, STEP)
    div = ref + errors
    steps = np.arange(divide) / divide
    clock = np.concatenate([d + steps * (following - d) for d, following in zip(div[:-1], div[1:])])
    columns = [time, levels(time, ref, loop.T_REF), levels(time, div, loop.T_REF), np.full_like(time, 0.5),
               levels(time, clock, loop.T_REF / divide), np.full_like(time, -2e-3)]
    names = ("time", "v(ref)", "v(xpll.div)", "v(xpll.vctrl)", "v(clk_out)", "i(vsupply)")
    return Waveform(names, np.column_stack(columns))


@pytest.mark.parametrize("divide", loop.MODULI)
def test_lock_is_judged_at_every_modulus(divide):
    k = np.arange(120)
    errors = np.where(k < 30, 400e-12, 20e-12)
    settled, figures = loop.settled_record(record(divide, errors, 2.0e-6), VDD, 2.0e-6, STEP, divide)
    assert settled and figures["locked"] == 1
    assert figures["clock_mhz"] == pytest.approx(50 * divide, rel=1e-3)
    assert figures["phase_error_ps"] == pytest.approx(20, abs=1)

    # the same record read at a modulus one off counts the wrong clock
    _, wrong = loop.settled_record(record(divide, errors, 2.0e-6), VDD, 2.0e-6, STEP,
                                   divide + (1 if divide < 14 else -1))
    assert wrong["locked"] == 0


@pytest.mark.parametrize("divide", loop.MODULI)
def test_loop_deck_sets_the_modulus_lines(tmp_path, divide):
    setting = blocks.Setting("tt", 1.8, 1.2, "header.spice", str(tmp_path / "cells.spice"), tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    deck = loop.write_deck(setting, 1, 0.52, divide=divide).read_text()
    line = next(text for text in deck.splitlines() if text.startswith("xpll "))
    lines = line.split()[10:16]
    assert lines[:2] == ["high", "low"]
    assert lines[2:] == ["high" if (divide >> bit) & 1 else "low" for bit in range(4)]


@pytest.mark.parametrize("divide", [9, 15])
def test_loop_deck_refuses_a_modulus_outside_the_range(tmp_path, divide):
    setting = blocks.Setting("tt", 1.8, 1.2, "header.spice", str(tmp_path / "cells.spice"), tmp_path)
    with pytest.raises(blocks.BlockError):
        loop.write_deck(setting, 1, 0.52, divide=divide)


def test_model_takes_a_first_count_of_one_edge_less_at_every_modulus():
    for divide in loop.MODULI:
        p = model.Parameters.from_dict(corner_data())
        for count in (divide - 0.9, divide - 1.01):
            assert model.Loop(p, 1, divide, 0.5, first_count=count) is not None
        with pytest.raises(model.ModelError, match="first_count"):
            model.Loop(p, 1, divide, 0.5, first_count=divide - 1.6)


def corner_data():
    sys.path.insert(0, str(ROOT / "tests"))
    from test_model import corner

    return corner()


# the band calibration keeps

def test_counts_are_div_edges_over_the_window():
    counts = model.calibration_counts([600e6, 550e6], 12, 50e6)
    assert counts == pytest.approx([64.0, 64 * 550 / 600])
    assert model.calibration_counts([550e6], 11, 50e6) == pytest.approx([64.0])


def test_band_search_keeps_the_nearest_and_the_lower_on_a_tie():
    # counts 41, 50, 59, 66 against 64, from the transistor calibration run at ss -20 C
    assert model.kept_band([41, 50, 59, 66]) == 3
    assert model.kept_band([57.9, 71.5, 81.8, 91.5]) == 0
    assert model.kept_band([48.0, 60.0, 68.0, 76.0]) == 1
    # a later band is kept only when strictly nearer, as the RTL compares
    assert model.kept_band([60.0, 68.0, 75.0, 80.0]) == 0
    assert model.kept_band([50.0, 62.0, 66.0, 70.0]) == 1


def test_echoed_value_is_read_once_and_must_be_a_number():
    log = "Circuit: tap\ntap_band0_v = 5.463964e-01\ntap_band1_v = 5.452e-01\n"
    assert blocks._echoed(log, "tap_band0_v") == pytest.approx(0.5463964)
    for bad in ("", "tap_band0_v = 1\ntap_band0_v = 2\n", "tap_band0_v = nan\n", "tap_band0_v = v(vctrl)\n"):
        with pytest.raises(blocks.BlockError):
            blocks._echoed(bad, "tap_band0_v")
