#!/usr/bin/env python3
"""Writes the sign-off run's tables of results into README.md, between the markers
<!-- results: begin --> and <!-- results: end -->.

Input: build/signoff/NAME/spec/table.md and build/signoff/NAME/report.json for NAME = duidac (kind models, the
whole DAC) and dac_array (kind analog, the drawn array alone), which `signoff run` on each configuration
(make check, CI) leaves. Every figure there is from that run: the array as its extracted layout, the other
blocks as schematics with estimated wire loads. Exits non-zero, changing nothing, when a table, a verdict or
the README's markers are missing.
"""

import json
import re
import sys
from pathlib import Path

BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
CONFIGS = {
    "duidac": ("From `signoff run signoff/duidac.toml` (verdict: {verdict}), with the array extracted from its layout "
               "and the other blocks as schematics with estimated wire loads; 'Where' names the corner (and mismatch "
               "sample) of the worst value."),
    "dac_array": ("From `signoff run signoff/dac_array.toml` (verdict: {verdict}): DRC, LVS and extraction of the "
                  "drawn array, and its own row on the extracted array alone."),
}


def section(root, name, intro):
    table = root / f"build/signoff/{name}/spec/table.md"
    report = root / f"build/signoff/{name}/report.json"
    rows = table.read_text().strip()
    verdict = json.loads(report.read_text()).get("verdict", "")
    if not rows.startswith("| Row |") or not verdict:
        raise ValueError(f"{table}: no table, or {report}: no verdict")
    return [intro.format(verdict=verdict), "", rows, ""]


def main(root="."):
    root = Path(root)
    readme = root / "README.md"
    try:
        text = readme.read_text()
        if BEGIN not in text or END not in text:
            raise ValueError(f"{readme}: the results markers are missing")
        block = [BEGIN, ""]
        for name, intro in CONFIGS.items():
            print(f"readme_table: {name}")
            block += section(root, name, intro)
    except (OSError, ValueError) as error:
        print(f"readme_table: error: {error}", file=sys.stderr)
        return 1
    block.append(END)
    readme.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: "\n".join(block), text, flags=re.S))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
