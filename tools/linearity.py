#!/usr/bin/env python3
"""Static linearity of duidac from the linearity bench's transients.

The bench (benches/linearity.sp) powers the DAC up in each range, holds code index 0, 1, 2, 3 (codes
CODES = 0, 255, 127, 128) in turn, and writes with ngspice's wrdata (wr_singlescale, wr_vecnames: a header
line, then one line a time point) the time, the code index, the output current, the dump node and the
drain current of each cell's output switch (cells 1..19). Each code is read at the last time point that
holds its index exactly, the end of its hold; points between codes carry a fractional index and are
skipped. Every unit of the array is always on and both drains of every switch pair sit at one voltage,
so cell k gives the output a_k when a code steers it there (its switch current at code 255) and b_k when
not (at code 0):

    I(c) = sum over k of (a_k if cell k is on in code c, else b_k)

and each measured output current (codes 0, 255, 127, 128) must agree with that sum within
CHECK_MAX_LSB. Linearity is taken from the end points, with no trim:

    LSB    = (I(255) - I(0)) / 255
    DNL(c) = (I(c) - I(c-1)) / LSB - 1,           c = 1 .. 255
    INL(c) = (I(c) - I(0)) / LSB - c,             c = 0 .. 255

The current is the sink current into the DAC's output pin; the bench reads it through a zero-volt
source in series, whose sign is checked: I(255) must exceed I(0). The state is checked too: at every code
the dump node lies within DUMP_MAX_V of VCM, and the full scale within FS_TOLERANCE of the range's nominal
(FS_NOMINAL, by label: high or low), so that a run whose bias or regulator sits in a wrong state gives
no figure.

Command line: python3 tools/linearity.py LABEL=FILE [LABEL=FILE ...] prints, for each file,
dnl_LABEL_lsb and inl_LABEL_lsb (the largest magnitudes), their signed values and the code of the
worst DNL step, lsb_LABEL_na, fs_LABEL_ua and the worst check gap; any missing, short or garbled file
exits non-zero with no figure.
"""

import math
import sys

CODES = (0, 255, 127, 128)     # the bench's code index 0, 1, 2, 3
CELLS = 19
CHECK_MAX_LSB = 0.02
VCM = 0.75
DUMP_MAX_V = 0.010
FS_NOMINAL = {"high": 255 * 62.5e-9, "low": 255 * 15.625e-9}
FS_TOLERANCE = 0.10
INDEX_TOLERANCE = 1e-9


def cells_on(code):
    """The cells (1..19) that a code steers to the output: t1..t15 thermometer, then b3..b0."""
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} is outside 0..255")
    on = {k for k in range(1, 16) if k <= code >> 4}
    on |= {16 + (3 - bit) for bit in range(4) if code >> bit & 1}
    return on


WEIGHTS = {k: 16 for k in range(1, 16)} | {16: 8, 17: 4, 18: 2, 19: 1}


def read_sweep(path):
    """{code: (output current, dump node, [output-switch current of cells 1..19])} at the end of each hold."""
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
        if len(row) != 4 + CELLS or not all(map(_is_number, row)):
            raise ValueError(f"{path}: line {number} is not 'time index iout dump cell1 .. cell{CELLS}' in numbers")
        time, index = float(row[0]), float(row[1])
        if time <= last_time or index < last_index - INDEX_TOLERANCE or not -INDEX_TOLERANCE <= index <= len(CODES) - 1 + INDEX_TOLERANCE:
            raise ValueError(f"{path}: line {number} goes back in time or code index, or leaves 0..{len(CODES) - 1}")
        last_time, last_index = time, index
        if abs(index - round(index)) <= INDEX_TOLERANCE:
            found[CODES[int(round(index))]] = (float(row[2]), float(row[3]), [float(word) for word in row[4:]])
    if sorted(found) != sorted(CODES):
        raise ValueError(f"{path}: holds codes {sorted(found)}, the bench steps {sorted(CODES)}")
    return found


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def code_currents(sweep):
    """The 256 code currents built from the cells, and the worst gap to a measured code in LSB."""
    on, off = sweep[255][2], sweep[0][2]
    codes = [sum(on[k - 1] if k in cells_on(c) else off[k - 1] for k in range(1, CELLS + 1)) for c in range(256)]
    lsb = (codes[255] - codes[0]) / 255
    if not lsb > 0:
        raise ValueError(f"full scale {codes[255]:.4g} A is not above code 0 ({codes[0]:.4g} A): sign or wiring")
    gaps = [abs(sweep[c][0] - codes[c]) / lsb for c in CODES]
    return codes, lsb, max(gaps)


def linearity(codes):
    """(LSB, [DNL(1..255)], [INL(0..255)]) from the end points."""
    if len(codes) != 256:
        raise ValueError(f"{len(codes)} codes, not 256")
    lsb = (codes[255] - codes[0]) / 255
    if not lsb > 0:
        raise ValueError("full scale is not above code 0")
    dnl = [(codes[c] - codes[c - 1]) / lsb - 1 for c in range(1, 256)]
    inl = [(codes[c] - codes[0]) / lsb - c for c in range(256)]
    return lsb, dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def check_state(label, sweep, codes):
    """Refuse a run whose dump node or full scale shows the circuit out of its working state."""
    if label not in FS_NOMINAL:
        raise ValueError(f"label {label!r}: the range must be one of {sorted(FS_NOMINAL)}")
    for code in CODES:
        dump = sweep[code][1]
        if abs(dump - VCM) > DUMP_MAX_V:
            raise ValueError(f"{label}: the dump node is at {dump:.4f} V at code {code}, "
                             f"more than {DUMP_MAX_V * 1e3:.0f} mV from vcm ({VCM} V)")
    nominal = FS_NOMINAL[label]
    if abs(codes[255] / nominal - 1) > FS_TOLERANCE:
        raise ValueError(f"{label}: full scale {codes[255] * 1e6:.4f} uA is more than {FS_TOLERANCE:.0%} "
                         f"from the nominal {nominal * 1e6:.4f} uA")


def report(label, path):
    sweep = read_sweep(path)
    codes, lsb, gap = code_currents(sweep)
    check_state(label, sweep, codes)
    if gap > CHECK_MAX_LSB:
        raise ValueError(f"{path}: a measured code differs from the sum of its cells by {gap:.3f} LSB "
                         f"(more than {CHECK_MAX_LSB}): the cells are not independent here, or a switch is misread")
    _, dnl, inl = linearity(codes)
    return [
        f"dnl_{label}_lsb = {abs(worst(dnl)):.6f}",
        f"inl_{label}_lsb = {abs(worst(inl)):.6f}",
        f"dnl_{label}_signed_lsb = {worst(dnl):.6f}",
        f"inl_{label}_signed_lsb = {worst(inl):.6f}",
        f"dnl_{label}_at_code = {1 + dnl.index(worst(dnl))}",
        f"lsb_{label}_na = {lsb * 1e9:.6f}",
        f"fs_{label}_ua = {codes[255] * 1e6:.6f}",
        f"check_{label}_lsb = {gap:.6f}",
    ]


def main(argv):
    if not argv or any("=" not in word for word in argv):
        print("usage: linearity.py LABEL=FILE [LABEL=FILE ...]", file=sys.stderr)
        return 2
    lines = []
    try:
        for word in argv:
            label, path = word.split("=", 1)
            lines += report(label, path)
    except ValueError as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
