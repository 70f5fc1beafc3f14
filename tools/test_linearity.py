"""Tests of tools/linearity.py: known answers, both orders of a worst, and inputs that must fail."""

import contextlib
import io
import os
import tempfile
import unittest

import linearity as lin

LSB = 62.5e-9


def sweep_file(folder, cells_on_current, leak=0.0, name="lin.dat", garble=None, dump=0.75):
    """A file as the bench writes it: header, then time points: the start-up (state 0, output and dump
    far from their final values), the end of the state-0 hold, and for each later state a point on the
    ramp (fractional index) and the end of the hold, each with the output current (the on-current of
    every cell that the state's code turns on, leak for every other) and the dump node."""
    def row(time, index, code, scale=1.0, node=dump):
        on = lin.cells_on(code)
        current = sum(cells_on_current[k - 1] if k in on else leak for k in range(1, 20))
        return " ".join(f"{v:.12e}" for v in [time, index, scale * current, node])
    lines = ["time v(k) i(vio) v(dump)"]
    lines += [row(t * 1e-6, 0, 0, 0.3, 0.2) for t in (0, 5, 10, 50)]
    lines.append(row(150.5e-6, 0, 0))
    for index, code in enumerate(lin.STATES[1:], 1):
        lines.append(row((140.51 + 10 * index) * 1e-6, index - 0.5, code, 0.7))
        lines.append(row((150.5 + 10 * index) * 1e-6, index, code))
    if garble:
        lines = garble(lines)
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return path


def end_of_state(lines, state):
    """The line number of the end of a state's hold."""
    return next(n for n, line in enumerate(lines[1:], 1) if float(line.split()[1]) == state and
                (n + 1 == len(lines) or float(lines[n + 1].split()[1]) != state))


def ideal():
    return [lin.WEIGHTS[k] * LSB for k in range(1, 20)]


class Known(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def figures(self, path):
        return dict((line.split(" = ")[0], float(line.split(" = ")[1])) for line in lin.report("high", path)[1])

    def test_ideal_is_zero(self):
        fig = self.figures(sweep_file(self.dir, ideal()))
        self.assertAlmostEqual(fig["dnl_high_lsb"], 0, places=9)
        self.assertAlmostEqual(fig["inl_high_lsb"], 0, places=9)
        self.assertAlmostEqual(fig["lsb_high_na"], 62.5, places=6)
        self.assertAlmostEqual(fig["fs_high_ua"], 255 * 62.5e-3, places=6)

    def test_msb_of_17_units_reads_dnl_plus_one(self):
        # one MSB cell of 17 units: the 15 -> 16 step is 2 units, and the end-point LSB is 256/255 units
        cells = ideal()
        cells[0] = 17 * LSB
        fig = self.figures(sweep_file(self.dir, cells))
        self.assertAlmostEqual(fig["dnl_high_signed_lsb"], 2 * 255 / 256 - 1, places=6)
        self.assertEqual(fig["dnl_high_at_code"], 16)

    def test_negative_dnl_keeps_its_sign_and_code(self):
        # the last MSB cell (t15) of 15 units: the 239 -> 240 step is 0 units, DNL -1 (LSB 254/255 units)
        cells = ideal()
        cells[14] = 15 * LSB
        fig = self.figures(sweep_file(self.dir, cells))
        self.assertAlmostEqual(fig["dnl_high_signed_lsb"], -1.0, places=6)
        self.assertEqual(fig["dnl_high_at_code"], 240)

    def test_factor_two_in_a_binary_cell_is_seen(self):
        cells = ideal()
        cells[18] = 2 * LSB   # b0 doubled
        fig = self.figures(sweep_file(self.dir, cells))
        self.assertGreater(fig["dnl_high_lsb"], 0.9)

    def test_worst_in_both_orders(self):
        # a large error early in the code range, a small one late; then the other way round
        early, late = ideal(), ideal()
        early[0], early[14] = 16.6 * LSB, 16.2 * LSB
        late[0], late[14] = 16.2 * LSB, 16.6 * LSB
        a = self.figures(sweep_file(self.dir, early, name="a.dat"))
        b = self.figures(sweep_file(self.dir, late, name="b.dat"))
        self.assertAlmostEqual(a["dnl_high_lsb"], b["dnl_high_lsb"], places=6)
        self.assertGreater(a["dnl_high_lsb"], 0.5)
        self.assertEqual(a["dnl_high_at_code"], 16)
        self.assertEqual(b["dnl_high_at_code"], 240)

    def test_inl_bow(self):
        # MSB cells growing linearly: INL bows, largest near mid-scale
        cells = ideal()
        for k in range(15):
            cells[k] = (16 + 0.1 * (k - 7)) * LSB
        fig = self.figures(sweep_file(self.dir, cells))
        self.assertGreater(fig["inl_high_lsb"], 1.0)


class MustFail(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def test_missing(self):
        with self.assertRaises(ValueError):
            lin.report("high", os.path.join(self.dir, "none.dat"))

    def test_empty(self):
        path = os.path.join(self.dir, "e.dat")
        open(path, "w").close()
        with self.assertRaises(ValueError):
            lin.report("high", path)

    def test_garbled_line(self):
        path = sweep_file(self.dir, ideal(), garble=lambda lines: lines[:2] + ["1 2 nan-ish"] + lines[3:])
        with self.assertRaises(ValueError):
            lin.report("high", path)

    def test_nan(self):
        path = sweep_file(self.dir, ideal(), garble=lambda lines: lines[:2] + [lines[2].replace(lines[2].split()[3], "nan", 1)] + lines[3:])
        with self.assertRaises(ValueError):
            lin.report("high", path)

    def test_missing_code(self):
        path = sweep_file(self.dir, ideal(), garble=lambda lines: lines[:-1])
        with self.assertRaises(ValueError):
            lin.report("high", path)

    def test_swapped_sign(self):
        path = sweep_file(self.dir, [-c for c in ideal()])
        with self.assertRaises(ValueError):
            lin.report("high", path)

    def test_check_code_disagrees_with_cells(self):
        # the output current at check code 128 (state 20) or 127 (state 21) is 0.1 LSB off the sum of its
        # cells: the check must refuse it
        for state in (20, 21):
            def shift(lines):
                n = end_of_state(lines, state)
                words = lines[n].split()
                words[2] = f"{float(words[2]) + 0.1 * LSB:.12e}"
                return lines[:n] + [" ".join(words)] + lines[n + 1:]
            with self.assertRaises(ValueError):
                lin.report("high", sweep_file(self.dir, ideal(), garble=shift))

    def test_leak_in_steps(self):
        # every cell leaking 0.5 unit to the output when off: each cell's step is 0.5 unit short, so code 15
        # is 13 units above code 0 and code 16 is 15.5: the major carry reads 2.5 units of step
        fig = dict((line.split(" = ")[0], float(line.split(" = ")[1]))
                   for line in lin.report("high", sweep_file(self.dir, ideal(), leak=0.5 * LSB))[1])
        lsb = (255 - 19 * 0.5) / 255
        self.assertAlmostEqual(fig["dnl_high_signed_lsb"], 2.5 / lsb - 1, places=6)
        self.assertEqual(fig["dnl_high_at_code"] % 16, 0)   # every MSB carry steps alike
        self.assertAlmostEqual(fig["check_high_lsb"], 0, places=9)

    def test_states_are_the_bench_sequence(self):
        # one cell a state, b0 first, then the check codes
        self.assertEqual(lin.STATES[:6], (0, 1, 3, 7, 15, 31))
        self.assertEqual(lin.STATES[19:], (255, 128, 127))

    def test_dump_away_from_vcm(self):
        with self.assertRaises(ValueError):
            lin.report("high", sweep_file(self.dir, ideal(), dump=0.762))
        self.assertIn("fs_high_ua = ", "\n".join(lin.report("high", sweep_file(self.dir, ideal(), dump=0.758))[1]))

    def test_full_scale_off_nominal(self):
        # 15 % high fails, 5 % low passes; the high range's cells read as the low range are 4x off
        with self.assertRaises(ValueError):
            lin.report("high", sweep_file(self.dir, [1.15 * c for c in ideal()]))
        lin.report("high", sweep_file(self.dir, [0.95 * c for c in ideal()]))
        with self.assertRaises(ValueError):
            lin.report("low", sweep_file(self.dir, ideal()))
        with self.assertRaises(ValueError):
            lin.report("x", sweep_file(self.dir, ideal()))

    def test_time_or_index_going_back(self):
        with self.assertRaises(ValueError):
            lin.report("high", sweep_file(self.dir, ideal(), garble=lambda lines: lines[:6] + [lines[5]] + lines[6:]))
        with self.assertRaises(ValueError):
            lin.report("high", sweep_file(self.dir, ideal(), garble=lambda lines: lines[:-1] + [lines[-1].replace(" 2.100000000000e+01", " 1.000000000000e+00", 1)]))

    def test_index_dip_before_an_edge_is_not_a_step_back(self):
        # the end of state 11's hold, then a point 1.4e-8 below it just before the edge, as linearize wrote it once
        def dip(lines):
            n = end_of_state(lines, 11)
            fields = lines[n].split()
            fields[0] = f"{float(fields[0]) + 0.005e-6:.12e}"
            fields[1] = f"{11 - 1.4e-8:.12e}"
            return lines[:n + 1] + [" ".join(fields)] + lines[n + 1:]
        lines = lin.report("high", sweep_file(self.dir, ideal(), garble=dip))[1]
        fig = dict((line.split(" = ")[0], float(line.split(" = ")[1])) for line in lines)
        self.assertAlmostEqual(fig["fs_high_ua"], 255 * 62.5e-3, places=6)
        self.assertAlmostEqual(fig["dnl_high_lsb"], 0, places=9)
        # a step back of a whole state still fails
        with self.assertRaises(ValueError):
            lin.report("high", sweep_file(self.dir, ideal(), garble=lambda lines: lines[:8] + [lines[5]] + lines[8:]))

    def test_start_up_points_are_not_codes(self):
        # the start-up rows hold index 0 with a third of the current: only the end of the hold counts
        fig = dict((line.split(" = ")[0], float(line.split(" = ")[1])) for line in lin.report("high", sweep_file(self.dir, ideal()))[1])
        self.assertAlmostEqual(fig["fs_high_ua"], 255 * 62.5e-3, places=6)
        self.assertAlmostEqual(fig["check_high_lsb"], 0, places=9)

    def test_worst_of_both_files(self):
        # dnl_lsb is the worst of both ranges, whichever file holds it
        small, large = ideal(), ideal()
        small[0], large[0] = 16.2 * LSB, 16.6 * LSB
        a = sweep_file(self.dir, small, name="a.dat")
        b = sweep_file(self.dir, [c / 4 for c in large], name="b.dat")
        for argv in ([f"high={a}", f"low={b}"], [f"low={b}", f"high={a}"]):
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                self.assertEqual(lin.main(argv), 0)
            fig = dict((line.split(" = ")[0], float(line.split(" = ")[1])) for line in out.getvalue().splitlines())
            self.assertAlmostEqual(fig["dnl_lsb"], fig["dnl_low_lsb"], places=9)
            self.assertGreater(fig["dnl_low_lsb"], fig["dnl_high_lsb"])

    def test_command_line_exits_non_zero(self):
        self.assertNotEqual(lin.main([f"x={os.path.join(self.dir, 'none.dat')}"]), 0)
        self.assertNotEqual(lin.main([]), 0)


if __name__ == "__main__":
    unittest.main()
