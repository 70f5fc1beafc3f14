#!/usr/bin/env python3
"""Output compliance of duidac from the compliance bench's transients.

The bench (benches/compliance.sp) starts the DAC from its operating point in each range at code 255, then steps the TIA's
virtual ground (and vcm with it) over POINTS_V, 10 us a point, and ends with code 0 at 0.75 V. It writes
with wrdata (wr_singlescale, wr_vecnames: a header, then one line a time point) the time, the point index
k (0 the first hold, 1..11 the sweep, 12 code 0), the output current, v(dump), v(vcm), v(iout) and the nodes X
and S of MSB cell 1. Each point is read at the last line that holds its index exactly, the end of its hold.

    LSB          = (I(255 at 0.75 V) - I(0 at 0.75 V)) / 255
    dfs_LABEL    = (largest - smallest code-255 current over the sweep) / LSB
    fs_ratio     = LSB(high) / LSB(low)
    x_margin_cas = V(X) - V(S) at 0.65 V, x_margin_sw = V(iout) - V(X) at 0.65 V (the smaller of both ranges)
    dump_err     = the largest |V(dump) - V(vcm)| over the sweep

The state is checked at every point read: the dump node within DUMP_MAX_V of vcm, the full scale within
FS_TOLERANCE of the range's nominal, code 0 below a tenth of an LSB's nominal; a run that fails gives no
figure.

Command line: python3 tools/compliance.py high=FILE low=FILE prints dfs_high_lsb, dfs_low_lsb, fs_ratio,
x_margin_cas_mv, x_margin_sw_mv, dump_err_mv, lsb_high_na and lsb_low_na; a missing, short or garbled file,
a label other than high and low, or a failed state check exits non-zero with no figure.
"""

import math
import sys

POINTS_V = tuple(round(0.65 + 0.025 * i, 3) for i in range(11))   # index 1 .. 11
ZERO_INDEX = 12                                                     # code 0 at 0.75 V
COLUMNS = 8                                                         # time k iout dump vcm v(iout) x1 s1
DUMP_MAX_V = 0.010
FS_NOMINAL = {"high": 255 * 62.5e-9, "low": 255 * 15.625e-9}
FS_TOLERANCE = 0.10
ZERO_MAX_LSB = 0.1
INDEX_TOLERANCE = 1e-9
# ngspice's linearize can dip the index by about 1e-8 at the last point before a state's 20 ns edge
# (seen once in 60 compliance runs), so a step back counts only beyond this
BACKSTEP_TOLERANCE = 1e-6


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def read_points(path):
    """{index: (iout, dump, vcm, v_iout, x1, s1)} at the end of each hold, for indices 1 .. 12."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not lines:
        raise ValueError(f"{path}: empty")
    if _is_number(lines[0][0]):
        raise ValueError(f"{path}: no header line (the bench sets wr_vecnames)")
    found, last_index, last_time = {}, -1.0, -math.inf
    for number, row in enumerate(lines[1:], 2):
        if len(row) != COLUMNS or not all(map(_is_number, row)):
            raise ValueError(f"{path}: line {number} is not {COLUMNS} numbers (time k iout dump vcm v(iout) x1 s1)")
        time, index = float(row[0]), float(row[1])
        if time <= last_time or index < last_index - BACKSTEP_TOLERANCE or not -INDEX_TOLERANCE <= index <= ZERO_INDEX + INDEX_TOLERANCE:
            raise ValueError(f"{path}: line {number} goes back in time or index, or leaves 0..{ZERO_INDEX}")
        last_time, last_index = time, index
        if abs(index - round(index)) <= INDEX_TOLERANCE and round(index) >= 1:
            found[int(round(index))] = tuple(float(word) for word in row[2:])
    if sorted(found) != list(range(1, ZERO_INDEX + 1)):
        raise ValueError(f"{path}: holds points {sorted(found)}, the bench steps 1..{ZERO_INDEX}")
    return found


def measure(label, points):
    """Figures of one range, after its state checks."""
    nominal = FS_NOMINAL[label]
    sweep = [points[i] for i in range(1, len(POINTS_V) + 1)]
    for voltage, (iout, dump, vcm, *_) in zip(POINTS_V, sweep):
        if abs(dump - vcm) > DUMP_MAX_V:
            raise ValueError(f"{label}: dump {dump:.4f} V is more than {DUMP_MAX_V * 1e3:.0f} mV from vcm {vcm:.4f} V at {voltage} V")
        if abs(iout - nominal) > FS_TOLERANCE * nominal:
            raise ValueError(f"{label}: full scale {iout * 1e6:.4f} uA at {voltage} V is more than "
                             f"{FS_TOLERANCE:.0%} from {nominal * 1e6:.4f} uA")
    zero = points[ZERO_INDEX][0]
    if abs(zero) > ZERO_MAX_LSB * nominal / 255:
        raise ValueError(f"{label}: code 0 sinks {zero * 1e9:.4f} nA, more than {ZERO_MAX_LSB} LSB")
    full = sweep[POINTS_V.index(0.75)][0]
    lsb = (full - zero) / 255
    currents = [point[0] for point in sweep]
    first = sweep[0]
    return {
        "dfs_lsb": (max(currents) - min(currents)) / lsb,
        "lsb": lsb,
        "x_cas": first[4] - first[5],
        "x_sw": first[3] - first[4],
        "dump_err": max(abs(point[1] - point[2]) for point in sweep),
    }


def main(argv):
    runs = {}
    for argument in argv:
        label, _, path = argument.partition("=")
        if label not in FS_NOMINAL or not path or label in runs:
            print(f"compliance: error: argument {argument!r} is not high=FILE or low=FILE (once each)", file=sys.stderr)
            return 2
        runs[label] = path
    if sorted(runs) != ["high", "low"]:
        print("usage: python3 tools/compliance.py high=FILE low=FILE", file=sys.stderr)
        return 2
    try:
        high = measure("high", read_points(runs["high"]))
        low = measure("low", read_points(runs["low"]))
    except ValueError as error:
        print(f"compliance: error: {error}", file=sys.stderr)
        return 1
    print(f"dfs_high_lsb = {high['dfs_lsb']:.6f}")
    print(f"dfs_low_lsb = {low['dfs_lsb']:.6f}")
    print(f"fs_ratio = {high['lsb'] / low['lsb']:.6f}")
    print(f"x_margin_cas_mv = {1e3 * min(high['x_cas'], low['x_cas']):.3f}")
    print(f"x_margin_sw_mv = {1e3 * min(high['x_sw'], low['x_sw']):.3f}")
    print(f"dump_err_mv = {1e3 * max(high['dump_err'], low['dump_err']):.4f}")
    print(f"lsb_high_na = {1e9 * high['lsb']:.6f}")
    print(f"lsb_low_na = {1e9 * low['lsb']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
