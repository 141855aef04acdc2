#!/usr/bin/env python3
"""Supply rejection of the ring and clk_out over ripple frequency at ss, and the locked loop under ripple."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from hatchring import measure, waveform  # noqa: E402
from hatchring.ripple import window  # noqa: E402
from hatchring.measure import MeasureError  # noqa: E402
import supply_post  # noqa: E402

CONFIG = "tools/supply_sweep.toml"
CORNER = "ss"
BUILD = ROOT / "build" / "supply_sweep"
RESULTS = ROOT / "doc" / "supply_sweep.csv"
SUPPLY_DECK = ROOT / "benches" / "supply.sp"

# lines of the supply bench that a point's deck replaces; a change there stops the sweep
SQUARE_SOURCE = "vsupply vdd 0 pulse({vdd} {vdd-0.05} 60n 1n 1n 99n 200n)"
SQUARE_COMMENT = "* 50 mV square wave at 5 MHz with 1 ns edges, from vdd down to vdd - 50 mV"
SUPPLY_TRAN = "tran 8p 470n 0 8p"
SUPPLY_MEAS = "from=80n to=470n"
INCLUDES = {".include ../spice/ring.spice": ROOT / "spice" / "ring.spice",
            ".include presets.spice": ROOT / "benches" / "presets.spice"}

# the supply bench's window and step; its ripple starts at 60 ns
RIPPLE_START = 60e-9
SETTLED = supply_post.START
STEP = supply_post.STEP
SQUARE_STOP = supply_post.STOP
RIPPLE_PP = 0.05

# the ring's start from its initial condition lifts vreg by about 2 mV until about 130 ns, so the sine
# points and the steady pair are read from 200 ns; the steady pair's 24 ring periods give the mean
# period to about 0.02 ps
SINE_SETTLED = 200e-9
STEADY_STOP = 240e-9

# the locked loop with the square wave on the whole supply, the regulator's input or the clock path, at ss
# and ff, each run by the loop bench until its last four ripple periods repeat; the sweep reads the
# figures that the bench prints
LOOP_BENCHES = {"supply": "loop_ripple", "regulator": "loop_ripple_regulator", "clock": "loop_ripple_clock"}
LOOP_CORNERS = ("ss", "ff")
LOOP_STOP = 5e-6
LOOP_FIGURES = ("out_time_error_pp_ps", "out_jitter_pp_ps", "phase_error_pp_ps", "phase_error_mean_ps",
                "periodicity_ps", "ripple_repeats")

FIELDS = ("point", "ripple", "frequency_mhz", "method", "window_ns", "vreg_ripple_mv", "ring_jitter_pp_ps",
          "out_jitter_pp_ps", "phase_error_pp_ps", "phase_error_mean_ps", "out_time_error_pp_ps",
          "periodicity", "extracted", "cpu_s", "status", "runs")


@dataclass(frozen=True)
class Point:
    name: str
    ripple: str
    frequency_hz: float
    method: str
    periods: int = 1


SWEEP = (
    Point("sine_100khz", "sine", 1e5, "quasi-static"),
    Point("sine_300khz", "sine", 3e5, "quasi-static"),
    Point("sine_1mhz", "sine", 1e6, "transient", 1),
    Point("sine_3mhz", "sine", 3e6, "transient", 1),
    Point("square_5mhz", "square", 5e6, "supply bench"),
    Point("sine_10mhz", "sine", 1e7, "transient", 1),
    Point("sine_30mhz", "sine", 3e7, "transient", 2),
    Point("sine_100mhz", "sine", 1e8, "transient", 3),
)


@dataclass(frozen=True)
class Run:
    name: str
    command: tuple
    folder: Path
    record: str
    stop: float


# decks and runs

def point_deck(text, source, stop, title):
    """The supply bench's deck with another supply source and stop time, and absolute includes."""
    lines = text.splitlines()
    for old in (SQUARE_SOURCE, SQUARE_COMMENT, SUPPLY_TRAN, *INCLUDES):
        if lines.count(old) != 1:
            raise SystemExit(f"{SUPPLY_DECK} no longer holds the line {old!r} once, so the sweep cannot vary it")
    if sum(SUPPLY_MEAS in line for line in lines) != 1:
        raise SystemExit(f"{SUPPLY_DECK} no longer measures vreg {SUPPLY_MEAS}")
    stop_text = f"{stop * 1e9:.6g}n"
    changed = [f"{lines[0]}, {title}"]
    for line in lines[1:]:
        if line == SQUARE_COMMENT:
            continue
        if line == SQUARE_SOURCE:
            line = source
        elif line == SUPPLY_TRAN:
            line = f"tran 8p {stop_text} 0 8p"
        elif line in INCLUDES:
            line = f".include {INCLUDES[line]}"
        line = line.replace(SUPPLY_MEAS, f"from=80n to={stop_text}")
        changed.append(line)
    return "\n".join(changed) + "\n"


def sine_stop(point):
    return SINE_SETTLED + point.periods / point.frequency_hz


def signoff_command(config, bench, name, extra=(), corner=CORNER):
    return ("signoff", "sim", "-j", "1", config, bench, "--corner", corner, *extra, "--out", str(BUILD / name))


def sweep_runs(points):
    """The simulations that the points need, each once, with their decks written."""
    text = SUPPLY_DECK.read_text()
    decks = BUILD / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    runs = {}

    def deck_run(name, source, stop, title):
        (decks / f"{name}.sp").write_text(point_deck(text, source, stop, title))
        runs[name] = Run(name, signoff_command(CONFIG, "supply_point", name, ("-D", f"point={name}")),
                         BUILD / name / "spec" / "supply_point" / CORNER, "supply.txt", stop)

    for point in points:
        if point.method == "supply bench":
            runs[point.name] = Run(point.name, signoff_command("signoff/hatchring.toml", "supply", point.name),
                                   BUILD / point.name / "spec" / "supply" / CORNER, "supply.txt", SQUARE_STOP)
        elif point.method == "quasi-static":
            deck_run("steady_high", "vsupply vdd 0 {vdd}", STEADY_STOP, "steady supply at vdd")
            deck_run("steady_low", f"vsupply vdd 0 {{vdd-{RIPPLE_PP}}}", STEADY_STOP, "steady supply 50 mV low")
        else:
            source = f"vsupply vdd 0 sin({{vdd-{RIPPLE_PP / 2}}} {RIPPLE_PP / 2} {point.frequency_hz:.6g} 60n 0 90)"
            deck_run(point.name, source, sine_stop(point), f"{point.frequency_hz / 1e6:g} MHz sine from its peak")
    return runs


def loop_name(where, corner):
    return f"locked_loop_{where}_{corner}"


def loop_names():
    return [(where, corner) for corner in LOOP_CORNERS for where in LOOP_BENCHES]


def loop_run(where, corner):
    bench = LOOP_BENCHES[where]
    name = loop_name(where, corner)
    return Run(name, signoff_command(CONFIG, bench, name, corner=corner), BUILD / name / "spec" / bench / corner,
               "loop.txt", LOOP_STOP)


def execute(run):
    """Run one signoff simulation; returns its exit status and the CPU seconds of it and its children."""
    log = BUILD / f"{run.name}.out"
    with open(log, "w") as output:
        output.write(" ".join(run.command) + "\n")
        output.flush()
        process = subprocess.Popen(run.command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def bench_outcome(run):
    """Exit status and CPU seconds of a loop run made outside this script, from the bench's own log.

    The loop bench prints its total cpu_s only as the last line of a run that ends well.
    """
    try:
        text = (run.folder / "command.log").read_text()
    except OSError:
        return None
    found = re.search(r"^cpu_s = ([0-9.]+)\s*\Z", text, flags=re.MULTILINE)
    return (0, float(found.group(1))) if found else None


def extracted_cells(folder):
    """Cells that the run simulated from their extracted layout, from signoff's cells file."""
    try:
        text = (folder / "cells.spice").read_text()
    except OSError:
        return "unknown"
    names = re.findall(r"^\* (\S+), extracted by ", text, flags=re.MULTILINE)
    return " ".join(names) or "none"


# measurements

def supply_edges(table, vdd, stop):
    """Ring crossings (p3 - n3r rising through 0) and clk_out rising through vdd/2, as the supply bench reads them."""
    time = measure.require_record(table.time, stop, STEP)
    ring = measure.crossings(time, table["v(p3)"] - table["v(n3r)"], 0.0, "rise")
    out = measure.crossings(time, table["v(clk_out)"], vdd / 2, "rise")
    return time, ring, out


def transient_figures(table, vdd, start, stop, whole_periods):
    """vreg ripple and both period jitters over the window; periodicity is the vreg change over it."""
    time, ring, out = supply_edges(table, vdd, stop)
    ring = window(ring, start, stop, 10, "ring")
    out = window(out, start, stop, 10, "clk_out")
    measure.regular_periods(ring)
    measure.regular_periods(out)
    inside = (time >= start - STEP / 2) & (time <= stop + STEP / 2)
    vreg = table["v(vreg)"][inside]
    figures = {"vreg_ripple_mv": (vreg.max() - vreg.min()) * 1e3,
               "ring_jitter_pp_ps": measure.period_jitter_pp(ring) * 1e12,
               "out_jitter_pp_ps": measure.period_jitter_pp(out) * 1e12}
    if whole_periods:
        at = np.interp([start, stop], time, table["v(vreg)"])
        figures["periodicity"] = f"vreg {abs(at[1] - at[0]) * 1e3:.3f} mV apart at the window's ends"
    return figures


def buffer_delay(ring, out):
    """Mean delay from each ring crossing to the clk_out edge that follows it within one period."""
    ring = measure.increasing(ring, "ring", 3)
    out = measure.increasing(out, "clk_out", 2)
    period = float(np.median(np.diff(ring)))
    index = np.searchsorted(ring, out, "right") - 1
    keep = index >= 0
    if not np.any(keep):
        raise MeasureError("no clk_out edge follows a ring crossing")
    delay = out[keep] - ring[index[keep]]
    if np.any(delay >= period):
        raise MeasureError("a clk_out edge lies a whole period or more after its ring crossing")
    return float(delay.mean())


def steady_figures(table, vdd, start, stop):
    """Mean vreg, mean ring period and mean buffer delay of a run on a steady supply."""
    time, ring, out = supply_edges(table, vdd, stop)
    ring = window(ring, start, stop, 10, "ring")
    out = window(out, start, stop, 10, "clk_out")
    measure.regular_periods(ring)
    measure.regular_periods(out)
    inside = (time >= start) & (time <= stop)
    return {"vreg_v": float(np.mean(table["v(vreg)"][inside])),
            "period_s": float((ring[-1] - ring[0]) / (len(ring) - 1)),
            "delay_s": buffer_delay(ring, out)}


def quasi_static_figures(high, low, frequency_hz):
    """Peak-to-peak figures of a 50 mV sine slow enough for the ring and buffer to follow it at once.

    The ring's period follows the supply level, and clk_out's period adds the change of the buffer's
    delay over one period; the two are in quadrature, so clk_out's spread is their root sum of squares.
    """
    for name, steady in (("high", high), ("low", low)):
        for key in ("vreg_v", "period_s", "delay_s"):
            if not math.isfinite(steady.get(key, float("nan"))):
                raise MeasureError(f"steady {name} run has no finite {key}")
    period_change = high["period_s"] - low["period_s"]
    delay_change = (high["delay_s"] - low["delay_s"]) * 2 * math.pi * frequency_hz * high["period_s"]
    return {"vreg_ripple_mv": abs(high["vreg_v"] - low["vreg_v"]) * 1e3,
            "ring_jitter_pp_ps": abs(period_change) * 1e12,
            "out_jitter_pp_ps": math.hypot(period_change, delay_change) * 1e12}


def printed_loop_figures(text):
    """The ripple figures and window that the loop bench printed, refusing a log that lacks one."""
    figures = {}
    for name in LOOP_FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"the loop bench printed {name} {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"the loop bench printed {name} = {found[0]}, not a number") from None
    window = re.findall(r"^ripple on \w+, read from (\S+) to (\S+) us", text, flags=re.MULTILINE)
    if len(window) != 1:
        raise MeasureError("the loop bench printed no ripple window")
    figures["window_ns"] = f"{float(window[0][0]) * 1e3:g} to {float(window[0][1]) * 1e3:g}"
    return figures


# results

def failure(error):
    return f"failed: {error}".replace("\n", " ")


def read_record(run, status):
    path = run.folder / run.record
    if not path.exists():
        raise MeasureError(f"{path} was not written (signoff sim exited {status})")
    return waveform.read(path)


def point_row(point, runs, outcome, vdd):
    """One result row; a run or measurement that fails leaves the figures empty and the reason in status."""
    names = ("steady_high", "steady_low") if point.method == "quasi-static" else (point.name,)
    row = {"point": point.name, "ripple": point.ripple, "frequency_mhz": f"{point.frequency_hz / 1e6:g}",
           "method": point.method, "runs": " ".join(names),
           "cpu_s": f"{sum(outcome[name][1] for name in names if name in outcome):.0f}",
           "extracted": extracted_cells(runs[names[0]].folder)}
    try:
        if point.method == "quasi-static":
            steady = [steady_figures(read_record(runs[name], outcome[name][0]), vdd, SINE_SETTLED, STEADY_STOP)
                      for name in names]
            figures = quasi_static_figures(*steady, point.frequency_hz)
            row["window_ns"] = f"{SINE_SETTLED * 1e9:g} to {STEADY_STOP * 1e9:g}, each steady run"
            figures["periodicity"] = (f"ring period {steady[0]['period_s'] * 1e12:.3f} and "
                                      f"{steady[1]['period_s'] * 1e12:.3f} ps, buffer delay "
                                      f"{steady[0]['delay_s'] * 1e12:.2f} and {steady[1]['delay_s'] * 1e12:.2f} ps")
        else:
            run = runs[point.name]
            start = SINE_SETTLED if point.ripple == "sine" else SETTLED
            figures = transient_figures(read_record(run, outcome[point.name][0]), vdd, start, run.stop,
                                        point.ripple == "sine")
            row["window_ns"] = f"{start * 1e9:g} to {run.stop * 1e9:.6g}"
        for name, value in figures.items():
            row[name] = value if isinstance(value, str) else f"{value:.3f}"
        failed = [name for name in names if outcome[name][0] != 0]
        row["status"] = f"signoff sim exited {outcome[failed[0]][0]}" if failed else "ok"
    except (MeasureError, waveform.WaveformError) as error:
        row["status"] = failure(error)
    return row


def loop_row(where, corner, run, outcome):
    status, cpu = outcome
    row = {"point": run.name, "ripple": f"square on {where}", "frequency_mhz": "5", "method": f"closed loop at {corner}",
           "runs": run.name, "cpu_s": f"{cpu:.0f}", "extracted": extracted_cells(run.folder)}
    try:
        figures = printed_loop_figures((run.folder / "command.log").read_text())
        row["window_ns"] = figures.pop("window_ns")
        repeats = figures.pop("ripple_repeats")
        row["periodicity"] = (f"mean phase error {figures.pop('periodicity_ps'):.2f} ps apart in the first and "
                              f"last ripple periods{'' if repeats else ', not yet repeating'}")
        for name, value in figures.items():
            row[name] = f"{value:.3f}"
        row["status"] = "ok" if status == 0 else f"figures read; loop bench exited {status} (lock tests, see its log)"
    except (OSError, MeasureError) as error:
        row["status"] = failure(error)
    return row


def write_results(path, rows, commit):
    with open(path, "w", newline="") as output:
        output.write(f"# generated by tools/supply_sweep.py (make supply-sweep) at commit {commit} from the records in build/supply_sweep; "
                     "do not edit\n")
        writer = csv.DictWriter(output, fieldnames=FIELDS, restval="")
        writer.writeheader()
        writer.writerows(rows)


def read_results(path):
    """Rows of a results file, refusing one without its generated line or with unknown columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    if not lines or not lines[0].startswith("# generated by tools/supply_sweep.py"):
        raise MeasureError(f"{path}: first line does not say it is generated by tools/supply_sweep.py")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != FIELDS:
        raise MeasureError(f"{path}: columns {reader.fieldnames} are not {list(FIELDS)}")
    rows = list(reader)
    if any(None in row or any(value is None for value in row.values()) for row in rows):
        raise MeasureError(f"{path}: a row has more or fewer fields than the header")
    return rows


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "benches", "spice", "hatchring", "tools"], cwd=ROOT,
                           capture_output=True, text=True)
    name = head.stdout.strip() or "unknown"
    return f"{name} with local changes" if dirty.stdout.strip() else name


def ss_vdd():
    text = (ROOT / "signoff" / "hatchring.limits.toml").read_text()
    found = re.search(r'name = "ss"\s*\nprocess = "ss"\s*\nvdd = ([0-9.]+)', text)
    if not found:
        raise SystemExit("signoff/hatchring.limits.toml holds no ss corner with its vdd")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, each on one thread")
    parser.add_argument("--only", nargs="+", choices=[point.name for point in SWEEP] + [loop_name(*pair) for pair in loop_names()],
                        help="these points alone")
    parser.add_argument("--reuse", action="store_true", help="read the records already in build/supply_sweep")
    parser.add_argument("--results", type=Path, default=RESULTS)
    options = parser.parse_args()

    wanted = set(options.only or [point.name for point in SWEEP] + [loop_name(*pair) for pair in loop_names()])
    points = [point for point in SWEEP if point.name in wanted]
    runs = sweep_runs(points)
    loops = [pair for pair in loop_names() if loop_name(*pair) in wanted]
    for where, corner in loops:
        runs[loop_name(where, corner)] = loop_run(where, corner)
    commit = commit_name()

    # longest runs first, so that the short ones fill in around them
    order = sorted(runs.values(), key=lambda run: -run.stop * (4 if run.name.startswith("locked_loop") else 1))
    ledger = BUILD / "runs.json"
    outcome = json.loads(ledger.read_text()) if ledger.exists() else {}
    if options.reuse:
        for run in order:
            if run.name not in outcome and run.name.startswith("locked_loop") and bench_outcome(run):
                outcome[run.name] = bench_outcome(run)
        missing = [run.name for run in order if run.name not in outcome]
        if missing:
            sys.exit(f"supply sweep: {', '.join(missing)} never ran, so there is nothing to reuse")
    else:
        started = clock.time()
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            for run, result in zip(order, pool.map(execute, order)):
                outcome[run.name] = result

                # another sweep over other points may have written its own runs meanwhile
                saved = json.loads(ledger.read_text()) if ledger.exists() else {}
                saved[run.name] = result
                ledger.write_text(json.dumps(saved, indent=1) + "\n")
                print(f"{run.name}: exit {result[0]}, {result[1]:.0f} s CPU", flush=True)
        print(f"sweep wall time {clock.time() - started:.0f} s")
    outcome = {run.name: tuple(outcome[run.name]) for run in order}

    vdd = ss_vdd()
    rows = [point_row(point, runs, outcome, vdd) for point in points]
    for where, corner in loops:
        name = loop_name(where, corner)
        rows.append(loop_row(where, corner, runs[name], outcome[name]))
    write_results(options.results, rows, commit)
    for row in rows:
        print(", ".join(f"{name} {row.get(name, '')}" for name in FIELDS if row.get(name, "") != ""))
    print(f"cpu_total_s = {sum(cpu for _, cpu in outcome.values()):.0f}")
    failed = [row["point"] for row in rows if row["status"].startswith("failed")]
    if failed:
        sys.exit(f"supply sweep: {', '.join(failed)} failed")


if __name__ == "__main__":
    main()
