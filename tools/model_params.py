#!/usr/bin/env python3
"""Model parameters from a block run of the cells.

Reads the model bench's block run (benches/model_cells.sp through benches/static_codes.inc, the same
states as the linearity bench: state 0 is code 0, states 1 to 19 turn the cells on one at a time) and
writes the parameter file of rtl/duidac_model.sv. In each range, with d_k the step that turns cell k on
and n_k its units (16 for t1..t15, then 8, 4, 2, 1):

    unit   = (I(255) - I(0)) / 255
    err_k  = d_k - n_k x unit
    zero   = I(0)

so that the model's cell current n_k x unit + err_k is the measured step, and the errors sum to zero.

usage: model_params.py high=FILE low=FILE [iref=AMPERES] > PARAMS
"""

import sys

from linearity import CELLS, WEIGHTS, cell_currents, code_currents, check_state, read_sweep

IREF = 1e-6


def range_params(label, path):
    """(unit, zero, {cell: error}) of one range's block run."""
    sweep = read_sweep(path)
    codes, lsb, _ = code_currents(sweep)
    check_state(label, sweep, codes)
    cells = cell_currents(sweep)
    return lsb, sweep[0][0], {k: cells[k] - WEIGHTS[k] * lsb for k in range(1, CELLS + 1)}


def params_text(ranges, iref, source):
    """The parameter file's text for {label: (unit, zero, errors)}."""
    lines = [f"# duidac model parameters from {source}", f"iref {iref:.9e}"]
    for label in ("low", "high"):
        unit, zero, errors = ranges[label]
        lines += [f"unit_{label} {unit:.9e}", f"zero_{label} {zero:.9e}"]
        lines += [f"err_{label} {k} {errors[k]:.9e}" for k in range(1, CELLS + 1)]
    return "\n".join(lines) + "\n"


def main(argv):
    files, iref = {}, IREF
    for word in argv:
        key, _, value = word.partition("=")
        if key in ("high", "low") and value:
            files[key] = value
        elif key == "iref" and value:
            iref = float(value)
        else:
            print(f"model_params: error: unknown argument {word!r}", file=sys.stderr)
            return 2
    if sorted(files) != ["high", "low"]:
        print("usage: model_params.py high=FILE low=FILE [iref=AMPERES]", file=sys.stderr)
        return 2
    try:
        ranges = {label: range_params(label, path) for label, path in files.items()}
    except ValueError as error:
        print(f"model_params: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(params_text(ranges, iref, f"{files['low']} and {files['high']}"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
