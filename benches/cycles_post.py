#!/usr/bin/env python3
"""Divide count and correction sign of the cycles bench, from the waveforms its deck wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hatchring import measure, waveform  # noqa: E402

DIVIDE = 12

# must match the deck's release, stop_time and tran line
RELEASE = 8e-9
STOP = 232.5e-9
STRETCH = 19.5e-9
STEP = 33e-12

# vctrl is averaged up to this long before the stop
TAIL = 0.5e-9

# the first divider cycle follows the reset release, so ten counted cycles take twelve edges
LEAST_DIV_EDGES = 12

# after a phase step a type-II loop brings vctrl back to its lock value, so the
# difference is averaged over the ten cycles rather than read at their end.
# the averages seen at the corners were 4.0 to 4.5 mV, so under 1 mV counts as none
LEAST_STEP = 1e-3


def count_error(div_edges, clock_edges, divide=DIVIDE):
    """Largest difference from divide of the clock cycles in each divider cycle after the first.

    The cycles are read on the clock's phase, interpolated between its edges, rather than by counting
    the clock edges between two divider edges. While the loop pulls the ring's frequency, the
    divider's delay can cross a clock edge, and a count of edges then reads a correct cycle as one off.
    """
    div = measure.increasing(div_edges, "div_edges", 1)
    clock = measure.increasing(clock_edges, "clock_edges", 2)

    # a divider edge with no clock edge after it has no phase to read
    div = div[div < clock[-1]]
    if len(div) < LEAST_DIV_EDGES:
        raise measure.MeasureError(f"{len(div)} divider edges inside the clock record, at least {LEAST_DIV_EDGES} are needed")
    if not clock[0] < div[1]:
        raise measure.MeasureError("the clock record starts after the first counted divider cycle")
    phase = np.interp(div[1:], clock, np.arange(len(clock), dtype=float))
    counts = np.rint(np.diff(phase)).astype(int)
    return int(np.max(np.abs(counts - divide)))


def vctrl_step(early_time, early_vctrl, late_time, late_vctrl, start, stop):
    """Mean of late minus early vctrl from start to stop."""
    grid = np.linspace(start, stop, 20001)
    traces = []
    for name, time, value in (("early", early_time, early_vctrl), ("late", late_time, late_vctrl)):
        time, value = measure.trace(time, value, f"{name} vctrl")
        # np.interp holds the last value, which would hide a record that stopped early
        if time[0] > start or time[-1] < stop:
            raise measure.MeasureError(
                f"{name} record spans {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
        traces.append(np.interp(grid, time, value))
    return float(np.mean(traces[1] - traces[0]))


def divide_ratio(environment):
    """N from SIGNOFF_DIVIDE, which signoff sets for --at divide=N, else 12."""
    text = environment.get("SIGNOFF_DIVIDE", "").strip()
    if not text:
        return DIVIDE
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_DIVIDE is {text!r}, not a number") from None
    if value != int(value) or not 10 <= value <= 14:
        raise measure.MeasureError(f"SIGNOFF_DIVIDE is {text}, not an integer from 10 to 14")
    return int(value)


def stop_time(divide):
    return STOP + STRETCH * (max(divide, DIVIDE) - DIVIDE)


def correct_sign(step):
    return int(step > LEAST_STEP)


def figures(early, late, vdd, divide=DIVIDE):
    """Figures of two whole records. A whole record whose loop lost lock holds too few divider
    edges to count, so count_error is None with its reason, while the vctrl step is still read."""
    stop = stop_time(divide)
    for table in (early, late):
        measure.require_record(table.time, stop, STEP)
    step = vctrl_step(early.time, early["v(xpll.vctrl)"], late.time, late["v(xpll.vctrl)"],
                      RELEASE, stop - TAIL)
    result = {"count_error": None, "count_problem": None, "vctrl_step_mv": step * 1e3,
              "correct_sign": correct_sign(step)}
    worst = 0
    for table in (early, late):
        div = measure.crossings(table.time, table["v(xpll.div)"], vdd / 2, "rise")
        clock = measure.crossings(table.time, table["v(clk_out)"], vdd / 2, "rise")
        try:
            worst = max(worst, count_error(div, clock, divide))
        except measure.MeasureError as error:
            result["count_problem"] = f"{table.source}: {error}"
            return result
    result["count_error"] = worst
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    divide = divide_ratio(os.environ)
    early = waveform.read(folder / "early.txt")
    late = waveform.read(folder / "late.txt")
    result = figures(early, late, vdd, divide)

    # the divide_count row then reads no figure and fails as unmeasured
    if result["count_error"] is None:
        print(f"count_error is not measured: {result['count_problem']}")
    else:
        print(f"count_error = {result['count_error']}")
    print(f"vctrl_step_mv = {result['vctrl_step_mv']:.4f}")
    print(f"correct_sign = {result['correct_sign']}")


if __name__ == "__main__":
    main()
