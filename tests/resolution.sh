#!/usr/bin/env bash
# Resolution of the linearity bench

# A copy whose MSB cell 1 holds 17 units must read DNL +1.00 +/- 0.02 LSB at code 16, high range, tt. It runs
# on the schematics (--schematic), since the patch is to the schematic array.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
copy="$(mktemp -d)"
trap 'rm -rf "$copy"' EXIT
git -C "$root" ls-files -z | (cd "$root" && xargs -0 cp --parents -t "$copy")
(cd "$copy" && patch -s -p1 < tests/cases/msb17.patch)
# signoff sim exits non-zero here, since the copy misses the DNL rows on purpose: the figures decide.
out="$(cd "$copy" && signoff sim signoff/duidac.toml linearity --corner tt --samples 0 --schematic 2>&1)" || true
dnl="$(printf '%s\n' "$out" | grep -o 'dnl_high_signed_lsb=[-0-9.e+]*' | head -1 | cut -d= -f2)"
code="$(printf '%s\n' "$out" | grep -o 'dnl_high_at_code=[0-9.]*' | head -1 | cut -d= -f2)"
[ -n "$dnl" ] && [ -n "$code" ] || { echo "$out"; echo "resolution: no DNL figure was printed"; exit 1; }
python3 - "$dnl" "$code" <<'PY'
import sys
dnl, code = float(sys.argv[1]), float(sys.argv[2])
ok = abs(dnl - 1.0) <= 0.02 and code == 16
print(f"resolution: 17-unit MSB copy reads DNL {dnl:+.4f} LSB at code {code:g} (wanted +1.00 +/- 0.02 at 16): {'ok' if ok else 'FAILED'}")
sys.exit(0 if ok else 1)
PY
