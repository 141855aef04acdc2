#!/usr/bin/env python3
"""Lock transient of the loop bench at each corner: vctrl and the phase error at the PFD, transistors against the model."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hatchring import loop_figures, measure, waveform  # noqa: E402


def read_model(path):
    rows = path.read_text().split("\n")
    if not rows or rows[0].split() != ["time", "phase_error", "vctrl"]:
        raise SystemExit(f"{path}: not a model record")
    data = np.array([[float(value) for value in row.split()] for row in rows[1:] if row.strip()])
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        raise SystemExit(f"{path}: model record too short or garbled")
    return data


def read_band(folder):
    lines = [line for line in (folder / "command.log").read_text().splitlines() if line.startswith("band = ")]
    if len(lines) != 1:
        raise SystemExit(f"{folder}: the log names no band")
    return int(lines[0].split("=")[1])


def draw(folder, corner, upper, lower):
    table = waveform.read(folder / "loop.txt", ["v(ref)", "v(xpll.div)", "v(xpll.vctrl)"])
    record = read_model(folder / "model_lock.txt")
    time = table.time
    vdd = max(table["v(ref)"])
    ref = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(time, table["v(xpll.div)"], vdd / 2, "rise")
    paired, errors, _ = loop_figures.pair_with_slips(ref, div, 50e6)

    upper.plot(time * 1e6, table["v(xpll.vctrl)"], linewidth=0.8, label="transistors")
    upper.plot(record[:, 0] * 1e6, record[:, 2], linewidth=0.8, label="model")
    upper.set_title(f"{corner}, band {read_band(folder)}", fontsize=9)
    lower.plot(paired * 1e6, errors * 1e12, ".-", markersize=2, linewidth=0.7, label="transistors")
    lower.plot(record[:, 0] * 1e6, record[:, 1] * 1e12, "-", linewidth=0.8, label="model")
    lower.set_ylim(-600, 600)
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)


def main(target, run, *runs):
    pairs = [item.rsplit(":", 1) for item in runs]
    if not pairs or any(len(pair) != 2 for pair in pairs):
        raise SystemExit("each run is FOLDER:CORNER")
    figure, axes = plt.subplots(2, len(pairs), sharex="col", squeeze=False, figsize=(3.2 * len(pairs), 4.8), dpi=100)
    for column, (folder, corner) in enumerate(pairs):
        draw(Path(folder), corner, axes[0, column], axes[1, column])
    axes[0, 0].set_ylabel("vctrl (V)")
    axes[1, 0].set_ylabel("div - ref (ps)")
    axes[0, 0].legend(fontsize=7)
    figure.suptitle("loop bench, 2 ns phase step, transistors (extracted pump) against the model\n" + run, fontsize=9)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, metadata={"Software": "tools/plot_lock.py",
                                     "Description": "generated from " + ", ".join(folder for folder, _ in pairs)})


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit("usage: plot_lock.py TARGET.png RUN FOLDER:CORNER [FOLDER:CORNER ...]")
    main(*sys.argv[1:])
