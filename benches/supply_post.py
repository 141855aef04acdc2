#!/usr/bin/env python3
"""Period jitter of the supply bench, at the ring's differential crossings and at clk_out."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hatchring import measure, waveform  # noqa: E402

# two whole ripple periods after the regulator and ring have settled
START = 80e-9

# must match the deck's tran line
STOP = 470e-9
STEP = 8e-12


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = waveform.read(folder / "supply.txt")
    time = measure.require_record(table.time, STOP, STEP)
    ring = measure.crossings(time, table["v(p3)"] - table["v(n3r)"], 0.0, "rise")
    clock = measure.crossings(time, table["v(clk_out)"], vdd / 2, "rise")
    ring, clock = ring[ring >= START], clock[clock >= START]
    print(f"jitter_pp_ps = {measure.period_jitter_pp(ring) * 1e12:.4f}")
    print(f"out_jitter_pp_ps = {measure.period_jitter_pp(clock) * 1e12:.4f}")
    print(f"ring_mhz = {1e-6 / measure.periods(ring).mean():.2f}")


if __name__ == "__main__":
    main()
