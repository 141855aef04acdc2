#!/usr/bin/env python3
"""Run the model bench's block measurements at tt, ss and ff and write hatchring/model_params.json."""

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hatchring import model  # noqa: E402

CONFIG = "signoff/hatchring.toml"
RUNS = ROOT / "build/model_params"
GENERATED = "tools/write_model_params.py (make model-params), do not edit"


def measure_corner(corner):
    started = time.time()
    out = RUNS / corner
    # signoff sim exits non-zero while any row of the bench is pending, so the bench's own output decides
    done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sources = [path for path in out.glob(f"**/{corner}/model_params.json") if path.stat().st_mtime >= started]
    if len(sources) != 1:
        sys.stderr.write(done.stderr)
        raise SystemExit(f"the model bench wrote no parameters at {corner} (signoff sim exit {done.returncode})")
    data = json.loads(sources[0].read_text())
    model.Parameters.from_dict(data)
    return data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--output", default=str(ROOT / "hatchring/model_params.json"))
    options = parser.parse_args()
    corners = {corner: measure_corner(corner) for corner in options.corners.split(",")}
    document = {"generated": GENERATED, "corners": corners}
    Path(options.output).write_text(json.dumps(document, indent=1) + "\n")


if __name__ == "__main__":
    main()
