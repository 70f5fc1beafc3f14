#!/usr/bin/env python3
"""Slack and route violations of the logic's flow."""

import math
import re
import sys

CORNERS = ("slow", "fast")
TIMING_NAMES = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in ("setup", "hold")]
TIMING_NAMES.append("route_violations")
LINE = re.compile(r"^(\w+) = (\S+)$")
BBOX = re.compile(r"^\s+bbox = \(\s*\S+,\s*\S+\s*\) - \(\s*\S+,\s*\S+\s*\) on Layer \S+")


class ReportError(ValueError):
    """A report that is missing, incomplete or unreadable."""


def read_timing(path):
    """The five figures of report.tcl's text file, as a dict."""
    values = {}
    with open(path) as handle:
        for number, text in enumerate(handle.read().splitlines(), start=1):
            found = LINE.match(text)
            if not found or found.group(1) not in TIMING_NAMES:
                raise ReportError(f"{path}:{number}: not a figure line: {text!r}")
            name = found.group(1)
            if name in values:
                raise ReportError(f"{path}:{number}: {name} given twice")
            try:
                value = float(found.group(2))
            except ValueError:
                raise ReportError(f"{path}:{number}: {found.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}:{number}: {name} is not finite")
            values[name] = value
    missing = [name for name in TIMING_NAMES if name not in values]
    if missing:
        raise ReportError(f"{path}: missing {', '.join(missing)}")
    count = values["route_violations"]
    if count < 0 or count != int(count):
        raise ReportError(f"{path}: route_violations {count:g} is not a count")
    values["route_violations"] = int(count)
    return values


def count_violations(path):
    """Violations in the detailed router's report: blocks of type, sources and box (empty when clean)."""
    with open(path) as handle:
        lines = [text for text in handle.read().splitlines() if text.strip()]
    if len(lines) % 3:
        raise ReportError(f"{path}: {len(lines)} lines, not whole violations of three lines")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not kind.startswith("violation type: ") or not sources.strip().startswith("srcs:") \
                or not BBOX.match(box):
            raise ReportError(f"{path}: violation {start // 3 + 1} is garbled: {kind!r}")
    return len(lines) // 3


def figures(timing_path, drc_path):
    """Figures as (name, value) pairs, in print order."""
    values = read_timing(timing_path)
    violations = count_violations(drc_path)
    if violations != values["route_violations"]:
        raise ReportError(f"{drc_path} lists {violations} violations, the router's metrics "
                          f"{values['route_violations']}")
    setup = [values[f"setup_slack_{corner}_ns"] for corner in CORNERS]
    hold = [values[f"hold_slack_{corner}_ns"] for corner in CORNERS]
    result = [("route_violations", violations), ("setup_slack_ns", min(setup)), ("hold_slack_ns", min(hold))]
    result += [(name, values[name]) for name in TIMING_NAMES if name != "route_violations"]
    return result


def main(argv):
    if len(argv) != 3:
        print("usage: python3 tools/flow_report.py TIMING_TXT ROUTE_DRC_RPT", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1], argv[2])
    except (OSError, ReportError) as error:
        print(f"flow_report: error: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
