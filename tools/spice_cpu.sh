#!/bin/sh
# cpu seconds of the ngspice process above this shell, printed as a figure line
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
    echo "spice_cpu.sh: no ngspice process above this shell" >&2
    exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{ printf "cpu_s = %.2f\n", ($14 + $15) / tick }' /proc/$pid/stat
