#!/bin/sh
# cpu seconds of the gauge deck on this machine, the least of three runs alone
: "${PDK_ROOT:?PDK_ROOT must name the root of the kit}"
cd "$(dirname "$0")/gauge" || exit 1
runs=""
for run in 1 2 3; do
    log=$(SPICE_USERINIT_DIR="$PWD" ngspice -b gauge.sp 2>&1) || { echo "$log" >&2; exit 1; }
    frequency=$(echo "$log" | awk '/^gauge_frequency_mhz/ { print $3 }')
    seconds=$(echo "$log" | awk '/^cpu_s/ { print $3 }')
    if [ -z "$frequency" ] || [ -z "$seconds" ]; then
        echo "$log" >&2
        echo "gauge deck printed no frequency or cpu time" >&2
        exit 1
    fi
    runs="$runs $seconds"
done
echo "gauge_frequency_mhz = $frequency"
echo "gauge_runs_s =$runs"
echo "$runs" | awk '{ least = $1; for (i = 2; i <= NF; i++) if ($i < least) least = $i; printf "gauge_s = %.2f\n", least }'
