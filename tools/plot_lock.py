#!/usr/bin/env python3
"""Lock transient of the loop bench: vctrl and the phase error at the PFD, transistors against the model."""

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


def main(source, target, corner="tt", run=""):
    folder = Path(source)
    if folder.is_file():
        folder = folder.parent
    table = waveform.read(folder / "loop.txt", ["v(ref)", "v(xpll.div)", "v(xpll.vctrl)"])
    record = read_model(folder / "model_lock.txt")
    time = table.time
    vdd = max(table["v(ref)"])
    ref = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(time, table["v(xpll.div)"], vdd / 2, "rise")
    paired, errors, _ = loop_figures.pair_with_slips(ref, div, 50e6)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot(time * 1e6, table["v(xpll.vctrl)"], linewidth=0.8, label="transistors")
    upper.plot(record[:, 0] * 1e6, record[:, 2], linewidth=0.8, label="model")
    upper.set_ylabel("vctrl (V)")
    title = f"loop bench at {corner}, 2 ns phase step, transistors (extracted pump) against model"
    upper.set_title(f"{title}\n{run}" if run else title, fontsize=9)
    upper.legend(fontsize=8)
    lower.plot(paired * 1e6, errors * 1e12, ".-", markersize=3, linewidth=0.8, label="transistors")
    lower.plot(record[:, 0] * 1e6, record[:, 1] * 1e12, "-", linewidth=0.8, label="model")
    lower.set_ylabel("div - ref (ps)")
    lower.set_xlabel("time (us)")
    lower.legend(fontsize=8)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, metadata={"Software": "tools/plot_lock.py", "Description": f"generated from {folder}"})


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4, 5):
        raise SystemExit("usage: plot_lock.py RUN_FOLDER TARGET.png [CORNER] [RUN]")
    main(*sys.argv[1:])
