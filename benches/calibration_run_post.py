#!/usr/bin/env python3
"""Divider counts of the transistor calibration run in each band's window, and vctrl against vcal."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hatchring import measure, waveform  # noqa: E402

# the deck's timing, in reference cycles of 20 ns
CYCLE = 20e-9
SETTLE_CYCLES = 1024
BAND_CYCLES = 16
WINDOW_CYCLES = 64
TOLERANCE = 9

# must match the deck's tran line
STOP = 26.88e-6
STEP = 40e-12


def window_starts():
    first = (SETTLE_CYCLES + BAND_CYCLES) * CYCLE
    return np.array([first + band * (BAND_CYCLES + WINDOW_CYCLES) * CYCLE for band in range(4)])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = waveform.read(folder / "calibration_run.txt")
    time = measure.require_record(table.time, STOP, STEP)
    starts = window_starts()
    edges = measure.crossings(time, table["v(xpll.div)"], vdd / 2, "rise")
    counts = measure.window_counts(edges, starts, WINDOW_CYCLES * CYCLE)
    error = np.interp(starts, time, table["v(xpll.vctrl)"] - table["v(xpll.vcal)"])

    for band, (count, offset) in enumerate(zip(counts, error)):
        print(f"count_band{band} = {count}")
        print(f"vctrl_offset_band{band}_mv = {offset * 1e3:.3f}")
    kept = min(range(4), key=lambda band: abs(counts[band] - WINDOW_CYCLES))
    print(f"kept_band = {kept}")
    print(f"cal_fail = {int(abs(counts[kept] - WINDOW_CYCLES) > TOLERANCE)}")


if __name__ == "__main__":
    main()
