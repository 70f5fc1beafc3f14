#!/usr/bin/env python3
"""Writes the sign-off run's table of results into README.md, between the markers
<!-- results: begin --> and <!-- results: end -->.

Input: build/signoff/duidac/spec/table.md, which `signoff run signoff/duidac.toml` (make check, CI) leaves.
Every figure there is from that run: the array as its extracted layout, the other blocks as schematics
with estimated wire loads (the Status column says which the row took). The run's verdict line is
taken from build/signoff/duidac/report.json. Exits non-zero, changing nothing, when either is missing.
"""

import json
import re
import sys
from pathlib import Path

BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"


def main(root="."):
    root = Path(root)
    table = root / "build/signoff/duidac/spec/table.md"
    report = root / "build/signoff/duidac/report.json"
    readme = root / "README.md"
    try:
        rows = table.read_text().strip()
        verdict = json.loads(report.read_text()).get("verdict", "")
        text = readme.read_text()
    except (OSError, ValueError) as error:
        print(f"readme_table: error: {error}", file=sys.stderr)
        return 1
    if not rows.startswith("| Row |") or BEGIN not in text or END not in text or not verdict:
        print("readme_table: error: the table, the verdict or the README's markers are missing", file=sys.stderr)
        return 1
    block = "\n".join([BEGIN, "", f"From `signoff run signoff/duidac.toml` (verdict: {verdict}), with the array",
                       "extracted from its layout and the other blocks as schematics with estimated wire loads; 'Where' names",
                       "the corner (and mismatch sample) of the worst value.", "", rows, "", END])
    readme.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
