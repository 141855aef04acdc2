#!/usr/bin/env python3
"""Divide count and correction sign of the cycles bench, from the waveforms its deck wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hatchring import measure, waveform  # noqa: E402

DIVIDE = 12

START, STOP = 10e-9, 222e-9

# after a phase step a type-II loop brings vctrl back to its lock value, so the
# difference is averaged over the ten cycles rather than read at their end.
# the averages seen at the corners were 4.0 to 4.5 mV, so under 1 mV counts as none
LEAST_STEP = 1e-3


def count_error(table, vdd):
    div = measure.crossings(table.time, table["v(xpll.div)"], vdd / 2, "rise")
    clock = measure.crossings(table.time, table["v(clk_out)"], vdd / 2, "rise")
    if len(div) < 4:
        raise measure.MeasureError(f"{len(div)} divider edges in {table.source}, at least 4 are needed")

    # the first divider cycle follows the reset release and is not counted
    worst = 0
    for start, stop in zip(div[1:-1], div[2:]):
        counted = int(((clock >= start) & (clock < stop)).sum())
        worst = max(worst, abs(counted - DIVIDE))
    return worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    early = waveform.read(folder / "early.txt")
    late = waveform.read(folder / "late.txt")
    grid = np.linspace(START, STOP, 20001)
    step = np.mean(np.interp(grid, late.time, late["v(xpll.vctrl)"]) - np.interp(grid, early.time, early["v(xpll.vctrl)"]))
    print(f"count_error = {max(count_error(early, vdd), count_error(late, vdd))}")
    print(f"vctrl_step_mv = {step * 1e3:.4f}")
    print(f"correct_sign = {int(step > LEAST_STEP)}")


if __name__ == "__main__":
    main()
