#!/usr/bin/env python3
"""Duty cycle and frequency at clk_out of the buffer bench, from the waveform its deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hatchring import measure, waveform  # noqa: E402

# must match the deck's tran line
STOP = 68e-9
STEP = 20e-12

# from the deck's initial charge the ac coupling is within about 0.1% of its settled duty by then
SETTLE = 45e-9
LEAST_PERIODS = 12


def duty(time, clock, high, settle=SETTLE, least_periods=LEAST_PERIODS):
    """Duty cycle in percent at half of high, and frequency in MHz, over the whole periods after settle."""
    after = time >= settle
    time, clock = time[after], clock[after]
    duty_pct = measure.duty_cycle(time, clock, high / 2, least_periods)
    rising = measure.crossings(time, clock, high / 2, "rise")
    return duty_pct, 1e-6 / measure.periods(rising).mean()


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = waveform.read(folder / "buffer.txt", vectors=["v(clk_out)", "v(vquiet)"])
    time = measure.require_record(table.time, STOP, STEP)
    clock = table["v(clk_out)"]

    # clk_out swings to the quiet branch, so its duty cycle is read at half of that level
    after = time >= SETTLE
    vquiet = measure.time_average(time[after], table["v(vquiet)"][after])
    duty_pct, freq_mhz = duty(time, clock, vquiet)
    duty_vdd_half_pct = duty(time, clock, vdd)[0]
    print(f"duty_pct = {duty_pct:.4f}")
    print(f"freq_mhz = {freq_mhz:.3f}")
    print(f"vquiet_v = {vquiet:.4f}")
    print(f"duty_vdd_half_pct = {duty_vdd_half_pct:.4f}")


if __name__ == "__main__":
    main()
