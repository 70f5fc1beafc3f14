#!/bin/sh
# linearity: the static-code transients, then their measurement

set -u
root=$(pwd)
export ROOT="$root"  # for the decks' shell line (tools/ngspice_cpu.sh), as signoff sets it in a deck bench
cd "${SIGNOFF_DIR:?the sign-off run sets SIGNOFF_DIR}" || exit 1

# A mismatch sample runs the low range alone: the samples feed only the inl rows, which read that range.
# LIN_RANGES=2 runs both ranges in every run (make model-records).
if [ "${LIN_RANGES:-}" = 2 ] || ! grep -q '_mismatch' "${SIGNOFF_HEADER:?the sign-off run sets SIGNOFF_HEADER}"; then
  ranges=2 files="high=lin_high.dat low=lin_low.dat" what="both ranges"
else
  ranges=1 files="low=lin_low.dat" what="the low range"
fi
echo ".param lin_ranges = $ranges" > ranges.inc

echo "linearity: $what started"
rm -f lin_high.dat lin_low.dat
ngspice -b "$root/benches/linearity.sp" > linearity.log 2>&1 || { echo "linearity: ngspice failed (linearity.log)"; exit 1; }
if grep -q -i -E 'error|too small|aborted' linearity.log || ! grep -q 'Total analysis time' linearity.log; then
  echo "linearity: the run stopped or reported an error (linearity.log)"; exit 1
fi
echo "linearity: done"
grep -E '^(dump|vdrvh)_off_(high|low)_mv' linearity.log
exec python3 "$root/tools/linearity.py" $files
