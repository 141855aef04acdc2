import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "supply_post.py"

VDD = 1.71
PERIOD = 1.6667e-9


def edge_times(stop, ripple_pp=3e-12, outlier=0.0):
    """Rising edges 1 ps short of PERIOD while vdd is high and 2 ps long while it is low.

    The start-up before 80 ns runs 60 ps slow, and outlier lengthens one period at 250 ns."""
    edges = [0.5e-9]
    while edges[-1] < stop:
        now = edges[-1]
        low = (now // 100e-9) % 2 == 1
        period = PERIOD + (2 * ripple_pp / 3 if low else -ripple_pp / 3)
        if now < 70e-9:
            period += 60e-12
        if abs(now - 250e-9) < PERIOD / 2:
            period += outlier
        edges.append(now + period)
    return np.array(edges)


def square(time_edges, stop, low, high):
    """Samples 10 ps either side of every rise and fall, the high time alternating by 5 ps."""
    time, value = [0.0], [low]
    for index, rise in enumerate(time_edges):
        # falling edges would show 10 ps of period jitter
        fall = rise + PERIOD / 2 + 5e-12 * (index % 2)
        for t, v in ((rise - 10e-12, low), (rise + 10e-12, high), (fall - 10e-12, high), (fall + 10e-12, low)):
            if 0 < t <= stop:
                time.append(t)
                value.append(v)
    time.append(stop)
    value.append(value[-1])
    return np.array(time), np.array(value)


def write_record(path, stop, clock_outlier=0.0):
    ring_time, ring = square(edge_times(stop), stop, -0.4, 0.4)
    clock_time, clock = square(edge_times(stop, outlier=clock_outlier), stop, 0.0, VDD)
    # edges common to both columns agree only to rounding, so the time grid is taken to the femtosecond
    time = np.unique(np.round(np.concatenate([ring_time, clock_time]) * 1e15)) * 1e-15
    ring = np.interp(time, ring_time, ring)
    clock = np.interp(time, clock_time, clock)
    columns = [time, 0.9 + ring / 2, 0.9 - ring / 2, clock, np.full_like(time, 1.41), np.full_like(time, 0.52)]
    rows = "\n".join(" ".join(f"{value:.15e}" for value in row) for row in zip(*columns))
    path.write_text("time v(p3) v(n3r) v(clk_out) v(vreg) v(vctrl)\n" + rows + "\n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True)


def printed(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_known_jitter_after_start_up(tmp_path):
    write_record(tmp_path / "supply.txt", 470e-9, clock_outlier=20e-12)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert figures["jitter_pp_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["out_jitter_pp_ps"] == pytest.approx(20.0, abs=0.01)
    assert figures["ring_mhz"] == pytest.approx(1e-6 / PERIOD, abs=0.5)


def test_record_that_stops_early_is_refused(tmp_path):
    write_record(tmp_path / "supply.txt", 380e-9)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "before the stop time" in done.stderr
    assert "jitter_pp_ps" not in done.stdout


def test_missing_record_is_refused(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "supply.txt" in done.stderr
