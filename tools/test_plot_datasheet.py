"""Tests of tools/plot_datasheet.py's data: model records, compliance curves, major-carry steps, the worst
loops and the noise and supply-rejection curves, with known answers, the worst in both orders, and inputs that
must fail (matplotlib is not needed)."""

import contextlib
import io
import math
import os
import shutil
import tempfile
import unittest
from pathlib import Path

import numpy as np

import model_records
import plot_datasheet as pd
import test_compliance
import test_datasheet_tables
import test_loops
import test_model_records
import test_settling


def records_csv(folder, bends):
    """records.csv of one sample a bend (range, code, LSB), through model_records itself."""
    logs = [test_model_records.sweep_log(folder, f"s{n}.log", bend=bend) for n, bend in enumerate(bends)]
    path = os.path.join(folder, "records.csv")
    model_records.write_csv(path, model_records.records(logs))
    return path


class Records(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.dir)

    def test_known_bend(self):
        print("plot_datasheet: records with one code 0.4 LSB high")
        found = pd.read_records(records_csv(self.dir, [("high", 100, 0.4)]), samples=1)
        dnl, inl = found["high"][1]
        self.assertAlmostEqual(inl[100], 0.4, places=5)
        self.assertAlmostEqual(dnl[99], 0.4, places=5)
        self.assertAlmostEqual(dnl[100], -0.4, places=5)
        self.assertAlmostEqual(max(map(abs, found["low"][1][1])), 0.0, places=6)

    def test_worst_sample_in_both_orders(self):
        print("plot_datasheet: worst sample first and last")
        for bends, sample in (([("low", 40, -0.6), ("low", 90, 0.2)], 1), ([("low", 90, 0.2), ("low", 40, -0.6)], 2)):
            found = pd.read_records(records_csv(self.dir, bends), samples=2)
            worst, value = pd.worst_sample(found["low"], 1)
            self.assertEqual(worst, sample)
            self.assertAlmostEqual(value, 0.6, places=5)

    def garbled(self, change):
        path = records_csv(self.dir, [None])
        lines = Path(path).read_text().splitlines()
        Path(path).write_text("\n".join(change(lines)) + "\n")
        with self.assertRaises(ValueError) as caught:
            pd.read_records(path, samples=1)
        self.assertIn(path, str(caught.exception))

    def test_missing_code_fails(self):
        self.garbled(lambda lines: lines[:100] + lines[101:])

    def test_not_a_number_fails(self):
        self.garbled(lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0] + ",nan"] + lines[6:])

    def test_code_twice_fails(self):
        self.garbled(lambda lines: lines + [lines[7]])

    def test_header_and_missing_file_fail(self):
        self.garbled(lambda lines: lines[1:])
        with self.assertRaises(ValueError):
            pd.read_records(os.path.join(self.dir, "none.csv"))


class Compliance(unittest.TestCase):
    def test_change_from_the_middle_point_keeps_its_sign(self):
        print("plot_datasheet: compliance curves of known slope")
        with tempfile.TemporaryDirectory() as folder:
            test_compliance.sweep_file(folder, "comp_high.dat", "high", slope_lsb=0.2)
            test_compliance.sweep_file(folder, "comp_low.dat", "low", slope_lsb=-0.3)
            curves = pd.compliance_curves(Path(folder))
        # the change over 0.15 V above 0.75 V is 0.6 of the sweep's, in the LSB at 0.75 V
        self.assertAlmostEqual(curves["high"][-1], 0.2 * 0.6 / (1 + 0.2 / 255 * 0.4), places=4)
        self.assertAlmostEqual(curves["high"][0], -0.2 * 0.4 / (1 + 0.2 / 255 * 0.4), places=4)
        self.assertAlmostEqual(curves["low"][-1], -0.3 * 0.6 / (1 - 0.3 / 255 * 0.4), places=4)
        self.assertAlmostEqual(curves["high"][4], 0.0, places=9)

    def test_missing_file_is_named(self):
        with tempfile.TemporaryDirectory() as folder:
            test_compliance.sweep_file(folder, "comp_high.dat", "high")
            with self.assertRaises(ValueError) as caught:
                pd.compliance_curves(Path(folder))
        self.assertIn("comp_low.dat", str(caught.exception))


class Settle(unittest.TestCase):
    def test_steps_relative_to_their_final_value(self):
        print("plot_datasheet: major-carry steps of known time constant")
        tau = 8e-9
        with tempfile.TemporaryDirectory() as folder:
            root, run = Path(folder) / "root", Path(folder) / "run"
            (root / "benches/cosim").mkdir(parents=True)
            run.mkdir()
            codes, wave, _ = test_settling.make(folder, test_settling.SEQUENCE, [tau])
            shutil.copy(codes, root / "benches/cosim/settle.hex")
            shutil.copy(wave, run / "settle.dat")
            steps = pd.settle_steps(root, run)
        self.assertEqual([(s[0], s[1]) for s in steps], [(127, 128), (128, 127), (127, 128), (128, 127)])
        for old, new, times, error, settle in steps:
            self.assertAlmostEqual(settle, test_settling.expected(tau), delta=1.5e-9)
            after = min(range(len(times)), key=lambda k: abs(times[k] - (test_settling.DELAY + tau)))
            self.assertAlmostEqual(error[after], math.exp(-1) * (1 if new < old else -1), delta=0.06)
            self.assertAlmostEqual(error[0], 1 if new < old else -1, delta=0.01)


class Loops(unittest.TestCase):
    def check_worst(self, bad_loop, bad_cond):
        with tempfile.TemporaryDirectory() as folder:
            def gain(loop, cond):
                return test_loops.two_pole(test_loops.P2_BAD if (loop, cond) == (bad_loop, bad_cond)
                                           else test_loops.P2_GOOD)
            test_loops.write_set(folder, gain)
            with contextlib.redirect_stderr(io.StringIO()):
                found = pd.worst_loops(Path(folder))
        condition, margin, _, freq, t = found[bad_loop]
        self.assertEqual(condition, bad_cond)
        self.assertAlmostEqual(margin, test_loops.two_pole_closed_form(test_loops.A0, test_loops.P1,
                                                                        test_loops.P2_BAD)[1], delta=0.5)
        expected = test_loops.two_pole(test_loops.P2_BAD)
        low = abs(freq - 1e3).argmin()
        self.assertAlmostEqual(abs(t[low]) / abs(expected[low]), 1.0, places=3)

    def test_worst_first_and_last(self):
        print("plot_datasheet: worst loop condition first and last")
        self.check_worst("reg", test_loops.loops.CONDS[0])
        self.check_worst("buf", test_loops.loops.CONDS[-1])

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            test_loops.write_set(folder, lambda loop, cond: test_loops.two_pole(test_loops.P2_GOOD))
            os.remove(os.path.join(folder, "bias_c0_lo_v090.dat"))
            with self.assertRaises(ValueError) as caught:
                pd.worst_loops(Path(folder))
        self.assertIn("bias_c0_lo_v090.dat", str(caught.exception))


class NoiseCurves(unittest.TestCase):
    def test_worst_vcm_at_1khz(self):
        print("plot_datasheet: noise curves at the vcm of the largest density at 1 kHz")
        # One vcm is 1/f noise, larger at 10 Hz but smaller at 1 kHz than the white noise of another, which is
        # the one to draw; the third is white and lower still. The drawn one moves from first to last.
        noise = test_datasheet_tables.test_noise
        white = {"hi": 40e-12, "lo": 9e-12}
        scales = {"tt": 1.0, "slow_cold": 1.5, "fast_hot": 0.5}
        orders = {"tt": ("075", "065", "090"), "slow_cold": ("090", "075", "065"), "fast_hot": ("065", "090", "075")}
        with tempfile.TemporaryDirectory() as base:
            for corner, (drawn, flicker, low) in orders.items():
                folder = test_datasheet_tables.dt.corner_folder(base, "noise", corner)
                folder.mkdir(parents=True)
                spectra = {}
                for rng in ("hi", "lo"):
                    level = white[rng] * scales[corner]
                    spectra[(rng, drawn)] = noise.white(level)
                    spectra[(rng, flicker)] = noise.flicker((0.9 * level) ** 2 * 1e3)
                    spectra[(rng, low)] = noise.white(0.5 * level)
                noise.write_case(str(folder), spectra=spectra)
            found = pd.noise_curves(base)
        for corner, (drawn, _, _) in orders.items():
            for rng in ("hi", "lo"):
                vcm, freq, density = found[corner][rng]
                self.assertEqual(vcm, drawn, (corner, rng))
                self.assertAlmostEqual(density[0] / (white[rng] * scales[corner]), 1.0, places=6)
                self.assertEqual(freq[0], 1.0)

    def test_missing_spectrum_fails(self):
        with tempfile.TemporaryDirectory() as base:
            test_datasheet_tables.write_noise(base)
            os.remove(test_datasheet_tables.dt.corner_folder(base, "noise", "fast_hot") / "noise_hi_v090.dat")
            with self.assertRaises(ValueError) as caught:
                pd.noise_curves(base)
        self.assertIn("fast_hot/noise_hi_v090.dat", str(caught.exception))


class PsrrCurves(unittest.TestCase):
    def test_known_curves(self):
        print("plot_datasheet: supply-rejection curves of known peak and dip")
        with tempfile.TemporaryDirectory() as base:
            test_datasheet_tables.write_psrr(base)
            found = pd.psrr_curves(base)
        for corner, (peak, dip, hertz) in test_datasheet_tables.PSRR_CASES.items():
            for rng in ("hi", "lo"):
                freq, per_mv, time, error = found[corner][rng]
                self.assertAlmostEqual(freq[np.argmax(per_mv)] / hertz, 1.0, places=6)
                self.assertAlmostEqual(per_mv.max() / peak[rng], 1.0, places=6)
                # the output falls by the dip: the sink current is positive into the pin
                self.assertAlmostEqual(error.min() / -dip[rng], 1.0, places=6)
                self.assertAlmostEqual(error[time < 20e-6].max(), 0.0, places=9)

    def test_unsettled_start_fails(self):
        with tempfile.TemporaryDirectory() as base:
            test_datasheet_tables.write_psrr(base)
            folder = test_datasheet_tables.dt.corner_folder(base, "psrr", "slow_cold")
            test_datasheet_tables.test_psrr.write_case(str(folder), {"hi": 1, "lo": 1}, {"hi": 1, "lo": 1},
                                                       pre_wobble=0.5)
            with self.assertRaises(ValueError) as caught:
                pd.psrr_curves(base)
        self.assertIn("slow_cold", str(caught.exception))
        self.assertIn("not settled", str(caught.exception))


class Command(unittest.TestCase):
    def run_main(self, argv):
        err = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(err):
            status = pd.main(argv)
        return status, err.getvalue()

    def test_empty_run_fails_naming_the_file(self):
        print("plot_datasheet: a run without its files")
        with tempfile.TemporaryDirectory() as root:
            status, err = self.run_main([root])
            self.assertEqual(status, 1)
            self.assertIn("params_1.txt", err)

            # records of this run, but no bench data
            records = Path(root) / "build/records"
            records.mkdir(parents=True)
            sample = Path(root) / "build/signoff/duidac/spec/linearity/slow_cold_sample_1"
            (records / "params_1.txt").write_text(f"# duidac model parameters from {sample}/lin_low.dat and "
                                                  f"{sample}/lin_high.dat\n")
            shutil.copy(records_csv(root, [None] * pd.SAMPLES), records / "records.csv")
            status, err = self.run_main([root])
            self.assertEqual(status, 1)
            self.assertIn("linearity/tt/lin_low.dat", err)

    def test_arguments(self):
        self.assertEqual(self.run_main([])[0], 2)
        self.assertEqual(self.run_main([".", "colour=red"])[0], 2)
        self.assertEqual(self.run_main(["noise=build/noise"])[0], 2)
        self.assertEqual(self.run_main(["psrr_run=make psrr"])[0], 2)
        self.assertEqual(self.run_main(["run=CI run", "noise=build/noise", "noise_run=make noise"])[0], 2)

    def test_noise_and_psrr_checked_before_any_plot(self):
        print("plot_datasheet: a fault in the psrr run stops the noise plot too")
        with tempfile.TemporaryDirectory() as base:
            noise_dir = test_datasheet_tables.write_noise(Path(base) / "noise")
            psrr_dir = test_datasheet_tables.write_psrr(Path(base) / "psrr")
            (test_datasheet_tables.dt.corner_folder(psrr_dir, "psrr", "fast_hot") / "psrr_dip_hi.dat").unlink()
            plots = pd.PLOTS
            pd.PLOTS = Path(base) / "plots"
            try:
                status, err = self.run_main([f"noise={noise_dir}", "noise_run=make noise",
                                             f"psrr={psrr_dir}", "psrr_run=make psrr"])
            finally:
                pd.PLOTS = plots
            self.assertEqual(status, 1)
            self.assertIn("fast_hot/psrr_dip_hi.dat", err)
            self.assertFalse((Path(base) / "plots").exists())


if __name__ == "__main__":
    unittest.main()
