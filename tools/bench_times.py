#!/usr/bin/env python3
"""Bench CPU times of a sign-off run, as a table for the README.

Every bench deck ends with a shell line that runs tools/ngspice_cpu.sh, which prints the CPU time (user
and system) of the ngspice process so far; ngspice's own `rusage time` gives elapsed time, which a loaded
machine stretches:
    ngspice CPU time (seconds) = 30.41
The sign-off run keeps each run's ngspice output: run.log for a deck bench, one NAME.log an ngspice run
for a command bench (command.log and post.log are the scripts' own and are skipped). A run's CPU time is
the sum over its ngspice logs of the last such line of each.

Usage:  python3 tools/bench_times.py [without=BENCH,BENCH] SPEC_DIR [README]
  without   benches that run no ngspice (the logic bench in Icarus, the flow in OpenROAD): listed as such
  SPEC_DIR  the run's spec folder, e.g. build/signoff/duidac/spec (one folder a bench, one a run)
  README    when given, the table replaces the text between <!-- times: begin --> and <!-- times: end -->
Prints the table. Exits non-zero, writing nothing, when a run has no ngspice log, a log lacks the line or
holds a garbled one, or the folder holds no run.
"""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^ngspice CPU time \(seconds\) = (\S+)\s*$")
SKIP = {"command.log", "post.log"}
BEGIN, END = "<!-- times: begin -->", "<!-- times: end -->"


class TimesError(ValueError):
    """A run whose CPU time cannot be read."""


def log_seconds(path):
    """CPU seconds of one ngspice log: the value of its last 'ngspice CPU time' line."""
    value = None
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("ngspice CPU time"):
            match = LINE.match(line)
            if not match:
                raise TimesError(f"{path}: garbled line: {line!r}")
            try:
                value = float(match.group(1))
            except ValueError:
                raise TimesError(f"{path}: garbled number: {line!r}") from None
            if not value >= 0 or value == float("inf"):
                raise TimesError(f"{path}: not a time: {line!r}")
    if value is None:
        raise TimesError(f"{path}: no 'ngspice CPU time' line (does the deck end with tools/ngspice_cpu.sh?)")
    return value


def run_seconds(folder):
    """CPU seconds of one run folder: the sum over its ngspice logs."""
    logs = [p for p in sorted(Path(folder).glob("*.log")) if p.name not in SKIP]
    if not logs:
        raise TimesError(f"{folder}: no ngspice log")
    return sum(log_seconds(p) for p in logs)


def collect(spec, without=()):
    """{bench: {run folder name: seconds, or None for a bench in without}} for every run under SPEC_DIR/BENCH/."""
    spec = Path(spec)
    benches = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()) if spec.is_dir() else []:
        folders = sorted(p for p in bench.iterdir() if p.is_dir())
        if bench.name in without:
            runs = {run.name: None for run in folders}
        else:
            runs = {run.name: run_seconds(run) for run in folders}
        if runs:
            benches[bench.name] = runs
    if not benches:
        raise TimesError(f"{spec}: no run found")
    return benches


def table(benches):
    """Markdown table: one row a bench, CPU minutes of each corner's run, mismatch samples as a range."""
    rows = ["| bench | runs | CPU minutes a run | CPU minutes in all |", "|---|---|---|---|"]
    total = 0.0
    for bench, runs in benches.items():
        if None in runs.values():
            rows.append(f"| {bench} | {len(runs)} | no ngspice run | |")
            continue
        plain = {k: v for k, v in runs.items() if "_sample_" not in k}
        samples = {k: v for k, v in runs.items() if "_sample_" in k}
        parts = [f"{k} {v / 60:.1f}" for k, v in plain.items()]
        if samples:
            low, high = min(samples.values()) / 60, max(samples.values()) / 60
            parts.append(f"{len(samples)} samples {low:.1f} to {high:.1f}")
        seconds = sum(runs.values())
        total += seconds
        rows.append(f"| {bench} | {len(runs)} | {'; '.join(parts)} | {seconds / 60:.1f} |")
    counted = sum(len(r) for r in benches.values() if None not in r.values())
    rows.append(f"| all | {counted} | | {total / 60:.1f} |")
    return "\n".join(rows)


def main(argv):
    without = ()
    if argv and argv[0].startswith("without="):
        without = tuple(name for name in argv[0][len("without="):].split(",") if name)
        argv = argv[1:]
    if len(argv) not in (1, 2):
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        print("usage: python3 tools/bench_times.py [without=BENCH,BENCH] SPEC_DIR [README]", file=sys.stderr)
        return 2
    try:
        text = table(collect(argv[0], without))
    except (TimesError, OSError) as error:
        print(f"bench_times: error: {error}", file=sys.stderr)
        return 1
    print(text)
    if len(argv) == 2:
        readme = Path(argv[1])
        body = readme.read_text()
        if BEGIN not in body or END not in body:
            print(f"bench_times: error: {readme} lacks the markers {BEGIN} {END}", file=sys.stderr)
            return 1
        block = "\n".join([BEGIN, "", text, "", END])
        readme.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, body, flags=re.S))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
