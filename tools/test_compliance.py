"""Tests of tools/compliance.py: synthetic compliance sweeps with known answers."""

import contextlib
import io
import os
import tempfile
import unittest

import compliance as cp

LSB = {"high": 62.5e-9, "low": 15.625e-9}


def sweep_file(folder, name, label, slope_lsb=0.0, dump_offset=0.0, zero=0.0, x=0.4, s=0.2, garble=None,
               drop=None, scale=1.0):
    """Code 255 current rising by slope_lsb LSB from 0.65 to 0.9 V; code 0 = zero (A); a few points a hold."""
    lsb = LSB[label] * scale
    rows = ["time v(k) iout_a v(dump) v(vcm) v(iout) x1 s1"]
    time = 0.0
    for index in range(0, cp.ZERO_INDEX + 1):
        if index == drop:
            continue
        if 1 <= index <= 11:
            volt = cp.POINTS_V[index - 1]
            current = 255 * lsb * (1 + slope_lsb / 255 * (volt - 0.65) / 0.25)
        elif index == 0:
            volt, current = 0.65, 255 * lsb
        else:
            volt, current = 0.75, zero
        for fraction in (0.0, 0.5, 1.0):
            time += 1e-6
            rows.append(f"{time:.6e} {index + 0.0:.6f} {current:.9e} {volt + dump_offset:.6f} {volt:.6f} "
                        f"{volt:.6f} {x + (volt - 0.65) * 0.9:.6f} {s:.6f}")
        if index < cp.ZERO_INDEX and index + 1 != drop:
            time += 1e-8
            rows.append(f"{time:.6e} {index + 0.5:.6f} {current:.9e} {volt:.6f} {volt:.6f} {volt:.6f} {x:.6f} {s:.6f}")
    if garble:
        rows = garble(rows)
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        stream.write("\n".join(rows) + "\n")
    return path


def run(argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = cp.main(argv)
    figures = {}
    for line in out.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, err.getvalue()


class Known(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.dir.cleanup()

    def test_figures(self):
        high = sweep_file(self.dir.name, "h.dat", "high", slope_lsb=0.2, dump_offset=0.002)
        low = sweep_file(self.dir.name, "l.dat", "low", slope_lsb=-0.3, x=0.38, s=0.21)
        code, fig, err = run([f"high={high}", f"low={low}"])
        self.assertEqual(code, 0, err)
        # LSB from code 255 at 0.75 V, 0.4 of the way up the sweep
        self.assertAlmostEqual(fig["dfs_high_lsb"], 0.2 / (1 + 0.2 / 255 * 0.4), places=4)
        self.assertAlmostEqual(fig["dfs_low_lsb"], 0.3 / (1 - 0.3 / 255 * 0.4), places=4)
        self.assertAlmostEqual(fig["lsb_high_na"], 62.5 * (1 + 0.2 / 255 * 0.4), places=4)
        self.assertAlmostEqual(fig["fs_ratio"], 4 * (1 + 0.2 / 255 * 0.4) / (1 - 0.3 / 255 * 0.4), places=5)
        self.assertAlmostEqual(fig["x_margin_cas_mv"], 170.0, places=2)      # low's 0.38 - 0.21
        self.assertAlmostEqual(fig["x_margin_sw_mv"], 650 - 400, places=2)   # high's 0.65 - 0.4
        self.assertAlmostEqual(fig["dump_err_mv"], 2.0, places=3)

    def test_index_dip_before_an_edge_is_not_a_step_back(self):
        # a point 1.4e-8 below index 10 just before its edge, as ngspice's linearize wrote it once
        def dip(rows):
            last = max(n for n, row in enumerate(rows[1:], 1) if float(row.split()[1]) == 10.0)
            fields = rows[last].split()
            fields[0] = f"{float(fields[0]) + 1e-9:.9e}"
            fields[1] = f"{10 - 1.4e-8:.12f}"
            return rows[:last + 1] + [" ".join(fields)] + rows[last + 1:]
        high = sweep_file(self.dir.name, "h.dat", "high", slope_lsb=0.2, garble=dip)
        low = sweep_file(self.dir.name, "l.dat", "low")
        code, fig, err = run([f"high={high}", f"low={low}"])
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(fig["dfs_high_lsb"], 0.2 / (1 + 0.2 / 255 * 0.4), places=4)
        # a step back of a whole point still fails
        back = sweep_file(self.dir.name, "b.dat", "high", garble=lambda rows: rows[:9] + [rows[2]] + rows[9:])
        code, fig, err = run([f"high={back}", f"low={low}"])
        self.assertNotEqual(code, 0)
        self.assertIn("goes back", err)

    def test_ratio_in_both_orders(self):
        high = sweep_file(self.dir.name, "h.dat", "high")
        low = sweep_file(self.dir.name, "l.dat", "low", scale=1.05)
        for argv in ([f"high={high}", f"low={low}"], [f"low={low}", f"high={high}"]):
            code, fig, err = run(argv)
            self.assertEqual(code, 0, err)
            self.assertAlmostEqual(fig["fs_ratio"], 4 / 1.05, places=5)

    def test_code_zero_current_counts(self):
        high = sweep_file(self.dir.name, "h.dat", "high", zero=62.5e-9 * 0.05)
        low = sweep_file(self.dir.name, "l.dat", "low")
        code, fig, err = run([f"high={high}", f"low={low}"])
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(fig["lsb_high_na"], 62.5 * (255 - 0.05) / 255, places=4)


class Fails(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.low = sweep_file(self.dir.name, "l.dat", "low")

    def tearDown(self):
        self.dir.cleanup()

    def assert_fails(self, high, text=""):
        code, fig, err = run([f"high={high}", f"low={self.low}"])
        self.assertNotEqual(code, 0)
        self.assertEqual(fig, {})
        self.assertIn(text, err)

    def test_dump_off_vcm(self):
        self.assert_fails(sweep_file(self.dir.name, "h.dat", "high", dump_offset=0.011), "dump")

    def test_full_scale_off_nominal(self):
        self.assert_fails(sweep_file(self.dir.name, "h.dat", "high", scale=2.0), "full scale")
        self.assert_fails(sweep_file(self.dir.name, "h.dat", "high", scale=0.85), "full scale")

    def test_code_zero_sinks(self):
        self.assert_fails(sweep_file(self.dir.name, "h.dat", "high", zero=62.5e-9 * 0.2), "code 0")

    def test_swapped_sign(self):
        self.assert_fails(sweep_file(self.dir.name, "h.dat", "high", scale=-1.0), "full scale")

    def test_missing_point(self):
        self.assert_fails(sweep_file(self.dir.name, "h.dat", "high", drop=5), "holds points")

    def test_garbled(self):
        def bad(rows):
            rows[7] = rows[7].replace("e-", "x-", 1)
            return rows
        self.assert_fails(sweep_file(self.dir.name, "h.dat", "high", garble=bad), "line 8")

    def test_no_header_and_missing_file(self):
        self.assert_fails(sweep_file(self.dir.name, "h.dat", "high", garble=lambda rows: rows[1:]), "header")
        self.assert_fails(os.path.join(self.dir.name, "none.dat"))

    def test_arguments(self):
        for argv in ([f"high={self.low}"], [f"high={self.low}", f"high={self.low}"], [f"mid={self.low}", f"low={self.low}"]):
            self.assertEqual(run(argv)[0], 2)


if __name__ == "__main__":
    unittest.main()
