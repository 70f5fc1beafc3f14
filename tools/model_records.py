#!/usr/bin/env python3
"""INL and DNL over mismatch samples from the model's code sweeps.

Each input is the log of one sample's sweep (tb/duidac_model_tb.sv +codes with that sample's parameters):
lines 'RANGE CODE CURRENT' for RANGE low and high and every CODE 0..255, other lines ignored. For each
sample and range, from the end points as in tools/linearity.py:

    LSB = (I(255) - I(0)) / 255,  DNL(c) = (I(c) - I(c-1)) / LSB - 1,  INL(c) = (I(c) - I(0)) / LSB - c

It prints, for each range, the worst |INL| and |DNL| over the samples with the sample that gives each,
and the mean and sigma of the samples' worst |INL| and |DNL|; with csv=FILE it also writes each
sample's INL and DNL at every code. A missing or garbled log, a code missing or given twice, or a full
scale not above code 0 exits non-zero with no figure.

usage: model_records.py [csv=FILE] SWEEP.log [SWEEP.log ...]
"""

import math
import statistics
import sys

from linearity import linearity, worst

RANGES = ("low", "high")


def read_sweep(path):
    """{range: [I(0) .. I(255)]} from one sweep's log."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    found = {label: {} for label in RANGES}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] not in RANGES:
            continue
        try:
            code, current = int(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise ValueError(f"{path}: line {number} is not 'RANGE CODE CURRENT': {line!r}") from None
        if len(words) != 3 or not 0 <= code <= 255 or not math.isfinite(current):
            raise ValueError(f"{path}: line {number} is not 'RANGE CODE CURRENT' with a finite current: {line!r}")
        if code in found[words[0]]:
            raise ValueError(f"{path}: code {code} of the {words[0]} range given twice")
        found[words[0]][code] = current
    for label in RANGES:
        if sorted(found[label]) != list(range(256)):
            raise ValueError(f"{path}: the {label} range holds {len(found[label])} of the 256 codes")
    return {label: [found[label][c] for c in range(256)] for label in RANGES}


def records(paths):
    """{range: [(path, DNL list, INL list)]} of every sample."""
    result = {label: [] for label in RANGES}
    for path in paths:
        sweep = read_sweep(path)
        for label in RANGES:
            try:
                _, dnl, inl = linearity(sweep[label])
            except ValueError as error:
                raise ValueError(f"{path}, {label} range: {error}") from None
            result[label].append((path, dnl, inl))
    return result


def summary(result):
    """The figure lines of every range."""
    lines = []
    for label in RANGES:
        for name, index in (("inl", 2), ("dnl", 1)):
            worsts = [abs(worst(sample[index])) for sample in result[label]]
            top = max(range(len(worsts)), key=worsts.__getitem__)
            lines.append(f"{name}_{label}_worst_lsb = {worsts[top]:.6f}")
            lines.append(f"{name}_{label}_worst_sample = {top + 1}")
            lines.append(f"{name}_{label}_mean_lsb = {statistics.fmean(worsts):.6f}")
            if len(worsts) > 1:
                lines.append(f"{name}_{label}_sigma_lsb = {statistics.stdev(worsts):.6f}")
    return lines


def write_csv(path, result):
    with open(path, "w") as stream:
        stream.write("range,sample,code,dnl_lsb,inl_lsb\n")
        for label in RANGES:
            for sample, (_, dnl, inl) in enumerate(result[label], 1):
                for c in range(256):
                    dnl_text = f"{dnl[c - 1]:.6f}" if c else ""
                    stream.write(f"{label},{sample},{c},{dnl_text},{inl[c]:.6f}\n")


def main(argv):
    csv = None
    paths = []
    for word in argv:
        if word.startswith("csv="):
            csv = word[4:]
        else:
            paths.append(word)
    if not paths:
        print("usage: model_records.py [csv=FILE] SWEEP.log [SWEEP.log ...]", file=sys.stderr)
        return 2
    try:
        result = records(paths)
    except ValueError as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        return 1
    print(f"samples = {len(paths)}")
    for line in summary(result):
        print(line)
    if csv:
        write_csv(csv, result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
