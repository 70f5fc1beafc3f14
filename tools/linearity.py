#!/usr/bin/env python3
"""Static linearity of duidac from the linearity bench's transients.

The bench (benches/linearity.sp, and benches/array.sp for the drawn array alone, both through
benches/static_codes.inc) powers the DAC up in each range and steps a state index through STATES: state
0 is code 0, states 1 to 19 turn the cells on one at a time in ON_ORDER (b0, b1, b2, b3, then t1 to t15),
so that state 19 is code 255, and states 20 and 21 are the check codes 128 and 127. It writes with
ngspice's wrdata (wr_singlescale, wr_vecnames: a header line, then one line a time point) the time, the
state index, the output current and the dump node. Each state is read at the last time point that holds
its index exactly, the end of its hold; points between states carry a fractional index and are skipped.
Every unit of the array is always on and both drains of every switch pair sit at one voltage, so the
step into state j is the current of the cell that it turns on:

    d_k  = I(state j) - I(state j - 1),           k = ON_ORDER[j - 1]
    I(c) = I(0) + sum over the cells k on in code c of d_k

The check codes, measured at the end, must agree with that sum within CHECK_MAX_LSB (code 128 is a
combination that no earlier state holds; code 127 is measured a second time, after 255 and 128).
Linearity is taken from the end points, with no trim:

    LSB    = (I(255) - I(0)) / 255
    DNL(c) = (I(c) - I(c-1)) / LSB - 1,           c = 1 .. 255
    INL(c) = (I(c) - I(0)) / LSB - c,             c = 0 .. 255

The current is the sink current into the DAC's output pin; the bench reads it through a zero-volt
source in series, whose sign is checked: I(255) must exceed I(0). The state is checked too: at every
state the dump node lies within DUMP_MAX_V of VCM, and the full scale within FS_TOLERANCE of the range's
nominal (FS_NOMINAL, by label: high or low), so that a run whose bias or regulator sits in a wrong state
gives no figure.

Command line: python3 tools/linearity.py LABEL=FILE [LABEL=FILE ...] prints, for each file,
dnl_LABEL_lsb and inl_LABEL_lsb (the largest magnitudes), their signed values and the code of the
worst DNL step, lsb_LABEL_na, fs_LABEL_ua and the worst check gap, then dnl_lsb, the worst |DNL| of all
files; any missing, short or garbled file exits non-zero with no figure.
"""

import math
import sys

CELLS = 19
ON_ORDER = (19, 18, 17, 16) + tuple(range(1, 16))
CHECK_CODES = (128, 127)
CHECK_MAX_LSB = 0.02
VCM = 0.75
DUMP_MAX_V = 0.010
FS_NOMINAL = {"high": 255 * 62.5e-9, "low": 255 * 15.625e-9}
FS_TOLERANCE = 0.10
INDEX_TOLERANCE = 1e-9
# ngspice's linearize can dip the index by about 1e-8 at the last point before a state's 20 ns edge
# (seen once in 60 compliance runs), so a step back counts only beyond this
BACKSTEP_TOLERANCE = 1e-6


def cells_on(code):
    """The cells (1..19) that a code steers to the output: t1..t15 thermometer, then b3..b0."""
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} is outside 0..255")
    on = {k for k in range(1, 16) if k <= code >> 4}
    on |= {16 + (3 - bit) for bit in range(4) if code >> bit & 1}
    return on


WEIGHTS = {k: 16 for k in range(1, 16)} | {16: 8, 17: 4, 18: 2, 19: 1}


def state_code(state):
    """The code that a state index holds."""
    if 0 <= state <= CELLS:
        return sum(WEIGHTS[k] for k in ON_ORDER[:state])
    return CHECK_CODES[state - CELLS - 1]


STATES = tuple(state_code(j) for j in range(CELLS + 1 + len(CHECK_CODES)))


def read_sweep(path):
    """[(output current, dump node)] at the end of the hold of each state, in state order."""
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
    top = len(STATES) - 1
    for number, row in enumerate(lines[1:], 2):
        if len(row) != 4 or not all(map(_is_number, row)):
            raise ValueError(f"{path}: line {number} is not 'time index iout dump' in numbers")
        time, index = float(row[0]), float(row[1])
        if time <= last_time or index < last_index - BACKSTEP_TOLERANCE or not -INDEX_TOLERANCE <= index <= top + INDEX_TOLERANCE:
            raise ValueError(f"{path}: line {number} goes back in time or state index, or leaves 0..{top}")
        last_time, last_index = time, index
        if abs(index - round(index)) <= INDEX_TOLERANCE:
            found[int(round(index))] = (float(row[2]), float(row[3]))
    if sorted(found) != list(range(len(STATES))):
        raise ValueError(f"{path}: holds states {sorted(found)}, the bench steps 0..{top}")
    return [found[j] for j in range(len(STATES))]


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def cell_currents(sweep):
    """{cell: its current to the output}, each the step into the state that turns it on."""
    return {k: sweep[j][0] - sweep[j - 1][0] for j, k in enumerate(ON_ORDER, 1)}


def code_currents(sweep):
    """The 256 code currents built from the cells, and the worst gap to a check code in LSB."""
    cells = cell_currents(sweep)
    codes = [sweep[0][0] + sum(cells[k] for k in cells_on(c)) for c in range(256)]
    lsb = (codes[255] - codes[0]) / 255
    if not lsb > 0:
        raise ValueError(f"full scale {codes[255]:.4g} A is not above code 0 ({codes[0]:.4g} A): sign or wiring")
    gaps = [abs(sweep[j][0] - codes[STATES[j]]) / lsb for j in range(CELLS + 1, len(STATES))]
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
    for state, (_, dump) in enumerate(sweep):
        if abs(dump - VCM) > DUMP_MAX_V:
            raise ValueError(f"{label}: the dump node is at {dump:.4f} V in state {state} (code {STATES[state]}), "
                             f"more than {DUMP_MAX_V * 1e3:.0f} mV from vcm ({VCM} V)")
    nominal = FS_NOMINAL[label]
    if abs(codes[255] / nominal - 1) > FS_TOLERANCE:
        raise ValueError(f"{label}: full scale {codes[255] * 1e6:.4f} uA is more than {FS_TOLERANCE:.0%} "
                         f"from the nominal {nominal * 1e6:.4f} uA")


def report(label, path):
    """(worst |DNL|, the figure lines) of one range's file."""
    sweep = read_sweep(path)
    codes, lsb, gap = code_currents(sweep)
    check_state(label, sweep, codes)
    if gap > CHECK_MAX_LSB:
        raise ValueError(f"{path}: a check code differs from the sum of its cells by {gap:.3f} LSB "
                         f"(more than {CHECK_MAX_LSB}): the cells are not independent here, or a state did not settle")
    _, dnl, inl = linearity(codes)
    return abs(worst(dnl)), [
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
    lines, dnl_worst = [], 0.0
    try:
        for word in argv:
            label, path = word.split("=", 1)
            print(f"linearity: reading {label} from {path}", file=sys.stderr)
            dnl, figures = report(label, path)
            lines += figures
            dnl_worst = max(dnl_worst, dnl)
    except ValueError as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 1
    lines.append(f"dnl_lsb = {dnl_worst:.6f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
