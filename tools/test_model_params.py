"""Tests of tools/model_params.py: known unit currents and cell errors, and inputs that must fail."""

import contextlib
import io
import os
import tempfile
import unittest

import linearity as lin
import model_params as mp
from test_linearity import sweep_file

LSB = {"high": 62.5e-9, "low": 15.625e-9}


def cells_of(label, scale_cell=None, factor=1.0):
    cells = [lin.WEIGHTS[k] * LSB[label] for k in range(1, 20)]
    if scale_cell:
        cells[scale_cell - 1] *= factor
    return cells


def parse(text):
    """{key: value} of a parameter file, err lines as 'err_RANGE K'."""
    values = {}
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        words = line.split()
        values[" ".join(words[:-1])] = float(words[-1])
    return values


class Known(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def run_files(self, high, low, extra=()):
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            status = mp.main([f"high={high}", f"low={low}", *extra])
        return status, out.getvalue()

    def test_ideal_cells_give_the_unit_and_no_error(self):
        high = sweep_file(self.dir, cells_of("high"), name="h.dat")
        low = sweep_file(self.dir, cells_of("low"), name="l.dat")
        status, text = self.run_files(high, low)
        self.assertEqual(status, 0)
        values = parse(text)
        self.assertAlmostEqual(values["unit_high"] / 62.5e-9, 1, places=9)
        self.assertAlmostEqual(values["unit_low"] / 15.625e-9, 1, places=9)
        self.assertEqual(len([k for k in values if k.startswith("err_")]), 38)
        self.assertTrue(all(abs(values[k]) < 1e-18 for k in values if k.startswith("err_")))
        self.assertEqual(values["iref"], 1e-6)

    def test_a_wide_cell_gets_its_own_error_and_the_unit_moves(self):
        # t3 at 17 units in the high range: full scale 256 units, so unit = 256/255 x LSB
        high = sweep_file(self.dir, cells_of("high", 3, 17 / 16), name="h.dat")
        low = sweep_file(self.dir, cells_of("low"), name="l.dat")
        values = parse(self.run_files(high, low)[1])
        unit = 256 / 255 * 62.5e-9
        self.assertAlmostEqual(values["unit_high"] / unit, 1, places=9)
        self.assertAlmostEqual(values["err_high 3"] / (17 * 62.5e-9 - 16 * unit), 1, places=6)
        self.assertAlmostEqual(values["err_high 19"] / (62.5e-9 - unit), 1, places=6)
        self.assertAlmostEqual(sum(values[f"err_high {k}"] for k in range(1, 20)), 0, delta=1e-16)
        self.assertTrue(all(abs(values[f"err_low {k}"]) < 1e-18 for k in range(1, 20)))

    def test_ranges_are_not_swapped(self):
        high = sweep_file(self.dir, cells_of("high"), name="h.dat")
        low = sweep_file(self.dir, cells_of("low"), name="l.dat")
        values = parse(self.run_files(high, low)[1])
        self.assertAlmostEqual(values["unit_high"] / values["unit_low"], 4, places=9)

    def test_code_zero_current_is_kept(self):
        high = sweep_file(self.dir, cells_of("high"), leak=1e-12, name="h.dat")
        low = sweep_file(self.dir, cells_of("low"), name="l.dat")
        values = parse(self.run_files(high, low)[1])
        self.assertAlmostEqual(values["zero_high"] / 19e-12, 1, places=6)
        self.assertEqual(values["zero_low"], 0)


class MustFail(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.high = sweep_file(self.dir, cells_of("high"), name="h.dat")
        self.low = sweep_file(self.dir, cells_of("low"), name="l.dat")

    def status(self, argv):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return mp.main(argv)

    def test_missing_file(self):
        self.assertNotEqual(self.status([f"high={self.high}", f"low={self.dir}/none.dat"]), 0)

    def test_missing_range(self):
        self.assertNotEqual(self.status([f"high={self.high}"]), 0)

    def test_garbled_line(self):
        garbled = sweep_file(self.dir, cells_of("high"), name="g.dat",
                             garble=lambda lines: lines[:5] + ["1e-4 x 1e-6 0.75"] + lines[5:])
        self.assertNotEqual(self.status([f"high={garbled}", f"low={self.low}"]), 0)

    def test_ranges_swapped_fail_the_state_check(self):
        self.assertNotEqual(self.status([f"high={self.low}", f"low={self.high}"]), 0)

    def test_unknown_argument(self):
        self.assertNotEqual(self.status([f"high={self.high}", f"low={self.low}", "mid=x"]), 0)


if __name__ == "__main__":
    unittest.main()
