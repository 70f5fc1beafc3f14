#!/bin/sh
# halves: run a bench's two halves side by side, then its measurement

set -u
[ $# -eq 4 ] || { echo "usage: halves.sh BENCH HALF1 HALF2 TOOL"; exit 2; }
bench=$1 first=$2 second=$3 tool=$4
root=$(pwd)
cd "${SIGNOFF_DIR:?the sign-off run sets SIGNOFF_DIR}" || exit 1

# start both halves, one ngspice thread each, side by side to halve the bench's wall time
for half in "$first" "$second"; do
  cp "$root/build/cosim/${bench}_$half.vvp" . || { echo "$bench: build/cosim/${bench}_$half.vvp is missing (make cosim)"; exit 1; }
  echo "$bench: half $half started"
  ngspice -b "$root/benches/${bench}_$half.sp" > "${bench}_$half.log" 2>&1 &
  eval "pid_$half=\$!"
done

# wait for both, then measure over both
status=0
for half in "$first" "$second"; do
  eval "pid=\$pid_$half"
  if wait "$pid"; then echo "$bench: half $half done"; else echo "$bench: half $half failed (${bench}_$half.log)"; status=1; fi
done
[ "$status" -eq 0 ] || exit 1
exec python3 "$root/$tool" "$root/benches/cosim/${bench}_$first.hex" "${bench}_$first.dat" \
  "$root/benches/cosim/${bench}_$second.hex" "${bench}_$second.dat"
