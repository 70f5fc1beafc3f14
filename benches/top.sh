#!/bin/sh
# top: the whole DAC with its logic, both halves

set -u
root=$(pwd)
cd "${SIGNOFF_DIR:?the sign-off run sets SIGNOFF_DIR}" || exit 1

# start both halves, one ngspice thread each, side by side to halve the bench's wall time
for half in high low; do
  cp "$root/build/cosim/top_$half.vvp" . || { echo "top: build/cosim/top_$half.vvp is missing (make cosim)"; exit 1; }
  echo "top: $half-range half started"
  ngspice -b "$root/benches/top_$half.sp" > "top_$half.log" 2>&1 &
  eval "pid_$half=\$!"
done

# wait for both, then take the worst over both
status=0
for half in high low; do
  eval "pid=\$pid_$half"
  if wait "$pid"; then echo "top: $half-range half done"; else echo "top: $half-range half failed (top_$half.log)"; status=1; fi
done
[ "$status" -eq 0 ] || exit 1
exec python3 "$root/tools/fn_error.py" "$root/benches/cosim/top_high.hex" top_high.dat \
  "$root/benches/cosim/top_low.hex" top_low.dat
