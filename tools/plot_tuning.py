#!/usr/bin/env python3
"""Tuning curves of every band from the tuning bench, with vcal, the targets and the control window."""

import argparse
import math
import statistics
import subprocess
from pathlib import Path

HEADER = ["band", "vctrl_v", "f_mhz", "vcal_v"]
BANDS = (0, 1, 2, 3)
WINDOW_V = (0.30, 0.80)
TARGETS_MHZ = tuple(50 * divide for divide in range(10, 15))
MIN_POINTS = 7
PANELS = ("tt", "ss", "ff", "ss_cold", "ff_hot_low")


class TableError(ValueError):
    pass


def read_table(path):
    """Each band's points as {band: [(vctrl, MHz, vcal), ...]}, rising in vctrl."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no tuning table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: the header is not '{' '.join(HEADER)}'")

    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        try:
            band = int(fields[0])
            point = tuple(float(field) for field in fields[1:])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        vctrl, frequency, tap = point
        if band not in BANDS or not all(math.isfinite(value) for value in point):
            raise TableError(f"{path}:{number}: band or value out of range in {' '.join(fields)}")
        if frequency <= 0 or not 0 < tap < 2:
            raise TableError(f"{path}:{number}: frequency or vcal out of range in {' '.join(fields)}")
        found.setdefault(band, []).append(point)

    table = {}
    for band in BANDS:
        points = sorted(found.get(band, []))
        inside = [point for point in points if WINDOW_V[0] - 1e-9 <= point[0] <= WINDOW_V[1] + 1e-9]
        if len(inside) < MIN_POINTS:
            raise TableError(f"{path}: band {band} has {len(inside)} points in the window, fewer than {MIN_POINTS}")
        if len({point[0] for point in points}) != len(points):
            raise TableError(f"{path}: band {band} has a repeated vctrl")
        table[band] = points
    return table


def curve(points, column=1):
    return [(point[0], point[column]) for point in points]


def calibration_point(points):
    """vcal and the frequency with vctrl held at it. The tap reads a little lower as the ring draws more
    from vreg, so vcal is taken where the tap's reading equals the vctrl it was read at."""
    taps = curve(points, 2)
    vcal = statistics.median(tap for _, tap in taps)
    for _ in range(20):
        vcal = value_at(taps, vcal)
    if abs(value_at(taps, vcal) - vcal) > 1e-6:
        raise TableError("vcal does not settle on the tap's readings")
    return vcal, value_at(curve(points), vcal)


def find_table(folder):
    """The one tuning.txt that signoff wrote under a run folder (spec/tuning/CORNER/)."""
    found = sorted(Path(folder).glob("spec/tuning/*/tuning.txt"))
    if len(found) != 1:
        raise TableError(f"{folder}: {len(found)} tuning tables, not one")
    return found[0]


def value_at(points, vctrl):
    """Linear between the (vctrl, value) points and along the end segments outside them."""
    index = 1
    while index < len(points) - 1 and points[index][0] < vctrl:
        index += 1
    (v0, f0), (v1, f1) = points[index - 1], points[index]
    return f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0)


def current_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    return result.stdout.strip()


def plot(tables, target, commit):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    figure, axes = plt.subplots(2, 3, sharex=True, sharey=True, figsize=(9, 5.6), dpi=90)
    axes[0, 0].set_xlim(0.28, 0.87)
    for axis, (corner, table) in zip(axes.flat, tables.items()):
        calibration = {band: calibration_point(points) for band, points in table.items()}
        taps = [vcal for vcal, _ in calibration.values()]
        for frequency in TARGETS_MHZ:
            axis.axhline(frequency, color="0.75", linewidth=0.6)
        for end in WINDOW_V:
            axis.axvline(end, color="0.3", linewidth=0.8)
        axis.axvline(statistics.mean(taps), color="tab:red", linestyle="--", linewidth=0.9)
        for band, points in table.items():
            axis.plot(*zip(*curve(points)), "o-", markersize=2.5, linewidth=1, label=f"band {band}")
        axis.plot(*zip(*calibration.values()), "kx", markersize=5, label="band at vcal")
        axis.set_title(f"{corner}, vcal {min(taps):.3f} to {max(taps):.3f} V", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.2)

    legend = axes.flat[-1]
    legend.axis("off")
    handles, labels = axes.flat[0].get_legend_handles_labels()
    handles += [Line2D([], [], color="tab:red", linestyle="--"), Line2D([], [], color="0.3"),
                Line2D([], [], color="0.75")]
    labels += ["vcal", "control window ends", "targets 500 to 700 MHz"]
    legend.legend(handles, labels, loc="center", fontsize=8, frameon=False)
    for axis in axes[1]:
        axis.set_xlabel("vctrl (V)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("ring frequency (MHz)", fontsize=8)
    figure.suptitle(f"Tuning curves, tuning bench at commit {commit}, schematic with cp_bias extracted",
                    fontsize=9)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


def options(description, argv, default_out):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--runs", default="build/tuning", help="folder holding the tuning run folders")
    parser.add_argument("--out", default=default_out)
    parser.add_argument("--commit", help="commit the runs were made at (default: the checked-out one)")
    return parser.parse_args(argv)


def main(argv=None):
    args = options(__doc__, argv, "doc/plots/tuning.png")
    try:
        tables = {corner: read_table(find_table(Path(args.runs, corner))) for corner in PANELS}
    except TableError as error:
        raise SystemExit(str(error)) from None

    plot(tables, args.out, args.commit or current_commit())
    for corner, table in tables.items():
        points = ", ".join(f"{vcal:.3f} V {frequency:.0f} MHz"
                           for vcal, frequency in map(calibration_point, table.values()))
        print(f"{corner}: bands 0 to 3 at vcal {points}")


if __name__ == "__main__":
    main()
