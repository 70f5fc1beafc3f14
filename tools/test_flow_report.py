"""Tests of tools/flow_report.py"""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import flow_report  # noqa: E402

TOOL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "flow_report.py")

# two violations as the detailed router writes them
DRC_TWO = """violation type: Metal Spacing
\tsrcs: net:net37
\tbbox = (110.3000, 74.0200) - (110.5050, 74.1950) on Layer Metal2
violation type: Short
\tsrcs: net:net12 net:clknet_0_clk
\tbbox = (40.1200, 31.5000) - (40.3800, 31.6600) on Layer Metal3
"""


def timing_text(setup_slow, hold_slow, setup_fast, hold_fast, violations=0):
    return (f"setup_slack_slow_ns = {setup_slow}\nhold_slack_slow_ns = {hold_slow}\n"
            f"setup_slack_fast_ns = {setup_fast}\nhold_slack_fast_ns = {hold_fast}\n"
            f"route_violations = {violations}\n")


class Case:
    """A timing file and a DRC report in a temporary folder."""

    def __init__(self, folder, timing, drc=""):
        self.timing = os.path.join(folder, "timing.txt")
        self.drc = os.path.join(folder, "5_route_drc.rpt")
        with open(self.timing, "w") as out:
            out.write(timing)
        with open(self.drc, "w") as out:
            out.write(drc)


def run_tool(case):
    return subprocess.run([sys.executable, TOOL, case.timing, case.drc], capture_output=True, text=True)


class KnownAnswers(unittest.TestCase):
    def test_clean_route(self):
        print("flow_report: known slacks, clean route")
        with tempfile.TemporaryDirectory() as d:
            case = Case(d, timing_text(398.7146, 0.3465, 399.3453, 0.1150))
            got = dict(flow_report.figures(case.timing, case.drc))
            self.assertEqual(got["route_violations"], 0)
            self.assertAlmostEqual(got["setup_slack_ns"], 398.7146, places=6)
            self.assertAlmostEqual(got["hold_slack_ns"], 0.1150, places=6)
            self.assertAlmostEqual(got["setup_slack_fast_ns"], 399.3453, places=6)
            self.assertAlmostEqual(got["hold_slack_slow_ns"], 0.3465, places=6)

    def test_worst_slow_then_fast(self):
        print("flow_report: the worst corner picked, slow worse in setup, fast in hold")
        with tempfile.TemporaryDirectory() as d:
            case = Case(d, timing_text(12.5, 0.8, 25.0, 0.4))
            got = dict(flow_report.figures(case.timing, case.drc))
            self.assertAlmostEqual(got["setup_slack_ns"], 12.5, places=6)
            self.assertAlmostEqual(got["hold_slack_ns"], 0.4, places=6)

    def test_worst_fast_then_slow(self):
        print("flow_report: the worst corner picked, fast worse in setup, slow in hold")
        with tempfile.TemporaryDirectory() as d:
            case = Case(d, timing_text(25.0, 0.4, 12.5, 0.8))
            got = dict(flow_report.figures(case.timing, case.drc))
            self.assertAlmostEqual(got["setup_slack_ns"], 12.5, places=6)
            self.assertAlmostEqual(got["hold_slack_ns"], 0.4, places=6)

    def test_negative_slack(self):
        print("flow_report: a negative slack stays negative")
        with tempfile.TemporaryDirectory() as d:
            case = Case(d, timing_text(-1.25, 0.3, 4.0, -0.0625))
            got = dict(flow_report.figures(case.timing, case.drc))
            self.assertAlmostEqual(got["setup_slack_ns"], -1.25, places=6)
            self.assertAlmostEqual(got["hold_slack_ns"], -0.0625, places=6)

    def test_violations_counted(self):
        print("flow_report: two violations in the router's report")
        with tempfile.TemporaryDirectory() as d:
            case = Case(d, timing_text(10, 0.2, 11, 0.1, violations=2), DRC_TWO)
            self.assertEqual(dict(flow_report.figures(case.timing, case.drc))["route_violations"], 2)

    def test_command_line(self):
        print("flow_report: the printed figures")
        with tempfile.TemporaryDirectory() as d:
            run = run_tool(Case(d, timing_text(398.7146, 0.3465, 399.3453, 0.115)))
            self.assertEqual(run.returncode, 0, run.stderr)
            lines = run.stdout.splitlines()
            self.assertEqual(lines[:3], ["route_violations = 0", "setup_slack_ns = 398.7146",
                                         "hold_slack_ns = 0.1150"])
            self.assertEqual(len(lines), 7)


class MustFail(unittest.TestCase):
    def assert_fails(self, case):
        run = run_tool(case)
        self.assertEqual(run.returncode, 1, run.stdout)
        self.assertEqual(run.stdout, "")
        self.assertIn("flow_report: error:", run.stderr)

    def test_missing_timing(self):
        print("flow_report: a missing timing file fails")
        with tempfile.TemporaryDirectory() as d:
            case = Case(d, timing_text(1, 1, 1, 1))
            os.remove(case.timing)
            self.assert_fails(case)

    def test_missing_drc_report(self):
        print("flow_report: a missing router report fails")
        with tempfile.TemporaryDirectory() as d:
            case = Case(d, timing_text(1, 1, 1, 1))
            os.remove(case.drc)
            self.assert_fails(case)

    def test_garbled_line(self):
        print("flow_report: a garbled timing line fails")
        with tempfile.TemporaryDirectory() as d:
            text = timing_text(1, 1, 1, 1).replace("hold_slack_fast_ns = 1", "hold_slack_fast_ns = 0.1O")
            self.assert_fails(Case(d, text))

    def test_unknown_line(self):
        print("flow_report: a line of no known figure fails")
        with tempfile.TemporaryDirectory() as d:
            self.assert_fails(Case(d, timing_text(1, 1, 1, 1) + "slack = 3\n"))

    def test_missing_corner(self):
        print("flow_report: a corner missing from the timing file fails")
        with tempfile.TemporaryDirectory() as d:
            text = "".join(line + "\n" for line in timing_text(1, 1, 1, 1).splitlines() if "fast" not in line)
            self.assert_fails(Case(d, text))

    def test_twice_given(self):
        print("flow_report: a figure given twice fails")
        with tempfile.TemporaryDirectory() as d:
            self.assert_fails(Case(d, timing_text(1, 1, 1, 1) + "hold_slack_slow_ns = 5\n"))

    def test_not_finite(self):
        print("flow_report: an infinite slack fails")
        with tempfile.TemporaryDirectory() as d:
            self.assert_fails(Case(d, timing_text("inf", 1, 1, 1)))

    def test_garbled_drc_report(self):
        print("flow_report: a garbled router report fails")
        with tempfile.TemporaryDirectory() as d:
            self.assert_fails(Case(d, timing_text(1, 1, 1, 1, violations=2),
                                   DRC_TWO.replace("bbox = (40.1200", "box (40.1200")))

    def test_count_disagrees(self):
        print("flow_report: a report count unlike the router's metrics fails")
        with tempfile.TemporaryDirectory() as d:
            self.assert_fails(Case(d, timing_text(1, 1, 1, 1, violations=0), DRC_TWO))


if __name__ == "__main__":
    unittest.main()
