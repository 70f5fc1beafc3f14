#!/usr/bin/env python3
"""Datasheet plots: writes the PNG files of doc/plots/ (inl, dnl, compliance, settle, startup, loops) from a
sign-off run's files under ROOT/build/signoff/duidac/spec/ (linearity/tt/lin_*.dat, compliance/CORNER/comp_*.dat,
settle/CORNER/settle.dat, startup/tt/startup.dat, loop/tt/*.dat, with ROOT/benches/cosim/settle.hex and
startup.hex) and from the model records of make model-records (RECORDS/records.csv and params_1.txt, RECORDS
being ROOT/build/records unless given). noise.png and psrr.png are written only from the folders of make noise
and make psrr given as NOISE and PSRR (build/noise, build/psrr); without ROOT, only those two.

usage: plot_datasheet.py [ROOT] [records=DIR] [run=TEXT] [noise=DIR noise_run=TEXT] [psrr=DIR psrr_run=TEXT]
"""

import csv
import importlib
import io
import math
import os
import struct
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import compliance  # noqa: E402
import linearity  # noqa: E402
import loops  # noqa: E402
import noise  # noqa: E402
import phase_margin  # noqa: E402
import psrr  # noqa: E402
import settling  # noqa: E402
import startup  # noqa: E402
from cosim_wave import edges, read_codes, read_wave, value_at  # noqa: E402
from datasheet_tables import (BENCH_CORNERS, NOISE_NOTE, checked, corner_folder, parse,  # noqa: E402
                              records_source, simulated)

PROJECT = Path(__file__).resolve().parent.parent
PLOTS = PROJECT / "doc" / "plots"
PYLIB = PROJECT / "build" / "pylib"
CORNERS = ("tt", "slow_cold", "fast_hot")
RANGES = ("low", "high")
SAMPLES = 30
SIZE_IN = (7.0, 4.5)
DPI = 100
MAX_BYTES = 100_000
PALETTE = 96
FOOTER_CHARS = 125
TRANSISTORS = "extracted array, other blocks schematic"
TRANSISTOR_NOTE = f"Transistors: {TRANSISTORS}."
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
LOOP_NAMES = {"reg": "dump-node regulator", "bias": "bias replica loop", "buf": "vdrvh buffer"}
SETTLE_WINDOW_S = (-5e-9, 40e-9)
RANGE_TITLES = {"hi": "high range (16 uA)", "lo": "low range (4 uA)"}
RANGE_STYLES = {"hi": "-", "lo": "--"}
ELECTRON = 1.602176634e-19
NOISE_GOAL_PA = {"hi": 15.0, "lo": 7.0}
NOISE_GOAL_FROM_HZ = 1e3
NOISE_BAND_HZ = (1.0, 1e5)
PSRR_GOAL_LSB_PER_MV = 0.1
DIP_GOAL_LSB = 1.0


def named(path, function, *args):
    """function(*args), with path named in any ValueError that does not name it already."""
    try:
        return function(*args)
    except ValueError as error:
        if str(path) in str(error):
            raise
        raise ValueError(f"{path}: {error}") from None


# model records

def read_records(path, samples=SAMPLES):
    """{range: {sample: (dnl over codes 1..255, inl over codes 0..255)}} from records.csv."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not rows or rows[0] != ["range", "sample", "code", "dnl_lsb", "inl_lsb"]:
        raise ValueError(f"{path}: no header 'range,sample,code,dnl_lsb,inl_lsb'")
    found = {label: {} for label in RANGES}
    for number, row in enumerate(rows[1:], 2):
        try:
            label, sample, code = row[0], int(row[1]), int(row[2])
            dnl = None if row[3] == "" else float(row[3])
            inl = float(row[4])
        except (IndexError, ValueError):
            raise ValueError(f"{path}: line {number} is not 'range,sample,code,dnl_lsb,inl_lsb': {row}") from None
        if (len(row) != 5 or label not in found or not 1 <= sample <= samples or not 0 <= code <= 255
                or (dnl is None) != (code == 0) or not all(map(math.isfinite, [inl] + ([dnl] if code else [])))):
            raise ValueError(f"{path}: line {number} is out of range or not finite: {row}")
        codes = found[label].setdefault(sample, {})
        if code in codes:
            raise ValueError(f"{path}: {label} range, sample {sample}, code {code} given twice")
        codes[code] = (dnl, inl)
    result = {}
    for label in RANGES:
        if sorted(found[label]) != list(range(1, samples + 1)):
            raise ValueError(f"{path}: the {label} range holds samples {sorted(found[label])}, not 1..{samples}")
        result[label] = {}
        for sample, codes in found[label].items():
            if len(codes) != 256:
                raise ValueError(f"{path}: {label} range, sample {sample} holds {len(codes)} of the 256 codes")
            result[label][sample] = ([codes[c][0] for c in range(1, 256)], [codes[c][1] for c in range(256)])
    return result


def worst_sample(samples, index):
    """(sample, its largest magnitude) over {sample: (dnl, inl)}, index 0 for DNL and 1 for INL."""
    sample = max(samples, key=lambda s: max(map(abs, samples[s][index])))
    return sample, max(map(abs, samples[sample][index]))


# bench data

def nominal_linearity(folder):
    """{range: (dnl, inl)} of the linearity bench's nominal run, after the bench's own state checks."""
    result = {}
    for label in RANGES:
        path = folder / f"lin_{label}.dat"
        named(path, linearity.report, label, str(path))
        codes, _, _ = linearity.code_currents(linearity.read_sweep(str(path)))
        _, dnl, inl = linearity.linearity(codes)
        result[label] = (dnl, inl)
    return result


def compliance_curves(folder):
    """{range: [change of the code-255 current from its value at 0.75 V, in LSB, at each of POINTS_V]}."""
    middle = compliance.POINTS_V.index(0.75) + 1
    result = {}
    for label in RANGES:
        path = folder / f"comp_{label}.dat"
        points = named(path, compliance.read_points, str(path))
        lsb = named(path, compliance.measure, label, points)["lsb"]
        result[label] = [(points[i][0] - points[middle][0]) / lsb for i in range(1, len(compliance.POINTS_V) + 1)]
    return result


def settle_steps(root, folder):
    """[(from code, to code, time from the edge in s, current less its final value in LSB, settling time)]."""
    codes = root / "benches/cosim/settle.hex"
    path = folder / "settle.dat"
    entries = named(codes, read_codes, str(codes))
    times, clock, current = named(path, read_wave, str(path))
    lsb, steps = named(path, settling.analyse, entries, times, clock, current)
    _, falling = edges(times, clock)
    finals = {run[3]: value_at(times, current, run[4]) for run in settling.runs(entries, falling, times[-1])}
    result = []
    for old, new, edge, settle, _ in steps:
        inside = [k for k, t in enumerate(times) if SETTLE_WINDOW_S[0] <= t - edge <= SETTLE_WINDOW_S[1]]
        keep = range(max(inside[0] - 1, 0), min(inside[-1] + 2, len(times)))
        result.append((old, new, [times[k] - edge for k in keep], [(current[k] - finals[edge]) / lsb for k in keep],
                       settle))
    return result


def startup_cases(root, folder):
    """(lsb, cases): each case's code, clock start, ready time and its window from the start of its ramp."""
    codes = root / "benches/cosim/startup.hex"
    path = folder / "startup.dat"
    entries = named(codes, read_codes, str(codes))
    wave = named(path, read_wave, str(path), 7)
    lsb, cases, _ = named(path, startup.analyse, entries, *wave)
    times, supply, current = wave[0], wave[1], wave[3]

    # extrapolate each ramp's start from its 10 % and 90 % crossings, as startup.py does its end
    up10, _ = startup.crossings(times, supply, 0.1 * max(supply))
    up90, _ = startup.crossings(times, supply, 0.9 * max(supply))
    for case, low, high in zip(cases, up10, up90):
        first = low - (high - low) / 8
        keep = [k for k, t in enumerate(times) if first - 2e-6 <= t <= case["end"]]
        case["time"] = [times[k] - first for k in keep]
        case["supply"] = [supply[k] for k in keep]
        case["current"] = [current[k] for k in keep]
        case["ramp_end"] = case["start"] - first
    return lsb, cases


def loop_gain(path, loop):
    """(frequency, T) of one loop file, as tools/loops.py forms it."""
    freq, (v_return, v_driven, probe) = phase_margin.read_wrdata(str(path), nvec=3)
    if loop == "reg":
        return freq, phase_margin.tian_loop_gain(v_return, v_driven, probe)
    return freq, -v_return / v_driven


def worst_loops(folder):
    """{loop: (condition, margin, frequency, T)} of the worst-margin condition of each loop."""
    errors = loops.check_operating_points(str(folder))
    results, more = loops.collect(str(folder))
    errors += more
    if errors:
        raise ValueError("; ".join(errors))
    found = {}
    for loop in loops.LOOPS:
        condition = min(loops.CONDS, key=lambda c: results[(loop, c)]["pm_deg"])
        freq, gain = loop_gain(folder / f"{loop}_{condition}.dat", loop)
        found[loop] = (condition, results[(loop, condition)]["pm_deg"], results[(loop, condition)]["crossings"],
                       freq, gain)
    return found


def noise_curves(base):
    """{corner: {range: (vcm, frequency, density)}} at the vcm whose density at 1 kHz is largest."""
    found = {}
    for corner in BENCH_CORNERS:
        folder = corner_folder(base, "noise", corner)
        checked(folder, noise.measure)
        found[corner] = {}
        for rng in noise.RANGES:
            spectra = {}
            for vcm in noise.VCMS:
                path = folder / f"noise_{noise.condition_name(rng, vcm)}.dat"
                spectra[vcm] = checked(path, noise.read_spectrum)
            worst = max(noise.VCMS, key=lambda vcm: noise.density_at(*spectra[vcm], noise.PEAK_FROM))
            found[corner][rng] = (worst, *spectra[worst])
    return found


def psrr_curves(base):
    """{corner: {range: (frequency, LSB per mV, time, dip error in LSB)}}."""
    found = {}
    for corner in BENCH_CORNERS:
        folder = corner_folder(base, "psrr", corner)
        checked(folder, psrr.measure)
        currents = checked(folder / "run.log", psrr.read_currents)
        found[corner] = {}
        for rng in psrr.RANGES:
            lsb = currents[rng] / 255
            ac = checked(folder / f"psrr_ac_{rng}.dat", lambda path: psrr.read_table(path, 3))
            dip = checked(folder / f"psrr_dip_{rng}.dat", lambda path: psrr.read_table(path, 2))
            found[corner][rng] = (ac[:, 0], psrr.per_mv(ac, lsb), *psrr.dip_error(dip, lsb))
    return found


def collect(root, records):
    """Every plot's data, read and checked before any file is written."""
    spec = root / "build/signoff/duidac/spec"
    corner, _ = records_source(records, root)
    data = {"records_corner": corner}
    print(f"plot_datasheet: model records from {records}")
    data["records"] = read_records(records / "records.csv")
    print(f"plot_datasheet: linearity, compliance, settle, startup and loop benches from {spec}")
    data["linearity"] = nominal_linearity(spec / "linearity/tt")
    data["compliance"] = {c: compliance_curves(spec / "compliance" / c) for c in CORNERS}
    data["settle"] = {c: settle_steps(root, spec / "settle" / c) for c in CORNERS}
    data["startup"] = startup_cases(root, spec / "startup/tt")
    data["loops"] = worst_loops(spec / "loop/tt")
    return data


# plotting

def load_pyplot():
    """matplotlib.pyplot on the Agg backend, installed into build/pylib when the import fails."""
    os.environ.setdefault("MPLCONFIGDIR", str(PYLIB / "mplconfig"))
    if PYLIB.is_dir() and str(PYLIB) not in sys.path:
        sys.path.append(str(PYLIB))
    try:
        import matplotlib
    except ImportError:
        print(f"plot_datasheet: matplotlib is not installed: installing it into {PYLIB}")
        command = [sys.executable, "-m", "pip", "install", "--quiet", "--disable-pip-version-check",
                   "--no-warn-conflicts", "--target", str(PYLIB), "matplotlib"]
        if subprocess.run(command).returncode != 0:
            raise RuntimeError(f"'{' '.join(command)}' failed")
        if str(PYLIB) not in sys.path:
            sys.path.append(str(PYLIB))
        importlib.invalidate_caches()
        import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.color": "0.88", "legend.fontsize": 8,
                            "legend.framealpha": 0.9})
    return pyplot


def footer(figure, text):
    """The run and what was simulated, under the axes."""
    lines = textwrap.wrap(text, FOOTER_CHARS)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.35", ha="left", va="bottom")
    figure.get_layout_engine().set(rect=(0, 0.035 * len(lines) + 0.005, 1, 1 - 0.035 * len(lines) - 0.005))


def save(pyplot, figure, name):
    """Write a PNG of at most PALETTE colours: the grey sample lines' antialiasing would double its size."""
    from PIL import Image
    path = PLOTS / name
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    pyplot.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE).save(path, optimize=True)
    data = path.read_bytes()
    width, height = struct.unpack(">II", data[16:24])
    print(f"plot_datasheet: wrote {path.relative_to(PROJECT)} ({width} x {height} px, {len(data) / 1000:.0f} kB)")
    if len(data) > MAX_BYTES:
        raise RuntimeError(f"{path}: {len(data)} bytes, more than {MAX_BYTES}")
    return path


def plot_linearity(pyplot, data, run, kind):
    index = 0 if kind == "dnl" else 1
    codes = list(range(1, 256)) if kind == "dnl" else list(range(256))
    figure, axes = pyplot.subplots(2, 1, figsize=SIZE_IN, sharex=True, layout="constrained")
    for axis, label in zip(axes, RANGES):
        samples = data["records"][label]
        for sample in sorted(samples):
            axis.plot(codes, samples[sample][index], color="0.78", linewidth=0.5)
        worst, value = worst_sample(samples, index)
        axis.plot(codes, samples[worst][index], color="tab:orange", linewidth=0.9)
        nominal = data["linearity"][label][index]
        axis.plot(codes, nominal, color="black", linewidth=1.0)
        axis.set_title(f"{'low range (4 uA)' if label == 'low' else 'high range (16 uA)'}: worst |{kind.upper()}| "
                       f"{value:.3f} LSB (sample {worst}), at tt without mismatch {max(map(abs, nominal)):.3f} LSB",
                       fontsize=9, loc="left")
        axis.set_ylabel(f"{kind.upper()} (LSB)")
        axis.set_xlim(0, 255)
        limit = max(0.3, 1.15 * value)
        axis.set_ylim(-limit, limit)
    axes[-1].set_xlabel("code")
    handles = [pyplot.Line2D([], [], color="0.78", linewidth=0.5),
               pyplot.Line2D([], [], color="tab:orange", linewidth=0.9),
               pyplot.Line2D([], [], color="black", linewidth=1.0)]
    figure.legend(handles, [f"{SAMPLES} mismatch samples at {data['records_corner']} (model)", "worst sample",
                            "tt, no mismatch (linearity bench)"], loc="outside upper center", ncol=3)
    footer(figure, f"{run}. Black: the linearity bench at tt ({TRANSISTORS}). Grey and orange: the model through "
                   f"every code, with the cells of each mismatch sample of the same bench at "
                   f"{data['records_corner']}.")
    return save(pyplot, figure, f"{kind}.png")


def plot_compliance(pyplot, data, run):
    figure, axis = pyplot.subplots(figsize=SIZE_IN, layout="constrained")
    for corner in CORNERS:
        for label, style in (("high", "-"), ("low", "--")):
            axis.plot(compliance.POINTS_V, data["compliance"][corner][label], style, marker="o", markersize=3,
                      color=COLOURS[corner], label=f"{corner}, {label} range")
    axis.set_xlabel("output and dump node (V)")
    axis.set_ylabel("full-scale change from 0.75 V (LSB)")
    axis.legend(loc="best", ncol=3)
    footer(figure, f"{run}. Compliance bench, code 255. {TRANSISTOR_NOTE}")
    return save(pyplot, figure, "compliance.png")


def plot_settle(pyplot, data, run):
    figure, axis = pyplot.subplots(figsize=SIZE_IN, layout="constrained")
    axis.axhspan(-settling.BAND_LSB, settling.BAND_LSB, color="0.9", label=f"+/-{settling.BAND_LSB} LSB")
    for corner in CORNERS:
        for old, new, times, error, settle in data["settle"][corner]:
            axis.plot([t * 1e9 for t in times], error, "-" if new > old else "--", color=COLOURS[corner],
                      linewidth=1.0, label=f"{corner}, {old} to {new}: {settle * 1e9:.1f} ns")
    axis.set_xlim(SETTLE_WINDOW_S[0] * 1e9, SETTLE_WINDOW_S[1] * 1e9)
    axis.set_xlabel("time from the switching (falling) clock edge (ns)")
    axis.set_ylabel("output current less its final value (LSB)")
    axis.legend(loc="lower right", ncol=2)
    footer(figure, f"{run}. Settle bench, high range, into 1 kOhm and 5 pF at 0.75 V, logic in Icarus. "
                   f"{TRANSISTOR_NOTE}")
    return save(pyplot, figure, "settle.png")


def plot_startup(pyplot, data, run):
    lsb, cases = data["startup"]
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=SIZE_IN, sharex=True, height_ratios=(1, 2),
                                            layout="constrained")
    colours = ("tab:gray", "tab:blue", "tab:red")
    top.plot([t * 1e6 for t in cases[0]["time"]], cases[0]["supply"], color="black", linewidth=1.0)
    top.set_ylabel("supply (V)")
    for case, colour in zip(cases, colours):
        late = "" if case["clock"] < 10e-6 else f", clock {case['clock'] * 1e6:.0f} us late"
        bottom.plot([t * 1e6 for t in case["time"]], [i * 1e6 for i in case["current"]], color=colour,
                    linewidth=1.0, label=f"code {case['code']}{late}: ready {case['ready'] * 1e6:.1f} us")
        if case["ready"] > 0:
            bottom.axvline((case["ramp_end"] + case["ready"]) * 1e6, color=colour, linestyle=":", linewidth=1.0)
    for axis in (top, bottom):
        axis.axvline(cases[0]["ramp_end"] * 1e6, color="0.5", linewidth=0.8)
    top.text(cases[0]["ramp_end"] * 1e6, 0.4, " end of the ramp", fontsize=8, color="0.3")
    bottom.set_xlabel("time from the start of the supply ramp (us)")
    bottom.set_ylabel("output current (uA)")
    bottom.legend(loc="center right")
    footer(figure, f"{run}. Startup bench at tt, high range, logic in Icarus. Ready: the output within 0.5 LSB "
                   f"({0.5 * lsb * 1e9:.0f} nA) of its final value and the dump node within 10 mV of vcm (dotted). "
                   f"{TRANSISTOR_NOTE}")
    return save(pyplot, figure, "startup.png")


def plot_loops(pyplot, data, run):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=SIZE_IN, sharex=True, layout="constrained")
    for (loop, (condition, margin, crossings, freq, gain)), colour in zip(data["loops"].items(),
                                                                           ("tab:blue", "tab:green", "tab:red")):
        phase = np.degrees(np.unwrap(np.angle(gain)))
        top.semilogx(freq, 20 * np.log10(np.abs(gain)), color=colour, linewidth=1.0,
                     label=f"{LOOP_NAMES[loop]} ({condition}): {margin:.1f} deg")
        bottom.semilogx(freq, phase, color=colour, linewidth=1.0)
        worst = min(crossings, key=lambda c: c[1])
        bottom.plot([worst[0]], [worst[1] - 180], "o", color=colour, markersize=4)
    top.axhline(0, color="0.4", linewidth=0.8)
    bottom.axhline(-180, color="0.4", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(loc="upper right")
    footer(figure, f"{run}. Loop bench at tt, the worst-margin condition of each loop (dots: its unity-gain "
                   f"crossing). {TRANSISTOR_NOTE}")
    return save(pyplot, figure, "loops.png")


def vcm_text(vcm):
    return f"{int(vcm) / 100:g}"


def plot_noise(pyplot, data, run):
    curves, source = data["noise"]
    figure, axes = pyplot.subplots(2, 1, figsize=SIZE_IN, sharex=True, layout="constrained")
    for axis, rng in zip(axes, noise.RANGES):
        for corner in BENCH_CORNERS:
            vcm, freq, density = curves[corner][rng]
            band = (freq >= NOISE_BAND_HZ[0] * 0.999) & (freq <= NOISE_BAND_HZ[1] * 1.001)
            axis.loglog(freq[band], density[band] * 1e12, color=COLOURS[corner], linewidth=1.0,
                        label=f"{corner}, vcm {vcm_text(vcm)} V")
        goal = NOISE_GOAL_PA[rng]
        axis.plot([NOISE_GOAL_FROM_HZ, NOISE_BAND_HZ[1]], [goal, goal], "--", color="black", linewidth=1.2,
                  label=f"goal from 1 kHz: {goal:g}")
        full_scale = noise.FS_NOMINAL[rng]
        floor = math.sqrt(2 * ELECTRON * full_scale) * 1e12
        axis.axhline(floor, linestyle=":", color="black", linewidth=1.2,
                     label=f"sqrt(2 q I_FS), {full_scale * 1e6:.2f} uA: {floor:.2f}")
        axis.set_title(RANGE_TITLES[rng], fontsize=9, loc="left")
        axis.set_ylabel("pA/sqrt(Hz)")
        axis.set_xlim(*NOISE_BAND_HZ)
        axis.set_ylim(bottom=floor / 2)
        axis.legend(loc="upper right", ncol=2)
    axes[-1].set_xlabel("frequency (Hz)")
    footer(figure, f"{run}. Noise bench, code 255, each curve at the vcm of its largest density at 1 kHz, "
                   f"{NOISE_NOTE}. Transistors: {source}.")
    return save(pyplot, figure, "noise.png")


def plot_psrr(pyplot, data, run):
    curves, source = data["psrr"]
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=SIZE_IN, layout="constrained")
    for corner in BENCH_CORNERS:
        for rng in psrr.RANGES:
            freq, per_mv = curves[corner][rng][:2]
            top.loglog(freq, per_mv, RANGE_STYLES[rng], color=COLOURS[corner], linewidth=1.0,
                       label=f"{corner}, {RANGE_TITLES[rng].split(' (')[0]}")
    top.axhline(PSRR_GOAL_LSB_PER_MV, linestyle="--", color="black", linewidth=1.2,
                label=f"goal: {PSRR_GOAL_LSB_PER_MV:g} LSB/mV")
    sensitivities = [curves[corner][rng][1] for corner in BENCH_CORNERS for rng in psrr.RANGES]
    top.set_xlim(psrr.F_START, psrr.F_STOP)
    top.set_ylim(min(min(c.min() for c in sensitivities), PSRR_GOAL_LSB_PER_MV) / 2,
                 max(max(c.max() for c in sensitivities), PSRR_GOAL_LSB_PER_MV) * 2)
    top.set_xlabel("supply frequency (Hz)")
    top.set_ylabel("|output change| (LSB/mV)")
    figure.legend(*top.get_legend_handles_labels(), loc="outside upper center", ncol=4)
    largest = DIP_GOAL_LSB
    for rng in psrr.RANGES:
        time, error = curves["tt"][rng][2:]
        shown = time >= psrr.REF_WINDOW[0]
        largest = max(largest, abs(error[shown]).max())
        bottom.plot(time[shown] * 1e6, error[shown], RANGE_STYLES[rng], color=COLOURS["tt"], linewidth=1.0,
                    label=f"tt, {RANGE_TITLES[rng].split(' (')[0]}")
    for level in (-DIP_GOAL_LSB, DIP_GOAL_LSB):
        bottom.axhline(level, linestyle="--", color="black", linewidth=1.2,
                       label=f"goal: +/-{DIP_GOAL_LSB:g} LSB" if level > 0 else None)
    bottom.set_xlim(psrr.REF_WINDOW[0] * 1e6, time[-1] * 1e6)
    bottom.set_ylim(-1.2 * largest, 1.8 * largest)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("output error (LSB)")
    bottom.legend(loc="upper right", ncol=3)
    footer(figure, f"{run}. PSRR bench, code 255, supply through 1 Ohm, reference from its own clean supply. "
                   f"Bottom: the supply 10 mV low from 21 to 51 us (1 us ramps). Transistors: {source}.")
    return save(pyplot, figure, "psrr.png")


def main(argv):
    usage = ("usage: plot_datasheet.py [ROOT] [records=DIR] [run=TEXT] [noise=DIR noise_run=TEXT] "
             "[psrr=DIR psrr_run=TEXT]")
    parsed = parse(argv, {"records", "run", "noise", "noise_run", "psrr", "psrr_run"})
    words, options = parsed or ([], {})
    paired = all((bench in options) == (f"{bench}_run" in options) for bench in ("noise", "psrr"))
    if words:
        enough = True
    else:
        enough = ("noise" in options or "psrr" in options) and not {"records", "run"} & set(options)
    if parsed is None or len(words) > 1 or not paired or not enough:
        print(usage, file=sys.stderr)
        return 2

    # Read and check every input before any plot is written.
    try:
        data = {}
        if words:
            root = Path(words[0])
            records = Path(options.get("records", root / "build/records"))
            data = collect(root, records)
        if "noise" in options:
            print(f"plot_datasheet: noise bench from {options['noise']}")
            data["noise"] = (noise_curves(options["noise"]), simulated(options["noise"], "noise"))
        if "psrr" in options:
            print(f"plot_datasheet: psrr bench from {options['psrr']}")
            data["psrr"] = (psrr_curves(options["psrr"]), simulated(options["psrr"], "psrr"))
    except ValueError as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1

    try:
        pyplot = load_pyplot()
        PLOTS.mkdir(parents=True, exist_ok=True)
        if words:
            run = options.get("run", f"Sign-off run in {root.resolve()}")
            for kind in ("inl", "dnl"):
                plot_linearity(pyplot, data, run, kind)
            plot_compliance(pyplot, data, run)
            plot_settle(pyplot, data, run)
            plot_startup(pyplot, data, run)
            plot_loops(pyplot, data, run)
        if "noise" in data:
            plot_noise(pyplot, data, options["noise_run"])
        if "psrr" in data:
            plot_psrr(pyplot, data, options["psrr_run"])
    except (ImportError, OSError, RuntimeError) as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
