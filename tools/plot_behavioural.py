#!/usr/bin/env python3
"""Phase error of the behavioural loop, printed and plotted, to check the loop values."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hatchring import measure, waveform  # noqa: E402


def main(source):
    table = waveform.read(source)
    time = table.time
    ref = measure.crossings(time, table["v(ref)"], 0.9, "rise")
    div = measure.crossings(time, table["v(div)"], 0.9, "rise")
    pairs = measure.pair_edges(ref, div)
    times = [r for r, _ in pairs]
    errors = [d - r for r, d in pairs]
    last = pairs[-30:]
    final = measure.static_phase_error([r for r, _ in last], [d for _, d in last])
    settle = measure.settling_time(times, [error - final for error in errors], 100e-12) - times[0]
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"final_error_ps = {final * 1e12:.1f}")
    print(f"settle_ns = {settle * 1e9:.1f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
