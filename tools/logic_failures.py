#!/usr/bin/env python3
"""Failures of the logic bench and reset test."""

import re
import sys

BENCHES = ("duidac_tb", "duidac_reset_tb")
SHOWN = 5

# Icarus's messages for a compile error, a missing build, $fatal and $error
BROKEN = re.compile(r"^(FATAL|ERROR)\b|: error:|syntax error|error\(s\) during elaboration|I give up|Unable to open")


def read_log(path, bench):
    """(checks, failures, failure lines) from one bench's log; ValueError if the log can't be trusted."""
    try:
        with open(path, errors="replace") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}")

    summary = re.compile(rf"^{bench}: checks = (\d+) failures = (\d+)$")
    found, shown = [], []
    for number, line in enumerate(lines, 1):
        if BROKEN.search(line):
            raise ValueError(f"{path}:{number}: {line.strip()}")
        if line.startswith(f"{bench}: FAIL"):
            shown.append(line)
        elif line.startswith(f"{bench}: checks"):
            match = summary.match(line.rstrip())
            if not match:
                raise ValueError(f"{path}:{number}: garbled summary '{line.strip()}'")
            found.append((int(match.group(1)), int(match.group(2))))

    if not found:
        raise ValueError(f"{path}: no summary line of {bench}")
    if len(found) > 1:
        raise ValueError(f"{path}: {len(found)} summary lines of {bench}")
    checks, failures = found[0]
    if checks == 0:
        raise ValueError(f"{path}: {bench} made no check")
    if failures > checks or failures != len(shown):
        raise ValueError(f"{path}: {failures} failures of {checks} checks, {len(shown)} failure lines")
    return checks, failures, shown


def main(argv):
    if len(argv) != 2:
        print("usage: logic_failures.py DUIDAC_TB.log DUIDAC_RESET_TB.log", file=sys.stderr)
        return 2
    try:
        results = [read_log(path, bench) for path, bench in zip(argv, BENCHES)]
    except ValueError as error:
        print(f"logic_failures: error: {error}", file=sys.stderr)
        return 1

    (checks_tb, failures_tb, shown_tb), (checks_reset, failures_reset, shown_reset) = results
    print(f"failures = {failures_tb + failures_reset}")
    print(f"checks_tb = {checks_tb}")
    print(f"checks_reset = {checks_reset}")
    print(f"failures_tb = {failures_tb}")
    print(f"failures_reset = {failures_reset}")

    # first failures of each bench, for the run's log
    for line in shown_tb[:SHOWN] + shown_reset[:SHOWN]:
        print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
