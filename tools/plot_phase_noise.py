#!/usr/bin/env python3
"""Phase noise at the output by source, from the noise_budget.json that jitter_budget writes in its run folder."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hatchring import noise  # noqa: E402

LABELS = {
    "ring": "ring devices",
    "replica": "replica amplifier (vbn)",
    "pump": "pump and cp_bias",
    "resistor": "filter resistor",
    "regulator": "regulator devices",
    "bandgap": "bandgap pin (assumed)",
    "reference": "reference (assumed)",
    "divider_pfd": "divider and PFD",
    "buffer": "output buffer",
}


def main(source, target="doc/plots/phase_noise.png", title="tt"):
    data, frequencies, curves = noise.read_result(source)
    band = (frequencies >= noise.LOW_HZ) & (frequencies <= noise.HIGH_HZ)
    if np.count_nonzero(band) < 10:
        raise SystemExit(f"{source}: fewer than ten points between 10 kHz and 25 MHz")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    for name, curve in curves.items():
        if name == "total":
            continue
        jitter = data["jitter_by_source_ps"][name]
        axis.semilogx(frequencies[band], curve[band], linewidth=1, label=f"{LABELS.get(name, name)}, {jitter:.2g} ps")
    axis.semilogx(frequencies[band], curves["total"][band], "k", linewidth=2,
                  label=f"total, {data['jitter_rms_ps']:.3g} ps rms")
    axis.set_xlabel("offset from 600 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Output phase noise by source, {title}, estimate", fontsize=9)
    top = np.max(curves["total"][band])
    axis.set_ylim(top - 70, top + 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    metadata = {"Software": "tools/plot_phase_noise.py", "Description": f"generated from {source}"}
    figure.savefig(target, metadata=metadata)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: plot_phase_noise.py RUN_FOLDER/noise_budget.json [PNG] [TITLE]")
    main(*sys.argv[1:])
