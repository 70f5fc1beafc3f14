"""Tests of tools/bench_times.py: CPU times read from synthetic run folders with known answers."""

import contextlib
import io
import os
import tempfile
import unittest

import bench_times as bt


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as stream:
        stream.write(text)


def line(seconds):
    return f"ngspice CPU time (seconds) = {seconds}\n"


class Known(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.spec = self.dir.name
        # a deck bench: the last line of run.log counts (ngspice adds up its analyses)
        write(f"{self.spec}/loop/tt/run.log", "op\n" + line(12.0) + "ac\n" + line(120.0))
        write(f"{self.spec}/loop/tt/post.log", line(9999))  # the script's log: skipped
        write(f"{self.spec}/loop/slow_cold/run.log", line(300.0))
        # a command bench: two halves, summed; command.log skipped
        write(f"{self.spec}/top/tt/top_high.log", line(600.0))
        write(f"{self.spec}/top/tt/top_low.log", line(900.0))
        write(f"{self.spec}/top/tt/command.log", line(7777))
        # mismatch samples: a range
        write(f"{self.spec}/lin/tt/run.log", line(60.0))
        write(f"{self.spec}/lin/slow_cold_sample_1/run.log", line(90.0))
        write(f"{self.spec}/lin/slow_cold_sample_2/run.log", line(30.0))

    def tearDown(self):
        self.dir.cleanup()

    def test_sums(self):
        benches = bt.collect(self.spec)
        self.assertEqual(benches["loop"], {"slow_cold": 300.0, "tt": 120.0})
        self.assertEqual(benches["top"], {"tt": 1500.0})
        text = bt.table(benches)
        self.assertIn("| top | 1 | tt 25.0 | 25.0 |", text)
        self.assertIn("| loop | 2 | slow_cold 5.0; tt 2.0 | 7.0 |", text)
        self.assertIn("| lin | 3 | tt 1.0; 2 samples 0.5 to 1.5 | 3.0 |", text)
        self.assertIn("| all | 6 | | 35.0 |", text)

    def test_benches_without_ngspice(self):
        # the logic bench's own Icarus logs are no ngspice logs: named in without=, listed and not summed
        write(f"{self.spec}/logic/tt/duidac_tb.log", "duidac_tb: checks = 5 failures = 0\n")
        write(f"{self.spec}/flow/tt/command.log", "flow: done\n")
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            self.assertEqual(bt.main(["without=logic,flow", self.spec]), 0)
        self.assertIn("| logic | 1 | no ngspice run | |", out.getvalue())
        self.assertIn("| flow | 1 | no ngspice run | |", out.getvalue())
        self.assertIn("| all | 6 | | 35.0 |", out.getvalue())

    def test_readme(self):
        readme = f"{self.spec}/README.md"
        write(readme, "a\n<!-- times: begin -->\nstale text\n<!-- times: end -->\nb\n")
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(bt.main([self.spec + "/", readme]), 0)
        body = open(readme).read()
        self.assertNotIn("stale text", body)
        self.assertIn("| all | 6 | | 35.0 |", body)
        self.assertTrue(body.startswith("a\n") and body.endswith("b\n"))


class Fails(unittest.TestCase):
    def run_main(self, spec, *extra):
        err = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(err):
            code = bt.main([spec, *extra])
        return code, err.getvalue()

    def test_missing_line(self):
        with tempfile.TemporaryDirectory() as spec:
            write(f"{spec}/settle/tt/run.log", "no times here\n")
            code, err = self.run_main(spec)
            self.assertEqual(code, 1)
            self.assertIn("ngspice_cpu.sh", err)

    def test_garbled(self):
        for bad in ("ngspice CPU time (seconds) = abc\n", "ngspice CPU time (seconds) = -3\n",
                    "ngspice CPU time = 4\n", "ngspice CPU time (seconds) = nan\n"):
            with tempfile.TemporaryDirectory() as spec:
                write(f"{spec}/settle/tt/run.log", bad)
                self.assertEqual(self.run_main(spec)[0], 1, bad)

    def test_elapsed_time_is_not_cpu_time(self):
        # ngspice's own rusage line gives elapsed time: a log with only that line has no CPU time
        with tempfile.TemporaryDirectory() as spec:
            write(f"{spec}/settle/tt/run.log", "Total analysis time (seconds) = 12.0\n")
            self.assertEqual(self.run_main(spec)[0], 1)

    def test_run_without_log(self):
        with tempfile.TemporaryDirectory() as spec:
            write(f"{spec}/settle/tt/run.log", line(1))
            write(f"{spec}/settle/fast_hot/post.log", line(1))
            self.assertEqual(self.run_main(spec)[0], 1)

    def test_bench_without_ngspice_must_be_named(self):
        with tempfile.TemporaryDirectory() as spec:
            write(f"{spec}/settle/tt/run.log", line(1))
            write(f"{spec}/logic/tt/duidac_tb.log", "duidac_tb: checks = 5 failures = 0\n")
            self.assertEqual(self.run_main(spec)[0], 1)
            err = io.StringIO()
            with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(err):
                self.assertEqual(bt.main(["without=flow", spec]), 1)

    def test_missing_folder_and_markers(self):
        self.assertEqual(self.run_main("/nonexistent/spec")[0], 1)
        with tempfile.TemporaryDirectory() as spec:
            write(f"{spec}/settle/tt/run.log", line(1))
            write(f"{spec}/README.md", "no markers\n")
            self.assertEqual(self.run_main(spec, f"{spec}/README.md")[0], 1)
            self.assertEqual(open(f"{spec}/README.md").read(), "no markers\n")


if __name__ == "__main__":
    unittest.main()
