"""Tests of tools/loops.py: a full set of synthetic loop files with known margins (worst loop first and, in
another case, last), a worst crossing that is not the first, a swapped sign, the injection-error estimate, and
inputs that must fail (a missing, a garbled and a truncated file).
Run: python3 -m unittest discover -s tools
"""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loops  # noqa: E402
from test_phase_margin import exact_crossings, rational, rational_phase_deg, two_pole_closed_form  # noqa: E402

TOOL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "loops.py")
FREQ = np.logspace(1, 10, 361)  # the deck's .ac dec 40 10 10g
PM_TOL_DEG = 0.5
F_TOL_REL = 0.01
A0, P1 = 1.0e4, 100.0  # two-pole loop gains A0 / ((1 + s/P1)(1 + s/P2)); P2 sets the margin
P2_GOOD = 3.0e6  # margin near 72 deg
P2_BAD = 4.0e5  # margin near 35 deg


def write_rows(path, freq, vecs):
    """Write complex vectors as ngspice's wrdata does: f re im per vector, repeated."""
    with open(path, "w", encoding="ascii") as fh:
        for k, f in enumerate(freq):
            fields = []
            for v in vecs:
                fields += [f"{f: .8e}", f"{v[k].real: .8e}", f"{v[k].imag: .8e}"]
            fh.write(" " + "  ".join(fields) + " \n")


def tian_vectors(freq, t, c_ret=1e-12, r_ret=1e9, c_in=1e-12):
    """Both injection runs of a one-node loop whose true loop gain is t: return node r_ret || c_ret, driven
    gate c_in (as heavy as the return node, so that the voltage ratio alone would misread the loop), controlled
    current -gm v(gate) into the return node, gm chosen so that gm (Zr || Zs) = t.
    Returns v(ret), v(gate) of the voltage run (Vlb ac 1) and i(probe) of the current run (1 A into ret)."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    zr = r_ret / (1 + s * r_ret * c_ret)
    ys = s * c_in
    gm = t * (1 / zr + ys)
    v_fwd = -1.0 / (1.0 + zr * (gm + ys))
    v_ret = v_fwd + 1.0
    v_node = 1.0 / (gm + 1 / zr + ys)
    return v_ret, v_fwd, v_node * ys


def voltage_vectors(freq, t, c_in):
    """Voltage run at an ideal-ratio break: -v(ret)/v(gate) = t, v(ret) - v(gate) = 1, probe current into a
    gate of capacitance c_in."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    v_fwd = -1.0 / (1.0 + t)
    return v_fwd + 1.0, v_fwd, s * c_in * v_fwd


def write_log(folder, change=None, extra=""):
    """Write a run.log of sane operating points; change(name, value) may alter one."""
    lines = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    for cond in loops.CONDS:
        code, rng = cond.split("_")[0][1:], cond.split("_")[1]
        full = {"hi": 15.9375, "lo": 3.984375}[rng] * 0.998
        values = {f"op_dump_err_{cond}_mv": -0.19, f"op_r_{cond}_v": 0.744,
                  f"op_iout_{cond}_ua": full if code == "255" else 1.47e-05}
        for name, value in values.items():
            if change:
                value = change(name, value)
            if value is not None:
                lines.append(f"{name} = {value}")
    with open(os.path.join(folder, "run.log"), "w", encoding="ascii") as fh:
        fh.write("\n".join(lines) + "\n" + extra)


def write_set(folder, t_of, c_in=40e-15):
    """Write every expected file and a sane run.log; t_of(loop, cond) gives the loop gain of that file."""
    write_log(folder)
    for loop in loops.LOOPS:
        for cond in loops.CONDS:
            t = t_of(loop, cond)
            path = os.path.join(folder, f"{loop}_{cond}.dat")
            vecs = tian_vectors(FREQ, t) if loop == "reg" else voltage_vectors(FREQ, t, c_in)
            write_rows(path, FREQ, vecs)


def two_pole(p2):
    return rational(FREQ, A0, [], [P1, p2])


class Base(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)
        self.dir = self.tmp.name

    def run_cli(self):
        return subprocess.run([sys.executable, TOOL, self.dir], capture_output=True, text=True)

    def figures(self, stdout):
        return {k: float(v) for k, v in (line.split(" = ") for line in stdout.splitlines() if " = " in line)}

    def assert_fails(self):
        r = self.run_cli()
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("pm_min_deg", r.stdout)
        return r


class WorstLoop(Base):
    def check_worst_at(self, bad_loop, bad_cond, p2_by_loop=None):
        def t_of(loop, cond):
            if (loop, cond) == (bad_loop, bad_cond):
                return two_pole(P2_BAD)
            return two_pole((p2_by_loop or {}).get(loop, P2_GOOD))

        write_set(self.dir, t_of)
        r = self.run_cli()
        self.assertEqual(r.returncode, 0, r.stderr)
        figs = self.figures(r.stdout)
        f_bad, pm_bad = two_pole_closed_form(A0, P1, P2_BAD)
        self.assertGreater(two_pole_closed_form(A0, P1, P2_GOOD)[1] - pm_bad, 20)
        self.assertAlmostEqual(figs["pm_min_deg"], pm_bad, delta=PM_TOL_DEG)
        self.assertAlmostEqual(figs[f"pm_{bad_loop}_min_deg"], pm_bad, delta=PM_TOL_DEG)
        self.assertAlmostEqual(figs[f"pm_{bad_loop}_{bad_cond}_deg"], pm_bad, delta=PM_TOL_DEG)
        self.assertLess(abs(figs[f"fc1_{bad_loop}_{bad_cond}_mhz"] * 1e6 / f_bad - 1), F_TOL_REL)
        self.assertIn(f"worst of all: {bad_loop}_{bad_cond}", r.stdout)
        for loop in loops.LOOPS:
            for cond in loops.CONDS:
                self.assertEqual(figs[f"xings_{loop}_{cond}"], 1)
                if (loop, cond) != (bad_loop, bad_cond):
                    f_w, pm_w = two_pole_closed_form(A0, P1, (p2_by_loop or {}).get(loop, P2_GOOD))
                    self.assertAlmostEqual(figs[f"pm_{loop}_{cond}_deg"], pm_w, delta=PM_TOL_DEG)
                    self.assertLess(abs(figs[f"fc1_{loop}_{cond}_mhz"] * 1e6 / f_w - 1), F_TOL_REL)
        return figs

    def test_worst_is_first_file(self):
        self.check_worst_at("reg", loops.CONDS[0])

    def test_worst_is_last_file(self):
        self.check_worst_at("buf", loops.CONDS[-1])

    def test_worst_in_middle_loop_with_other_loops_unequal(self):
        # every loop has its own margin; the bias loop's worst condition is the figure
        p2s = {"reg": 1.0e7, "buf": 2.0e6}
        figs = self.check_worst_at("bias", "c255_hi_v090", p2_by_loop=p2s)
        for loop, p2 in p2s.items():
            self.assertAlmostEqual(figs[f"pm_{loop}_min_deg"], two_pole_closed_form(A0, P1, p2)[1],
                                   delta=PM_TOL_DEG)


class SecondCrossing(Base):
    def test_worst_crossing_of_a_file_is_taken_not_the_first(self):
        zeros, poles = [3e5] * 3, [1.0, 1e6, 1e7, 1e7, 1e7]  # three crossings, the last one worst
        want = exact_crossings(lambda f: np.abs(rational(f, 1e5, zeros, poles)),
                               lambda f: rational_phase_deg(f, zeros, poles), 10.0, 1e10)
        self.assertEqual(len(want), 3)
        self.assertLess(want[2][1], want[0][1] - 20)
        fine = np.logspace(1, 10, 721)  # 80 a decade here: the third crossing is close to the second
        write_set(self.dir, lambda loop, cond: two_pole(P2_GOOD))
        write_rows(os.path.join(self.dir, "reg_c0_lo_v090.dat"), fine,
                   tian_vectors(fine, rational(fine, 1e5, zeros, poles)))
        r = self.run_cli()
        self.assertEqual(r.returncode, 0, r.stderr)
        # the file's sweep is finer than the deck's but covers the same range, so it is accepted
        figs = self.figures(r.stdout)
        self.assertEqual(figs["xings_reg_c0_lo_v090"], 3)
        for k, (f, p) in enumerate(want, 1):
            self.assertLess(abs(figs[f"fc{k}_reg_c0_lo_v090_mhz"] * 1e6 / f - 1), F_TOL_REL)
            self.assertAlmostEqual(figs[f"pm{k}_reg_c0_lo_v090_deg"], p, delta=PM_TOL_DEG)
        self.assertAlmostEqual(figs["pm_min_deg"], want[2][1], delta=PM_TOL_DEG)


class VoltageInjection(Base):
    def test_injection_error_estimate(self):
        c_in = 40e-15
        write_set(self.dir, lambda loop, cond: two_pole(P2_GOOD), c_in=c_in)
        r = self.run_cli()
        self.assertEqual(r.returncode, 0, r.stderr)
        figs = self.figures(r.stdout)
        for loop in ("bias", "buf"):
            self.assertAlmostEqual(figs[f"cin_{loop}_c0_hi_v065_ff"], 40.0, delta=0.4)
            for rng in ("hi", "lo"):
                want = 100 * c_in / loops.NODE_CAP_F[(loop, rng)]
                self.assertAlmostEqual(figs[f"injerr_{loop}_c0_{rng}_v065_pct"], want, delta=0.01 * want)
        # r carries the switched part of its capacitor in the high range only
        self.assertAlmostEqual(figs["injerr_bias_c0_lo_v065_pct"] / figs["injerr_bias_c0_hi_v065_pct"],
                               66.3 / 23.1, delta=0.01)
        self.assertNotIn("injerr_reg_c0_hi_v065_pct", figs)

    def test_swapped_sign_of_a_voltage_loop_fails(self):
        write_set(self.dir, lambda loop, cond: two_pole(P2_GOOD))
        v_ret, v_fwd, i_p = voltage_vectors(FREQ, two_pole(P2_GOOD), 40e-15)
        write_rows(os.path.join(self.dir, "bias_c255_lo_v065.dat"), FREQ, [-v_ret, v_fwd, i_p])
        r = self.assert_fails()
        self.assertIn("bias_c255_lo_v065.dat", r.stderr)

    def test_tian_of_a_loaded_break_differs_from_voltage_ratio(self):
        # the regulator files are combined (Tian), not read as the voltage ratio: with a heavy gate load the
        # voltage ratio alone would be wrong by far more than the tolerance
        t = two_pole(P2_GOOD)
        v_ret, v_fwd, i_p = tian_vectors(FREQ, t, c_ret=1e-12, c_in=1e-12)
        res_t = loops.pm.measure(FREQ, loops.pm.tian_loop_gain(v_ret, v_fwd, i_p))
        res_v = loops.pm.measure(FREQ, -v_ret / v_fwd)
        pm_exp = two_pole_closed_form(A0, P1, P2_GOOD)[1]
        self.assertAlmostEqual(res_t["pm_deg"], pm_exp, delta=PM_TOL_DEG)
        self.assertGreater(abs(res_v["pm_deg"] - pm_exp), 10 * PM_TOL_DEG)


class BadInput(Base):
    def setUp(self):
        super().setUp()
        write_set(self.dir, lambda loop, cond: two_pole(P2_GOOD))

    def test_complete_set_passes(self):
        r = self.run_cli()
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("pm_min_deg", r.stdout)

    def test_missing_file_fails(self):
        os.remove(os.path.join(self.dir, "reg_c255_hi_v090.dat"))
        r = self.assert_fails()
        self.assertIn("reg_c255_hi_v090.dat: missing", r.stderr)

    def test_garbled_file_fails(self):
        with open(os.path.join(self.dir, "buf_c0_lo_v065.dat"), "w", encoding="ascii") as fh:
            fh.write(" 1.0e+01  2.0e+00  0.0e+00  1.0e+01 x.x  0.0 1.0e+01 0 0\n")
        r = self.assert_fails()
        self.assertIn("buf_c0_lo_v065.dat", r.stderr)

    def test_nan_fails(self):
        path = os.path.join(self.dir, "bias_c0_hi_v090.dat")
        with open(path, encoding="ascii") as fh:
            rows = fh.readlines()
        rows[100] = rows[100].replace(rows[100].split()[1], "nan", 1)
        with open(path, "w", encoding="ascii") as fh:
            fh.writelines(rows)
        self.assert_fails()

    def test_truncated_sweep_fails(self):
        # a file cut at 1 GHz still crosses once, but a crossing above the cut could be lost
        keep = FREQ <= 1.0e9
        v = tian_vectors(FREQ[keep], two_pole(P2_GOOD)[keep])
        write_rows(os.path.join(self.dir, "reg_c0_hi_v065.dat"), FREQ[keep], v)
        r = self.assert_fails()
        self.assertIn("sweep", r.stderr)

    def test_fallback_to_transient_op_fails(self):
        write_log(self.dir, extra="Note: Transient op started\nNote: Transient op finished successfully\n")
        r = self.assert_fails()
        self.assertIn("transient operating point", r.stderr)

    def test_dump_off_vcm_fails_in_either_sign(self):
        for bad in (10.5, -10.5):
            write_log(self.dir, lambda n, v: bad if n == "op_dump_err_c255_lo_v090_mv" else v)
            r = self.assert_fails()
            self.assertIn("c255_lo_v090: dump", r.stderr)
        write_log(self.dir, lambda n, v: 9.5 if n == "op_dump_err_c255_lo_v090_mv" else v)
        self.assertEqual(self.run_cli().returncode, 0)

    def test_full_scale_off_nominal_fails(self):
        # the low range's full scale in the high range's condition, and a doubled one
        for bad in (3.98, 31.9):
            write_log(self.dir, lambda n, v: bad if n == "op_iout_c255_hi_v065_ua" else v)
            r = self.assert_fails()
            self.assertIn("c255_hi_v065: full scale", r.stderr)
        write_log(self.dir, lambda n, v: -v if n == "op_iout_c255_lo_v065_ua" else v)
        self.assert_fails()

    def test_code_zero_sinking_fails(self):
        write_log(self.dir, lambda n, v: 0.01 if n == "op_iout_c0_lo_v090_ua" else v)
        self.assertIn("c0_lo_v090: code 0", self.assert_fails().stderr)

    def test_missing_operating_point_or_log_fails(self):
        write_log(self.dir, lambda n, v: None if n == "op_iout_c0_hi_v065_ua" else v)
        self.assertIn("no operating point for c0_hi_v065", self.assert_fails().stderr)
        os.remove(os.path.join(self.dir, "run.log"))
        self.assert_fails()

    def test_two_vectors_instead_of_three_fails(self):
        v_ret, v_fwd, _i = voltage_vectors(FREQ, two_pole(P2_GOOD), 40e-15)
        write_rows(os.path.join(self.dir, "buf_c255_hi_v065.dat"), FREQ, [v_ret, v_fwd])
        self.assert_fails()


if __name__ == "__main__":
    unittest.main()
