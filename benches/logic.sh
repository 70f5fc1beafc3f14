#!/bin/sh
# logic: the logic's self-checking bench and reset test in Icarus

set -u
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1

# compile and run each bench, its messages and its run in one log
for bench in duidac_tb duidac_reset_tb; do
  log="$out/$bench.log"
  echo "logic: compiling $bench"
  if ! iverilog -g2012 -Wall -Itb -o "$out/$bench.vvp" rtl/duidac_logic.sv rtl/duidac_model.sv "tb/$bench.sv" > "$log" 2>&1; then
    cat "$log"
    echo "logic: $bench does not compile ($log)"
    exit 1
  fi
  echo "logic: running $bench"
  if ! vvp -n "$out/$bench.vvp" >> "$log" 2>&1; then
    tail -n 20 "$log"
    echo "logic: $bench failed ($log)"
    exit 1
  fi
  echo "logic: $bench done ($log)"
done

# count the failures of both
exec python3 tools/logic_failures.py "$out/duidac_tb.log" "$out/duidac_reset_tb.log"
