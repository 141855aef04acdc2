import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hatchring import measure
from hatchring.measure import MeasureError


def square_wave(period, high, delay, stop, edge=100e-12, step=5e-12, low=0.0, top=1.8):
    """Trapezoidal clock whose 50% points are exactly delay + k*period and delay + k*period + high."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return time, low + (top - low) * (rise - fall)


def modulated_edges(tau_peak, f_clock=600e6, f_tone=50e6, count=600, phase=0.4, start=2e-9):
    index = np.arange(count)
    ideal = start + index / f_clock
    return ideal + tau_peak * np.sin(2 * math.pi * f_tone * ideal + phase)


# crossings

def test_crossing_of_ramp():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 0.0, 1.8, 1.8])
    rising = measure.crossings(time, value, 0.45, "rise")
    np.testing.assert_allclose(rising, [1.25e-9], rtol=0, atol=1e-18)
    assert len(measure.crossings(time, value, 0.45, "fall")) == 0


def test_crossing_of_falling_ramp_on_uneven_steps():
    time = np.array([0.0, 0.3e-9, 2.3e-9, 2.4e-9])
    value = np.array([1.8, 1.8, 0.0, 0.0])
    falling = measure.crossings(time, value, 1.35, "falling")
    np.testing.assert_allclose(falling, [0.8e-9], rtol=0, atol=1e-18)
    assert len(measure.crossings(time, value, 1.35, "rising")) == 0


def test_crossings_of_clock():
    time, value = square_wave(10e-9, 4e-9, 1.5e-9, 40e-9)
    np.testing.assert_allclose(measure.crossings(time, value, 0.9, "rise"),
                               [1.5e-9, 11.5e-9, 21.5e-9, 31.5e-9], atol=1e-15)
    np.testing.assert_allclose(measure.crossings(time, value, 0.9, "fall"),
                               [5.5e-9, 15.5e-9, 25.5e-9, 35.5e-9], atol=1e-15)


def test_crossings_reject_bad_input():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.crossings(time, [0.0, 1.0], 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossings(time, [0.0, math.nan, 1.0], 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossings(time, [0.0, 1.0, 0.0], 0.5, "up")


# periods and jitter

def test_periods():
    edges = np.array([1.0, 3.0, 5.5, 7.5])
    np.testing.assert_allclose(measure.periods(edges), [2.0, 2.5, 2.0])
    with pytest.raises(MeasureError):
        measure.periods([1.0])


@pytest.mark.parametrize("position", [0, 4, 9])
def test_jitter_of_one_long_period(position):
    spans = np.full(10, 1.6667e-9)
    spans[position] += 3e-12
    edges = np.concatenate([[0.0], np.cumsum(spans)])
    assert measure.period_jitter_pp(edges) == pytest.approx(3e-12, rel=1e-6)


@pytest.mark.parametrize("position", [0, 9])
def test_jitter_of_one_short_period(position):
    spans = np.full(10, 1.6667e-9)
    spans[position] -= 2e-12
    edges = np.concatenate([[0.0], np.cumsum(spans)])
    assert measure.period_jitter_pp(edges) == pytest.approx(2e-12, rel=1e-6)


def step_modulated(first, second, period=1.6667e-9, count=60):
    spans = np.concatenate([np.full(count, period + first), np.full(count, period + second)])
    return np.concatenate([[0.0], np.cumsum(spans)])


@pytest.mark.parametrize("first, second", [(1e-12, -1e-12), (-1e-12, 1e-12)])
def test_jitter_of_step_modulation(first, second):
    assert measure.period_jitter_pp(step_modulated(first, second)) == pytest.approx(2e-12, rel=1e-6)


@pytest.mark.parametrize("first, second", [(3e-12, -0.5e-12), (-0.5e-12, 3e-12)])
def test_jitter_of_unequal_steps_in_both_orders(first, second):
    assert measure.period_jitter_pp(step_modulated(first, second)) == pytest.approx(3.5e-12, rel=1e-6)


def test_jitter_with_extremes_far_apart():
    # the long and the short period lie 100 periods apart, so the first two periods show nothing
    spans = np.full(120, 1.6667e-9)
    spans[7] += 2.5e-12
    spans[107] -= 1.5e-12
    edges = np.concatenate([[0.0], np.cumsum(spans)])
    assert measure.period_jitter_pp(edges) == pytest.approx(4e-12, rel=1e-6)
    assert measure.period_jitter_pp(edges[:3]) == 0


def test_jitter_needs_two_periods():
    with pytest.raises(MeasureError):
        measure.period_jitter_pp([0.0, 1e-9])
    with pytest.raises(MeasureError):
        measure.period_jitter_pp([0.0, 2e-9, 1e-9])


# duty cycle

def test_duty_cycle_forty_percent():
    time, value = square_wave(10e-9, 4e-9, 1.2e-9, 57e-9)
    assert measure.duty_cycle(time, value, 0.9) == pytest.approx(40.0, abs=0.01)


def test_duty_cycle_of_inverted_clock():
    time, value = square_wave(10e-9, 4e-9, 1.2e-9, 57e-9)
    assert measure.duty_cycle(time, 1.8 - value, 0.9) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("delay", [0.3e-9, 2.7e-9, 6.1e-9])
def test_duty_cycle_half_with_delay(delay):
    time, value = square_wave(1.6667e-9, 0.83335e-9, delay, 21e-9, edge=50e-12, step=1e-12)
    assert measure.duty_cycle(time, value, 0.9) == pytest.approx(50.0, abs=0.01)


def test_duty_cycle_ignores_partial_periods():
    # the record starts high and ends high, so partial periods would pull it upwards
    time, value = square_wave(10e-9, 3e-9, 8.5e-9, 31e-9)
    assert value[0] > 0.9 and value[-1] > 0.9
    assert measure.duty_cycle(time, value, 0.9) == pytest.approx(30.0, abs=0.01)


def test_duty_cycle_needs_the_periods_asked_for():
    time, value = square_wave(10e-9, 4e-9, 1.2e-9, 57e-9)
    assert measure.duty_cycle(time, value, 0.9, least_periods=5) == pytest.approx(40.0, abs=0.01)
    with pytest.raises(MeasureError, match="at least 7"):
        measure.duty_cycle(time, value, 0.9, least_periods=6)


def test_duty_cycle_needs_a_whole_period():
    time, value = square_wave(10e-9, 4e-9, 1.2e-9, 9e-9)
    with pytest.raises(MeasureError):
        measure.duty_cycle(time, value, 0.9)
    with pytest.raises(MeasureError):
        measure.duty_cycle(time, np.zeros_like(time), 0.9)


# static phase error

REF = 20e-9 * np.arange(1, 11)


def test_phase_error_positive_when_div_lags():
    assert measure.static_phase_error(REF, REF + 120e-12) == pytest.approx(120e-12, abs=1e-18)


def test_phase_error_negative_when_div_leads():
    assert measure.static_phase_error(REF, REF - 80e-12) == pytest.approx(-80e-12, abs=1e-18)


def test_phase_error_is_mean_over_pairs():
    errors = np.array([30, -10, 50, 10, 20]) * 1e-12
    div = REF[2:7] + errors
    assert measure.static_phase_error(REF, div) == pytest.approx(20e-12, abs=1e-18)


def test_phase_error_with_div_edge_before_first_ref():
    div = np.concatenate([[REF[0] - 300e-12], REF[1:] - 300e-12])
    assert measure.static_phase_error(REF, div) == pytest.approx(-300e-12, abs=1e-18)


def test_pairs_are_ref_then_div():
    pairs = measure.pair_edges(REF, REF[3:5] + 1e-10)
    assert pairs == [(pytest.approx(REF[3]), pytest.approx(REF[3] + 1e-10)),
                     (pytest.approx(REF[4]), pytest.approx(REF[4] + 1e-10))]


def test_phase_error_rejects_two_div_edges_on_one_ref():
    div = np.sort(np.concatenate([REF + 100e-12, [REF[4] + 3e-9]]))
    with pytest.raises(MeasureError, match="two div edges"):
        measure.static_phase_error(REF, div)


def test_phase_error_rejects_missing_div_edge():
    div = np.delete(REF + 100e-12, 5)
    with pytest.raises(MeasureError, match="no div edge"):
        measure.static_phase_error(REF, div)


def test_phase_error_rejects_div_far_outside_ref():
    with pytest.raises(MeasureError, match="half a period"):
        measure.static_phase_error(REF, [REF[-1] + 11e-9])
    with pytest.raises(MeasureError, match="half a period"):
        measure.static_phase_error(REF, [REF[0] - 10e-9])


def test_phase_error_needs_edges():
    with pytest.raises(MeasureError):
        measure.static_phase_error(REF, [])
    with pytest.raises(MeasureError):
        measure.static_phase_error(REF[:1], REF[:1])


# reference spur

def test_spur_of_known_modulation():
    # beta = 2 pi 600 MHz 1 ps, sideband beta / 2 = 1.885e-3
    assert measure.spur_dbc(modulated_edges(1e-12), 50e6) == pytest.approx(-54.49, abs=0.5)


def test_spur_rises_six_db_for_double_modulation():
    single = measure.spur_dbc(modulated_edges(0.5e-12), 50e6)
    double = measure.spur_dbc(modulated_edges(1e-12), 50e6)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_in_window_of_fractional_reference_periods():
    edges = modulated_edges(1e-12, count=437, phase=2.0)
    assert measure.spur_dbc(edges, 50e6) == pytest.approx(-54.49, abs=0.5)


def test_spur_follows_clock_frequency():
    # the same time error on a 300 MHz clock is half the phase, so 6 dB lower
    edges = modulated_edges(1e-12, f_clock=300e6, count=300)
    assert measure.spur_dbc(edges, 50e6) == pytest.approx(-54.49 - 6.02, abs=0.5)


def test_spur_ignores_other_tones():
    edges = modulated_edges(1e-12, f_tone=25e6, count=600)
    edges += 0.1e-12 * np.sin(2 * math.pi * 50e6 * edges)
    assert measure.spur_dbc(edges, 50e6) == pytest.approx(-74.49, abs=0.5)


def test_spur_of_clean_clock():
    edges = 2e-9 + np.arange(120) / 600e6
    assert measure.spur_dbc(edges, 50e6) < -100


def test_spur_needs_three_reference_periods():
    with pytest.raises(MeasureError, match="at least 3"):
        measure.spur_dbc(modulated_edges(1e-12, count=30), 50e6)
    assert measure.spur_dbc(modulated_edges(1e-12, count=40), 50e6) == pytest.approx(-54.49, abs=0.5)


@pytest.mark.parametrize("position", [5, 300, 590])
def test_spur_refuses_a_lost_edge(position):
    edges = np.delete(modulated_edges(1e-12), position)
    with pytest.raises(MeasureError, match="lost or extra"):
        measure.spur_dbc(edges, 50e6)


@pytest.mark.parametrize("position", [5, 300, 590])
def test_spur_refuses_an_extra_edge(position):
    edges = modulated_edges(1e-12)
    edges = np.insert(edges, position, (edges[position - 1] + edges[position]) / 2)
    with pytest.raises(MeasureError, match="lost or extra"):
        measure.spur_dbc(edges, 50e6)


def test_regular_periods_limit():
    spans = np.full(20, 1e-9)
    spans[10] = 1.24e-9
    measure.regular_periods(np.concatenate([[0.0], np.cumsum(spans)]))
    spans[10] = 0.74e-9
    with pytest.raises(MeasureError, match="25%"):
        measure.regular_periods(np.concatenate([[0.0], np.cumsum(spans)]))


def test_spur_rejects_slow_clock():
    with pytest.raises(MeasureError, match="too slow"):
        measure.spur_dbc(np.arange(20) / 80e6, 50e6)


# lock and settling

def test_locked():
    errors = np.array([20, -35, 40, -10, 5]) * 1e-12
    assert measure.locked(errors, 50e-12) is True


@pytest.mark.parametrize("errors", [[120, 10, -20, 5], [10, -20, 5, 120],
                                    [-120, 10, -20, 5], [10, -20, 5, -120]])
def test_not_locked(errors):
    assert measure.locked(np.array(errors) * 1e-12, 50e-12) is False


def test_settling_time_of_decay():
    times = 20e-9 * np.arange(100)
    errors = 2e-9 * np.exp(-times / 200e-9) * np.cos(2 * math.pi * times / 800e-9)
    outside = np.flatnonzero(np.abs(errors) > 100e-12)
    expected = times[outside[-1] + 1]
    assert measure.settling_time(times, errors, 100e-12) == pytest.approx(expected)
    assert 400e-9 < expected < 800e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_after_late_excursion(sign):
    times = 20e-9 * np.arange(10)
    errors = np.array([500, -300, 80, 20, -10, 0, 0, 0, 0, 0]) * 1e-12
    errors[6] = sign * 150e-12
    assert measure.settling_time(times, errors, 100e-12) == pytest.approx(times[7])


def test_settling_from_start():
    times = 20e-9 * np.arange(5)
    assert measure.settling_time(times, np.zeros(5), 100e-12) == times[0]


def test_settling_raises_when_never_settled():
    times = 20e-9 * np.arange(5)
    with pytest.raises(MeasureError, match="end of the record"):
        measure.settling_time(times, [0, 0, 0, 0, -2e-10], 100e-12)
    with pytest.raises(MeasureError):
        measure.settling_time(times, [0, 0, 0, 0], 100e-12)


# record length

def test_record_reaching_stop():
    time = np.arange(0, 100e-9 + 1e-15, 5e-12)
    measure.require_record(time, 100e-9, 5e-12)
    measure.require_record(time[:-1], 100e-9, 5e-12)


def test_record_ending_early_raises():
    time = np.arange(0, 100e-9 + 1e-15, 5e-12)
    with pytest.raises(MeasureError, match="before the stop time"):
        measure.require_record(time[:-2], 100e-9, 5e-12)
    with pytest.raises(MeasureError):
        measure.require_record(time, 100e-9, 0)


# power

def test_average_power_constant():
    time = np.linspace(0, 1e-6, 11)
    assert measure.average_power(time, np.full(11, 2e-3), 1.8) == pytest.approx(3.6e-3)


def test_average_power_weights_by_time():
    # uneven steps: a plain mean of the samples would give 1.8 * 2.5 mA
    time = np.array([0.0, 0.1e-6, 1e-6])
    current = np.array([1e-3, 1e-3, 10e-3])
    expected = 1.8 * (1e-3 * 0.1e-6 + 5.5e-3 * 0.9e-6) / 1e-6
    assert measure.average_power(time, current, 1.8) == pytest.approx(expected)


def test_average_power_of_varying_supply():
    time = np.linspace(0, 1e-6, 1001)
    voltage = 1.8 + 0.05 * np.sin(2 * math.pi * 5e6 * time)
    current = 1e-3 * (1 + np.sin(2 * math.pi * 5e6 * time))
    assert measure.average_power(time, current, voltage) == pytest.approx(1.8e-3 + 0.025e-3, rel=1e-4)


def test_average_power_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.average_power([0.0, 1.0], [1.0, 2.0, 3.0], 1.8)
    with pytest.raises(MeasureError):
        measure.average_power([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], [1.8, 1.8])


# buffer bench duty

BUFFER = Path(__file__).resolve().parent.parent / "benches" / "buffer_post.py"
buffer_spec = importlib.util.spec_from_file_location("buffer_post", BUFFER)
buffer_post = importlib.util.module_from_spec(buffer_spec)
buffer_spec.loader.exec_module(buffer_post)


def settling_clock(stop, settled_high=0.85e-9, period=1.6667e-9, edge=50e-12, step=2e-12):
    """Clock whose high time grows by 200 ps until 30 ns, then holds settled_high."""
    time = np.arange(0.0, stop + step / 2, step)
    start = np.arange(0.2e-9, stop, period)
    high = settled_high - 200e-12 * np.clip(1 - start / 30e-9, 0, 1)
    value = np.zeros_like(time)
    for rise, width in zip(start, high):
        value += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return time, 1.71 * value


def test_buffer_duty_after_settling():
    time, clock = settling_clock(70e-9)
    duty_pct, freq_mhz = buffer_post.duty(time, clock, 1.71)
    assert duty_pct == pytest.approx(100 * 0.85 / 1.6667, abs=0.01)
    assert freq_mhz == pytest.approx(600, abs=0.05)


def test_buffer_duty_would_read_low_before_settling():
    time, clock = settling_clock(70e-9)
    early = buffer_post.duty(time, clock, 1.71, settle=5e-9)[0]
    assert early < 100 * 0.85 / 1.6667 - 0.5


def test_buffer_duty_needs_its_periods():
    time, clock = settling_clock(55e-9)
    with pytest.raises(MeasureError, match="at least 13"):
        buffer_post.duty(time, clock, 1.71)


def run_buffer_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.71")
    return subprocess.run([sys.executable, str(BUFFER)], env=environment, capture_output=True, text=True)


def write_clock(path, time, clock, vquiet=1.71):
    rows = "\n".join(f"{t:.15e} {v:.15e} {vquiet:.15e}" for t, v in zip(time, clock))
    path.write_text("time v(clk_out) v(vquiet)\n" + rows + "\n")


def test_buffer_post_prints_duty(tmp_path):
    write_clock(tmp_path / "buffer.txt", *settling_clock(buffer_post.STOP))
    done = run_buffer_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["duty_pct"]) == pytest.approx(100 * 0.85 / 1.6667, abs=0.01)


def test_buffer_post_reads_duty_at_half_the_quiet_supply(tmp_path):
    time, clock = settling_clock(buffer_post.STOP, edge=200e-12)
    write_clock(tmp_path / "buffer.txt", time, clock * 1.46 / 1.71, vquiet=1.46)
    done = run_buffer_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["vquiet_v"]) == pytest.approx(1.46, abs=1e-4)
    assert float(printed["duty_pct"]) == pytest.approx(100 * 0.85 / 1.6667, abs=0.01)

    # vdd / 2 lies above the middle of the swing, so the high time reads shorter
    assert float(printed["duty_vdd_half_pct"]) < float(printed["duty_pct"]) - 1


def test_buffer_post_fails_without_vquiet(tmp_path):
    time, clock = settling_clock(buffer_post.STOP)
    rows = "\n".join(f"{t:.15e} {v:.15e}" for t, v in zip(time, clock))
    (tmp_path / "buffer.txt").write_text("time v(clk_out)\n" + rows + "\n")
    done = run_buffer_post(tmp_path)
    assert done.returncode != 0
    assert "v(vquiet)" in done.stderr
    assert "duty_pct" not in done.stdout


def test_buffer_post_fails_on_short_record(tmp_path):
    time, clock = settling_clock(buffer_post.STOP)
    short = time < buffer_post.STOP - 1e-9
    write_clock(tmp_path / "buffer.txt", time[short], clock[short])
    done = run_buffer_post(tmp_path)
    assert done.returncode != 0
    assert "before the stop time" in done.stderr
    assert "duty_pct" not in done.stdout


def test_buffer_post_fails_on_missing_record(tmp_path):
    done = run_buffer_post(tmp_path)
    assert done.returncode != 0
    assert "buffer.txt" in done.stderr


def test_window_counts_read_each_window_alone():
    edges = np.arange(0.0, 10.0, 0.5)
    assert measure.window_counts(edges, [0.0, 4.0, 8.0], 2.0) == [4, 4, 4]
    assert measure.window_counts(edges[::2], [0.0, 4.0], 2.0) == [2, 2]


def test_window_counts_exclude_the_window_end():
    assert measure.window_counts([1.0, 2.0, 3.0], [1.0], 2.0) == [2]


def test_window_counts_refuse_overlap_and_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.window_counts([1.0], [0.0, 1.0], 2.0)
    with pytest.raises(measure.MeasureError):
        measure.window_counts([1.0, float("nan")], [0.0], 2.0)
    with pytest.raises(measure.MeasureError):
        measure.window_counts([1.0], [0.0], 0.0)
