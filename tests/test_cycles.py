import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hatchring.measure import MeasureError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "cycles_post.py"
spec = importlib.util.spec_from_file_location("cycles_post", BENCH)
cycles_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cycles_post)

T_REF = 20e-9
FIRST_DIV = cycles_post.RELEASE + 0.15e-9


def edges(divide=12, cycles=11, first_count=13):
    """Div edges from the release and clock edges between them, the first cycle counting first_count."""
    div = FIRST_DIV + T_REF * np.arange(cycles + 1)
    clock = [div[0] + np.arange(first_count) * T_REF / first_count]
    for start in div[1:-1]:
        clock.append(start + 0.3e-9 + np.arange(divide) * T_REF / divide)

    # the record runs on past the last divider edge
    clock.append(div[-1] + 0.3e-9 + np.arange(3) * T_REF / divide)
    return div, np.concatenate(clock)


# count error

def test_count_error_zero_at_twelve():
    div, clock = edges()
    assert cycles_post.count_error(div, clock) == 0


def test_count_error_ignores_the_first_divider_cycle():
    div, clock = edges(first_count=7)
    assert cycles_post.count_error(div, clock) == 0


def test_count_error_zero_at_ten():
    div, clock = edges(divide=10)
    assert cycles_post.count_error(div, clock, 10) == 0
    assert cycles_post.count_error(div, clock, 12) == 2


def test_divide_by_12_where_10_is_expected():
    div, clock = edges()
    assert cycles_post.count_error(div, clock, 10) == 2


def test_divide_by_24_where_12_is_expected():
    div, clock = edges(divide=24)
    assert cycles_post.count_error(div, clock) == 12


@pytest.mark.parametrize("where", [2, 9])
@pytest.mark.parametrize("change", [-1, 1])
def test_one_cycle_off_by_one(where, change):
    div, clock = edges()
    if change < 0:
        clock = np.delete(clock, np.searchsorted(clock, div[where]) + 4)
    else:
        index = np.searchsorted(clock, div[where]) + 4
        clock = np.insert(clock, index, (clock[index - 1] + clock[index]) / 2)
    assert cycles_post.count_error(div, clock) == 1


def test_divider_delay_drifting_across_a_clock_edge_is_not_a_count_error():
    # the clock speeds up from 600 to 700 MHz while the divider's edge follows every twelfth clock
    # edge by a fixed 1.6 ns, so the divider edge moves from before to after the next clock edge
    periods = np.linspace(1 / 600e6, 1 / 700e6, 200)
    clock = FIRST_DIV - 2e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    div = clock[12::12][:13] + 1.6e-9
    crossing = np.searchsorted(clock, div[2:]) - np.searchsorted(clock, div[1:-1])
    assert set(crossing) == {12, 13}
    assert cycles_post.count_error(div, clock) == 0


def test_clock_record_must_span_the_counted_cycles():
    div, clock = edges()
    with pytest.raises(MeasureError, match="inside the clock record"):
        cycles_post.count_error(div, clock[clock < div[-2]])
    with pytest.raises(MeasureError, match="starts after"):
        cycles_post.count_error(div, clock[clock > div[1] + 1e-9])


def test_short_record_is_refused():
    # the late record of the review stopped after three of ten cycles
    div, clock = edges(cycles=3)
    with pytest.raises(MeasureError, match="at least 12"):
        cycles_post.count_error(div, clock[clock < div[-1]])
    div, clock = edges(cycles=10)
    with pytest.raises(MeasureError, match="at least 12"):
        cycles_post.count_error(div, clock)


# divide ratio

def test_divide_ratio_defaults_to_twelve():
    assert cycles_post.divide_ratio({}) == 12
    assert cycles_post.divide_ratio({"SIGNOFF_DIVIDE": "10"}) == 10
    assert cycles_post.divide_ratio({"SIGNOFF_DIVIDE": "14.0"}) == 14


@pytest.mark.parametrize("text", ["ten", "12.5", "9", "15"])
def test_garbled_divide_ratio_is_refused(text):
    with pytest.raises(MeasureError, match="SIGNOFF_DIVIDE"):
        cycles_post.divide_ratio({"SIGNOFF_DIVIDE": text})


def test_stop_time_stretches_above_twelve_only():
    assert cycles_post.stop_time(10) == cycles_post.STOP
    assert cycles_post.stop_time(12) == cycles_post.STOP
    assert cycles_post.stop_time(14) == pytest.approx(271.5e-9)


# correction sign

TIME = np.arange(0, cycles_post.STOP + 1e-15, 20e-12)
START, STOP = cycles_post.RELEASE, cycles_post.STOP - cycles_post.TAIL


def test_known_vctrl_step():
    early = np.full_like(TIME, 0.544)
    late = 0.544 + 6e-3 * np.clip((TIME - 20e-9) / 10e-9, 0, 1)
    expected = 6e-3 * ((STOP - 30e-9) + 5e-9) / (STOP - START)
    step = cycles_post.vctrl_step(TIME, early, TIME, late, START, STOP)
    assert step == pytest.approx(expected, rel=1e-3)
    assert cycles_post.correct_sign(step) == 1


def test_swapped_records_flip_the_sign():
    early = np.full_like(TIME, 0.544)
    late = early + 4e-3
    assert cycles_post.vctrl_step(TIME, late, TIME, early, START, STOP) == pytest.approx(-4e-3)
    assert cycles_post.correct_sign(-4e-3) == 0


def test_step_below_one_millivolt_is_no_correction():
    assert cycles_post.correct_sign(0.5e-3) == 0
    assert cycles_post.correct_sign(1.5e-3) == 1


def test_vctrl_record_that_stops_early_is_refused():
    short = TIME < 70e-9
    early = np.full_like(TIME, 0.544)
    late = early + 4e-3
    with pytest.raises(MeasureError, match="late record"):
        cycles_post.vctrl_step(TIME, early, TIME[short], late[short], START, STOP)
    with pytest.raises(MeasureError, match="early record"):
        cycles_post.vctrl_step(TIME[short], early[short], TIME, late, START, STOP)


# the script on files

def clock_column(time, edges, vdd):
    """Square wave, high for the first half of each period between edges, with 20 ps ramps."""
    edges = np.append(edges, 2 * edges[-1] - edges[-2])
    value = np.zeros_like(time)
    for rise, fall in zip(edges[:-1], (edges[:-1] + edges[1:]) / 2):
        value += np.clip((time - rise) / 20e-12 + 0.5, 0, 1) - np.clip((time - fall) / 20e-12 + 0.5, 0, 1)
    return vdd * value


def write_record(path, stop, vctrl, vdd=1.8, divide=12):
    div, clock = edges(divide=divide)
    time = np.unique(np.concatenate([np.arange(0, stop, 50e-12), [stop],
                                     clock - 15e-12, clock + 15e-12, div - 15e-12, div + 15e-12]))
    time = time[(time >= 0) & (time <= stop)]
    columns = [time, clock_column(time, div, vdd), clock_column(time, clock, vdd), np.full_like(time, vctrl)]
    rows = "\n".join(" ".join(f"{value:.15e}" for value in row) for row in zip(*columns))
    path.write_text("time v(xpll.div) v(clk_out) v(xpll.vctrl)\n" + rows + "\n")


def run_script(folder, divide=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    environment.pop("SIGNOFF_DIVIDE", None)
    if divide is not None:
        environment["SIGNOFF_DIVIDE"] = divide
    return subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_record(tmp_path / "early.txt", cycles_post.STOP, 0.540)
    write_record(tmp_path / "late.txt", cycles_post.STOP, 0.545)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "count_error = 0" in done.stdout
    assert "vctrl_step_mv = 5.0000" in done.stdout
    assert "correct_sign = 1" in done.stdout


def test_script_fails_on_late_record_that_stopped(tmp_path):
    write_record(tmp_path / "early.txt", cycles_post.STOP, 0.540)
    write_record(tmp_path / "late.txt", 70e-9, 0.545)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "before the stop time" in done.stderr
    assert "correct_sign" not in done.stdout


def test_script_fails_on_missing_record(tmp_path):
    write_record(tmp_path / "early.txt", cycles_post.STOP, 0.540)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "late.txt" in done.stderr


def test_script_at_ten(tmp_path):
    write_record(tmp_path / "early.txt", cycles_post.STOP, 0.540, divide=10)
    write_record(tmp_path / "late.txt", cycles_post.STOP, 0.536, divide=10)
    done = run_script(tmp_path, "10")
    assert done.returncode == 0, done.stderr
    assert "count_error = 0" in done.stdout
    assert "vctrl_step_mv = -4.0000" in done.stdout
    assert "correct_sign = 0" in done.stdout
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "count_error = 2" in done.stdout


def test_script_at_fourteen_needs_the_longer_record(tmp_path):
    write_record(tmp_path / "early.txt", cycles_post.STOP, 0.540, divide=14)
    write_record(tmp_path / "late.txt", cycles_post.STOP, 0.545, divide=14)
    done = run_script(tmp_path, "14")
    assert done.returncode != 0
    assert "before the stop time" in done.stderr


@pytest.mark.parametrize("divide", [12, 13, 14])
def test_script_reads_a_record_that_ends_on_the_printed_stop(tmp_path, divide):
    # wrdata prints the stop time to 16 digits, which can fall a hair below the one computed here
    stop = float(f"{cycles_post.stop_time(divide) * (1 - 1e-15):.15e}")
    write_record(tmp_path / "early.txt", stop, 0.540, divide=divide)
    write_record(tmp_path / "late.txt", stop, 0.545, divide=divide)
    done = run_script(tmp_path, str(divide))
    assert done.returncode == 0, done.stderr
    assert "vctrl_step_mv = 5.0000" in done.stdout


def test_script_fails_on_garbled_divide_ratio(tmp_path):
    write_record(tmp_path / "early.txt", cycles_post.STOP, 0.540)
    write_record(tmp_path / "late.txt", cycles_post.STOP, 0.545)
    done = run_script(tmp_path, "twelve")
    assert done.returncode != 0
    assert "SIGNOFF_DIVIDE" in done.stderr
    assert "count_error" not in done.stdout


def test_script_counts_nothing_when_a_whole_record_lost_lock(tmp_path):
    write_record(tmp_path / "early.txt", cycles_post.STOP, 0.545)
    write_record(tmp_path / "late.txt", cycles_post.STOP, 0.540)
    text = (tmp_path / "late.txt").read_text().splitlines()
    # the late record's divider stops after its fifth edge, as a loop that ran away would leave it
    header, rows = text[0], [row.split() for row in text[1:]]
    div, _ = edges()
    for row in rows:
        if float(row[0]) > div[5] + 1e-9:
            row[1] = "0.000000000000000e+00"
    (tmp_path / "late.txt").write_text(header + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "count_error is not measured" in done.stdout
    assert "count_error =" not in done.stdout
    assert "vctrl_step_mv = -5.0000" in done.stdout
    assert "correct_sign = 0" in done.stdout
