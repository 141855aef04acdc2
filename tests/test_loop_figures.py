import numpy as np
import pytest

from hatchring.loop_figures import DRIFT_LIMIT, loop_figures, pair_with_slips, static_phase_error, table_edges
from hatchring.measure import MeasureError
from hatchring.waveform import Waveform

T_REF = 20e-9
FIRST = 12.15e-9
STOP = 3e-6
REF = FIRST + T_REF * np.arange(150)
WINDOW = np.arange(118, 149)


def clock_from(div, divide=12):
    """Clock edges spaced evenly between successive div edges, divide to a cycle."""
    steps = np.arange(divide) / divide
    clock = [d + steps * (following - d) for d, following in zip(div[:-1], div[1:])]
    return np.concatenate(clock + [div[-1:]])


def record(errors, ref=REF):
    div = ref + errors
    div = div[div < STOP]
    clock = clock_from(div)
    return ref, div, clock


def settled(final=30e-12):
    k = np.arange(len(REF))
    return -1.5e-9 * np.exp(-k / 10) + final


# settled loop

@pytest.mark.parametrize("final", [30e-12, -45e-12])
def test_settled_loop(final):
    figures = loop_figures(*record(settled(final)), STOP)
    assert figures["locked"] == 1, figures["lock_failures"]
    assert figures["phase_error_signed_ps"] == pytest.approx(final * 1e12, abs=0.01)
    assert figures["phase_error_ps"] == pytest.approx(abs(final) * 1e12, abs=0.01)
    assert figures["drift_ps_per_cycle"] == pytest.approx(0, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(560)
    assert figures["initial_error_ps"] == pytest.approx(-1500 + final * 1e12)
    assert figures["slips"] == 0
    assert figures["clock_mhz"] == pytest.approx(600, abs=1e-3)
    assert figures["window_spread_ps"] < 0.02
    assert figures["spur_dbc"] < -100
    assert figures["window_start_s"] == pytest.approx(REF[118])
    assert figures["window_stop_s"] == pytest.approx(REF[148])


def test_settling_is_measured_from_first_ref_edge():
    k = np.arange(len(REF))
    errors = np.where(k < 40, 400e-12, 20e-12)
    figures = loop_figures(*record(errors), STOP)
    assert figures["settle_ns"] == pytest.approx(40 * 20)
    assert figures["initial_error_ps"] == pytest.approx(400)
    assert figures["locked"] == 1


# drift and late excursions

@pytest.mark.parametrize("slope", [6e-12, -6e-12, 1.5e-12, -0.6e-12])
def test_drifting_loop_is_not_locked(slope):
    k = np.arange(len(REF))
    figures = loop_figures(*record(slope * (k - 133)), STOP)
    assert figures["drift_ps_per_cycle"] == pytest.approx(slope * 1e12, rel=1e-6)
    assert figures["settle_ns"] is not None
    assert figures["locked"] == 0
    assert any("drift" in failure for failure in figures["lock_failures"])


@pytest.mark.parametrize("slope", [0.4e-12, -0.4e-12])
def test_drift_within_limit_is_locked(slope):
    k = np.arange(len(REF))
    figures = loop_figures(*record(30e-12 + slope * (k - 133)), STOP)
    assert figures["drift_ps_per_cycle"] == pytest.approx(slope * 1e12, rel=1e-6)
    assert figures["locked"] == 1


def test_drift_limit_is_half_a_picosecond():
    assert DRIFT_LIMIT == pytest.approx(0.5e-12)


# static phase error

@pytest.mark.parametrize("slope", [0.0, 0.4e-12, -0.4e-12])
def test_static_phase_error_of_a_settled_window(slope):
    k = np.arange(len(REF))
    figures = static_phase_error(loop_figures(*record(settled(-45e-12) + slope * (k - 133)), STOP))
    assert figures["phase_error_signed_ps"] == pytest.approx(-45, abs=0.01)
    assert figures["phase_error_ps"] == pytest.approx(45, abs=0.01)


@pytest.mark.parametrize("slope", [0.6e-12, -0.6e-12, 1.7e-12])
def test_static_phase_error_withheld_while_drifting(slope):
    k = np.arange(len(REF))
    measured = loop_figures(*record(settled(-45e-12) + slope * (k - 133)), STOP)
    figures = static_phase_error(measured)
    assert figures["phase_error_ps"] is None
    assert figures["phase_error_signed_ps"] is None
    assert figures["drift_ps_per_cycle"] == pytest.approx(slope * 1e12, rel=1e-3)
    assert measured["phase_error_ps"] is not None


@pytest.mark.parametrize("excursion", [300e-12, -300e-12])
def test_late_excursion_in_window_is_not_locked(excursion):
    errors = settled()
    errors[WINDOW[25]] += excursion
    figures = loop_figures(*record(errors), STOP)
    assert abs(figures["drift_ps_per_cycle"]) < 2
    assert figures["settle_ns"] == pytest.approx((WINDOW[25] + 1) * 20)
    assert figures["locked"] == 0
    assert any("inside the window" in failure for failure in figures["lock_failures"])


def test_never_settles():
    k = np.arange(len(REF))
    errors = np.where(k % 2, 300e-12, -300e-12)
    figures = loop_figures(*record(errors), STOP)
    assert figures["settle_ns"] is None
    assert figures["locked"] == 0


# lost and extra clock edges

def test_clock_edge_next_to_a_ref_edge_is_counted_once():
    # the clock edge that triggers each div edge comes 100 ps before it, which puts it 2 ps before
    # the ref edge that opens the window and 2 ps after the one that closes it
    k = np.arange(len(REF))
    ref, div, _ = record(np.where(k < 133, 98e-12, 102e-12))
    clock = clock_from(div) - 100e-12
    figures = loop_figures(ref, div, clock, STOP)
    assert figures["locked"] == 1, figures["lock_failures"]
    assert figures["phase_error_signed_ps"] == pytest.approx(100, abs=0.2)


def test_clock_edge_removed():
    ref, div, clock = record(settled())
    clock = np.delete(clock, 130 * 12 + 5)
    figures = loop_figures(ref, div, clock, STOP)
    assert figures["locked"] == 0
    assert figures["spur_dbc"] is None
    assert any("359 clock edges" in failure for failure in figures["lock_failures"])


def test_clock_edge_inserted():
    ref, div, clock = record(settled())
    index = 140 * 12 + 3
    clock = np.insert(clock, index, (clock[index - 1] + clock[index]) / 2)
    figures = loop_figures(ref, div, clock, STOP)
    assert figures["locked"] == 0
    assert figures["spur_dbc"] is None
    assert any("361 clock edges" in failure for failure in figures["lock_failures"])


def test_clock_edge_removed_and_inserted():
    ref, div, clock = record(settled())
    index = 140 * 12 + 3
    clock = np.insert(clock, index, (clock[index - 1] + clock[index]) / 2)
    clock = np.delete(clock, 125 * 12 + 7)
    figures = loop_figures(ref, div, clock, STOP)
    assert figures["clock_mhz"] == pytest.approx(600, abs=1e-3)
    assert figures["spur_dbc"] is None
    assert figures["locked"] == 0


# cycle slips

def slipping_div():
    """Div runs 4% slow for 50 cycles, losing two reference periods, then sits 30 ps late."""
    pull_in = FIRST - 2.1e-9 + 20.8e-9 * np.arange(50)
    return np.concatenate([pull_in, REF[52:] + 30e-12])


def test_pull_in_with_two_slips():
    div = slipping_div()
    div = div[div < STOP]
    figures = loop_figures(REF, div, clock_from(div), STOP)
    assert figures["slips"] == 2
    assert figures["initial_error_ps"] == pytest.approx(-2100)
    assert figures["settle_ns"] == pytest.approx(52 * 20)
    assert figures["phase_error_signed_ps"] == pytest.approx(30, abs=1e-3)
    assert figures["locked"] == 1


def test_slip_in_window_is_not_locked():
    div = np.concatenate([REF[:130] + 30e-12, REF[131:] + 30e-12])
    figures = loop_figures(REF, div, clock_from(div), STOP)
    assert figures["slips"] == 1
    assert figures["locked"] == 0


def test_two_div_edges_in_one_period_is_a_slip():
    div = np.sort(np.concatenate([REF[:20] + 100e-12, [REF[7] + 6e-9]]))
    ref, errors, slips = pair_with_slips(REF[:20], div, 50e6)
    assert slips.tolist() == [0] * 7 + [1] + [0] * 12
    assert np.isnan(errors[7])
    np.testing.assert_allclose(np.delete(errors, 7), 100e-12, atol=1e-18)


def test_ref_edges_before_the_divider_starts_are_dropped():
    ref, errors, slips = pair_with_slips(REF[:20], REF[5:20] - 2e-9, 50e6)
    assert len(ref) == 15 and ref[0] == REF[5]
    assert slips.sum() == 0


# bad input

def test_record_that_ends_early_raises():
    ref, div, clock = record(settled())
    early = REF < 2.5e-6
    with pytest.raises(MeasureError, match="before the stop time"):
        loop_figures(ref[early], div[div < 2.5e-6], clock[clock < 2.5e-6], STOP)


def test_window_longer_than_record_raises():
    with pytest.raises(MeasureError, match="window needs"):
        loop_figures(*record(settled()), STOP, window_cycles=200)


def test_wrong_reference_frequency_raises():
    with pytest.raises(MeasureError, match="ref period"):
        loop_figures(*record(settled()), STOP, f_ref_hz=40e6)


def test_missing_edges_raise():
    ref, div, clock = record(settled())
    with pytest.raises(MeasureError):
        loop_figures(ref, [], clock, STOP)
    with pytest.raises(MeasureError):
        loop_figures(ref, div, [], STOP)
    with pytest.raises(MeasureError):
        loop_figures(ref[:1], div, clock, STOP)


# edges from a table

def square(time, period, delay):
    phase = np.mod(time - delay + 25e-12, period)
    return 1.8 * (np.clip(phase / 50e-12, 0, 1) - np.clip((phase - period / 2) / 50e-12, 0, 1))


def test_table_edges():
    time = np.arange(0, 100e-9 + 1e-15, 5e-12)
    data = np.column_stack([time, square(time, 20e-9, 2e-9), square(time, 20e-9, 2.2e-9),
                            square(time, 20e-9 / 12, 2.2e-9)])
    table = Waveform(["time", "v(ref)", "v(xpll.div)", "v(clk_out)"], data)
    ref, div, clock = table_edges(table, 1.8, 100e-9, 5e-12)
    np.testing.assert_allclose(ref, 2e-9 + 20e-9 * np.arange(5), atol=1e-15)
    np.testing.assert_allclose(div, 2.2e-9 + 20e-9 * np.arange(5), atol=1e-15)
    assert len(clock) == 60
    with pytest.raises(MeasureError, match="before the stop time"):
        table_edges(table, 1.8, 120e-9, 5e-12)
