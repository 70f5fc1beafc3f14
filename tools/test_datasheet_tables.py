"""Tests of tools/datasheet_tables.py: a small known run, the worst's corner in both orders, a row without a
figure, and inputs that must fail (a missing marker, report, value or record)."""

import contextlib
import io
import json
import shutil
import tempfile
import unittest
from pathlib import Path

import datasheet_tables as dt

LIMITS = {
    "duidac": '''kind = "models"

[[spec]]
name = "dnl_low"
figure = "linearity.dnl_low_lsb"
max = 0.5
unit = "LSB"
about = "|DNL|, low range"

[[spec]]
name = "range_ratio"
figure = "compliance.fs_ratio"
min = 3.96
max = 4.04
about = "Full-scale ratio"

[[spec]]
name = "inl_stretch"
figure = "linearity.inl_low_lsb"
max = 0.5
unit = "LSB"
stretch = true
about = "INL stretch"

[[spec]]
name = "model_low"
figure = "model.fs_err_low_pct"
max = 1.0
unit = "%"
about = "Model full scale, low range"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "Setup slack"
''',
    "dac_array": '''kind = "analog"

[[spec]]
name = "dnl_array"
figure = "array.dnl_lsb"
max = 0.5
unit = "LSB"
about = "|DNL| of the array alone"
''',
}
VALUES = {
    "duidac": [("dnl_low", "tt", "0.0052"), ("dnl_low", "slow_cold", "0.0071"), ("dnl_low", "fast_hot", "0.0063"),
               ("range_ratio", "tt", "3.992"), ("range_ratio", "fast_hot", "3.97"),
               ("inl_stretch", "slow_cold sample 1", "0.19"), ("inl_stretch", "slow_cold sample 2", "0.28")],
    "dac_array": [("dnl_array", "tt", "0.0069"), ("dnl_array", "fast_hot", "0.0117")],
}
FIGURES = {"duidac": {"dnl_low": 0.0071, "range_ratio": 3.97, "inl_stretch": 0.28}, "dac_array": {"dnl_array": 0.0117}}
NOTES = ["dac_bias, dac_reg: simulated from the SPICE netlist, with no layout extracted",
         "stretch row inl_stretch, met on the schematic: 0.28 LSB (at most 0.5) at slow_cold sample 2"]
SUMMARY = ("samples = 2\n" + "".join(
    f"{kind}_{label}_worst_lsb = {value}\n{kind}_{label}_worst_sample = 2\n{kind}_{label}_mean_lsb = 0.1\n"
    f"{kind}_{label}_sigma_lsb = 0.02\n"
    for label, kind, value in (("low", "inl", 0.2801), ("low", "dnl", 0.2487), ("high", "inl", 0.2204),
                               ("high", "dnl", 0.1774))))
DATASHEET = ("# duidac\n\nText before.\n\n<!-- results: begin -->\nold\n<!-- results: end -->\n\n"
             "<!-- mismatch: begin -->\n<!-- mismatch: end -->\n\nText after.\n")


def write_run(root, values=VALUES, figures=FIGURES, notes=NOTES):
    """A run of both configurations, its limits, model records and a datasheet with markers."""
    root = Path(root)
    for name, limits in LIMITS.items():
        (root / "signoff").mkdir(parents=True, exist_ok=True)
        (root / f"signoff/{name}.limits.toml").write_text(limits)
        folder = root / "build/signoff" / name
        (folder / "spec").mkdir(parents=True, exist_ok=True)
        netlist = "layout" if name == "dac_array" else "schematic"
        rows = [f"{row},{where},{value},,{netlist}" for row, where, value in values[name]]
        (folder / "spec/values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
        items = [{"name": row, "status": "pass", "text": "..."} for row in figures[name] if row != "inl_stretch"]
        items += [{"name": "model_low", "status": "fail", "text": "no bench", "pending": "not built"}]
        checks = {"spec": {"items": items, "notes": notes if name == "duidac" else []}}
        for key in ("drc", "lvs", "pex"):
            checks[key] = {"items": [{"name": "dac_array", "status": "pass", "text": f"{key} clean"}]}
        report = {"verdict": "OPEN" if name == "duidac" else "PASS", "checks": checks,
                  "figures": {f"spec.{row}": value for row, value in figures[name].items()}}
        (folder / "report.json").write_text(json.dumps(report))
    records = root / "build/records"
    records.mkdir(parents=True, exist_ok=True)
    sample = root / "build/signoff/duidac/spec/linearity/slow_cold_sample_1"
    (records / "params_1.txt").write_text(f"# duidac model parameters from {sample}/lin_low.dat and "
                                          f"{sample}/lin_high.dat\niref 1e-6\n")
    (records / "summary.txt").write_text(SUMMARY)
    (root / "datasheet.md").write_text(DATASHEET)
    return root


def run_main(root, *extra):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = dt.main([str(root), str(Path(root) / "datasheet.md"), "run=CI run of abc1234", *extra])
    return status, err.getvalue()


def rows_of(text):
    """{first cell: cells} of every table line."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Row |"):
            cells = [c.strip() for c in line.strip("|").split(" | ")]
            rows[cells[0]] = cells
    return rows


class Known(unittest.TestCase):
    def setUp(self):
        self.root = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.root)

    def test_small_run(self):
        print("datasheet_tables: small known run")
        write_run(self.root)
        status, err = run_main(self.root)
        self.assertEqual(status, 0, err)
        text = (self.root / "datasheet.md").read_text()
        self.assertTrue(text.startswith("# duidac\n\nText before."))
        self.assertTrue(text.endswith("Text after.\n"))
        self.assertNotIn("\nold\n", text)
        self.assertIn("From the CI run of abc1234", text)
        self.assertIn("(verdict OPEN)", text)
        rows = rows_of(text)
        self.assertEqual(rows["\\|DNL\\|, low range"][1:],
                         ["at most 0.5", "0.0071", "", "slow_cold", dt.TRANSISTORS, "met"])
        self.assertEqual(rows["Full-scale ratio"][1:5], ["at least 3.96, at most 4.04", "3.97", "", "fast_hot"])
        self.assertEqual(rows["INL stretch"][4], "slow_cold sample 2")
        self.assertTrue(rows["INL stretch"][6].startswith("met (stretch"))
        self.assertEqual(rows["\\|DNL\\| of the array alone"][4:6], ["fast_hot", "extracted layout"])
        self.assertEqual(rows["DRC"], ["DRC", "pass", "drc clean"])
        self.assertEqual(rows["low (4 uA)"][1:3], ["\\|DNL\\|", "0.249"])
        self.assertIn("2 mismatch samples", text)

    def test_row_without_figure_is_not_measured(self):
        print("datasheet_tables: rows without a figure")
        write_run(self.root)
        self.assertEqual(run_main(self.root)[0], 0)
        rows = rows_of((self.root / "datasheet.md").read_text())
        for name, source in (("Model full scale, low range", "model in Icarus"), ("Setup slack", "OpenROAD")):
            self.assertEqual(rows[name][2], dt.NOT_MEASURED)
            self.assertEqual(rows[name][6], dt.NOT_MEASURED)
            self.assertEqual(rows[name][4], "")
            self.assertIn(source, rows[name][5])
            self.assertNotIn("0", rows[name][2] + rows[name][4])

    def test_worst_corner_in_both_orders(self):
        print("datasheet_tables: the worst's corner first and last")
        for order in (("tt", "0.2", "fast_hot", "0.4"), ("fast_hot", "0.4", "tt", "0.2")):
            values = dict(VALUES)
            values["dac_array"] = [("dnl_array", order[0], order[1]), ("dnl_array", order[2], order[3])]
            figures = dict(FIGURES)
            figures["dac_array"] = {"dnl_array": 0.4}
            write_run(self.root, values=values, figures=figures)
            self.assertEqual(run_main(self.root)[0], 0)
            rows = rows_of((self.root / "datasheet.md").read_text())
            self.assertEqual(rows["\\|DNL\\| of the array alone"][2:5], ["0.4", "", "fast_hot"])

    def test_schematic_array(self):
        write_run(self.root, notes=["dac_array, dac_bias: simulated from the SPICE netlist, with no layout extracted",
                                    NOTES[1]])
        self.assertEqual(run_main(self.root)[0], 0)
        self.assertEqual(rows_of((self.root / "datasheet.md").read_text())["\\|DNL\\|, low range"][5], "schematic")


class MustFail(unittest.TestCase):
    def setUp(self):
        self.root = write_run(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.root)

    def assert_fails(self, text):
        before = (self.root / "datasheet.md").read_text()
        status, err = run_main(self.root)
        self.assertEqual(status, 1)
        self.assertIn(text, err)
        self.assertEqual((self.root / "datasheet.md").read_text(), before)

    def test_missing_marker(self):
        print("datasheet_tables: inputs that must fail")
        (self.root / "datasheet.md").write_text(DATASHEET.replace("<!-- mismatch: end -->\n", ""))
        self.assert_fails("mismatch: end")

    def test_missing_report(self):
        (self.root / "build/signoff/dac_array/report.json").unlink()
        self.assert_fails("dac_array/report.json")

    def test_garbled_report(self):
        (self.root / "build/signoff/duidac/report.json").write_text("{not json")
        self.assert_fails("duidac/report.json")

    def test_figure_without_value(self):
        path = self.root / "build/signoff/duidac/spec/values.csv"
        path.write_text("\n".join(line for line in path.read_text().splitlines() if "fast_hot,3.97" not in line))
        self.assert_fails("range_ratio")

    def test_garbled_values(self):
        path = self.root / "build/signoff/duidac/spec/values.csv"
        path.write_text(path.read_text().replace("0.0071", "x"))
        self.assert_fails("values.csv")

    def test_summary_without_a_figure(self):
        path = self.root / "build/records/summary.txt"
        path.write_text(path.read_text().replace("dnl_high_sigma_lsb = 0.02\n", ""))
        self.assert_fails("dnl_high_sigma_lsb")

    def test_records_of_another_run(self):
        path = self.root / "build/records/params_1.txt"
        path.write_text("# duidac model parameters from /elsewhere/linearity/slow_cold_sample_1/lin_low.dat and "
                        "/elsewhere/linearity/slow_cold_sample_1/lin_high.dat\n")
        self.assert_fails("not from the run")

    def test_no_run_name(self):
        err = io.StringIO()
        with contextlib.redirect_stderr(err):
            self.assertEqual(dt.main([str(self.root), str(self.root / "datasheet.md")]), 2)


if __name__ == "__main__":
    unittest.main()
