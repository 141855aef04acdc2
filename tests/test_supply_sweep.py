import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import loop  # noqa: E402
import supply_sweep as sweep  # noqa: E402
from hatchring import loop_figures, ripple, waveform  # noqa: E402
from hatchring.measure import MeasureError  # noqa: E402
from hatchring.waveform import Waveform  # noqa: E402

CASES = ROOT / "tests" / "cases" / "supply_sweep"
VDD = 1.71
RING = 1.6667e-9
EDGE = 40e-12


def corners(edges, period):
    """Corner times and levels (0 or 1) of a square wave rising at edges, high for half of each period."""
    edges = np.asarray(edges)
    times = np.column_stack([edges - EDGE / 2, edges + EDGE / 2, edges + (period - EDGE) / 2,
                             edges + (period + EDGE) / 2]).ravel()
    return times, np.tile([0.0, 1.0, 1.0, 0.0], len(edges))


def record(columns, stop):
    """A wrdata-like table on the union of every column's corner times, so that crossings are exact."""
    grid = np.unique(np.round(np.concatenate([[0.0, stop]] + [times for times, _ in columns.values()]) * 1e16))
    grid = grid[(grid >= 0) & (grid <= round(stop * 1e16))] * 1e-16
    data = [grid] + [np.interp(grid, times, values) for times, values in columns.values()]
    return Waveform(("time", *columns), np.column_stack(data))


def edges_from(periods, first=0.5e-9):
    return first + np.concatenate([[0.0], np.cumsum(periods)])


def supply_table(ring_periods, out_periods, stop, vreg_pp=2e-3):
    """Ring and clk_out edges from their periods, and vreg as a triangle of vreg_pp from 80 ns, 1.3 V before."""
    ring_times, ring = corners(edges_from(ring_periods), RING)
    out_times, out = corners(edges_from(out_periods, 0.65e-9), RING)
    vreg_times = np.array([0.0, 79e-9, 80e-9, 80e-9 + (stop - 80e-9) / 2, stop])
    vreg = np.array([1.3, 1.3, 1.4, 1.4 + vreg_pp, 1.4])
    columns = {"v(p3)": (ring_times, 0.9 + 0.4 * (ring - 0.5)), "v(n3r)": (ring_times, 0.9 - 0.4 * (ring - 0.5)),
               "v(clk_out)": (out_times, VDD * out), "v(vreg)": (vreg_times, vreg),
               "v(vctrl)": (np.array([0.0, stop]), np.array([0.52, 0.52]))}
    return record(columns, stop)


def periods_with(count, changes, start_up=60e-12):
    """count ring periods, the first 42 (to about 70 ns) start_up long, with changes {index: extra}."""
    periods = np.full(count, RING)
    periods[:42] += start_up
    for index, extra in changes.items():
        periods[index] += extra
    return periods


# transient points

@pytest.mark.parametrize("long_first", [True, False])
def test_transient_figures_pick_the_spread_in_either_order(long_first):
    stop = 180e-9
    ring_changes = {60: 3e-12, 80: -2e-12} if long_first else {60: -2e-12, 80: 3e-12}
    out_changes = {70: 4e-12, 90: -4e-12} if long_first else {70: -4e-12, 90: 4e-12}
    table = supply_table(periods_with(110, ring_changes), periods_with(110, out_changes), stop)
    figures = sweep.transient_figures(table, VDD, 80e-9, stop, True)
    assert figures["ring_jitter_pp_ps"] == pytest.approx(5.0, abs=0.01)
    assert figures["out_jitter_pp_ps"] == pytest.approx(8.0, abs=0.01)
    assert figures["vreg_ripple_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["periodicity"].startswith("vreg 0.000 mV")


def test_transient_figures_leave_out_the_start_up():
    table = supply_table(periods_with(110, {}, start_up=60e-12), periods_with(110, {}), 180e-9)
    figures = sweep.transient_figures(table, VDD, 80e-9, 180e-9, False)
    assert figures["ring_jitter_pp_ps"] == pytest.approx(0.0, abs=0.01)
    assert "periodicity" not in figures


def test_transient_figures_refuse_a_short_record():
    table = supply_table(periods_with(110, {}), periods_with(110, {}), 150e-9)
    with pytest.raises(MeasureError, match="before the stop time"):
        sweep.transient_figures(table, VDD, 80e-9, 180e-9, True)


def test_transient_figures_refuse_a_lost_edge():
    periods = periods_with(110, {70: RING})
    table = supply_table(periods, periods_with(110, {}), 180e-9)
    with pytest.raises(MeasureError, match="lost or extra edge"):
        sweep.transient_figures(table, VDD, 80e-9, 180e-9, True)


def test_window_refuses_too_few_edges():
    with pytest.raises(MeasureError, match="3 ring edges"):
        sweep.window(np.array([1e-9, 81e-9, 82e-9, 83e-9]), 80e-9, 90e-9, 10, "ring")


def test_garbled_record_fails():
    with pytest.raises(waveform.WaveformError, match="not a number"):
        waveform.read(CASES / "garbled_supply.txt")


def test_missing_record_fails(tmp_path):
    run = sweep.Run("sine_1mhz", (), tmp_path, "supply.txt", 1e-6)
    with pytest.raises(MeasureError, match="was not written"):
        sweep.read_record(run, 1)


# quasi-static points

def steady(vreg, period, delay):
    return {"vreg_v": vreg, "period_s": period, "delay_s": delay}


def test_quasi_static_slow_ripple_is_the_period_change():
    high, low = steady(1.40010, RING, 150e-12), steady(1.40000, RING + 0.4e-12, 152e-12)
    figures = sweep.quasi_static_figures(high, low, 1e5)
    assert figures["vreg_ripple_mv"] == pytest.approx(0.1, abs=1e-6)
    assert figures["ring_jitter_pp_ps"] == pytest.approx(0.4, abs=1e-6)
    assert figures["out_jitter_pp_ps"] == pytest.approx(0.4, abs=1e-3)
    assert sweep.quasi_static_figures(low, high, 1e5) == pytest.approx(figures)


def test_quasi_static_fast_ripple_adds_the_delay_change_in_quadrature():
    high, low = steady(1.4, RING, 150e-12), steady(1.4, RING + 0.4e-12, 152e-12)
    delay_term = 2e-12 * 2 * math.pi * 1e8 * RING
    figures = sweep.quasi_static_figures(high, low, 1e8)
    assert figures["out_jitter_pp_ps"] == pytest.approx(math.hypot(0.4e-12, delay_term) * 1e12, rel=1e-9)
    assert figures["ring_jitter_pp_ps"] == pytest.approx(0.4, abs=1e-6)


def test_quasi_static_refuses_a_missing_figure():
    with pytest.raises(MeasureError, match="steady low run has no finite delay_s"):
        sweep.quasi_static_figures(steady(1.4, RING, 150e-12), {"vreg_v": 1.4, "period_s": RING}, 1e5)


def test_steady_figures_give_mean_period_and_delay():
    periods = periods_with(110, {60: 3e-12, 61: -3e-12})
    table = supply_table(periods, periods, 140e-9, vreg_pp=0.0)
    figures = sweep.steady_figures(table, VDD, 80e-9, 140e-9)
    assert figures["period_s"] == pytest.approx(RING, abs=1e-15)
    assert figures["delay_s"] == pytest.approx(0.15e-9, abs=1e-15)
    assert figures["vreg_v"] == pytest.approx(1.4)


def test_buffer_delay_refuses_an_edge_a_period_late():
    ring = np.arange(20) * RING
    with pytest.raises(MeasureError, match="whole period"):
        sweep.buffer_delay(ring, np.array([ring[3] + 0.2e-9, ring[-1] + 1.2 * RING]))


# locked loop

def loop_table(errors, out_offsets, stop=2e-6):
    """ref at 50 MHz from 10 ns, div lagging by errors, clk_out on a 600 MHz grid moved by out_offsets."""
    ref = 10e-9 + np.arange(100) / 50e6
    out = 10.2e-9 + np.arange(1200) / 600e6 + out_offsets
    columns = {name: (times, VDD * values) for name, (times, values) in
               (("v(ref)", corners(ref, 20e-9)), ("v(xpll.div)", corners(ref + errors, 20e-9)),
                ("v(clk_out)", corners(out, 1 / 600e6)))}
    return record(columns, stop)


def table_figures(table, stop=2e-6):
    """The ripple figures over 1 to 2 us of a loop record, read as the loop bench reads them."""
    ref, div, out = loop_figures.table_edges(table, VDD, stop, 33e-12)
    return ripple.loop_ripple_figures(ref, div, out, 1e-6, stop, 600e6)


def halves(count, per_period, first, second):
    """first for the first half of each ripple period of per_period edges, second for the rest."""
    return np.where((np.arange(count) % per_period) < per_period // 2, first, second)


@pytest.mark.parametrize("order", [(40e-12, -10e-12), (-10e-12, 40e-12)])
def test_loop_figures_known_answers(order):
    errors = halves(100, 10, *order)
    offsets = halves(1200, 120, 12e-12, -12e-12)
    figures = table_figures(loop_table(errors, offsets))
    assert figures["phase_error_pp_ps"] == pytest.approx(50.0, abs=0.01)
    assert figures["phase_error_mean_ps"] == pytest.approx(15.0, abs=0.01)
    assert figures["out_jitter_pp_ps"] == pytest.approx(48.0, abs=0.01)
    assert figures["out_time_error_pp_ps"] == pytest.approx(24.0, abs=0.01)
    assert figures["periodicity_ps"] == pytest.approx(0.0, abs=1e-6)


def test_loop_phase_error_sign_follows_the_lag():
    figures = table_figures(loop_table(np.full(100, -30e-12), np.zeros(1200)))
    assert figures["phase_error_mean_ps"] == pytest.approx(-30.0, abs=0.01)


def test_loop_figures_refuse_a_short_record():
    table = loop_table(np.zeros(100), np.zeros(1200), stop=1.5e-6)
    with pytest.raises(MeasureError, match="before the stop time"):
        table_figures(table)


def test_time_error_of_a_grid_with_a_known_sine():
    count = np.arange(600)
    deviation = 10e-12 * np.cos(2 * math.pi * count / 120)
    edges = 1e-6 + count / 600e6 + deviation
    assert ripple.time_error_pp(edges, 600e6) == pytest.approx(20e-12, abs=1e-16)


def test_time_error_refuses_another_frequency_and_a_lost_edge():
    edges = np.arange(120) / 590e6
    with pytest.raises(MeasureError, match="periods of 6e"):
        ripple.time_error_pp(edges, 600e6)
    grid = np.arange(120) / 600e6
    with pytest.raises(MeasureError, match="lost or extra edge"):
        ripple.time_error_pp(np.delete(grid, 50), 600e6)


# decks and results

def test_point_deck_replaces_source_and_stop():
    text = sweep.SUPPLY_DECK.read_text()
    deck = sweep.point_deck(text, "vsupply vdd 0 sin({vdd-0.025} 0.025 1e+06 60n 0 90)", 1.08e-6, "1 MHz sine")
    assert "vsupply vdd 0 sin({vdd-0.025} 0.025 1e+06 60n 0 90)" in deck.splitlines()
    assert "pulse({vdd} {vdd-0.05}" not in deck
    assert "tran 8p 1080n 0 8p" in deck.splitlines()
    assert "from=80n to=1080n" in deck
    assert f".include {ROOT / 'spice' / 'ring.spice'}" in deck.splitlines()
    assert deck.splitlines()[0].endswith(", 1 MHz sine")


def test_point_deck_stops_when_the_bench_changes():
    text = sweep.SUPPLY_DECK.read_text().replace("tran 8p 470n 0 8p", "tran 8p 500n 0 8p")
    with pytest.raises(SystemExit, match="tran 8p 470n 0 8p"):
        sweep.point_deck(text, "vsupply vdd 0 {vdd}", 1.4e-7, "steady")


def test_results_round_trip(tmp_path):
    rows = [{"point": "sine_1mhz", "ripple": "sine", "status": "ok", "window_ns": "80 to 1080"},
            {"point": "sine_3mhz", "ripple": "sine", "status": "failed: record ends early"}]
    path = tmp_path / "results.csv"
    sweep.write_results(path, rows, "abc1234")
    read = sweep.read_results(path)
    assert [row["point"] for row in read] == ["sine_1mhz", "sine_3mhz"]
    assert read[1]["status"] == "failed: record ends early"


@pytest.mark.parametrize("case, message", [("results_no_header.csv", "generated"),
                                           ("results_short_row.csv", "fewer fields"),
                                           ("missing.csv", "cannot be read")])
def test_bad_results_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        sweep.read_results(CASES / case)


# loop bench deck

def test_loop_deck_has_the_ripple_only_when_asked(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    for ripple, expected in ((False, "vsupply vdd 0 1.71"),
                             (True, "vsupply vdd 0 pulse(1.71 1.6600 60n 1n 1n 99n 200n)")):
        folder = tmp_path / str(ripple)
        folder.mkdir()
        setting = blocks.Setting(corner="ss", vdd=1.71, vbg=1.2, header="header.spice", netlist=str(netlist),
                                 folder=folder)
        deck = loop.write_deck(setting, 2, 0.519, ripple=ripple).read_text()
        assert [line for line in deck.splitlines() if line.startswith("vsupply")] == [expected]


def test_loop_outcome_needs_the_closing_cpu_line(tmp_path):
    run = sweep.Run("loop_ripple", (), tmp_path, "loop.txt", 2e-6)
    assert sweep.bench_outcome(run) is None
    (tmp_path / "command.log").write_text("locked = 1\ncpu_blocks_s = 179.5\ncpu_s = 1747.7\n")
    assert sweep.bench_outcome(run) == (0, 1747.7)
    (tmp_path / "command.log").write_text("cpu_s = 12.0\nloop bench failed at ss: no div edge\n")
    assert sweep.bench_outcome(run) is None


PRINTED = """ripple on clock, read from 1.86 to 2.66 us (repeating)
ripple_repeats = 1
out_time_error_pp_ps = 41.5
out_jitter_pp_ps = 12.25
phase_error_pp_ps = 60.1
phase_error_mean_ps = 38.2
periodicity_ps = 1.5
"""


def test_printed_loop_figures_are_read():
    figures = sweep.printed_loop_figures(PRINTED)
    assert figures["out_time_error_pp_ps"] == 41.5
    assert figures["phase_error_pp_ps"] == 60.1
    assert figures["ripple_repeats"] == 1
    assert figures["window_ns"] == "1860 to 2660"


@pytest.mark.parametrize("garbled", [PRINTED.replace("periodicity_ps = 1.5\n", ""),
                                     PRINTED + "out_jitter_pp_ps = 3\n",
                                     PRINTED.replace("ripple on clock", "ripple at clock"),
                                     PRINTED.replace("= 60.1", "= sixty")])
def test_printed_loop_figures_refuse_a_garbled_log(garbled):
    with pytest.raises(MeasureError):
        sweep.printed_loop_figures(garbled)
