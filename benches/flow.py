#!/usr/bin/env python3
"""Flow bench: the logic through the stock ORFS flow, figures from the flow's own reports."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hatchring import cpu  # noqa: E402
RUN = ROOT / "flow" / "run.sh"
STAGES = Path("sky130hd") / "hatchring_logic" / "base"
CORNERS = ("slow", "fast")
PHYSICAL_ONLY = ("Tap cell", "Fill cell", "Endcap cell", "Antenna cell")


class BenchError(RuntimeError):
    pass


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text} is not finite")
    return value


def parse_corner_slack(text):
    """{corner: {"setup": ns, "hold": ns}} from the per-corner slack report."""
    slacks = {}
    corner = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"corner slack report: unreadable line '{line}'")
        key, value = words
        if key == "corner":
            if value in slacks:
                raise BenchError(f"corner slack report: {value} twice")
            corner = value
            slacks[corner] = {}
        elif key in ("setup", "hold") and corner is not None:
            if key in slacks[corner]:
                raise BenchError(f"corner slack report: {key} twice at {corner}")
            slacks[corner][key] = number(value, f"{key} slack at {corner}")
        else:
            raise BenchError(f"corner slack report: unreadable line '{line}'")
    for name in CORNERS:
        if set(slacks.get(name, {})) != {"setup", "hold"}:
            raise BenchError(f"corner slack report: no setup and hold slack at {name}")
    if set(slacks) != set(CORNERS):
        raise BenchError(f"corner slack report: corners {sorted(slacks)}, expected {list(CORNERS)}")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[corner][check] for corner in CORNERS)


def parse_derate(sdc):
    """Smallest derate in percent over early and late, cell and net delays, from the design-wide set_timing_derate lines."""
    factors = {}
    for line in re.findall(r"(?m)^\s*set_timing_derate\b.*$", sdc):
        words = line.split()[1:]
        flags = [word for word in words if word.startswith("-")]
        values = [word for word in words if not word.startswith("-")]
        sides = [flag[1:] for flag in flags if flag in ("-early", "-late")]
        kinds = [flag[1:] for flag in flags if flag in ("-cell_delay", "-net_delay")]

        # derates on named objects, on data or clock paths alone, or on one edge do not cover the design
        if len(sides) != 1 or len(values) != 1 or len(flags) != len(sides) + len(kinds):
            continue

        value = number(values[0], f"derate in '{line.strip()}'")
        for kind in kinds or ("cell_delay", "net_delay"):
            factors[(sides[0], kind)] = value

    percents = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            if (side, kind) not in factors:
                raise BenchError(f"no design-wide set_timing_derate -{side} on {kind}")
            value = factors[(side, kind)]
            percent = (1 - value if side == "early" else value - 1) * 100
            if percent < 0:
                raise BenchError(f"{side} derate of {value} on {kind} runs the wrong way")
            percents.append(percent)
    return round(min(percents), 6)


def parse_route_violations(metrics):
    """Violations left by detailed routing, from the route stage's metrics."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise BenchError(f"route metrics are not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if key not in data:
        raise BenchError(f"route metrics hold no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"{key} is {value!r}, not a count")
    return value


def parse_cell_usage(log):
    """(cell count, area in um^2) of the logic's own cells from the final report_cell_usage."""
    found = re.search(r"(?m)^Cell type report:\s+Count\s+Area\s*\n((?:[ \t]+\S.*\n?)+)", log)
    if found is None:
        raise BenchError("final report holds no cell type report")
    rows = {}
    for line in found.group(1).splitlines():
        row = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+([-+0-9.eE]+)\s*", line)
        if row is None:
            raise BenchError(f"cell type report: unreadable line '{line}'")
        rows[row.group(1)] = (int(row.group(2)), number(row.group(3), f"area of {row.group(1)}"))
    if "Total" not in rows:
        raise BenchError("cell type report has no total")
    count, area = rows.pop("Total")
    if sum(cells for cells, _ in rows.values()) != count:
        raise BenchError("cell type report: rows do not add up to the total")
    for name in PHYSICAL_ONLY:
        cells, cell_area = rows.get(name, (0, 0.0))
        count -= cells
        area -= cell_area
    if count <= 0 or area <= 0:
        raise BenchError(f"cell type report: {count} logic cells of {area} um^2")
    return count, round(area, 2)


def figures(work):
    reports = work / "reports" / STAGES
    results = work / "results" / STAGES
    logs = work / "logs" / STAGES
    slacks = parse_corner_slack(read(reports / "6_corner_slack.rpt"))
    cells, area = parse_cell_usage(read(logs / "6_report.log"))
    return {
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "derate_pct": parse_derate(read(results / "6_1_fill.sdc")),
        "route_violations": parse_route_violations(read(logs / "5_2_route.json")),
        "cell_count": cells,
        "area_um2": area,
    }


def run_flow(work):
    if shutil.which("make") is None or not os.environ.get("FLOW_HOME"):
        raise BenchError("make or FLOW_HOME is missing")
    log = work / "flow.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as output:
        status = subprocess.run([str(RUN), str(work)], stdout=output, stderr=subprocess.STDOUT, cwd=ROOT).returncode
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    if status != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-30:])
        raise BenchError(f"flow stopped (exit {status}), see {log}:\n{tail}")
    return cpu, wall


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        flow_cpu, wall = run_flow(work)
        values = figures(work)
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    print(f"flow run in {work}: {flow_cpu:.1f} s of CPU (user and sys), {wall:.1f} s of wall time")
    for name, value in values.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu.process_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
