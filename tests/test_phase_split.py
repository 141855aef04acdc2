import numpy as np
import pytest

from hatchring import phase_split
from hatchring.measure import MeasureError

PERIOD = 20e-9
VDD = 1.8
UP_A = 34e-6
DOWN_A = 35e-6
LEAK_A = 20e-9
RESET = 300e-12


def pulse(time, start, width, level=VDD):
    return np.where((time >= start) & (time < start + width), level, 0.0)


def record(errors, first=30e-9, step=1e-12):
    """Div edges a period apart, ref ahead of each by its error; up from ref, dn from div, both held the
    reset width past the later edge, and the pump's currents plus a steady leakage into vctrl."""
    div = first + PERIOD * np.arange(len(errors))
    ref = div - np.asarray(errors)
    time = np.arange(div[0] - PERIOD, div[-1] + PERIOD, step)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for r, d in zip(ref, div):
        end = max(r, d) + RESET
        up += pulse(time, r, end - r)
        dn += pulse(time, d, end - d)
    current = LEAK_A + DOWN_A * (dn > VDD / 2) - UP_A * (up > VDD / 2)
    return time, current, up, dn, ref, div


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert phase_split.window_mean(time, time, 0.25, 0.75) == pytest.approx(0.5)


def test_overlap_of_two_pulses():
    time = np.arange(0, 10e-9, 1e-12)
    first = pulse(time, 2e-9, 1e-9)
    second = pulse(time, 2.4e-9, 2e-9)
    assert phase_split.high_overlap(time, first, second, VDD / 2, 0, 9e-9) == pytest.approx(0.6e-9, abs=2e-12)


def test_cycles_give_widths_and_mean_current():
    errors = np.array([-50e-12, 0.0, 40e-12, 90e-12])
    rows = phase_split.cycles(*record(errors), VDD / 2, PERIOD)
    assert rows[:, 0] == pytest.approx(errors, abs=1e-15)
    expected = LEAK_A + (DOWN_A * (RESET + np.maximum(-errors, 0)) - UP_A * (RESET + np.maximum(errors, 0))) / PERIOD
    assert rows[:, 1] == pytest.approx(expected, rel=1e-3)
    assert rows[:, 2] == pytest.approx(np.full(len(errors), RESET), abs=2e-12)


def test_known_causes_give_known_terms():
    # a lagging div draws the excess up current; the balance lies where that meets the overlap's
    # excess dn current and the leakage, and the twin run moves it by the receivers' offset
    receiver = 37e-12
    errors = np.arange(-40e-12, 200e-12, 10e-12)
    rows = phase_split.cycles(*record(errors), VDD / 2, PERIOD)
    zero, slope = phase_split.balance_zero(rows[:, 0], rows[:, 1])
    expected = ((DOWN_A - UP_A) * RESET + LEAK_A * PERIOD) / UP_A
    assert zero == pytest.approx(expected, abs=0.2e-12)
    assert slope == pytest.approx(-UP_A / PERIOD, rel=1e-3)

    terms = phase_split.split(zero + receiver, zero, slope, LEAK_A, UP_A, DOWN_A, RESET, PERIOD)
    assert terms["receiver"] == pytest.approx(receiver)
    assert terms["mismatch"] == pytest.approx((DOWN_A - UP_A) * RESET / UP_A, rel=1e-3)
    assert terms["leakage"] == pytest.approx(LEAK_A * PERIOD / UP_A, rel=1e-3)
    assert terms["switching"] == pytest.approx(0.0, abs=0.2e-12)
    assert terms["sum"] + terms["switching"] == pytest.approx(terms["total"])


def test_zero_outside_the_sweep_raises():
    errors = np.arange(-40e-12, 20e-12, 10e-12)
    currents = -UP_A / PERIOD * (errors - 60e-12)
    with pytest.raises(MeasureError, match="crosses zero 0 times"):
        phase_split.balance_zero(errors, currents)


def test_current_rising_through_zero_raises():
    errors = np.arange(-40e-12, 60e-12, 10e-12)
    with pytest.raises(MeasureError, match="not falling once"):
        phase_split.balance_zero(errors, UP_A / PERIOD * errors + 1e-9)


def test_rising_slope_is_refused_by_split():
    with pytest.raises(MeasureError):
        phase_split.split(60e-12, 20e-12, 1.0, LEAK_A, UP_A, DOWN_A, RESET, PERIOD)


def test_sample_deck_places_xpll_first_at_top_level(tmp_path):
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import phase_error_causes

    deck = tmp_path / "loop.sp"
    deck.write_text("\n".join([
        "title", '.include "header.spice"', '.include "/x/spice/pll.spice"',
        ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X", "X0 X A VGND VNB nfet", ".ends",
        "vsupply vdd 0 1.8", "xtie_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2",
        "xpll vdd vbg ref clk_out high rstb pgood 0 pll", ".end"]))
    phase_error_causes.sample_deck(deck, tmp_path / "sample.spice")
    lines = deck.read_text().splitlines()
    assert lines[1] == f'.include "{tmp_path / "sample.spice"}"'
    assert lines[2] == '.include "pll_sample.spice"'
    assert lines.index("xpll vdd vbg ref clk_out high rstb pgood 0 pll_sample") == 7
    assert lines[8].startswith("xtie_high")
