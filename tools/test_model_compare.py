"""Tests of tools/model_compare.py: known full-scale errors in both ranges, and inputs that must fail."""

import contextlib
import io
import os
import tempfile
import unittest

import model_compare as mc

ENTRIES = [(0, 255), (1, 255)]


def make(folder, low, high, entries=ENTRIES, model=None, garble=None):
    """A code file, a whole-DAC wave (rising edges at 2 and 25 us, output low then high after the second)
    and a model log; returns their paths."""
    hexpath = os.path.join(folder, "codes.hex")
    with open(hexpath, "w") as stream:
        stream.write("// test\n" + "\n".join(f"{r << 8 | c:03X}" for r, c in entries) + "\n")
    rows = ["time v(clk) i(vio)"]
    for i in range(1301):
        now = i * 0.1e-6
        clock = 1.2 if (2e-6 <= now < 2.5e-6 or 25e-6 <= now < 25.5e-6) else 0.0
        current = 0.0 if now < 2.5e-6 else (low if now < 25.2e-6 else high)
        rows.append(f"{now:.9e} {clock:.4f} {current:.9e}")
    if garble:
        rows = garble(rows)
    wavepath = os.path.join(folder, "dac.dat")
    with open(wavepath, "w") as stream:
        stream.write("\n".join(rows) + "\n")
    logpath = os.path.join(folder, "model.log")
    with open(logpath, "w") as stream:
        stream.write(model if model is not None else
                     "duidac_model: 43 parameters\nmodel_fs_low_a = 4.04e-06\nmodel_fs_high_a = 1.584e-05\n")
    return hexpath, wavepath, logpath


def figures(paths):
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
        status = mc.main(list(paths))
    if status:
        return status, {}
    return status, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.getvalue().splitlines()}


class Known(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def test_one_percent_each_way(self):
        # model 1 % above in the low range, 1 % below in the high range: both read as 1 %, unsigned
        status, fig = figures(make(self.dir, 4e-6, 16e-6))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(fig["fs_err_low_pct"], 1.0, places=6)
        self.assertAlmostEqual(fig["fs_err_high_pct"], 1.0, places=6)
        self.assertAlmostEqual(fig["fs_low_dac_ua"], 4.0, places=6)
        self.assertAlmostEqual(fig["fs_high_model_ua"], 15.84, places=6)

    def test_share_of_the_transistors_not_of_the_model(self):
        log = "model_fs_low_a = 4e-06\nmodel_fs_high_a = 2e-05\n"
        status, fig = figures(make(self.dir, 4e-6, 16e-6, model=log))
        self.assertAlmostEqual(fig["fs_err_high_pct"], 25.0, places=6)
        self.assertAlmostEqual(fig["fs_err_low_pct"], 0.0, places=6)

    def test_ranges_in_the_other_order(self):
        # high range first: the sample before the range change is the high one
        status, fig = figures(make(self.dir, 16e-6, 4e-6, entries=[(1, 255), (0, 255)],
                                   model="model_fs_low_a = 4e-06\nmodel_fs_high_a = 1.6e-05\n"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(fig["fs_high_dac_ua"], 16.0, places=6)
        self.assertAlmostEqual(fig["fs_err_low_pct"], 0.0, places=6)


class MustFail(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def status(self, paths):
        return figures(paths)[0]

    def test_missing_model_log(self):
        hexpath, wavepath, _ = make(self.dir, 4e-6, 16e-6)
        self.assertNotEqual(self.status([hexpath, wavepath, os.path.join(self.dir, "none.log")]), 0)

    def test_missing_model_line(self):
        self.assertNotEqual(self.status(make(self.dir, 4e-6, 16e-6, model="model_fs_low_a = 4e-06\n")), 0)

    def test_garbled_model_number(self):
        log = "model_fs_low_a = 4e-06\nmodel_fs_high_a = nan-ish\n"
        self.assertNotEqual(self.status(make(self.dir, 4e-6, 16e-6, model=log)), 0)

    def test_nan_model_current(self):
        log = "model_fs_low_a = nan\nmodel_fs_high_a = 1.6e-05\n"
        self.assertNotEqual(self.status(make(self.dir, 4e-6, 16e-6, model=log)), 0)

    def test_garbled_wave(self):
        paths = make(self.dir, 4e-6, 16e-6, garble=lambda rows: rows[:50] + ["1e-6 x 0"] + rows[50:])
        self.assertNotEqual(self.status(paths), 0)

    def test_wrong_sequence(self):
        self.assertNotEqual(self.status(make(self.dir, 4e-6, 16e-6, entries=[(0, 255), (1, 128)])), 0)

    def test_negative_current_is_a_swapped_sign(self):
        self.assertNotEqual(self.status(make(self.dir, -4e-6, -16e-6)), 0)

    def test_missing_clock_edge(self):
        paths = make(self.dir, 4e-6, 16e-6, entries=[(0, 255), (1, 255), (1, 255)])
        self.assertNotEqual(self.status(paths), 0)


if __name__ == "__main__":
    unittest.main()
