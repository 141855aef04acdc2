#!/usr/bin/env python3
"""Run the model bench's block measurements at the corners and crossings and write hatchring/model_params.json."""

import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hatchring import model  # noqa: E402

# the three corners of CI, and the two 1.71 V crossings that the crossings configuration defines
CONFIGS = {
    "tt": "signoff/hatchring.toml", "ss": "signoff/hatchring.toml", "ff": "signoff/hatchring.toml",
    "ss_cold": "crossings/hatchring_crossings.toml", "ff_hot_low": "crossings/hatchring_crossings.toml",
}
GENERATED = ("tools/write_model_params.py (make model-params), from the model bench on the schematic at tt, ss and ff "
             "(signoff/hatchring.toml) and at ss_cold and ff_hot_low (crossings/hatchring_crossings.toml); "
             "do not edit")


def measure_corner(corner, runs):
    started = time.time()
    out = runs / corner
    # the logic bench runs the model in any band, so every band's pump is swept; signoff sim exits non-zero
    # while any row of the bench is pending, so the bench's own output decides
    done = subprocess.run(["signoff", "sim", "-j", "1", "-D", "model_bands=all", CONFIGS[corner], "model",
                           "--corner", corner, "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sources = [path for path in out.glob(f"**/{corner}/model_params.json") if path.stat().st_mtime >= started]
    if len(sources) != 1:
        sys.stderr.write(done.stderr)
        failure = next((line for line in done.stdout.splitlines() if "model bench failed" in line), "")
        if failure:
            # paths are kept relative to the project, since the file is committed
            return None, failure[failure.index("model bench failed"):].replace(f"{ROOT}/", "")
        return None, f"no parameters written (signoff sim exit {done.returncode})"
    data = json.loads(sources[0].read_text())
    model.Parameters.from_dict(data)
    return data, None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CONFIGS))
    parser.add_argument("--jobs", type=int, default=2, help="model benches run at once, one core each")
    parser.add_argument("--output", default=str(ROOT / "hatchring/model_params.json"))
    parser.add_argument("--runs", default=str(ROOT / "build/model_params"), help="folder of the model bench runs")
    options = parser.parse_args()
    names = options.corners.split(",")
    unknown = [name for name in names if name not in CONFIGS]
    if unknown:
        raise SystemExit(f"no configuration holds {', '.join(unknown)}")
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        results = dict(zip(names, pool.map(lambda corner: measure_corner(corner, ROOT / options.runs), names)))

    # the corners that were measured are written, and a corner whose bench failed is named with its reason
    document = {"generated": GENERATED, "corners": {name: data for name, (data, _) in results.items() if data}}
    failed = {name: reason for name, (_, reason) in results.items() if reason}
    if failed:
        document["failed"] = failed
    Path(options.output).write_text(json.dumps(document, indent=1) + "\n")
    if failed:
        raise SystemExit("the model bench failed at " + "; ".join(f"{name}: {reason}" for name, reason in failed.items()))


if __name__ == "__main__":
    main()
