"""Tests of tools/model_records.py: known INL and DNL, the worst sample in both orders, inputs that must fail."""

import contextlib
import io
import os
import tempfile
import unittest

import model_records as mr

LSB = {"low": 15.625e-9, "high": 62.5e-9}


def sweep_log(folder, name, bend=None, garble=None):
    """A sweep log with ideal codes; bend = (range, code, LSB) adds that many LSB to one code."""
    lines = ["duidac_model: 43 parameters from p.txt"]
    for label in ("low", "high"):
        for c in range(256):
            current = c * LSB[label]
            if bend and bend[0] == label and bend[1] == c:
                current += bend[2] * LSB[label]
            lines.append(f"{label} {c} {current:.12e}")
    if garble:
        lines = garble(lines)
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return path


def figures(argv):
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
        status = mr.main(argv)
    return status, {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in out.getvalue().splitlines()} if not status else {}


class Known(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def test_ideal_is_zero(self):
        status, fig = figures([sweep_log(self.dir, "a.log")])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(fig["inl_low_worst_lsb"], 0, places=9)
        self.assertAlmostEqual(fig["dnl_high_worst_lsb"], 0, places=9)

    def test_one_code_half_an_lsb_high(self):
        # code 100 of the high range 0.5 LSB up: INL 0.5 there, DNL +0.5 into it and -0.5 out of it
        status, fig = figures([sweep_log(self.dir, "a.log", bend=("high", 100, 0.5))])
        self.assertAlmostEqual(fig["inl_high_worst_lsb"], 0.5, places=6)
        self.assertAlmostEqual(fig["dnl_high_worst_lsb"], 0.5, places=6)
        self.assertAlmostEqual(fig["inl_low_worst_lsb"], 0, places=9)

    def test_worst_sample_in_both_orders(self):
        small = sweep_log(self.dir, "s.log", bend=("low", 50, 0.2))
        large = sweep_log(self.dir, "l.log", bend=("low", 60, -0.7))
        for order, sample in (([small, large], 2), ([large, small], 1)):
            status, fig = figures(order)
            self.assertAlmostEqual(fig["inl_low_worst_lsb"], 0.7, places=6)
            self.assertEqual(fig["inl_low_worst_sample"], sample)
            self.assertAlmostEqual(fig["inl_low_mean_lsb"], 0.45, places=6)

    def test_csv_holds_every_code(self):
        path = os.path.join(self.dir, "r.csv")
        figures([f"csv={path}", sweep_log(self.dir, "a.log", bend=("low", 3, 0.25))])
        with open(path) as stream:
            rows = stream.read().splitlines()
        self.assertEqual(len(rows), 1 + 2 * 256)
        self.assertIn("low,1,3,0.250000,0.250000", rows)


class MustFail(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def test_missing_file(self):
        self.assertNotEqual(figures([os.path.join(self.dir, "none.log")])[0], 0)

    def test_no_file(self):
        self.assertNotEqual(figures([])[0], 0)

    def test_missing_code(self):
        path = sweep_log(self.dir, "a.log", garble=lambda lines: [l for l in lines if l != lines[40]])
        self.assertNotEqual(figures([path])[0], 0)

    def test_code_twice(self):
        path = sweep_log(self.dir, "a.log", garble=lambda lines: lines + [lines[40]])
        self.assertNotEqual(figures([path])[0], 0)

    def test_garbled_current(self):
        path = sweep_log(self.dir, "a.log", garble=lambda lines: lines[:10] + ["low 9 x"] + lines[11:])
        self.assertNotEqual(figures([path])[0], 0)

    def test_swapped_sign(self):
        path = sweep_log(self.dir, "a.log", garble=lambda lines: [
            f"{l.split()[0]} {l.split()[1]} {-float(l.split()[2]):.12e}" if l.startswith("high") else l for l in lines])
        self.assertNotEqual(figures([path])[0], 0)


if __name__ == "__main__":
    unittest.main()
