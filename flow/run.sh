#!/bin/sh
# stock ORFS flow on the logic, into build/flow or the folder given
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# make would keep the results of an older config, so every run starts clean
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

exec make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    "$work/logs/sky130hd/hatchring_logic/base/6_report.log"
