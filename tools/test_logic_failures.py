"""Tests of tools/logic_failures.py."""

import contextlib
import io
import os
import tempfile
import unittest

import logic_failures as lf


def log_text(bench, checks, failures, extra=()):
    """A bench log: progress, one FAIL line a failure, the summary and Icarus's $finish line."""
    lines = [f"{bench}: low range sweep done at 259.2 us, 3632 checks, 0 failures"]
    lines += [f"{bench}: FAIL at {k + 1}.000 us: t after the rising edge, expected 0001, got 0000" for k in range(failures)]
    lines += list(extra)
    lines.append(f"{bench}: checks = {checks} failures = {failures}")
    lines.append(f"tb/{bench}.sv:370: $finish called at 1945500000 (1ps)")
    return "\n".join(lines) + "\n"


class Logs(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def write(self, name, text):
        path = os.path.join(self.dir, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def logs(self, tb_text, reset_text):
        return self.write("tb.log", tb_text), self.write("reset.log", reset_text)

    def figures(self, paths):
        """Exit code and the 'name = value' lines that the tool prints."""
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            status = lf.main(list(paths))
        found = {}
        for line in out.getvalue().splitlines():
            if " = " in line and not line.startswith(" "):
                name, value = line.split(" = ")
                found[name] = int(value)
        return status, found

    def fails(self, tb_text, reset_text):
        status, found = self.figures(self.logs(tb_text, reset_text))
        self.assertNotEqual(status, 0)
        self.assertNotIn("failures", found)


class Known(Logs):
    def test_clean_run(self):
        status, found = self.figures(self.logs(log_text("duidac_tb", 27074, 0), log_text("duidac_reset_tb", 462, 0)))
        self.assertEqual(status, 0)
        self.assertEqual(found, {"failures": 0, "checks_tb": 27074, "checks_reset": 462,
                                 "failures_tb": 0, "failures_reset": 0})

    def test_both_logs_counted(self):
        for tb, reset in ((2, 3), (3, 2), (0, 4), (4, 0)):
            status, found = self.figures(self.logs(log_text("duidac_tb", 100, tb), log_text("duidac_reset_tb", 50, reset)))
            self.assertEqual(status, 0)
            self.assertEqual(found["failures"], tb + reset)
            self.assertEqual((found["failures_tb"], found["failures_reset"]), (tb, reset))
            self.assertEqual((found["checks_tb"], found["checks_reset"]), (100, 50))

    def test_warnings_are_no_error(self):
        warning = "tb/duidac_tb.sv:12: warning: timescale for tweak inherited from another file."
        status, found = self.figures(self.logs(log_text("duidac_tb", 10, 1, [warning]), log_text("duidac_reset_tb", 5, 0)))
        self.assertEqual((status, found["failures"]), (0, 1))


class MustFail(Logs):
    def test_missing_log(self):
        tb, reset = self.logs(log_text("duidac_tb", 10, 0), log_text("duidac_reset_tb", 5, 0))
        missing = os.path.join(self.dir, "none.log")
        for paths in ((missing, reset), (tb, missing)):
            status, found = self.figures(paths)
            self.assertNotEqual(status, 0)
            self.assertEqual(found, {})

    def test_missing_summary(self):
        cut = log_text("duidac_tb", 10, 0).replace("duidac_tb: checks = 10 failures = 0\n", "")
        self.fails(cut, log_text("duidac_reset_tb", 5, 0))
        self.fails(log_text("duidac_tb", 10, 0), "")

    def test_logs_swapped(self):
        self.fails(log_text("duidac_reset_tb", 5, 0), log_text("duidac_tb", 10, 0))

    def test_garbled_numbers(self):
        good = log_text("duidac_reset_tb", 5, 0)
        for bad in ("failures = 2x", "failures = -1", "failures = ", "failures = 1.5", "failures 0"):
            text = log_text("duidac_tb", 10, 0).replace("failures = 0", bad)
            self.fails(text, good)
        self.fails(log_text("duidac_tb", 10, 0).replace("checks = 10", "checks = ten"), good)

    def test_count_and_failure_lines_disagree(self):
        text = log_text("duidac_tb", 10, 2).replace("failures = 2", "failures = 1")
        self.fails(text, log_text("duidac_reset_tb", 5, 0))
        self.fails(log_text("duidac_tb", 3, 4), log_text("duidac_reset_tb", 5, 0))

    def test_two_summaries(self):
        text = log_text("duidac_tb", 10, 0) + "duidac_tb: checks = 10 failures = 0\n"
        self.fails(text, log_text("duidac_reset_tb", 5, 0))

    def test_zero_checks(self):
        self.fails(log_text("duidac_tb", 0, 0), log_text("duidac_reset_tb", 5, 0))
        self.fails(log_text("duidac_tb", 10, 0), log_text("duidac_reset_tb", 0, 0))

    def test_fatal_and_compile_errors(self):
        good = log_text("duidac_tb", 10, 0)
        for line in ("FATAL: rtl/duidac_model.sv:62: duidac_model: cannot open parameter file 'p.txt'",
                     "tb/duidac_reset_tb.sv:124: syntax error",
                     "tb/duidac_reset_tb.sv:58: error: Unable to bind wire/reg/memory `clk'",
                     "24 error(s) during elaboration.",
                     "vvp: Unable to open input file 'build/logic/duidac_reset_tb.vvp'"):
            self.fails(good, log_text("duidac_reset_tb", 5, 0, [line]))


if __name__ == "__main__":
    unittest.main()
