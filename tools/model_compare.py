#!/usr/bin/env python3
"""The model's full scale against the whole DAC's.

Inputs: the whole-DAC run's code sequence (benches/cosim/model_dac.hex: code 255 in the low range, then in
the high range), its wrdata file (time, v(clk), output current) and the log of the model's run
(tb/duidac_model_tb.sv: lines 'model_fs_low_a = X' and 'model_fs_high_a = X'). The whole DAC's full
scale in each range is its output current SAMPLE_BEFORE_S before the rising edge that changes the range,
or before the end of the run for the last entry. For each range:

    fs_err_pct = |I_model - I_dac| / I_dac x 100

A missing or garbled input, a sequence that is not code 255 in each range, or a full scale that is not
positive exits non-zero with no figure.

usage: model_compare.py CODES.hex DAC.dat MODEL.log
"""

import math
import re
import sys

from cosim_wave import edges, read_codes, read_wave, value_at

SAMPLE_BEFORE_S = 20e-9
LABELS = {0: "low", 1: "high"}


def dac_full_scales(entries, times, clock, current):
    """{label: the whole DAC's current at code 255} from the run."""
    if sorted(entries) != [(0, 255), (1, 255)]:
        raise ValueError(f"the sequence must hold code 255 once in each range, not {entries}")
    rising, _ = edges(times, clock)
    if len(rising) != len(entries):
        raise ValueError(f"{len(entries)} entries, but the clock has {len(rising)} rising edges")
    scales = {}
    for j, (rng, _) in enumerate(entries):
        end = rising[j + 1] if j + 1 < len(entries) else times[-1]
        scales[LABELS[rng]] = value_at(times, current, end - SAMPLE_BEFORE_S)
    return scales


def model_full_scales(path):
    """{label: the model's current at code 255} from its log."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    scales = {}
    for label in LABELS.values():
        found = re.findall(rf"^model_fs_{label}_a = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} lines 'model_fs_{label}_a = X', not one")
        try:
            scales[label] = float(found[0])
        except ValueError:
            raise ValueError(f"{path}: model_fs_{label}_a is {found[0]!r}, not a number") from None
    return scales


def compare(dac, model):
    """{label: |model - dac| / dac in %}."""
    errors = {}
    for label in LABELS.values():
        if not (math.isfinite(dac[label]) and dac[label] > 0 and math.isfinite(model[label]) and model[label] > 0):
            raise ValueError(f"{label} range: full scales dac {dac[label]:.4g} A and model {model[label]:.4g} A "
                             "must be positive")
        errors[label] = abs(model[label] - dac[label]) / dac[label] * 100
    return errors


def main(argv):
    if len(argv) != 3:
        print("usage: model_compare.py CODES.hex DAC.dat MODEL.log", file=sys.stderr)
        return 2
    try:
        dac = dac_full_scales(read_codes(argv[0]), *read_wave(argv[1]))
        model = model_full_scales(argv[2])
        errors = compare(dac, model)
    except ValueError as error:
        print(f"model_compare: error: {error}", file=sys.stderr)
        return 1
    for label in LABELS.values():
        print(f"fs_err_{label}_pct = {errors[label]:.6f}")
        print(f"fs_{label}_dac_ua = {dac[label] * 1e6:.6f}")
        print(f"fs_{label}_model_ua = {model[label] * 1e6:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
