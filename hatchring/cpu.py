"""CPU seconds of a bench process and the CPU report of a signoff run."""

import re
import resource
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$")

# signoff keeps a deck's output in run.log and a command's in command.log
LOGS = ("run.log", "command.log")


class CpuReportError(RuntimeError):
    """A run folder has no CPU figure, or one that is not a number."""


def process_seconds():
    """User and system seconds of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_seconds(log):
    """The last cpu_s figure that a run printed into its log."""
    found = None
    for line in Path(log).read_text(errors="replace").splitlines():
        match = CPU_LINE.match(line.strip())
        if match:
            try:
                found = float(match.group(1))
            except ValueError:
                raise CpuReportError(f"{log}: cpu_s is not a number: {line.strip()!r}") from None
    if found is None:
        raise CpuReportError(f"{log}: no cpu_s line")
    if found < 0:
        raise CpuReportError(f"{log}: cpu_s is negative")
    return found


def bench_of(log, config_folder):
    """Name of what a run belongs to: the bench, or the fault and the bench it reran."""
    parts = Path(log).relative_to(config_folder).parts
    if "spec" not in parts:
        return None
    spec = len(parts) - 1 - parts[::-1].index("spec")
    if len(parts) - spec < 3:
        return None
    bench = parts[spec + 1]
    if parts[0] == "faults":
        return f"fault {parts[1]} ({bench})"
    return bench


def collect(signoff_folder):
    """Seconds and run counts by configuration and bench, and the runs whose figure is missing."""
    totals, missing = {}, []
    for config_folder in sorted(Path(signoff_folder).iterdir()):
        if not config_folder.is_dir():
            continue
        for log in sorted(path for name in LOGS for path in config_folder.rglob(name)):
            bench = bench_of(log, config_folder)
            if bench is None:
                continue
            try:
                seconds = run_seconds(log)
            except CpuReportError as error:
                missing.append(str(error))
                continue
            key = (config_folder.name, bench)
            total, runs = totals.get(key, (0.0, 0))
            totals[key] = (total + seconds, runs + 1)
    return totals, missing


def report(totals, total_s=None, gauge_s=None):
    """Lines of the report, largest first, in seconds, minutes and gauge units where the gauge is known."""
    def units(seconds):
        return f", {seconds / gauge_s:.1f} gauge" if gauge_s else ""

    lines = []
    if gauge_s:
        lines.append(f"gauge_s = {gauge_s:.2f}")
    benches = sum(seconds for seconds, _ in totals.values())
    if total_s is not None:
        lines.append(f"cpu_minutes = {total_s / 60:.1f}{units(total_s)}")
        lines.append(f"outside the benches (signoff's own checks, pytest, lint, layout) {(total_s - benches) / 60:.1f} "
                     f"minutes")
    lines.append(f"benches and faults {benches / 60:.1f} minutes{units(benches)}")
    ranked = sorted(totals.items(), key=lambda item: (-item[1][0], item[0]))
    for (config, bench), (seconds, runs) in ranked:
        lines.append(f"  {seconds:8.1f} s{units(seconds)}  {config} {bench}, {runs} run{'s' if runs != 1 else ''}")
    return lines
