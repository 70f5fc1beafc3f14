#!/usr/bin/env python3
"""Supply rejection of duidac's output current from the files that benches/psrr.sp writes.

Usage:  python3 tools/psrr.py DIR

DIR holds, for each range R in hi (16 uA) and lo (4 uA), at code 255:
  psrr_ac_R.dat   wrdata of the AC run: frequency, re and im of i(vio) in A per V of supply;
  psrr_dip_R.dat  wrdata of the transient: time, i(vio), with the supply 10 mV low from 21 to 51 us;
  run.log         the bench's ngspice output, with op_iout_R_ua = NUMBER for each range.
The LSB of a range is its operating-point output at code 255 divided by 255 (code 0's output is below
1e-4 LSB). Before any figure, the state is checked: the log must not show ngspice's fallback to a transient
operating point, and each range's output must lie within FS_TOLERANCE of its nominal full scale; the
transient's reference (its mean from 10 to 19.9 us, before the dip) must be flat within FLAT_MAX_LSB.

Prints, for each range: ac_worst_R_lsb_per_mv (the largest |i(vio)| over the sweep, per mV, in LSB),
ac_worst_R_hz (where), ac_100hz_R_lsb_per_mv (the first point), dip_peak_R_lsb (the largest |i - reference|
from 20 us to the end, in LSB); then ac_worst_lsb_per_mv and dip_peak_lsb, the worst of both ranges. Exits 1
with no figure on stdout (reasons on stderr) when a file is missing or garbled, the sweep does not span
100 Hz to 10 MHz, the transient does not cover the dip, or a state check fails.
"""

import os
import re
import sys

import numpy as np

RANGES = ("hi", "lo")
FS_NOMINAL = {"hi": 255 * 62.5e-9, "lo": 255 * 15.625e-9}
FS_TOLERANCE = 0.10
FLAT_MAX_LSB = 0.05
F_START, F_STOP = 100.0, 10e6
REF_WINDOW = (10e-6, 19.9e-6)
DIP_FROM, DIP_END = 20e-6, 60e-6  # the dip lies in 21..52 us; the run must reach past it


def read_table(path, columns):
    """Rows of a wrdata file with one header line and the given number of numeric columns."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: too few lines")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        rows.append([float(x) for x in fields])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value that is not a number")
    return data


def read_currents(log_path):
    """op_iout_R_ua of each range from the bench's log, in amperes."""
    with open(log_path) as handle:
        text = handle.read()
    if re.search(r"transient op", text, re.IGNORECASE):
        raise ValueError(f"{log_path}: ngspice fell back to a transient operating point")
    currents = {}
    for rng in RANGES:
        found = re.findall(rf"^op_iout_{rng}_ua = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{log_path}: op_iout_{rng}_ua found {len(found)} times, expected once")
        currents[rng] = float(found[0]) * 1e-6
    return currents


def check_full_scale(rng, iout):
    nominal = FS_NOMINAL[rng]
    if abs(iout - nominal) > FS_TOLERANCE * nominal:
        raise ValueError(f"range {rng}: output {iout * 1e6:.4f} uA is more than {FS_TOLERANCE:.0%} "
                         f"from {nominal * 1e6:.4f} uA")


def ac_figures(data, lsb):
    """(worst LSB per mV, its frequency, LSB per mV at the first point) of an AC table f, re, im."""
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise ValueError("AC frequencies do not rise")
    if freq[0] > F_START * 1.001 or freq[-1] < F_STOP * 0.999:
        raise ValueError(f"AC sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not span {F_START:g} to {F_STOP:g}")
    curve = per_mv(data, lsb)
    worst = int(np.argmax(curve))
    return float(curve[worst]), float(freq[worst]), float(curve[0])


def per_mv(data, lsb):
    """|i(vio)| per mV of supply, in LSB, at each point of an AC table f, re, im."""
    return np.hypot(data[:, 1], data[:, 2]) * 1e-3 / lsb


def dip_error(data, lsb):
    """(time, i - reference in LSB) of a transient table; the reference must be flat."""
    time, cur = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise ValueError("transient times do not rise")
    if time[-1] < DIP_END:
        raise ValueError(f"transient ends at {time[-1]:.4g} s, before {DIP_END:g} s")
    window = (time >= REF_WINDOW[0]) & (time <= REF_WINDOW[1])
    if np.count_nonzero(window) < 3:
        raise ValueError("too few points before the dip")
    ref = cur[window]
    if (ref.max() - ref.min()) / lsb > FLAT_MAX_LSB:
        raise ValueError(f"output moves by {(ref.max() - ref.min()) / lsb:.3f} LSB before the dip: not settled")
    return time, (cur - ref.mean()) / lsb


def dip_peak(data, lsb):
    """Largest |i - reference| after DIP_FROM, in LSB."""
    time, error = dip_error(data, lsb)
    return float(np.max(np.abs(error[time >= DIP_FROM])))


def measure(folder):
    """Figures as (name, value) pairs, in print order."""
    currents = read_currents(os.path.join(folder, "run.log"))
    figures = []
    worst_ac, worst_dip = 0.0, 0.0
    for rng in RANGES:
        check_full_scale(rng, currents[rng])
        lsb = currents[rng] / 255
        ac = read_table(os.path.join(folder, f"psrr_ac_{rng}.dat"), 3)
        dip = read_table(os.path.join(folder, f"psrr_dip_{rng}.dat"), 2)
        per_mv, at_hz, low_f = ac_figures(ac, lsb)
        peak = dip_peak(dip, lsb)
        figures += [(f"ac_worst_{rng}_lsb_per_mv", per_mv), (f"ac_worst_{rng}_hz", at_hz),
                    (f"ac_100hz_{rng}_lsb_per_mv", low_f), (f"dip_peak_{rng}_lsb", peak)]
        worst_ac, worst_dip = max(worst_ac, per_mv), max(worst_dip, peak)
    figures += [("ac_worst_lsb_per_mv", worst_ac), ("dip_peak_lsb", worst_dip)]
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: python3 tools/psrr.py DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(argv[1])
    except (OSError, ValueError) as error:
        print(f"psrr: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
