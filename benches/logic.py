#!/usr/bin/env python3
"""Logic bench: the Icarus reset test and the cocotb cases around the loop model."""

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hatchring import cpu  # noqa: E402
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTS = ROOT / "tests" / "logic"
TOP = "hatchring_logic"
MISSES = TESTS / "listed_misses.txt"


class BenchError(RuntimeError):
    pass


def parse_reset(text):
    """unknown_outputs from the reset test's log, which must also report at least two trials."""
    found = re.findall(r"(?m)^unknown_outputs = (\d+)$", text)
    trials = re.findall(r"(?m)^trials = (\d+)$", text)
    if len(found) != 1 or len(trials) != 1 or int(trials[0]) < 2:
        raise BenchError(f"reset test did not finish:\n{text[-2000:]}")
    return int(found[0])


def reset_test(build):
    image = build / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test",
                               *map(str, RTL), str(TESTS / "reset_test.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build)
    (build / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"reset test stopped (exit {run.returncode}):\n{run.stderr[-2000:]}")
    return parse_reset(run.stdout)


def declared_cases():
    """Names of the cocotb tests in the case module, read from its source."""
    source = (TESTS / "logic_cases.py").read_text()
    names = re.findall(r"(?m)^@cocotb\.test\(\)\nasync def (\w+)", source)
    loops = re.search(r'for _corner in \(([^)]*)\):\n\s+for _divide in \(([^)]*)\):', source)
    if loops is None:
        raise BenchError("the cold-start loop of the case module is not where the bench expects it")
    corners = re.findall(r'"(\w+)"', loops.group(1))
    divides = re.findall(r"\d+", loops.group(2))
    return [f"cold_{corner}_n{divide}" for corner in corners for divide in divides] + names


def cocotb_cases(build, parameters):
    from cocotb_tools.runner import get_runner

    records = build / "cases.jsonl"
    records.unlink(missing_ok=True)
    results = build / "results.xml"
    results.unlink(missing_ok=True)
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    sys.path[:0] = [str(ROOT), str(TESTS)]
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build / "sim", timescale=("1ps", "1ps"),
                     build_args=["-g2012"], always=True, log_file=build / "build.log")
    except (subprocess.CalledProcessError, SystemExit) as error:
        raise BenchError(f"the RTL does not build for cocotb ({error}); see {build / 'build.log'}") from None
    # the runner lays the caller's environment over extra_env, so a relative LOGIC_MODEL_PARAMS would win there
    settings = {"LOGIC_RESULTS": str(records), "LOGIC_MODEL_PARAMS": str(parameters)}
    os.environ.update(settings)
    try:
        runner.test(hdl_toplevel=TOP, test_module="logic_cases", build_dir=build / "sim", test_dir=build,
                    results_xml=str(results), seed=1, log_file=build / "cases.log", extra_env=settings)
    except (subprocess.CalledProcessError, SystemExit) as error:
        raise BenchError(f"the cocotb run stopped ({error}); see {build / 'cases.log'}") from None
    if not results.is_file():
        raise BenchError(f"cocotb wrote no results; see {build / 'cases.log'}")

    return summarise(declared_cases(), read_outcomes(results), read_records(records), read_misses(MISSES))


def read_misses(path):
    """Cases that are known to fail, each with its reason: a name, white space, then the reason."""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise BenchError(f"{path}:{number}: a listed miss needs a case name and a reason")
        misses[parts[0]] = parts[1].strip()
    return misses


def read_outcomes(path):
    """Failed or passed for each case in cocotb's results file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise BenchError(f"{path}: cocotb results unreadable ({error})") from None
    outcome = {}
    for case in root.iter("testcase"):
        if not case.get("name"):
            raise BenchError(f"{path}: a test case without a name")
        outcome[case.get("name")] = case.find("failure") is not None or case.find("error") is not None
    return outcome


def read_records(path):
    """Each case's own count of checks and failures, one JSON record a line."""
    records = {}
    if not Path(path).is_file():
        return records
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            checks, failures = int(record["checks"]), int(record["failures"])
            name = record["case"]
        except (ValueError, KeyError, TypeError):
            raise BenchError(f"{path}:{number}: not a case record") from None
        if failures < 0 or failures > checks:
            raise BenchError(f"{path}:{number}: {failures} failures of {checks} checks")
        records[name] = record
    return records


def summarise(expected, outcomes, records, misses=None):
    """Failed checks and listed misses, and one line per case; a case that raised counts at least one.

    A case in misses that fails is printed with its reason and counted apart, so it does not count
    as a failure; a listed case that passes is printed so, and a listed name that is no case fails.
    """
    misses = misses or {}
    missing = [name for name in expected if name not in outcomes]
    if missing:
        raise BenchError(f"cases that did not run: {', '.join(missing)}")
    unknown = [name for name in misses if name not in expected]
    if unknown:
        raise BenchError(f"listed misses that are no case: {', '.join(unknown)}")
    failures = listed = 0
    lines = []
    for name in expected:
        record = records.get(name)
        if record is None:
            count, text = 1, "stopped before its checks were counted"
        else:
            count = record["failures"]
            if outcomes[name] and count == 0:
                count = 1
            figures = ", ".join(f"{key} {value}" for key, value in record.get("figures", {}).items())
            first = record["messages"][0] if record.get("messages") else "the case raised"
            text = f"{count} of {record['checks']} checks failed ({first}); {figures}"
        if not count:
            note = " (listed as a miss, and passes)" if name in misses else ""
            lines.append(f"{name}: pass{note}, {record['checks']} checks, {record['cycles']} cycles; {figures}")
        elif name in misses:
            listed += 1
            lines.append(f"{name}: listed miss ({misses[name]}), {text}")
        else:
            failures += count
            lines.append(f"{name}: miss, {text}")
    return failures, listed, lines


def main():
    # failed checks are figures; only a simulation that cannot run is an error
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    parameters = Path(os.environ.get("LOGIC_MODEL_PARAMS", ROOT / "hatchring" / "model_params.json")).resolve()
    if not parameters.is_file():
        raise BenchError(f"no model parameters at {parameters}")
    build = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    build.mkdir(parents=True, exist_ok=True)

    unknown = reset_test(build)
    failures, listed, lines = cocotb_cases(build, parameters)

    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    print(f"cases = {len(lines)}")
    print(f"unknown_outputs = {unknown}")
    for line in lines:
        print(line)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"cpu_s = {cpu.process_seconds():.1f}", flush=True)
