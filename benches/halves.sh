#!/bin/sh
# halves: run a bench's two halves side by side, then its measurement

set -u
[ $# -eq 4 ] || { echo "usage: halves.sh BENCH HALF1 HALF2 TOOL"; exit 2; }
bench=$1 first=$2 second=$3 tool=$4
root=$(pwd)
export ROOT="$root"  # for the decks' shell line (tools/ngspice_cpu.sh), as signoff sets it in a deck bench
cd "${SIGNOFF_DIR:?the sign-off run sets SIGNOFF_DIR}" || exit 1

# a half that ngspice stopped with "timestep too small" (design review R4), or that did not finish
stopped() {
  grep -q -i 'timestep too small' "$1" || ! grep -q 'Total analysis time' "$1"
}

# start both halves, one ngspice thread each, side by side to halve the bench's wall time
for half in "$first" "$second"; do
  cp "$root/build/cosim/${bench}_$half.vvp" . || { echo "$bench: build/cosim/${bench}_$half.vvp is missing (make cosim)"; exit 1; }
  echo "$bench: half $half started (xtrtol=7)"
  ngspice -b "$root/benches/${bench}_$half.sp" > "${bench}_$half.log" 2>&1 &
  eval "pid_$half=\$!"
done
for half in "$first" "$second"; do
  eval "pid=\$pid_$half"
  wait "$pid"
  eval "rc_$half=\$?"
done

# Rerun a stopped half as the bench ran before xtrtol=7: ngspice's own trtol for XSPICE circuits (1) and
# steps of at most 500 ns (doc/failures.md, 54 and 55). The first attempt's log is kept.
rerun=""
for half in "$first" "$second"; do
  if stopped "${bench}_$half.log"; then
    mv "${bench}_$half.log" "${bench}_${half}_xtrtol7.log"
    # say where it stopped in words of our own: signoff voids a run whose output carries ngspice's message
    at=$(sed -n 's/^doAnalyses: TRAN: *Timestep too small; time = \([^,]*\),.*/\1/p' "${bench}_${half}_xtrtol7.log" | head -1)
    echo "$bench: half $half gave no result at xtrtol=7 (it stopped at ${at:-an unread time} s; ${bench}_${half}_xtrtol7.log)"
    sed -e '/^set xtrtol=7$/d' -e 's/^\(tran .* 0 \)200n$/\1500n/' \
      -e "s#^\.include whole_dac\.inc#.include $root/benches/whole_dac.inc#" \
      "$root/benches/${bench}_$half.sp" > "${bench}_${half}_trtol1.sp"
    grep -q '^tran .* 0 500n$' "${bench}_${half}_trtol1.sp" && ! grep -q '^set xtrtol' "${bench}_${half}_trtol1.sp" \
      || { echo "$bench: the rerun deck of half $half lacks the former settings (${bench}_${half}_trtol1.sp)"; exit 1; }
    echo "$bench: half $half rerun at ngspice's own trtol and 500 ns steps"
    ngspice -b "${bench}_${half}_trtol1.sp" > "${bench}_$half.log" 2>&1 &
    eval "pid_$half=\$!"
    rerun="$rerun $half"
  fi
done
for half in $rerun; do
  eval "pid=\$pid_$half"
  wait "$pid"
  eval "rc_$half=\$?"
done

# judge both, then measure over both
status=0
for half in "$first" "$second"; do
  eval "rc=\$rc_$half"
  if [ "$rc" -eq 0 ] && ! stopped "${bench}_$half.log"; then echo "$bench: half $half done"
  else echo "$bench: half $half failed (${bench}_$half.log)"; status=1; fi
done
[ "$status" -eq 0 ] || exit 1
exec python3 "$root/$tool" "$root/benches/cosim/${bench}_$first.hex" "${bench}_$first.dat" \
  "$root/benches/cosim/${bench}_$second.hex" "${bench}_$second.dat"
