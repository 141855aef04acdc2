#!/usr/bin/env python3
"""CPU of every bench and fault of the signoff runs in build/signoff, largest first."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hatchring import cpu  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--total", type=float, default=None, help="CPU seconds of the whole run")
    parser.add_argument("--gauge", type=float, default=None, help="CPU seconds of the gauge deck on this machine")
    options = parser.parse_args()
    if not Path(options.runs).is_dir():
        sys.exit(f"no signoff runs in {options.runs}")
    totals, missing = cpu.collect(options.runs)
    if not totals:
        sys.exit(f"no bench run in {options.runs} printed its CPU")
    for line in cpu.report(totals, options.total, options.gauge):
        print(line)
    for text in missing:
        print(f"cpu not measured: {text}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
