#!/usr/bin/env python3
"""Phase margins of every feedback loop of duidac from the files that benches/loop.sp writes.

Usage:  python3 tools/loops.py DIR

DIR holds one ngspice wrdata file per loop and condition, LOOP_COND.dat, with
  LOOP  reg   dump-node regulator, double injection (Tian) at its break dump -> dump_s:
              v(dump), v(dump_s) of the voltage run, i(Vlb) of the current run (phase_margin.py --tian format);
        bias  bias replica loop, voltage injection at its break r -> r_s;
        buf   vdrvh buffer, voltage injection at its break vdrvh -> vdrvh_s;
              bias and buf: v(return node), v(driven gate), i(probe) of the voltage run.
  COND  c{0,255}_{hi,lo}_v{065,090}: code, range (rng 1 = hi), vcm 0.65 or 0.9 V.
The list of files is fixed here (EXPECTED): a missing one is a failure.

Voltage injection alone gives Tv = -v(return) / v(driven gate); it equals the loop gain T when the driven
side's impedance Zs is large against the driving side's Zr. Near crossover both nodes are capacitive, so the
relative error is about Zr / Zs = C_in / C_node, with C_in = |i(probe) / v(driven gate)| / (2 pi f) read from
the data at the worst crossing and C_node the node's decoupling capacitor (nominal, NODE_CAP_F). Printed as
injerr_LOOP_COND_pct; an error e moves the margin by at most about 2 e radians (e = 1 % -> about 1 deg).

Prints, for each loop and condition, every crossing (fcK_..._mhz, pmK_..._deg), their count, the largest |T|
above three times the first crossing (gmax3_...), the worst margin (pm_LOOP_COND_deg); then the worst of each
loop (pm_LOOP_min_deg) and of all (pm_min_deg), each after a line naming where it lies ("worst of ...",
no figure). Exits 1 with no figure on stdout (reasons on stderr) when any
file is missing, unreadable, does not cover the sweep, or has no valid crossing.

The operating points are checked first, from the bench's ngspice output DIR/run.log: a run whose log shows
ngspice's fallback to a transient operating point fails, and so does one where a condition's printed
operating point (op_dump_err_COND_mv, op_iout_COND_ua) is missing or out of its working state: the dump
node within DUMP_MAX_MV of vcm, the output at code 255 within FS_TOLERANCE of the range's nominal full
scale and at code 0 below ZERO_MAX_LSB of an LSB.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import phase_margin as pm  # noqa: E402

LOOPS = ("reg", "bias", "buf")
CONDS = tuple(f"c{code}_{rng}_v{vcm}" for code in (0, 255) for rng in ("hi", "lo") for vcm in ("065", "090"))
EXPECTED = tuple(f"{loop}_{cond}.dat" for loop in LOOPS for cond in CONDS)

F_START_HZ = 10.0  # the deck's sweep: .ac dec 40 10 10g
F_STOP_HZ = 10.0e9
F_EDGE_TOL = 1e-3  # relative

RUN_LOG = "run.log"
DUMP_MAX_MV = 10.0
FS_NOMINAL_UA = {"hi": 255 * 0.0625, "lo": 255 * 0.015625}
FS_TOLERANCE = 0.10
ZERO_MAX_LSB = 0.1
FALLBACK = "transient op"

# Nominal decoupling of the voltage-injected nodes (dac_bias), by loop and range: on r, cap_cmim 124 x 124 um
# in both ranges and two of 120 x 120 um more in the high range; on vdrvh, 115 x 115 um.
NODE_CAP_F = {("bias", "hi"): 66.3e-12, ("bias", "lo"): 23.1e-12, ("buf", "hi"): 19.8e-12, ("buf", "lo"): 19.8e-12}


class LoopsError(ValueError):
    """A loop file cannot be measured."""


def check_sweep(path, freq):
    if abs(freq[0] / F_START_HZ - 1) > F_EDGE_TOL or abs(freq[-1] / F_STOP_HZ - 1) > F_EDGE_TOL:
        raise LoopsError(f"{path}: sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz, expected {F_START_HZ:.4g} to "
                         f"{F_STOP_HZ:.4g} Hz (truncated or wrong analysis)")


def measure_loop(path, loop, rng):
    """Figures of one file: the phase_margin.measure() dict, plus injerr_pct for the voltage-only loops."""
    freq, vecs = pm.read_wrdata(path, nvec=3)
    check_sweep(path, freq)
    v_ret, v_fwd, i_probe = vecs
    if loop == "reg":
        t = pm.tian_loop_gain(v_ret, v_fwd, i_probe)
        res = pm.measure(freq, t)
    else:
        if np.any(v_fwd == 0):
            raise LoopsError(f"{path}: zero driven-gate voltage: the probe is not in the loop")
        t = -v_ret / v_fwd
        res = pm.measure(freq, t)
        f_w = min(res["crossings"], key=lambda c: c[1])[0]
        y_in = np.abs(i_probe / v_fwd) / (2 * np.pi * freq)  # effective input capacitance of the driven side
        c_in = float(np.exp(np.interp(math.log(f_w), np.log(freq), np.log(np.maximum(y_in, 1e-30)))))
        res["c_in_f"] = c_in
        res["injerr_pct"] = 100.0 * c_in / NODE_CAP_F[(loop, rng)]
    return res


def check_operating_points(folder):
    """Errors [str] of the run's operating points, read from its ngspice log."""
    path = os.path.join(folder, RUN_LOG)
    try:
        with open(path, errors="replace") as stream:
            lines = stream.read().splitlines()
    except OSError as exc:
        return [f"{path}: {exc.strerror}"]
    errors = [f"{path}: ngspice fell back to a transient operating point: {line.strip()!r}"
              for line in lines if FALLBACK in line.lower()]
    values = {}
    for line in lines:
        name, sep, value = line.partition(" = ")
        if sep and name.startswith("op_"):
            try:
                values[name.strip()] = float(value)
            except ValueError:
                errors.append(f"{path}: garbled operating point line {line!r}")
    for cond in CONDS:
        code, rng = cond.split("_")[0][1:], cond.split("_")[1]
        dump, iout = values.get(f"op_dump_err_{cond}_mv"), values.get(f"op_iout_{cond}_ua")
        if dump is None or iout is None or not (math.isfinite(dump) and math.isfinite(iout)):
            errors.append(f"{path}: no operating point for {cond}")
            continue
        if abs(dump) > DUMP_MAX_MV:
            errors.append(f"{path}: {cond}: dump {dump:.3f} mV from vcm, more than {DUMP_MAX_MV:.0f} mV")
        nominal = FS_NOMINAL_UA[rng]
        if code == "255" and abs(iout - nominal) > FS_TOLERANCE * nominal:
            errors.append(f"{path}: {cond}: full scale {iout:.4f} uA, more than {FS_TOLERANCE:.0%} from {nominal:.4f} uA")
        if code == "0" and abs(iout) > ZERO_MAX_LSB * nominal / 255:
            errors.append(f"{path}: {cond}: code 0 sinks {iout * 1e3:.4f} nA, more than {ZERO_MAX_LSB} LSB")
    return errors


def collect(folder):
    """Measure every expected file. Returns (results {(loop, cond): res}, errors [str])."""
    results, errors = {}, []
    for loop in LOOPS:
        for cond in CONDS:
            path = os.path.join(folder, f"{loop}_{cond}.dat")
            if not os.path.isfile(path):
                errors.append(f"{path}: missing")
                continue
            try:
                results[(loop, cond)] = measure_loop(path, loop, cond.split("_")[1])
            except (pm.PhaseMarginError, LoopsError) as exc:
                errors.append(str(exc) if path in str(exc) else f"{path}: {exc}")
    return results, errors


def format_figures(results):
    lines = []
    for loop in LOOPS:
        for cond in CONDS:
            res = results[(loop, cond)]
            tag = f"{loop}_{cond}"
            for k, (f, p, _d) in enumerate(res["crossings"], 1):
                lines.append(f"fc{k}_{tag}_mhz = {f / 1e6:.6g}")
                lines.append(f"pm{k}_{tag}_deg = {p:.2f}")
            lines.append(f"xings_{tag} = {len(res['crossings'])}")
            lines.append(f"gmax3_{tag} = {res['gain_max_above_3fc']:.4g}")
            if "injerr_pct" in res:
                lines.append(f"cin_{tag}_ff = {res['c_in_f'] * 1e15:.4g}")
                lines.append(f"injerr_{tag}_pct = {res['injerr_pct']:.3g}")
            lines.append(f"pm_{tag}_deg = {res['pm_deg']:.2f}")
    for loop in LOOPS:
        worst = min(CONDS, key=lambda c: results[(loop, c)]["pm_deg"])
        lines.append(f"worst of {loop}: {worst}")
        lines.append(f"pm_{loop}_min_deg = {results[(loop, worst)]['pm_deg']:.2f}")
    loop, cond = min(results, key=lambda k: results[k]["pm_deg"])
    lines.append(f"worst of all: {loop}_{cond}")
    lines.append(f"pm_min_deg = {results[(loop, cond)]['pm_deg']:.2f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print("usage: loops.py DIR", file=sys.stderr)
        return 2
    errors = check_operating_points(argv[0])
    results, loop_errors = collect(argv[0])
    errors += loop_errors
    if errors:
        for e in errors:
            print(f"loops: error: {e}", file=sys.stderr)
        print(f"loops: {len(errors)} errors in the operating points and {len(EXPECTED)} loop files: no pm_min_deg", file=sys.stderr)
        return 1
    print(format_figures(results))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
