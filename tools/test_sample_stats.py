"""Tests of tools/sample_stats.py: spreads over synthetic sample folders with known answers."""

import contextlib
import io
import math
import os
import tempfile
import unittest

import sample_stats as ss


def sample(spec, number, run="", post=""):
    folder = os.path.join(spec, "lin", f"slow_cold_sample_{number}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.log"), "w") as stream:
        stream.write(run)
    with open(os.path.join(folder, "post.log"), "w") as stream:
        stream.write(post)


class Known(unittest.TestCase):
    def test_spread(self):
        with tempfile.TemporaryDirectory() as spec:
            # unequal values with the extremes in both orders
            for number, (dump, fs) in enumerate([(1.0, 16.2), (-2.0, 15.6), (4.0, 15.9)], 1):
                sample(spec, number, run=f"noise line\ndump_off_high_mv = {dump}\n", post=f"fs_high_ua = {fs}\n")
            os.makedirs(os.path.join(spec, "lin", "tt"))  # a corner run, not a sample
            rows = {r[0]: r for r in ss.stats(spec, "lin", ["dump_off_high_mv", "fs_high_ua"])}
            name, count, low, low_at, high, high_at, mean, sigma = rows["dump_off_high_mv"]
            self.assertEqual((count, low, low_at, high, high_at), (3, -2.0, 2, 4.0, 3))
            self.assertAlmostEqual(mean, 1.0)
            self.assertAlmostEqual(sigma, 3.0)
            _, _, low, low_at, high, high_at, mean, sigma = rows["fs_high_ua"]
            self.assertEqual((low_at, high_at), (2, 1))
            self.assertAlmostEqual(sigma, 0.3)
            ratio = ss.stats(spec, "lin", ["fs_high_ua/dump_off_high_mv"])[0]
            self.assertEqual((ratio[2], ratio[3], ratio[4], ratio[5]), (15.6 / -2.0, 2, 16.2, 1))

    def test_output(self):
        with tempfile.TemporaryDirectory() as spec:
            sample(spec, 1, run="a = 1\n")
            sample(spec, 2, run="a = 3\n")
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                self.assertEqual(ss.main([spec, "lin", "a"]), 0)
            self.assertIn(f"| a | 2 | 1 (1) | 3 (2) | 2 | {math.sqrt(2):.3g} |", out.getvalue())


class Fails(unittest.TestCase):
    def run_main(self, argv):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return ss.main(argv)

    def test_missing_and_garbled(self):
        with tempfile.TemporaryDirectory() as spec:
            sample(spec, 1, run="a = 1\n")
            sample(spec, 2, run="b = 3\n")
            self.assertEqual(self.run_main([spec, "lin", "a"]), 1)
            sample(spec, 2, run="a = x3\n")
            self.assertEqual(self.run_main([spec, "lin", "a"]), 1)
            sample(spec, 2, run="a = nan\n")
            self.assertEqual(self.run_main([spec, "lin", "a"]), 1)

    def test_too_few_samples(self):
        with tempfile.TemporaryDirectory() as spec:
            sample(spec, 1, run="a = 1\n")
            self.assertEqual(self.run_main([spec, "lin", "a"]), 1)
            self.assertEqual(self.run_main([spec, "none", "a"]), 1)
            self.assertEqual(self.run_main([spec, "lin"]), 2)


if __name__ == "__main__":
    unittest.main()
