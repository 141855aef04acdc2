#!/usr/bin/env python3
"""Divide count and correction sign of the cycles bench, from the waveforms its deck wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hatchring import measure, waveform  # noqa: E402

DIVIDE = 12

SAMPLE = 222e-9

# steps of 0.9 to 2.8 mV were seen at the corners (2 ns of pump current over ten cycles
# into C1 + C2, less what the loop corrects meanwhile), so a step under 0.2 mV counts as none
LEAST_STEP = 0.2e-3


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
    step = np.interp(SAMPLE, late.time, late["v(xpll.vctrl)"]) - np.interp(SAMPLE, early.time, early["v(xpll.vctrl)"])
    print(f"count_error = {max(count_error(early, vdd), count_error(late, vdd))}")
    print(f"vctrl_step_mv = {step * 1e3:.4f}")
    print(f"correct_sign = {int(step > LEAST_STEP)}")


if __name__ == "__main__":
    main()
