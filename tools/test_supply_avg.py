"""Tests of tools/supply_avg.py: per-code averages of a synthetic supply waveform with known answers."""

import contextlib
import io
import os
import tempfile
import unittest

import supply_avg as sa


def make(folder, codes, net_of, dump_of=lambda code: 0.0, spike=None, garble=None, columns=4):
    """Entry 0 holds a 5 us wait; entries 1.. are 1 us codes. net_of(code) is the supply current less the dump
    current in that code's period; spike = (code, amps, seconds) adds a rectangular pulse after its edge."""
    with open(os.path.join(folder, "c.hex"), "w") as stream:
        stream.write("\n".join(f"{0x100 | c:03X}" for c in codes) + "\n")
    rises = [1e-6] + [7e-6 + j * 1e-6 for j in range(len(codes) - 1)]
    falls = [r + 0.5e-6 for r in rises]
    end = rises[-1] + 1e-6
    lines = ["time v(clk) idd idump"]
    step = 5e-9
    for i in range(int(end / step) + 1):
        t = i * step
        latched = [j for j, f in enumerate(falls) if f <= t]
        code = codes[latched[-1]] if latched else 0
        dump = dump_of(code)
        idd = net_of(code) + dump
        if spike and latched and code == spike[0] and t - falls[latched[-1]] < spike[2]:
            idd += spike[1]
        clock = 1.2 if any(r <= t < r + 0.5e-6 for r in rises) else 0.0
        lines.append(f"{t:.9e} {clock:.3f} {idd:.9e} {dump:.9e}")
    if garble:
        lines = garble(lines)
    path = os.path.join(folder, "w.dat")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return os.path.join(folder, "c.hex"), path


class Known(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def run_it(self, *args, **kw):
        hexpath, wave = make(self.dir, *args, **kw)
        return sa.analyse(sa.read_codes(hexpath), *sa.read_wave(wave, columns=4))

    def test_dump_current_is_taken_out(self):
        # 10 uA of own current at every code, plus a dump current that falls with the code: averages all 10 uA
        found = self.run_it([0, 0, 1, 2, 3, 255], lambda c: 10e-6, dump_of=lambda c: (255 - c) * 62.5e-9)
        for value, _ in found:
            self.assertAlmostEqual(value, 10e-6, delta=2e-9)

    def test_spike_is_averaged_not_peaked(self):
        # a 20 uA spike lasting 50 ns on code 2 adds 20 uA x 50 ns / 1 us = 1 uA to that code's average
        found = self.run_it([0, 0, 1, 2, 3], lambda c: 10e-6, spike=(2, 20e-6, 50e-9))
        by_code = {code: value for value, (_, code) in found}
        self.assertAlmostEqual(by_code[2], 11e-6, delta=0.12e-6)  # 5 ns sampling of the edge
        self.assertAlmostEqual(by_code[3], 10e-6, delta=0.01e-6)

    def test_worst_in_both_orders(self):
        for big in (1, 3):
            found = self.run_it([0, 0, 1, 2, 3], lambda c, big=big: 12e-6 if c == big else 10e-6 + c * 1e-8)
            value, (_, code) = max(found)
            self.assertEqual(code, big)
            self.assertAlmostEqual(value, 12e-6, delta=5e-9)


class Runs(unittest.TestCase):
    """Two runs (the supply bench's halves): the worst and the count are taken over both."""

    def test_worst_over_runs_both_orders(self):
        first = make(tempfile.mkdtemp(), [0, 1, 2], lambda code: 12e-6 if code == 2 else 10e-6)
        second = make(tempfile.mkdtemp(), [2, 3, 4], lambda code: 13e-6 if code == 4 else 10e-6)
        for runs in ([first, second], [second, first]):
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                self.assertEqual(sa.main([*runs[0], *runs[1]]), 0)
            figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
            self.assertAlmostEqual(float(figures["idd_max_ua"]), 13.0, delta=0.01)
            self.assertEqual(figures["idd_max_code"], "4")
            self.assertAlmostEqual(float(figures["idd_min_ua"]), 10.0, delta=0.01)
            self.assertEqual(figures["codes_judged"], "4")

    def test_pairs_on_the_command_line(self):
        first = make(tempfile.mkdtemp(), [0, 1, 2], lambda code: 10e-6)
        self.assertEqual(sa.main([*first, first[0]]), 2)
        self.assertNotEqual(sa.main([*first, first[0], first[1] + ".none"]), 0)


class MustFail(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def check_fails(self, **kw):
        hexpath, wave = make(self.dir, [0, 0, 1, 2], lambda c: 10e-6, **kw)
        with self.assertRaises(ValueError):
            sa.analyse(sa.read_codes(hexpath), *sa.read_wave(wave, columns=4))

    def test_swapped_sign(self):
        hexpath, wave = make(self.dir, [0, 0, 1, 2], lambda c: -10e-6)
        with self.assertRaises(ValueError):
            sa.analyse(sa.read_codes(hexpath), *sa.read_wave(wave, columns=4))

    def test_garbled(self):
        self.check_fails(garble=lambda lines: lines[:9] + ["0.1 0.2 x 0.4"] + lines[10:])

    def test_wrong_columns(self):
        self.check_fails(garble=lambda lines: [" ".join(line.split()[:3]) for line in lines])

    def test_run_cut_short(self):
        self.check_fails(garble=lambda lines: lines[: len(lines) // 3])

    def test_missing(self):
        self.assertNotEqual(sa.main([os.path.join(self.dir, "none.hex"), os.path.join(self.dir, "none.dat")]), 0)


if __name__ == "__main__":
    unittest.main()
