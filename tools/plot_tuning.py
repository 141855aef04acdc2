#!/usr/bin/env python3
"""Tuning curves from the vco bench's logs, one panel per corner."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINTS = {"035": 0.35, "050": 0.50, "065": 0.65}


def read(log):
    found = {}
    for band, point, value in re.findall(r"(?m)^f_b(\d)_v(\d{3})_mhz\s*=\s*(\S+)", log.read_text()):
        found.setdefault(int(band), {})[POINTS[point]] = float(value)
    if len(found) != 4 or any(len(curve) != 3 for curve in found.values()):
        raise SystemExit(f"{log}: the twelve tuning points are not all there")
    return found


def main(folder="build/signoff/hatchring.sim.vco/spec/vco", target="doc/plots/tuning.png"):
    logs = {corner: Path(folder, corner, "run.log") for corner in ("ss", "tt", "ff")}
    missing = [str(log) for log in logs.values() if not log.is_file()]
    if missing:
        raise SystemExit(f"no vco bench log at {', '.join(missing)}")
    figure, axes = plt.subplots(1, 3, sharey=True, figsize=(9, 3.2), dpi=100)
    for axis, (corner, log) in zip(axes, logs.items()):
        for band, curve in sorted(read(log).items()):
            axis.plot(list(curve), list(curve.values()), "o-", markersize=3, label=f"band {band}")
        axis.axhspan(500, 700, color="0.9")
        axis.set_title(f"{corner} (schematic, vco bench)", fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    axes[-1].legend(fontsize=7)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
