#!/usr/bin/env python3
"""vreg ripple and period jitter against ripple frequency, from the supply sweep's results."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from supply_sweep import RESULTS, read_results  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def figure_value(row, name):
    text = row[name]
    return float(text) if text else None


def sweep_rows(rows):
    points = [row for row in rows if row["method"] != "closed loop"]
    if not points:
        raise SystemExit("the results hold no sweep point")
    return sorted(points, key=lambda row: float(row["frequency_mhz"]))


def draw(rows, output):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6), dpi=90)
    series = ((top, "vreg_ripple_mv", "vreg", "tab:green"),
              (bottom, "ring_jitter_pp_ps", "ring (p3/n3r)", "tab:blue"),
              (bottom, "out_jitter_pp_ps", "clk_out", "tab:red"))
    failed = [row for row in rows if row["status"].startswith("failed")]
    plotted = {top: [], bottom: []}
    for axes, name, label, colour in series:
        plotted[axes] += [figure_value(row, name) for row in rows if figure_value(row, name) is not None]
        sine = [(float(row["frequency_mhz"]), figure_value(row, name), row["method"]) for row in rows
                if row["ripple"] == "sine" and figure_value(row, name) is not None]
        axes.plot([f for f, _, _ in sine], [v for _, v, _ in sine], "-", color=colour, label=f"{label}, sine")
        for frequency, value, method in sine:
            hollow = method == "quasi-static"
            axes.plot(frequency, value, "o", color=colour, markerfacecolor="white" if hollow else colour)
        for row in rows:
            value = figure_value(row, name)
            if row["ripple"] == "square" and value is not None:
                axes.plot(float(row["frequency_mhz"]), value, "s", markersize=9, markerfacecolor="none",
                          markeredgewidth=1.8, color=colour, label=f"{label}, 5 MHz square (specified)")
    for row in failed:
        for axes in (top, bottom):
            axes.axvline(float(row["frequency_mhz"]), color="grey", linestyle=":")
        bottom.annotate("failed", (float(row["frequency_mhz"]), 0.02), xycoords=("data", "axes fraction"),
                        rotation=90, fontsize=7, color="grey")

    for axes in (top, bottom):
        if plotted[axes] and min(plotted[axes]) > 0:
            axes.set_yscale("log")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    plain = FuncFormatter(lambda value, _: f"{value:g}")
    for axes in (top, bottom):
        axes.yaxis.set_major_formatter(plain)
        axes.yaxis.set_minor_formatter(FuncFormatter(lambda value, _: f"{value:g}" if f"{value:.0e}"[0] in "25" else ""))
    top.set_xscale("log")
    bottom.xaxis.set_major_formatter(plain)
    top.set_ylabel("vreg ripple (mV pp)")
    bottom.set_ylabel("period jitter (ps pp)")
    bottom.set_xlabel("ripple frequency (MHz), 50 mV pp on vdd, ss")
    extracted = sorted({name for row in rows for name in row["extracted"].split() if name not in ("none", "unknown")})
    netlist = f"{', '.join(extracted)} extracted, the rest schematic" if extracted else "schematic"
    top.set_title(f"Supply rejection at ss, {netlist}\nhollow circles are quasi-static", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("results", nargs="?", type=Path, default=RESULTS)
    parser.add_argument("output", nargs="?", type=Path, default=ROOT / "doc" / "plots" / "supply_rejection.png")
    options = parser.parse_args()
    draw(sweep_rows(read_results(options.results)), options.output)


if __name__ == "__main__":
    main()
