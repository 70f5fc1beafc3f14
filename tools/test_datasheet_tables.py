"""Tests of tools/datasheet_tables.py: a small known run, the worst's corner in both orders, a row without a
figure, the noise and supply-rejection tables of known runs, and inputs that must fail."""

import contextlib
import io
import json
import shutil
import tempfile
import unittest
from pathlib import Path

import numpy as np

import datasheet_tables as dt
import test_noise
import test_psrr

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
NOISE_SHEET = ("# duidac\n\n<!-- results: begin -->\nold results\n<!-- results: end -->\n\n"
               "<!-- noise: begin -->\nold noise\n<!-- noise: end -->\n\n"
               "<!-- psrr: begin -->\nold psrr\n<!-- psrr: end -->\n")
CORNERS = dt.BENCH_CORNERS
VCMS = test_noise.noise.VCMS

# Density c f^0.25 in pA/sqrt(Hz): every spot, the peak up to 100 MHz and both bands differ. The worst vcm of
# each corner and range is the first, the middle or the last, and no corner or range repeats another's.
NOISE_C = {("tt", "hi"): (2.0, 3.0, 1.0), ("tt", "lo"): (0.7, 0.5, 0.3),
           ("slow_cold", "hi"): (1.0, 2.0, 4.0), ("slow_cold", "lo"): (0.4, 0.9, 0.2),
           ("fast_hot", "hi"): (5.0, 1.0, 2.0), ("fast_hot", "lo"): (0.2, 0.3, 1.1)}
PSRR_CASES = {"tt": ({"hi": 1.2, "lo": 3.6}, {"hi": 8.0, "lo": 24.0}, 1e4),
              "slow_cold": ({"hi": 0.05, "lo": 0.3}, {"hi": 0.2, "lo": 2.5}, 1e5),
              "fast_hot": ({"hi": 0.9, "lo": 0.02}, {"hi": 6.0, "lo": 0.7}, 1e6)}
EXTRACTED = "* The cells of bench {bench}\n* dac_array, extracted by Magic\n.subckt dac_array\n"
SCHEMATIC = "* The cells of bench {bench}\n* dac_array\n.subckt dac_array\n"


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


def rising(c_pa):
    return lambda f: c_pa * 1e-12 * np.asarray(f, dtype=float) ** 0.25


def write_noise(base, levels=NOISE_C, cells=EXTRACTED):
    """A make noise folder: each corner's spectra from levels[(corner, range)], one c a vcm."""
    for corner in CORNERS:
        folder = dt.corner_folder(base, "noise", corner)
        folder.mkdir(parents=True)
        spectra = {(rng, vcm): rising(levels[(corner, rng)][k]) for rng in ("hi", "lo") for k, vcm in enumerate(VCMS)}
        test_noise.write_case(str(folder), spectra=spectra)
        (folder / "cells.spice").write_text(cells.format(bench="noise"))
    return Path(base)


def write_psrr(base, cases=PSRR_CASES, cells=EXTRACTED):
    """A make psrr folder: each corner's AC peak (LSB/mV), dip (LSB) and peak frequency from cases."""
    for corner in CORNERS:
        folder = dt.corner_folder(base, "psrr", corner)
        folder.mkdir(parents=True)
        peak, dip, hertz = cases[corner]
        test_psrr.write_case(str(folder), peak, dip, peak_hz=hertz)
        (folder / "cells.spice").write_text(cells.format(bench="psrr"))
    return Path(base)


def expected_noise(c_pa):
    """Table cells of density c f^0.25: the spots, the peak (at 100 MHz) and the two bands in nA."""
    spots = [c_pa * f ** 0.25 for f in (10.0, 1e3, 1e4, 1e5)] + [c_pa * 1e8 ** 0.25]
    bands = [c_pa * 1e-3 * ((high ** 1.5 - 1) / 1.5) ** 0.5 for high in (20.0, 1e4)]
    return [f"{value:.3g}" for value in spots + bands]


def table_rows(text, marker):
    """{(corner, range): cells} of the table between a pair of markers."""
    block = text.split(f"<!-- {marker}: begin -->")[1].split(f"<!-- {marker}: end -->")[0]
    rows = {}
    for line in block.splitlines():
        if line.startswith("| ") and not line.startswith("| Corner |"):
            cells = [c.strip() for c in line.strip("|").split(" | ")]
            rows[(cells[0], cells[1])] = cells[2:]
    return rows


def run_tables(argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = dt.main([str(word) for word in argv])
    return status, err.getvalue()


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


class NoiseAndSupply(unittest.TestCase):
    def setUp(self):
        self.base = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.base)
        self.sheet = self.base / "datasheet.md"
        self.sheet.write_text(NOISE_SHEET)

    def tables(self, *extra):
        return run_tables([self.sheet, *extra])

    def test_noise_table(self):
        print("datasheet_tables: noise table of a known run, worst vcm first, middle and last")
        write_noise(self.base / "noise")
        status, err = self.tables(f"noise={self.base / 'noise'}", "noise_run=make noise on commit abc1234")
        self.assertEqual(status, 0, err)
        text = self.sheet.read_text()
        rows = table_rows(text, "noise")
        self.assertEqual(len(rows), 6)
        for (corner, rng), levels in NOISE_C.items():
            self.assertEqual(rows[(corner, dt.RANGE_NAMES[rng])], expected_noise(max(levels)), (corner, rng))
        self.assertIn("From make noise on commit abc1234 (extracted array, other blocks schematic)", text)
        self.assertIn(dt.NOISE_NOTE, text)
        self.assertIn("old psrr", text)
        self.assertIn("old results", text)

    def test_psrr_table(self):
        print("datasheet_tables: supply-rejection table of a known run")
        write_psrr(self.base / "psrr", cells=SCHEMATIC)
        status, err = self.tables(f"psrr={self.base / 'psrr'}", "psrr_run=make psrr on commit abc1234")
        self.assertEqual(status, 0, err)
        text = self.sheet.read_text()
        rows = table_rows(text, "psrr")
        for corner, (peak, dip, hertz) in PSRR_CASES.items():
            for rng in ("hi", "lo"):
                # the shape falls to 1 / (1 + decades squared) at 100 Hz
                at_100 = peak[rng] / (1 + np.log10(hertz / 100) ** 2)
                self.assertEqual(rows[(corner, dt.RANGE_NAMES[rng])],
                                 [f"{peak[rng]:.3g}", dt.frequency_text(hertz), f"{at_100:.3g}", f"{dip[rng]:.3g}"])
        self.assertEqual(rows[("fast_hot", "high (16 uA)")][1], "1 MHz")
        self.assertIn("From make psrr on commit abc1234 (every block schematic)", text)
        self.assertNotIn(dt.NOISE_NOTE, text)
        self.assertIn("old noise", text)

    def test_with_the_signoff_tables(self):
        print("datasheet_tables: sign-off and noise tables together; a noise fault writes nothing")
        root = write_run(self.base / "root")
        sheet = root / "datasheet.md"
        sheet.write_text(DATASHEET + NOISE_SHEET.split("old results\n<!-- results: end -->\n")[1])
        noise_dir = write_noise(self.base / "noise")
        argv = [root, sheet, "run=CI run of abc1234", f"noise={noise_dir}", "noise_run=make noise on commit abc1234"]
        (dt.corner_folder(noise_dir, "noise", "slow_cold") / "noise_lo_v065.dat").write_text("frequency\n1 x\n2 3\n")
        before = sheet.read_text()
        status, err = run_tables(argv)
        self.assertEqual(status, 1)
        self.assertIn("slow_cold/noise_lo_v065.dat", err)
        self.assertEqual(sheet.read_text(), before)

        shutil.rmtree(noise_dir)
        write_noise(noise_dir)
        status, err = run_tables(argv)
        self.assertEqual(status, 0, err)
        text = sheet.read_text()
        self.assertIn("From the CI run of abc1234", text)
        self.assertEqual(len(table_rows(text, "noise")), 6)
        self.assertIn("old psrr", text)

    def assert_fails(self, text, *extra):
        status, err = self.tables(*extra)
        self.assertEqual(status, 1)
        self.assertIn(text, err)
        self.assertEqual(self.sheet.read_text(), NOISE_SHEET)

    def test_inputs_that_must_fail(self):
        print("datasheet_tables: noise and supply runs that must fail")
        noise_dir, psrr_dir = write_noise(self.base / "noise"), write_psrr(self.base / "psrr")
        noise_args = [f"noise={noise_dir}", "noise_run=make noise"]
        psrr_args = [f"psrr={psrr_dir}", "psrr_run=make psrr"]

        # a corner missing, a garbled AC file, a netlist that differs between corners, a missing marker
        shutil.rmtree(noise_dir / "fast_hot")
        self.assert_fails("fast_hot/spec/noise/fast_hot/run.log", *noise_args, *psrr_args)
        with open(dt.corner_folder(psrr_dir, "psrr", "tt") / "psrr_ac_lo.dat", "a") as out:
            out.write(" 2e7 nonsense 0\n")
        self.assert_fails("tt/spec/psrr/tt", *psrr_args)
        shutil.rmtree(psrr_dir)
        write_psrr(psrr_dir)
        (dt.corner_folder(psrr_dir, "psrr", "slow_cold") / "cells.spice").write_text(SCHEMATIC.format(bench="psrr"))
        self.assert_fails("different netlists", *psrr_args)
        (dt.corner_folder(psrr_dir, "psrr", "slow_cold") / "cells.spice").unlink()
        self.assert_fails("slow_cold/cells.spice", *psrr_args)
        self.sheet.write_text(NOISE_SHEET.replace("<!-- psrr: end -->\n", ""))
        status, err = self.tables(*psrr_args)
        self.assertEqual(status, 1)
        self.assertIn("psrr: end", err)

    def test_arguments(self):
        for argv in ([f"noise={self.base}"], ["noise_run=make noise"], ["run=CI run of abc1234"],
                     [f"records={self.base}", f"noise={self.base}", "noise_run=make noise"], [],
                     [f"noise={self.base}", "noise_run="]):
            self.assertEqual(self.tables(*argv)[0], 2, argv)


if __name__ == "__main__":
    unittest.main()
