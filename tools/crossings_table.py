#!/usr/bin/env python3
"""Corner-crossing table for doc/crossings.md, from the logs that `make crossings` leaves.

Each log (build/crossings/BENCH-CORNER.log) is the output of one `signoff sim crossings/duidac.toml BENCH
--corner CORNER`: a line "BENCH CORNER: name=value, ..." with the bench's figures, then one line a row,
"row NAME, VERDICT: VALUE UNIT (...) at CORNER", kept as "NAME VERDICT (VALUE)". A log without the figures line
is a run that gave no figure, and is listed as such with its last line. Figures that the summary line
leaves out are read from the run's own logs (build/crossings/BENCH-CORNER/spec/BENCH/CORNER/).

Usage:  python3 tools/crossings_table.py LOG_DIR [DOC]
Prints the tables; with DOC, they replace the text between <!-- crossings: begin --> and
<!-- crossings: end -->. Exits non-zero, writing nothing, when LOG_DIR holds no log or DOC lacks the markers.
"""

import re
import sys
from pathlib import Path

from sample_stats import figures as logged_figures

FIGURES = {
    "compliance": ["dfs_low_lsb", "dfs_high_lsb", "fs_ratio", "x_margin_cas_mv", "x_margin_sw_mv", "dump_err_mv"],
    "linearity": ["dnl_low_lsb", "dnl_high_lsb", "inl_low_lsb", "inl_high_lsb", "dump_off_low_mv", "vdrvh_off_low_mv"],
    "loop": ["pm_reg_min_deg", "pm_bias_min_deg", "pm_buf_min_deg", "pm_min_deg"],
    "settle": ["t_settle_us"],
    "startup": ["t_ready_us", "reset_to_zero_us"],
    "top": ["fn_err_lsb", "range_settle_us"],
}
BEGIN, END = "<!-- crossings: begin -->", "<!-- crossings: end -->"


def read_log(path, bench, corner):
    """({figure: text}, [row verdicts], last line) of one run's log."""
    lines = Path(path).read_text(errors="replace").splitlines()
    figures, rows = {}, []
    head = f"{bench} {corner}: "
    for line in lines:
        if line.startswith(head):
            for item in line[len(head):].split(", "):
                name, _, value = item.partition("=")
                figures[name.strip()] = value.strip()
        match = re.match(r"row (\w+), ([^:]*):\s*(\S+)", line)
        if match:
            rows.append(f"{match.group(1)} {match.group(2)} ({match.group(3)})")
    # the summary line lists the first figures only: the run's own logs hold them all
    if figures:
        for name, value in logged_figures(Path(path).with_suffix("") / "spec" / bench / corner).items():
            figures.setdefault(name, f"{value:.5g}")
    last = next((line for line in reversed(lines) if line.strip()), "(empty log)")
    return figures, rows, last


def tables(folder):
    logs = sorted(Path(folder).glob("*-*.log"))
    if not logs:
        raise ValueError(f"{folder}: no BENCH-CORNER.log")
    runs = {}
    for log in logs:
        bench, _, corner = log.stem.partition("-")
        runs.setdefault(bench, {})[corner] = read_log(log, bench, corner)
    out = []
    for bench in sorted(runs):
        names = FIGURES.get(bench, [])
        out.append(f"### {bench}\n")
        out.append("| crossing | " + " | ".join(names) + " | rows |")
        out.append("|---|" + "---|" * (len(names) + 1))
        for corner, (figures, rows, last) in sorted(runs[bench].items()):
            if not figures:
                out.append(f"| {corner} | " + " | ".join("" for _ in names) + f" | no figure: {last.replace('|', '/')} |")
                continue
            cells = [figures.get(name, "") for name in names]
            out.append(f"| {corner} | " + " | ".join(cells) + f" | {'; '.join(rows) or 'no row judged'} |")
        out.append("")
    return "\n".join(out).rstrip() + "\n"


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 tools/crossings_table.py LOG_DIR [DOC]", file=sys.stderr)
        return 2
    try:
        text = tables(argv[0])
    except (ValueError, OSError) as error:
        print(f"crossings_table: error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if len(argv) == 2:
        doc = Path(argv[1])
        body = doc.read_text()
        if BEGIN not in body or END not in body:
            print(f"crossings_table: error: {doc} lacks the markers", file=sys.stderr)
            return 1
        block = f"{BEGIN}\n\n{text}\n{END}"
        doc.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, body, flags=re.S))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
