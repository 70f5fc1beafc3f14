#!/bin/sh
# ngspice_cpu: the CPU time (user and system) of the ngspice run that calls it through its shell command

set -u
pid=$PPID
while [ "$pid" -gt 1 ]; do
  if [ "$(cat "/proc/$pid/comm" 2>/dev/null)" = ngspice ]; then
    awk -v hz="$(getconf CLK_TCK)" '{ printf "ngspice CPU time (seconds) = %.2f\n", ($14 + $15) / hz }' "/proc/$pid/stat"
    exit 0
  fi
  pid=$(awk '{ print $4 }' "/proc/$pid/stat" 2>/dev/null || echo 1)
done
echo "ngspice_cpu: no ngspice process above this shell" >&2
exit 1
