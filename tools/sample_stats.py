#!/usr/bin/env python3
"""Spread of printed figures over a bench's mismatch samples, for the README and the datasheet.

A sign-off run keeps each mismatch sample of a bench in SPEC_DIR/BENCH/CORNER_sample_N/, where the deck's
output (run.log) and its post script's output (post.log) hold figures as "name = number" lines. For each
figure named, this prints its least and greatest value, mean and sample standard deviation over the
samples, and the sample of each extreme. A name A/B stands for the ratio of figures A and B in each sample.

Usage:  python3 tools/sample_stats.py SPEC_DIR BENCH NAME [NAME ...]
Exits non-zero when the bench has fewer than two samples, or a sample lacks a figure or holds a garbled one.
"""

import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def figures(folder):
    """{name: value} from the run.log and post.log of one sample's folder (the last value of a name)."""
    found = {}
    for log in ("run.log", "post.log"):
        path = Path(folder) / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    found[match.group(1)] = math.nan
    return found


def stats(spec, bench, names):
    samples = {}
    for folder in Path(spec, bench).glob("*_sample_*"):
        number = int(folder.name.rsplit("_", 1)[1])
        samples[number] = figures(folder)
    if len(samples) < 2:
        raise ValueError(f"{spec}/{bench}: {len(samples)} mismatch samples, at least 2 needed")
    rows = []
    for name in names:
        values = {}
        for number, found in sorted(samples.items()):
            if "/" in name:
                top, _, bottom = name.partition("/")
                value = found.get(top, math.nan) / found[bottom] if found.get(bottom) else None
            else:
                value = found.get(name)
            if value is None or not math.isfinite(value):
                raise ValueError(f"sample {number} of {bench} has no valid figure {name}")
            values[number] = value
        mean = sum(values.values()) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values.values()) / (len(values) - 1))
        low = min(values, key=values.get)
        high = max(values, key=values.get)
        rows.append((name, len(values), values[low], low, values[high], high, mean, sigma))
    return rows


def main(argv):
    if len(argv) < 3:
        print("usage: python3 tools/sample_stats.py SPEC_DIR BENCH NAME [NAME ...]", file=sys.stderr)
        return 2
    try:
        rows = stats(argv[0], argv[1], argv[2:])
    except (ValueError, OSError) as error:
        print(f"sample_stats: error: {error}", file=sys.stderr)
        return 1
    print("| figure | samples | least (sample) | greatest (sample) | mean | sigma |")
    print("|---|---|---|---|---|---|")
    for name, count, low, low_at, high, high_at, mean, sigma in rows:
        print(f"| {name} | {count} | {low:.5g} ({low_at}) | {high:.5g} ({high_at}) | {mean:.5g} | {sigma:.3g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
