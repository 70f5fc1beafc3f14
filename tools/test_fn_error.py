"""Tests of tools/fn_error.py: a synthetic top-bench waveform with known code errors and range settling."""

import math
import os
import tempfile
import unittest

import fn_error as fe

PERIOD = 1e-6


def make(folder, entries, current_of, wait_after=(), settle=None, name="w.dat", garble=None, vdd=1.2,
         hexname="codes.hex"):
    """Write a code file and a waveform: rising edge of entry j at t_j, falling edge 0.5 us later; the clock
    stops for 40 us after each entry index in wait_after. current_of(rng, code) is the settled output; after
    a range change the output approaches it exponentially with time constant settle (s)."""
    hexpath = os.path.join(folder, hexname)
    with open(hexpath, "w") as stream:
        stream.write("// test codes\n" + "\n".join(f"{rng << 8 | code:03X}" for rng, code in entries) + "\n")
    rises, t = [], 2e-6
    for j in range(len(entries)):
        rises.append(t)
        t += PERIOD + (40e-6 if j in wait_after else 0)
    end = rises[-1] + PERIOD
    changes = [rises[j] for j in range(len(entries)) if entries[j][0] != (entries[j - 1][0] if j else 0)]
    times, clock, current = [], [], []
    step = 10e-9
    for i in range(int(end / step) + 1):
        now = i * step
        latched = [j for j, r in enumerate(rises) if r + 0.5e-6 <= now]
        ranged = [j for j, r in enumerate(rises) if r <= now]
        rng = entries[ranged[-1]][0] if ranged else 0
        code = entries[latched[-1]][1] if latched else 0
        level = current_of(rng, code)
        began = [c for c in changes if c <= now]
        if settle and began:
            level *= 1 - 0.5 * math.exp(-(now - began[-1]) / settle)
        times.append(now)
        clock.append(vdd if any(r <= now < r + 0.5e-6 for r in rises) else 0.0)
        current.append(level)
    lines = ["time v(clk) i(vio)"] + [f"{a:.9e} {b:.6e} {c:.9e}" for a, b, c in zip(times, clock, current)]
    if garble:
        lines = garble(lines)
    wavepath = os.path.join(folder, name)
    with open(wavepath, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return hexpath, wavepath


LSB = {1: 62.5e-9, 0: 15.625e-9}
SET = [0, 1, 2, 4, 8, 15, 16, 127, 128, 255]


def ideal(rng, code):
    return code * LSB[rng]


class Known(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def run_it(self, entries, current_of, **kw):
        hexpath, wavepath = make(self.dir, entries, current_of, **kw)
        return fe.analyse(fe.read_codes(hexpath), *fe.read_wave(wavepath))

    def test_ideal(self):
        worst, lsbs, _ = self.run_it([(1, c) for c in SET], ideal)
        self.assertLess(worst, 1e-6)
        self.assertAlmostEqual(lsbs[1], 62.5e-9, delta=1e-15)

    def test_error_on_one_code_both_orders(self):
        # +0.3 LSB on code 16 and +0.1 LSB on code 128, then the other way round: worst 0.3 both times
        for big, small in ((16, 128), (128, 16)):
            def current(rng, code, big=big, small=small):
                return ideal(rng, code) + (0.3 if code == big else 0.1 if code == small else 0) * LSB[rng]
            worst, _, _ = self.run_it([(1, c) for c in SET], current)
            self.assertAlmostEqual(worst, 0.3, delta=0.002)

    def test_worst_over_both_ranges(self):
        def current(rng, code):
            return ideal(rng, code) + (0.4 * LSB[rng] if rng == 0 and code == 4 else 0)
        entries = [(1, c) for c in SET] + [(0, c) for c in SET]
        worst, lsbs, _ = self.run_it(entries, current)
        self.assertAlmostEqual(worst, 0.4, delta=0.002)
        self.assertAlmostEqual(lsbs[0] / lsbs[1], 0.25, delta=1e-6)

    def test_factor_two_gain_error_is_not_an_error(self):
        # a full-scale factor is taken out by the end-point line; a factor 2 on one bit is not
        worst, _, _ = self.run_it([(1, c) for c in SET], lambda r, c: 2 * ideal(r, c))
        self.assertLess(worst, 1e-6)
        worst, _, _ = self.run_it([(1, c) for c in SET], lambda r, c: ideal(r, c) + (LSB[r] if c & 1 else 0))
        self.assertGreater(worst, 0.9)

    def test_range_settle_time(self):
        # range change to low at entry 2 (rising edge at 44 us), time constant 5 us, sampled just before the next rising edge, 40.98 us later:
        # 127.5 x exp(-t / 5 us) falls to 0.5 LSB + the sample's own remainder (127.5 x exp(-40.98 / 5)) at
        # t = 5 us x ln(127.5 / 0.535) = 27.37 us
        entries = [(1, 0), (1, 255), (0, 255), (0, 0), (0, 128)]
        _, _, settle = self.run_it(entries, ideal, wait_after=(0, 2), settle=5e-6)
        self.assertAlmostEqual(max(settle) * 1e6, 5 * math.log(127.5 / (0.5 + 127.5 * math.exp(-40.98 / 5))), delta=0.05)


    def test_clock_feedthrough_after_the_wait_is_not_settling(self):
        # a 2 LSB spike of 1 ns at every rising edge: the range settling must still read the exponential's
        # time, not the length of the wait up to the next edge
        entries = [(1, 0), (1, 255), (0, 255), (0, 0), (0, 128)]

        def garble(lines):
            out = [lines[0]]
            rows = [line.split() for line in lines[1:]]
            for i, row in enumerate(rows):
                if i and float(rows[i - 1][1]) < 0.6 <= float(row[1]):
                    row[2] = f"{float(row[2]) + 2 * 15.625e-9:.9e}"
                out.append(" ".join(row))
            return out
        _, _, settle = self.run_it(entries, ideal, wait_after=(0, 2), settle=5e-6, garble=garble)
        self.assertLess(max(settle) * 1e6, 30.0)


class Runs(unittest.TestCase):
    """Several runs (the top bench's high-range and low-range halves), each against its own end points."""

    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def two_runs(self, error_in_second):
        high = [(1, c) for c in SET]
        low = [(1, 255), (1, 0), (0, 255)] + [(0, c) for c in SET]

        def bent(rng, code):
            return ideal(rng, code) + (0.3 * LSB[rng] if (rng, code) == (0, 15) else 0.0)
        first = make(self.dir, high, ideal, wait_after=(0,), name="high.dat", hexname="high.hex")
        second = make(self.dir, low, bent if error_in_second else ideal, wait_after=(0, 2), name="low.dat",
                      hexname="low.hex")
        return first, second

    def figures(self, runs):
        return fe.analyse_runs([(fe.read_codes(h), fe.read_wave(w)) for h, w in runs])

    def test_worst_over_runs_both_orders(self):
        first, second = self.two_runs(error_in_second=True)
        for runs in ([first, second], [second, first]):
            worst, _, _ = self.figures(runs)
            self.assertAlmostEqual(worst, 0.3, delta=0.001)

    def test_clean_runs_read_zero(self):
        worst, lsbs, settle = self.figures(self.two_runs(error_in_second=False))
        self.assertLess(worst, 1e-6)
        self.assertAlmostEqual(lsbs[1] / LSB[1], 1, delta=1e-6)
        self.assertAlmostEqual(lsbs[0] / LSB[0], 1, delta=1e-6)
        self.assertEqual(len(settle), 3)   # reset to high in both runs, high to low in the second

    def test_command_line_pairs(self):
        first, second = self.two_runs(error_in_second=True)
        self.assertEqual(fe.main([*first, *second]), 0)
        self.assertEqual(fe.main([*first, second[0]]), 2)
        self.assertNotEqual(fe.main([*first, second[0], first[1] + ".none"]), 0)


class MustFail(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def check_fails(self, **kw):
        hexpath, wavepath = make(self.dir, [(1, c) for c in SET], ideal, **kw)
        with self.assertRaises(ValueError):
            fe.analyse(fe.read_codes(hexpath), *fe.read_wave(wavepath))

    def test_garbled_line(self):
        self.check_fails(garble=lambda lines: lines[:5] + ["1e-6 x 2"] + lines[6:])

    def test_time_backwards(self):
        self.check_fails(garble=lambda lines: lines[:5] + [lines[3]] + lines[6:])

    def test_missing_clock_edges(self):
        # the waveform stops early: fewer edges than entries
        self.check_fails(garble=lambda lines: lines[: len(lines) // 2])

    def test_swapped_sign(self):
        hexpath, wavepath = make(self.dir, [(1, c) for c in SET], lambda r, c: -ideal(r, c))
        with self.assertRaises(ValueError):
            fe.analyse(fe.read_codes(hexpath), *fe.read_wave(wavepath))

    def test_no_code_255(self):
        hexpath, wavepath = make(self.dir, [(1, c) for c in SET[:-1]], ideal)
        with self.assertRaises(ValueError):
            fe.analyse(fe.read_codes(hexpath), *fe.read_wave(wavepath))

    def test_missing_files_and_bad_hex(self):
        with self.assertRaises(ValueError):
            fe.read_codes(os.path.join(self.dir, "none.hex"))
        with self.assertRaises(ValueError):
            fe.read_wave(os.path.join(self.dir, "none.dat"))
        path = os.path.join(self.dir, "bad.hex")
        with open(path, "w") as stream:
            stream.write("1FF\n2AB\n")
        with self.assertRaises(ValueError):
            fe.read_codes(path)
        self.assertNotEqual(fe.main([path, os.path.join(self.dir, "none.dat")]), 0)


if __name__ == "__main__":
    unittest.main()
