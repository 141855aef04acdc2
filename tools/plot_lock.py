#!/usr/bin/env python3
"""Lock transient of the closed loop: vctrl and the phase error at the PFD inputs."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hatchring import measure, waveform  # noqa: E402


def main(source, target, title="closed loop on transistors, tt (schematic)"):
    table = waveform.read(source)
    time = table.time
    vdd = max(table["v(ref)"])
    ref = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(time, table["v(xpll.div)"], vdd / 2, "rise")
    pairs = measure.pair_edges(ref, div)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot(time * 1e6, table["v(xpll.vctrl)"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(title, fontsize=10)
    lower.plot([r * 1e6 for r, _ in pairs], [(d - r) * 1e12 for r, d in pairs], ".-", markersize=3, linewidth=0.8)
    lower.set_ylabel("div - ref (ps)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
