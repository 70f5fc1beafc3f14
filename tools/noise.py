#!/usr/bin/env python3
"""Output current noise from the noise bench"""

import math
import os
import re
import sys

import numpy as np

RANGES = ("hi", "lo")
VCMS = ("075", "065", "090")
FS_NOMINAL = {"hi": 255 * 62.5e-9, "lo": 255 * 15.625e-9}
FS_TOLERANCE = 0.10
R_TIA = 1e3
F_START, F_STOP = 1.0, 1e5
SPOTS = (("10hz", 10.0), ("1khz", 1e3), ("10khz", 1e4), ("100khz", 1e5))
BANDS = (("1_20hz", 1.0, 20.0), ("1hz_10khz", 1.0, 1e4))
PEAK_FROM = 1e3
LISTINGS = (("10hz", 10.0), ("1khz", 1e3))
TOP_DEVICES = 3

# The devices' powers must add up to the listing's total, and the listing must agree with the sweep at its
# frequency; both tolerances are loose against ngspice's printed digits.
SUM_TOLERANCE = 0.02
SWEEP_TOLERANCE = 0.01


def condition_name(rng, vcm):
    return f"{rng}_v{vcm}"


def read_spectrum(path):
    """Frequency and output current density (A/sqrt(Hz)) of a wrdata file f, V/sqrt(Hz)."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: too few lines")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 2")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value that is not a number")
    freq, density = data[:, 0], data[:, 1] / R_TIA
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    if np.any(density <= 0) or freq[0] <= 0:
        raise ValueError(f"{path}: a frequency or density that is not positive")
    if freq[0] > F_START * 1.001 or freq[-1] < F_STOP * 0.999:
        raise ValueError(f"{path}: sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not span "
                         f"{F_START:g} to {F_STOP:g} Hz")
    return freq, density


def density_at(freq, density, at):
    """Density at one frequency, interpolated in log-log between the sweep's points."""
    if at < freq[0] * 0.999 or at > freq[-1] * 1.001:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    at = min(max(at, freq[0]), freq[-1])
    return float(np.exp(np.interp(math.log(at), np.log(freq), np.log(density))))


def band_rms(freq, density, low, high):
    """rms from low to high: the power density integrated as a power law between neighbouring points."""
    inside = (freq > low) & (freq < high)
    f = np.concatenate(([low], freq[inside], [high]))
    psd = np.array([density_at(freq, density, x) for x in f]) ** 2
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], psd[:-1], psd[1:]):
        span = math.log(f2 / f1)
        exponent = math.log(s2 / s1) / span + 1.0
        # Use the limit for a 1/f segment, where the general form divides by zero.
        if abs(exponent * span) < 1e-9:
            total += s1 * f1 * span
        else:
            total += s1 * f1 * math.expm1(exponent * span) / exponent
    return math.sqrt(total)


def peak_from(freq, density, start):
    """Largest density from start up to the end of the sweep."""
    above = density[freq > start]
    return float(max([density_at(freq, density, start)] + list(above)))


def read_listing(path, at):
    """Each device's output current density (A/sqrt(Hz)) and the total from a 'print all' of a noise plot."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    values = {}
    repeated = set()
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S.*?) = (\S+)\s*", line)
        if not match:
            raise ValueError(f"{path}:{number}: not 'name = number'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}:{number}: {value} is no density")
        # Allow repeated names among noise sources: the PSP model lists two flicker sources under one name.
        if name in values:
            repeated.add(name)
            continue
        values[name] = value
    for name in ("frequency", "onoise_spectrum"):
        if name not in values:
            raise ValueError(f"{path}: no {name}")
    if abs(values["frequency"] - at) > 1e-6 * at:
        raise ValueError(f"{path}: frequency {values['frequency']:g} Hz, expected {at:g}")

    # Group by name: a device's total is the vector whose name the device's own noise sources extend.
    names = [n for n in values if n.startswith("onoise_") and n != "onoise_spectrum"]
    prefixes = set(names)
    sources = set()
    for name in names:
        parts = name.split("_")
        for cut in range(1, len(parts)):
            if "_".join(parts[:cut]) in prefixes:
                sources.add(name)
                break
    devices = {n[len("onoise_"):]: values[n] for n in names if n not in sources}
    twice = sorted(repeated - sources)
    if twice:
        raise ValueError(f"{path}: {twice[0]} listed twice")
    if not devices:
        raise ValueError(f"{path}: no device listed")

    # Check that the devices account for the total.
    total = values["onoise_spectrum"]
    summed = sum(v * v for v in devices.values())
    if total <= 0 or abs(summed - total * total) > SUM_TOLERANCE * total * total:
        raise ValueError(f"{path}: the devices add up to {math.sqrt(summed):.4g} V/sqrt(Hz), "
                         f"the total is {total:.4g}")
    return {name: value / R_TIA for name, value in devices.items()}, total / R_TIA


def top_devices(devices, count=TOP_DEVICES):
    """The count largest contributions as (name, density), largest first."""
    ranked = sorted(devices.items(), key=lambda item: (-item[1], item[0]))
    if len(ranked) < count:
        raise ValueError(f"only {len(ranked)} devices listed")
    return ranked[:count]


def read_currents(log_path):
    """op_iout_CONDITION_ua of every condition from the bench's log, in amperes."""
    with open(log_path) as handle:
        text = handle.read()
    if re.search(r"transient op", text, re.IGNORECASE):
        raise ValueError(f"{log_path}: ngspice fell back to a transient operating point")
    currents = {}
    for rng in RANGES:
        for vcm in VCMS:
            name = condition_name(rng, vcm)
            found = re.findall(rf"^op_iout_{name}_ua = (\S+)\s*$", text, re.MULTILINE)
            if len(found) != 1:
                raise ValueError(f"{log_path}: op_iout_{name}_ua found {len(found)} times, expected once")
            currents[name] = float(found[0]) * 1e-6
    return currents


def check_full_scale(name, rng, iout):
    nominal = FS_NOMINAL[rng]
    if not abs(iout - nominal) <= FS_TOLERANCE * nominal:
        raise ValueError(f"{name}: output {iout * 1e6:.4f} uA is more than {FS_TOLERANCE:.0%} "
                         f"from {nominal * 1e6:.4f} uA")


def condition_figures(folder, rng, vcm):
    """Figures of one condition as (suffix, value, device) triples; device is None but for rankings."""
    name = condition_name(rng, vcm)
    freq, density = read_spectrum(os.path.join(folder, f"noise_{name}.dat"))
    figures = []

    # Spot densities, band rms and the peak from 1 kHz up
    for label, at in SPOTS:
        figures.append((f"{label}_pa", density_at(freq, density, at) * 1e12, None))
    for label, low, high in BANDS:
        figures.append((f"rms_{label}_na", band_rms(freq, density, low, high) * 1e9, None))
    figures.append(("max_from_1khz_pa", peak_from(freq, density, PEAK_FROM) * 1e12, None))

    # Largest devices at each listing
    for label, at in LISTINGS:
        devices, total = read_listing(os.path.join(folder, f"noise_devices_{name}_{label}.txt"), at)
        swept = density_at(freq, density, at)
        if abs(total - swept) > SWEEP_TOLERANCE * swept:
            raise ValueError(f"{name}: the listing at {at:g} Hz reads {total:.4g} A/sqrt(Hz), the sweep {swept:.4g}")
        for rank, (device, value) in enumerate(top_devices(devices), start=1):
            figures.append((f"{label}_device{rank}_pa", value * 1e12, device))
    return figures


def measure(folder):
    """Figures as (name, value, device) triples in print order, each condition first, then each range's worst."""
    currents = read_currents(os.path.join(folder, "run.log"))
    for rng in RANGES:
        for vcm in VCMS:
            name = condition_name(rng, vcm)
            check_full_scale(name, rng, currents[name])

    results = []
    worst = []
    for rng in RANGES:
        per_range = {}
        for vcm in VCMS:
            for suffix, value, device in condition_figures(folder, rng, vcm):
                results.append((f"{rng}_v{vcm}_{suffix}", value, device))
                if suffix not in per_range or value > per_range[suffix][0]:
                    per_range[suffix] = (value, device, vcm)
        for suffix, (value, device, vcm) in per_range.items():
            worst.append((f"{rng}_{suffix}", value, device))
    return results + worst


def format_figure(name, value, device):
    line = f"{name} = {value:.4g}"
    if device is not None:
        line += f"\n{name[:-len('_pa')]}: {device}"
    return line


def main(argv):
    if len(argv) != 2:
        print("usage: python3 tools/noise.py DIR", file=sys.stderr)
        return 2
    print(f"noise: reading {argv[1]}", file=sys.stderr)
    try:
        figures = measure(argv[1])
    except (OSError, ValueError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    for figure in figures:
        print(format_figure(*figure))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
