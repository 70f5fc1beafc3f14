"""Tests of tools/psrr.py: synthetic AC and dip files with known answers (a factor of 2 and a sign would
show), the worst range picked with either range the worse, and inputs that must fail (a missing and a garbled
file, a fallback in the log, a full scale off its nominal, an unsettled start, a sweep that stops short).
Run: python3 -m unittest discover -s tools
"""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import psrr  # noqa: E402

TOOL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "psrr.py")
FREQ = np.logspace(2, 7, 101)  # the deck's ac dec 20 100 10meg
FS = {"hi": 16e-6, "lo": 4e-6}


def write_case(folder, peak_per_mv, dip_lsb, peak_hz=3e4, log_extra="", fs=None, pre_wobble=0.0,
               freq=FREQ, dip_sign=-1.0):
    """A run folder whose AC gain peaks at peak_per_mv[R] LSB/mV at peak_hz, and whose output moves by
    dip_lsb[R] LSB (sign dip_sign) from 21 to 51 us."""
    fs = fs or FS
    lines = []
    for rng in ("hi", "lo"):
        lines.append(f"op_iout_{rng}_ua = {fs[rng] * 1e6:.6f}")
        lsb = fs[rng] / 255
        # a band-pass shape: |H| = peak at peak_hz, phase arbitrary, in A per V
        shape = 1.0 / (1.0 + (np.log10(freq / peak_hz)) ** 2)
        mag = peak_per_mv[rng] * lsb / 1e-3 * shape
        phase = np.linspace(0.3, -2.0, len(freq))
        with open(os.path.join(folder, f"psrr_ac_{rng}.dat"), "w") as out:
            out.write(" frequency iac iac\n")
            for f, m, p in zip(freq, mag, phase):
                out.write(f" {f:.10e} {m * np.cos(p):.10e} {m * np.sin(p):.10e}\n")
        time = np.linspace(0, 100e-6, 1001)
        cur = np.full_like(time, fs[rng])
        cur += pre_wobble * lsb * np.sin(2 * np.pi * time / 3e-6) * (time < 20e-6)
        inside = (time > 21e-6) & (time < 51e-6)
        cur[inside] += dip_sign * dip_lsb[rng] * lsb * np.sin(np.pi * (time[inside] - 21e-6) / 30e-6)
        with open(os.path.join(folder, f"psrr_dip_{rng}.dat"), "w") as out:
            out.write(" time idip\n")
            for t, c in zip(time, cur):
                out.write(f" {t:.10e} {c:.10e}\n")
    with open(os.path.join(folder, "run.log"), "w") as out:
        out.write("\n".join(lines) + "\n" + log_extra)


def figures(folder):
    return dict(psrr.measure(folder))


class KnownAnswers(unittest.TestCase):
    def test_values_hi_worse(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, {"hi": 1.2, "lo": 0.4}, {"hi": 8.0, "lo": 2.0})
            got = figures(d)
            self.assertAlmostEqual(got["ac_worst_hi_lsb_per_mv"], 1.2, delta=0.01)
            self.assertAlmostEqual(got["ac_worst_lo_lsb_per_mv"], 0.4, delta=0.01)
            self.assertAlmostEqual(got["ac_worst_hi_hz"], 3e4, delta=3e4 * 0.07)
            self.assertAlmostEqual(got["dip_peak_hi_lsb"], 8.0, delta=0.05)
            self.assertAlmostEqual(got["dip_peak_lo_lsb"], 2.0, delta=0.05)
            self.assertAlmostEqual(got["ac_worst_lsb_per_mv"], 1.2, delta=0.01)
            self.assertAlmostEqual(got["dip_peak_lsb"], 8.0, delta=0.05)

    def test_values_lo_worse(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, {"hi": 0.3, "lo": 3.6}, {"hi": 1.0, "lo": 24.0}, dip_sign=+1.0)
            got = figures(d)
            self.assertAlmostEqual(got["ac_worst_lsb_per_mv"], 3.6, delta=0.03)
            self.assertAlmostEqual(got["dip_peak_lsb"], 24.0, delta=0.1)
            self.assertAlmostEqual(got["ac_worst_hi_lsb_per_mv"], 0.3, delta=0.01)

    def test_lsb_from_full_scale(self):
        # the same A per V reads four times the LSB/mV in the range of a quarter the full scale
        with tempfile.TemporaryDirectory() as d:
            write_case(d, {"hi": 1.0, "lo": 1.0}, {"hi": 1.0, "lo": 1.0})
            low = psrr.read_table(os.path.join(d, "psrr_ac_lo.dat"), 3)
            self.assertAlmostEqual(psrr.ac_figures(low, FS["hi"] / 255)[0], 0.25, delta=0.005)

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, {"hi": 1.2, "lo": 0.4}, {"hi": 8.0, "lo": 2.0})
            run = subprocess.run([sys.executable, TOOL, d], capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertIn("ac_worst_lsb_per_mv = ", run.stdout)


class MustFail(unittest.TestCase):
    def assert_fails(self, folder):
        run = subprocess.run([sys.executable, TOOL, folder], capture_output=True, text=True)
        self.assertEqual(run.returncode, 1)
        self.assertEqual(run.stdout, "")

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, {"hi": 1.0, "lo": 1.0}, {"hi": 1.0, "lo": 1.0})
            os.remove(os.path.join(d, "psrr_dip_lo.dat"))
            self.assert_fails(d)

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, {"hi": 1.0, "lo": 1.0}, {"hi": 1.0, "lo": 1.0})
            with open(os.path.join(d, "psrr_ac_hi.dat"), "a") as out:
                out.write(" 1e7 nonsense 0\n")
            self.assert_fails(d)

    def test_fallback_in_log(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, {"hi": 1.0, "lo": 1.0}, {"hi": 1.0, "lo": 1.0}, log_extra="Note: Transient op started\n")
            self.assert_fails(d)

    def test_full_scale_off(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, {"hi": 1.0, "lo": 1.0}, {"hi": 1.0, "lo": 1.0}, fs={"hi": 16e-6, "lo": 8e-6})
            self.assert_fails(d)

    def test_unsettled_start(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, {"hi": 1.0, "lo": 1.0}, {"hi": 1.0, "lo": 1.0}, pre_wobble=0.5)
            self.assert_fails(d)

    def test_short_sweep(self):
        with tempfile.TemporaryDirectory() as d:
            write_case(d, {"hi": 1.0, "lo": 1.0}, {"hi": 1.0, "lo": 1.0}, freq=np.logspace(2, 6, 81))
            self.assert_fails(d)


if __name__ == "__main__":
    unittest.main()
