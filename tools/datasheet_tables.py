#!/usr/bin/env python3
"""Datasheet tables: writes the results and mismatch tables of doc/datasheet.md between the markers
<!-- results: begin --> / <!-- results: end --> and <!-- mismatch: begin --> / <!-- mismatch: end -->, and
the noise and supply-rejection tables between <!-- noise: ... --> and <!-- psrr: ... -->.

Reads, from a sign-off run in ROOT: build/signoff/duidac/report.json and spec/values.csv,
build/signoff/dac_array/report.json and spec/values.csv, and the limits that they were judged against
(signoff/duidac.limits.toml, signoff/dac_array.limits.toml); from RECORDS (ROOT/build/records unless given),
the summary.txt and params_1.txt of make model-records. RUN names the run in the tables, for example
run="CI run of 4204227". NOISE and PSRR are the folders of make noise and make psrr (build/noise,
build/psrr), each holding CORNER/spec/BENCH/CORNER/ for tt, slow_cold and fast_hot, named by NOISE_RUN and
PSRR_RUN. Without ROOT only the noise and supply-rejection tables are written; the markers of a table whose
run is not given are left alone. Exits non-zero, changing nothing, on a missing or garbled input or marker.

usage: datasheet_tables.py [ROOT] DATASHEET [run=TEXT] [records=DIR] [noise=DIR noise_run=TEXT]
                           [psrr=DIR psrr_run=TEXT]
"""

import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import noise
import psrr

RESULTS = ("<!-- results: begin -->", "<!-- results: end -->")
MISMATCH = ("<!-- mismatch: begin -->", "<!-- mismatch: end -->")
NOISE = ("<!-- noise: begin -->", "<!-- noise: end -->")
PSRR = ("<!-- psrr: begin -->", "<!-- psrr: end -->")
BENCH_CORNERS = ("tt", "slow_cold", "fast_hot")
RANGE_NAMES = {"hi": "high (16 uA)", "lo": "low (4 uA)"}
NOISE_NOTE = "estimate from .noise, reference current noiseless"
EXTRACTED_ARRAY = re.compile(r"^\* dac_array, extracted by ", re.M)
CONFIGS = ("duidac", "dac_array")
NOT_MEASURED = "not measured"
TRANSISTORS = "extracted array, other blocks schematic"
BENCH_SOURCES = {
    "model": f"model in Icarus against the whole DAC ({TRANSISTORS})",
    "logic": "logic (RTL) in Icarus",
    "flow": "routed logic, OpenROAD",
}
SCHEMATIC_NOTE = re.compile(r"^(.*): simulated from the SPICE netlist, with no layout extracted$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), ([^:]+):")
RECORD_FIGURES = ("worst_lsb", "worst_sample", "mean_lsb", "sigma_lsb")
ARRAY_CHECKS = (("drc", "DRC"), ("lvs", "LVS"), ("pex", "Extraction"))


# inputs

def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None


def read_limits(path):
    """The [[spec]] rows of a limits file, in its order."""
    try:
        with open(path, "rb") as stream:
            rows = tomllib.load(stream).get("spec", [])
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not TOML ({error})") from None
    if not rows or any("name" not in row or "figure" not in row or not ("min" in row or "max" in row)
                       for row in rows):
        raise ValueError(f"{path}: no [[spec]] rows, or a row without name, figure and limit")
    return rows


def read_values(path):
    """{row: [(where, value text, unit, netlist)]} from spec/values.csv."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"{path}: no header 'row,where,value,unit,netlist'")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5 or not line[0] or not line[1] or not _is_number(line[2]):
            raise ValueError(f"{path}: line {number} is not 'row,where,value,unit,netlist' with a number: {line}")
        values.setdefault(line[0], []).append(tuple(line[1:]))
    return values


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def read_report(path):
    """(verdict, {row: figure}, {row: item}, notes, checks) of a report.json."""
    report = read_json(path)
    try:
        verdict = report["verdict"]
        figures = {name[5:]: float(value) for name, value in report["figures"].items() if name.startswith("spec.")}
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec.get("notes", []))
        checks = report["checks"]
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: no verdict, figures or spec check ({error!r})") from None
    if not verdict:
        raise ValueError(f"{path}: empty verdict")
    return verdict, figures, items, notes, checks


# rows

def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def worst_entries(entries, figure):
    """The entries of values.csv that hold the run's worst figure."""
    found = [entry for entry in entries if math.isclose(float(entry[1]), figure, rel_tol=1e-6, abs_tol=1e-12)]
    if not found:
        raise ValueError(f"no value equals the figure {figure:g}")
    return found


def schematic_blocks(notes):
    blocks = set()
    for note in notes:
        match = SCHEMATIC_NOTE.match(note)
        if match:
            blocks |= {name.strip() for name in match.group(1).split(",")}
    return blocks


def source_of(spec, entries, notes):
    """What a row's figure was simulated on: the model, the schematic or the extracted layout."""
    bench = spec["figure"].split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    netlists = {entry[3] for entry in entries}
    if netlists == {"layout"}:
        return "extracted layout"
    if netlists and netlists != {"schematic"}:
        raise ValueError(f"row {spec['name']}: netlists {sorted(netlists)}")
    return "schematic" if "dac_array" in schematic_blocks(notes) else TRANSISTORS


def status_of(spec, figure, items, notes):
    if figure is None:
        return NOT_MEASURED
    item = items.get(spec["name"])
    if item is not None:
        return {"pass": "met", "fail": "not met"}.get(item.get("status"), str(item.get("status")))
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match and match.group(1) == spec["name"]:
            return f"{'met' if match.group(2).startswith('met') else 'not met'} (stretch, gates nothing)"
    raise ValueError(f"row {spec['name']}: the report gives it no status")


def config_rows(root, name):
    """(verdict, table rows, checks) of one configuration of the run."""
    folder = root / "build/signoff" / name
    limits = read_limits(root / f"signoff/{name}.limits.toml")
    verdict, figures, items, notes, checks = read_report(folder / "report.json")
    values = read_values(folder / "spec/values.csv")
    rows = []
    for spec in limits:
        figure = figures.get(spec["name"])
        entries = values.get(spec["name"], [])
        try:
            if figure is None:
                worst, where, unit = NOT_MEASURED, "", spec.get("unit", "")
            else:
                found = worst_entries(entries, figure)
                worst, unit = found[0][1], found[0][2]
                where = ", ".join(entry[0] for entry in found)
            rows.append((spec.get("about", spec["name"]), limit_text(spec), worst, unit, where,
                         source_of(spec, entries, notes), status_of(spec, figure, items, notes)))
        except ValueError as error:
            raise ValueError(f"{folder}: row {spec['name']}: {error}") from None
    return verdict, rows, checks


def cell(text):
    return str(text).replace("|", "\\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(value) for value in row) + " |" for row in rows]
    return lines


def results_block(root, run):
    verdicts, rows, checks = {}, [], {}
    for name in CONFIGS:
        print(f"datasheet_tables: {name} rows from {root / 'build/signoff' / name}")
        verdicts[name], more, checks[name] = config_rows(root, name)
        rows += more
    array = []
    for key, label in ARRAY_CHECKS:
        items = checks["dac_array"].get(key, {}).get("items", [])
        if not items:
            raise ValueError(f"{root}/build/signoff/dac_array/report.json: no {label} result")
        array += [(label, item["status"], item["text"]) for item in items]
    return [
        f"From the {run}: `signoff run signoff/duidac.toml` (verdict {verdicts['duidac']}) and "
        f"`signoff run signoff/dac_array.toml` (verdict {verdicts['dac_array']}). Where gives the corner (and "
        "mismatch sample) of the worst figure. Source says whether the figure comes from the model, the "
        "schematic or the extracted layout, or from the logic's own tools.",
        "",
        *table(("Row", "Limit", "Worst", "Unit", "Where", "Source", "Status"), rows),
        "",
        "The drawn array's checks in the same run (signoff/dac_array.toml):",
        "",
        *table(("Check", "Status", "Result"), array),
    ]


# model records

def records_source(records, root):
    """(corner, folder of the samples) of the records, which must come from the run in root."""
    params = Path(records) / "params_1.txt"
    try:
        first = params.read_text().splitlines()[0]
    except (OSError, IndexError):
        raise ValueError(f"{params}: missing or empty (make model-records writes it)") from None
    match = re.match(r"^# duidac model parameters from (\S+)/(\w+)_sample_1/lin_\w+\.dat and ", first)
    if not match:
        raise ValueError(f"{params}: the first line does not name the linearity run of sample 1: {first!r}")
    folder = Path(match.group(1))
    if not folder.is_absolute():
        folder = Path(records).resolve().parent.parent / folder
    expected = (Path(root) / "build/signoff/duidac/spec/linearity").resolve()
    if folder.resolve() != expected:
        raise ValueError(f"{params}: the records come from {folder}, not from the run in {root}: run "
                         f"make model-records RECORDS_RUN={expected}")
    return match.group(2), expected


def read_summary(path):
    """{name: value} of the figures that make model-records prints."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        name, sep, value = line.partition(" = ")
        if not sep or not _is_number(value):
            raise ValueError(f"{path}: line {number} is not 'name = number': {line!r}")
        figures[name.strip()] = float(value)
    wanted = ["samples"] + [f"{kind}_{label}_{figure}" for label in ("low", "high") for kind in ("inl", "dnl")
                            for figure in RECORD_FIGURES]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return figures


def mismatch_block(root, records, run):
    print(f"datasheet_tables: model records from {records}")
    corner, _ = records_source(records, root)
    figures = read_summary(Path(records) / "summary.txt")
    rows = []
    for label, name in (("low", "low (4 uA)"), ("high", "high (16 uA)")):
        for kind in ("inl", "dnl"):
            key = f"{kind}_{label}"
            rows.append((name, f"|{kind.upper()}|", f"{figures[key + '_worst_lsb']:.3f}",
                         f"{figures[key + '_worst_sample']:.0f}", f"{figures[key + '_mean_lsb']:.3f}",
                         f"{figures[key + '_sigma_lsb']:.3f}"))
    return [
        f"From the model (rtl/duidac_model.sv in Icarus) through all 256 codes of both ranges, with the cell "
        f"currents of each of the {figures['samples']:.0f} mismatch samples at {corner} of the linearity bench in "
        f"the {run} ({TRANSISTORS}). `make model-records` writes these figures.",
        "",
        *table(("Range", "Figure", "Worst (LSB)", "Worst sample", "Mean of the samples' worst (LSB)",
                "Sigma of the samples' worst (LSB)"), rows),
    ]


# noise and supply-rejection runs

def corner_folder(base, bench, corner):
    return Path(base) / corner / "spec" / bench / corner


def checked(folder, measure):
    """measure(folder), with a missing or garbled file as a ValueError that names it."""
    try:
        return measure(str(folder))
    except OSError as error:
        raise ValueError(f"{error.filename or folder}: {error.strerror}") from None
    except ValueError as error:
        if str(folder) in str(error):
            raise
        raise ValueError(f"{folder}: {error}") from None


def simulated(base, bench):
    """What the corners of a run simulated, from the cells.spice of each; every corner must agree."""
    found = {}
    for corner in BENCH_CORNERS:
        path = corner_folder(base, bench, corner) / "cells.spice"
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise ValueError(f"{path}: {error.strerror}") from None
        if not text.startswith(f"* The cells of bench {bench}"):
            raise ValueError(f"{path}: not the cells of bench {bench}")
        found[corner] = TRANSISTORS if EXTRACTED_ARRAY.search(text) else "every block schematic"
    if len(set(found.values())) != 1:
        raise ValueError(f"{base}: the corners simulated different netlists: {found}")
    return found["tt"]


def noise_figures(base):
    """{corner: {figure: value}} of tools/noise.py for each corner of a make noise run."""
    figures = {}
    for corner in BENCH_CORNERS:
        folder = corner_folder(base, "noise", corner)
        print(f"datasheet_tables: noise at {corner} from {folder}")
        figures[corner] = {name: value for name, value, _ in checked(folder, noise.measure)}
    return figures


def psrr_figures(base):
    """{corner: {figure: value}} of tools/psrr.py for each corner of a make psrr run."""
    figures = {}
    for corner in BENCH_CORNERS:
        folder = corner_folder(base, "psrr", corner)
        print(f"datasheet_tables: supply rejection at {corner} from {folder}")
        figures[corner] = dict(checked(folder, psrr.measure))
    return figures


def frequency_text(hertz):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if hertz >= scale:
            return f"{hertz / scale:.3g} {unit}"
    return f"{hertz:.3g} Hz"


def noise_block(base, run):
    figures = noise_figures(base)
    source = simulated(base, "noise")
    spots = [label for label, _ in noise.SPOTS]
    bands = [label for label, _, _ in noise.BANDS]
    rows = []
    for corner in BENCH_CORNERS:
        for rng in noise.RANGES:
            values = [figures[corner][f"{rng}_{label}_pa"] for label in spots]
            values.append(figures[corner][f"{rng}_max_from_1khz_pa"])
            values += [figures[corner][f"{rng}_rms_{label}_na"] for label in bands]
            rows.append((corner, RANGE_NAMES[rng], *(f"{value:.3g}" for value in values)))
    volts = [f"{int(vcm) / 100:g}" for vcm in sorted(noise.VCMS)]
    vcms = f"{', '.join(volts[:-1])} and {volts[-1]}"
    return [
        f"From {run} ({source}), at code 255: {NOISE_NOTE}. Each figure is the worst of vcm {vcms} V. "
        "Densities are in pA/sqrt(Hz) and rms values in nA.",
        "",
        *table(("Corner", "Range", "10 Hz", "1 kHz", "10 kHz", "100 kHz", "Largest from 1 kHz",
                "rms 1 to 20 Hz", "rms 1 Hz to 10 kHz"), rows),
    ]


def psrr_block(base, run):
    figures = psrr_figures(base)
    source = simulated(base, "psrr")
    rows = []
    for corner in BENCH_CORNERS:
        for rng in psrr.RANGES:
            found = figures[corner]
            rows.append((corner, RANGE_NAMES[rng], f"{found[f'ac_worst_{rng}_lsb_per_mv']:.3g}",
                         frequency_text(found[f"ac_worst_{rng}_hz"]), f"{found[f'ac_100hz_{rng}_lsb_per_mv']:.3g}",
                         f"{found[f'dip_peak_{rng}_lsb']:.3g}"))
    return [
        f"From {run} ({source}), at code 255 with the supply driven through 1 Ohm. The sensitivity is the "
        "change of the output current per mV of supply, swept from 100 Hz to 10 MHz. The dip peak is the largest "
        "output error during and after a 10 mV, 30 us dip of the supply.",
        "",
        *table(("Corner", "Range", "Worst (LSB/mV)", "At", "At 100 Hz (LSB/mV)", "Dip peak (LSB)"), rows),
    ]


def replace(text, markers, block):
    begin, end = markers
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ValueError(f"the markers {begin} and {end} are missing, repeated or out of order")
    new = "\n".join([begin, "", *block, "", end])
    return re.sub(re.escape(begin) + ".*?" + re.escape(end), lambda _: new, text, flags=re.S)


def parse(argv, keys):
    """(positional words, {key: value}): the words come first, each key at most once and not empty."""
    words = []
    while len(words) < len(argv) and "=" not in argv[len(words)]:
        words.append(argv[len(words)])
    options = {}
    for word in argv[len(words):]:
        key, sep, value = word.partition("=")
        if not sep or key not in keys or key in options or not value:
            return None
        options[key] = value
    return words, options


def main(argv):
    usage = ("usage: datasheet_tables.py [ROOT] DATASHEET [run=TEXT] [records=DIR] [noise=DIR noise_run=TEXT] "
             "[psrr=DIR psrr_run=TEXT]")
    parsed = parse(argv, {"run", "records", "noise", "noise_run", "psrr", "psrr_run"})
    words, options = parsed or ([], {})
    signoff = len(words) == 2
    paired = all((bench in options) == (f"{bench}_run" in options) for bench in ("noise", "psrr"))
    if signoff:
        enough = "run" in options
    else:
        enough = ("noise" in options or "psrr" in options) and not {"run", "records"} & set(options)
    if parsed is None or len(words) not in (1, 2) or not paired or not enough:
        print(usage, file=sys.stderr)
        return 2
    datasheet = Path(words[-1])

    # Check every marker that will be written, then build every table before writing.
    writes = []
    if signoff:
        root = Path(words[0])
        records = Path(options.get("records", root / "build/records"))
        writes += [(RESULTS, lambda: results_block(root, options["run"])),
                   (MISMATCH, lambda: mismatch_block(root, records, options["run"]))]
    if "noise" in options:
        writes.append((NOISE, lambda: noise_block(options["noise"], options["noise_run"])))
    if "psrr" in options:
        writes.append((PSRR, lambda: psrr_block(options["psrr"], options["psrr_run"])))
    try:
        try:
            text = datasheet.read_text()
        except OSError as error:
            raise ValueError(f"{datasheet}: {error.strerror}") from None
        for markers, _ in writes:
            try:
                replace(text, markers, [])
            except ValueError as error:
                raise ValueError(f"{datasheet}: {error}") from None
        blocks = [(markers, build()) for markers, build in writes]
        for markers, block in blocks:
            text = replace(text, markers, block)
    except ValueError as error:
        print(f"datasheet_tables: error: {error}", file=sys.stderr)
        return 1
    datasheet.write_text(text)
    print(f"datasheet_tables: wrote the tables of {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
