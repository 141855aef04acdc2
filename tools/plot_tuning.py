#!/usr/bin/env python3
"""Tuning curves from the vco bench's window ends and the calibration bench's bands at the tap, one panel per corner."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("ss", "tt", "ff")


def read_ends(log):
    found = {}
    for band, point, value in re.findall(r"(?m)^f_b(\d)_v(035|065)_mhz\s*=\s*(\S+)", log.read_text()):
        found.setdefault(int(band), {})[int(point) / 100] = float(value)
    if sorted(found) != [0, 1, 2, 3] or any(len(ends) != 2 for ends in found.values()):
        raise SystemExit(f"{log}: the eight window ends are not all there")
    return found


def read_middle(log):
    text = log.read_text()
    rates = {int(band): float(value) for band, value in re.findall(r"(?m)^f_cal_b(\d)_mhz\s*=\s*(\S+)", text)}
    levels = {int(band): float(value) for band, value in re.findall(r"(?m)^vctrl_b(\d)_v\s*=\s*(\S+)", text)}
    if sorted(rates) != [0, 1, 2, 3] or sorted(levels) != [0, 1, 2, 3]:
        raise SystemExit(f"{log}: the four frequencies at vcal are not all there")
    return {band: (levels[band], rates[band]) for band in rates}


def curves(vco_log, calibration_log):
    ends, middle = read_ends(vco_log), read_middle(calibration_log)
    return {band: {0.35: ends[band][0.35], middle[band][0]: middle[band][1], 0.65: ends[band][0.65]}
            for band in range(4)}


def main(vco="build/signoff/hatchring.sim.vco/spec/vco",
         calibration="build/signoff/hatchring.sim.calibration/spec/calibration",
         target="doc/plots/tuning.png"):
    logs = {corner: (Path(vco, corner, "run.log"), Path(calibration, corner, "run.log")) for corner in CORNERS}
    missing = [str(log) for pair in logs.values() for log in pair if not log.is_file()]
    if missing:
        raise SystemExit(f"no bench log at {', '.join(missing)}")
    figure, axes = plt.subplots(1, 3, sharey=True, figsize=(9, 3.2), dpi=100)
    for axis, (corner, pair) in zip(axes, logs.items()):
        for band, curve in sorted(curves(*pair).items()):
            axis.plot(list(curve), list(curve.values()), "o-", markersize=3, label=f"band {band}")
        axis.axhspan(500, 700, color="0.9")
        axis.set_title(f"{corner} (schematic, vco and calibration benches)", fontsize=8)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    axes[-1].legend(fontsize=7)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
