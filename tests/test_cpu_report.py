import subprocess
import sys
from pathlib import Path

import pytest

from hatchring import cpu

ROOT = Path(__file__).resolve().parent.parent


def write_run(folder, *parts, text, name="run.log"):
    log = Path(folder, *parts, name)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    return log


def test_last_cpu_line_is_taken(tmp_path):
    log = write_run(tmp_path, "a", text="cpu_s = 3.5\nfigure = 1\ncpu_s = 12.25\nNote: done\n")
    assert cpu.run_seconds(log) == 12.25


@pytest.mark.parametrize("text", ["figure = 1\n", "cpu_s = twelve\n", "cpu_s = -4\n", ""])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    log = write_run(tmp_path, "a", text=text)
    with pytest.raises(cpu.CpuReportError):
        cpu.run_seconds(log)


def sample_tree(root, loop_s, vco_s):
    config = root / "hatchring"
    write_run(config, "spec", "loop", "tt", text=f"cpu_loop_s = 1\ncpu_s = {loop_s}\n", name="command.log")
    write_run(config, "spec", "vco", "tt", text=f"cpu_s = {vco_s}\n")
    write_run(config, "spec", "vco", "ss", text=f"cpu_s = {vco_s}\n")
    write_run(config, "faults", "updn_crossed", "run", "spec", "cycles", "tt", text="cpu_s = 200\n")
    write_run(config, "faults", "updn_crossed", text="patched\n")
    write_run(root / "pump", "spec", "pump", "tt_sample_1", text="cpu_s = 4\n")
    return root


def test_benches_and_faults_are_summed_by_name(tmp_path):
    totals, missing = cpu.collect(sample_tree(tmp_path, 700, 150))
    assert missing == []
    assert totals[("hatchring", "loop")] == (700.0, 1)
    assert totals[("hatchring", "vco")] == (300.0, 2)
    assert totals[("hatchring", "fault updn_crossed (cycles)")] == (200.0, 1)
    assert totals[("pump", "pump")] == (4.0, 1)


@pytest.mark.parametrize("loop_s, vco_s", [(700, 150), (100, 400)])
def test_report_is_largest_first_in_gauge_units(tmp_path, loop_s, vco_s):
    totals, _ = cpu.collect(sample_tree(tmp_path, loop_s, vco_s))
    lines = cpu.report(totals, total_s=2400.0, gauge_s=10.0)
    assert "gauge_s = 10.00" in lines
    assert "cpu_minutes = 40.0, 240.0 gauge" in lines
    ranked = [line.split()[0] for line in lines if line.startswith("  ")]
    assert [float(value) for value in ranked] == sorted((float(v) for v in ranked), reverse=True)
    first = lines[[line.startswith("  ") for line in lines].index(True)]
    assert ("loop" in first) == (loop_s > 2 * vco_s)
    assert f"{max(loop_s, 2 * vco_s) / 10:.1f} gauge" in first


def test_run_without_figure_is_listed_and_fails(tmp_path):
    root = sample_tree(tmp_path, 700, 150)
    write_run(root / "hatchring", "spec", "buffer", "ss_sample_3", text="duty = 50\n")
    totals, missing = cpu.collect(root)
    assert len(missing) == 1 and "ss_sample_3" in missing[0]
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "cpu_report.py"), "--runs", str(root)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "cpu not measured" in done.stdout


def test_empty_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "cpu_report.py"), "--runs", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
