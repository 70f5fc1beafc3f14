"""Tests of tools/startup.py: a synthetic three-case start-up waveform with known ready times."""

import math
import os
import tempfile
import unittest

import startup as su

LSB = 62.5e-9
VDD = 1.2
CYCLE = 150e-6
# (number of clock pulses, delay of the first pulse after the end of the ramp) of the bench's three cases
CASES = [(1, 3e-6), (2, 3e-6), (2, 23e-6)]


def supply_at(t, cycles):
    """Ramp 0 -> VDD in 10 us, hold to 126 us, ramp down in 10 us, off to 150 us (the last cycle stays up)."""
    k = min(int(t // CYCLE), cycles - 1)
    u = t - k * CYCLE
    if u < 10e-6:
        return VDD * u / 10e-6
    if u < 126e-6 or k == cycles - 1:
        return VDD
    if u < 136e-6:
        return VDD * (136e-6 - u) / 10e-6
    return 0.0


def make(folder, entries, taus, dump_taus, cases=CASES, reset_leak=0.0, garble=None, sign=1.0,
         reset_at=(100e-6,), reset_tau=0.5e-6):
    """Code file and waveform. In case k the output is reset_leak until the falling edge that takes its
    final code, then rises to code x LSB with time constant taus[k]; v(dump) - v(vcm) decays from 0.1 V
    with time constant dump_taus[k] from the end of the ramp. rst_n is low from the supply's off time to
    2 us after its ramp, and in the last case for 2 us from each time of reset_at (after the ramp), where
    the output then decays with reset_tau. Points every 50 ns."""
    hexpath = os.path.join(folder, "codes.hex")
    with open(hexpath, "w") as stream:
        stream.write("// test codes\n" + "\n".join(f"{r << 8 | c:03X}" for r, c in entries) + "\n")
    end = (len(cases) - 1) * CYCLE + 125e-6
    lines = ["time v(vsup) v(clk) i(vrl) v(xdut.dump) v(vcm) v(rst_n)"]
    for i in range(int(end / 50e-9) + 1):
        t = i * 50e-9
        k = min(int(t // CYCLE), len(cases) - 1)
        u = t - k * CYCLE - 10e-6          # time from the end of this case's ramp
        pulses, delay = cases[k]
        rises = [delay + j * 1e-6 for j in range(pulses)]
        clock = VDD * max([0.0] + [min(1.0, (u - r) / 5e-9 + 0.5, (r + 0.5e-6 - u) / 5e-9 + 0.5) for r in rises])
        on = rises[-1] + 0.5e-6                  # falling edge that takes the final code
        code = entries[min(pulses, len(entries)) - 1][1]
        current = reset_leak
        if 0 <= u and u >= on and u < 117e-6:
            current = code * LSB * (1 - math.exp(-(u - on) / taus[k]))
        offset = 0.1 * math.exp(-u / dump_taus[k]) if 0 <= u < 117e-6 else 0.1
        rst = VDD if 2e-6 <= u < 130e-6 else 0.0
        if k == len(cases) - 1:
            for at in reset_at:
                if at <= u:
                    current *= math.exp(-(u - at) / reset_tau)
                if at <= u < at + 2e-6:
                    rst = 0.0
        lines.append(f"{t:.9e} {supply_at(t, len(cases)):.6f} {clock:.6f} {sign * current:.9e} "
                     f"{0.75 + offset:.9f} 0.75 {rst:.4f}")
    if garble:
        lines = garble(lines)
    wavepath = os.path.join(folder, "w.dat")
    with open(wavepath, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return hexpath, wavepath


ENTRIES = [(1, 0), (1, 255)]


def ready(case, tau, dump_tau):
    """Known answer: code 255 settles to 0.5 LSB at on + tau ln(510); the dump at dump_tau ln(10)."""
    pulses, delay = CASES[case]
    out = delay + (pulses - 1) * 1e-6 + 0.5e-6 + tau * math.log(510) if pulses == 2 else 0.0
    return max(out, dump_tau * math.log(10))


class Known(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def run_it(self, *args, **kw):
        hexpath, wavepath = make(self.dir, *args, **kw)
        return su.analyse(su.read_codes(hexpath), *su.read_wave(wavepath, columns=7))

    def test_known_ready_times(self):
        taus, dump_taus = [1e-6, 3e-6, 3e-6], [8e-6, 2e-6, 2e-6]
        lsb, cases, zeros = self.run_it(ENTRIES, taus, dump_taus)
        self.assertAlmostEqual(lsb, LSB, delta=LSB * 1e-6)
        self.assertEqual([c["code"] for c in cases], [0, 255, 255])
        for k, case in enumerate(cases):
            # measured from the end of the ramp: from its start would be 10 us more
            self.assertAlmostEqual(case["ready"], ready(k, taus[k], dump_taus[k]), delta=0.1e-6)
            self.assertAlmostEqual(case["clock"], CASES[k][1], delta=5e-9)
        self.assertAlmostEqual(cases[0]["ready"], 8e-6 * math.log(10), delta=0.1e-6)   # the dump sets case 1
        self.assertAlmostEqual(cases[2]["ready"], 24.5e-6 + 3e-6 * math.log(510), delta=0.1e-6)

    def test_worst_in_both_orders(self):
        for slow, fast in ((1, 2), (2, 1)):
            taus = [1e-6, 1e-6, 1e-6]
            taus[slow], taus[fast] = 6e-6, 0.5e-6
            _, cases, _ = self.run_it(ENTRIES, taus, [1e-6] * 3)
            times = [c["ready"] for c in cases]
            self.assertAlmostEqual(max(times), ready(slow, 6e-6, 1e-6), delta=0.1e-6)
            self.assertEqual(times.index(max(times)), slow)

    def test_reset_current(self):
        _, cases, _ = self.run_it(ENTRIES, [1e-6] * 3, [1e-6] * 3, reset_leak=5e-9)
        self.assertAlmostEqual(max(c["reset"] for c in cases), 5e-9, delta=1e-12)
        hexpath, wavepath = make(self.dir, ENTRIES, [1e-6] * 3, [1e-6] * 3, reset_leak=5e-9)
        self.assertEqual(su.main([hexpath, wavepath]), 0)


    def test_reset_to_zero(self):
        # code 255 decays from the reset edge: within 0.5 LSB of code 0 after tau ln(510)
        for tau in (0.3e-6, 1.2e-6):
            _, cases, zeros = self.run_it(ENTRIES, [1e-6] * 3, [1e-6] * 3, reset_tau=tau)
            self.assertEqual(len(zeros), 1)
            self.assertAlmostEqual(zeros[0]["after"], tau * math.log(510), delta=0.06e-6)
            self.assertAlmostEqual(zeros[0]["edge"], 2 * CYCLE + 110e-6, delta=0.06e-6)
            # the reset ends the last case's window: its final code is still 255
            self.assertEqual(cases[2]["code"], 255)
            self.assertAlmostEqual(cases[2]["final"], 255 * LSB, delta=LSB * 0.01)

    def test_worst_reset_of_two(self):
        hexpath, wavepath = make(self.dir, ENTRIES, [1e-6] * 3, [1e-6] * 3, reset_at=(80e-6, 100e-6))
        _, _, zeros = su.analyse(su.read_codes(hexpath), *su.read_wave(wavepath, columns=7))
        self.assertEqual(len(zeros), 2)
        # the second finds the output already at zero
        self.assertAlmostEqual(zeros[1]["after"], 0.0, delta=1e-9)


class MustFail(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def check_fails(self, entries=ENTRIES, taus=(1e-6,) * 3, dump_taus=(1e-6,) * 3, **kw):
        hexpath, wavepath = make(self.dir, entries, list(taus), list(dump_taus), **kw)
        with self.assertRaises(ValueError):
            su.analyse(su.read_codes(hexpath), *su.read_wave(wavepath, columns=7))
        self.assertNotEqual(su.main([hexpath, wavepath]), 0)

    def test_output_never_settles(self):
        self.check_fails(taus=(1e-6, 1e-6, 15e-6))

    def test_dump_never_settles(self):
        self.check_fails(dump_taus=(50e-6, 1e-6, 1e-6))

    def test_swapped_sign(self):
        self.check_fails(sign=-1.0)

    def test_no_code_255_case(self):
        self.check_fails(entries=[(1, 0)])

    def test_low_range(self):
        self.check_fails(entries=[(1, 0), (0, 255)])

    def test_no_reset_during_operation(self):
        self.check_fails(reset_at=())

    def test_output_stays_up_after_reset(self):
        self.check_fails(reset_tau=20e-6)

    def test_garbled_and_short(self):
        self.check_fails(garble=lambda lines: lines[:50] + ["1e-6 x 2 3 4 5"] + lines[51:])
        self.check_fails(garble=lambda lines: lines[:50] + [lines[40]] + lines[51:])
        self.check_fails(garble=lambda lines: [line.rsplit(" ", 1)[0] for line in lines])

    def test_missing_files(self):
        self.assertNotEqual(su.main([os.path.join(self.dir, "none.hex"), os.path.join(self.dir, "none.dat")]), 0)
        hexpath, _ = make(self.dir, ENTRIES, [1e-6] * 3, [1e-6] * 3)
        self.assertNotEqual(su.main([hexpath, os.path.join(self.dir, "none.dat")]), 0)


if __name__ == "__main__":
    unittest.main()
