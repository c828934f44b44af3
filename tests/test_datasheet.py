# ------------------------------------------------------------------
# test_datasheet.py  known answers for the datasheet generator
# ------------------------------------------------------------------
import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import datasheet  # noqa: E402

CASES = os.path.join(HERE, "cases")
SOURCE_RUN = os.path.join(CASES, "datasheet", "run")
RECORDS = os.path.join(CASES, "datasheet", "records")
GARBLED = os.path.join(CASES, "datasheet", "garbled")


# The case run keeps its bench logs as *.figures, and each test run
# gets a copy with the names that signoff writes
TEMPORARY = tempfile.TemporaryDirectory()
RUN = os.path.join(TEMPORARY.name, "run")
shutil.copytree(SOURCE_RUN, RUN)
for folder, _, names in os.walk(RUN):
    for name in names:
        if name.endswith(".figures"):
            os.rename(os.path.join(folder, name), os.path.join(folder, name[:-len(".figures")] + ".log"))


def ideal_row(inputs, scale=(1, 1, 1, 1)):
    total = sum(inputs)
    return list(inputs) + [factor * 1e-6 * value / total for factor, value in zip(scale, inputs)]


# ==================================================================
# Share error
# ==================================================================
class ShareError(unittest.TestCase):
    def test_known(self):
        row = ideal_row([1e-7, 1e-9, 1e-9, 1e-9], (1.02, 1, 1, 1))
        self.assertAlmostEqual(datasheet.share_error([row]), 2.0, places=6)

    def test_sign(self):
        row = [1e-9, 1e-9, 1e-9, 1e-9, 2.5e-7, 2.5e-7, 2.5e-7, 2.4e-7]
        self.assertAlmostEqual(datasheet.share_error([row]), 4.0, places=6)
        self.assertAlmostEqual(datasheet.pattern_errors([row])[0], -4.0, places=6)

    def test_worst_in_either_order(self):
        small = [1e-9, 1e-9, 1e-9, 1e-9, 2.51e-7, 2.5e-7, 2.5e-7, 2.5e-7]
        large = [1e-9, 1e-9, 1e-9, 1e-9, 2.5e-7, 2.5e-7, 2.5e-7, 2.6e-7]
        self.assertAlmostEqual(datasheet.share_error([small, large]), 4.0, places=6)
        self.assertAlmostEqual(datasheet.share_error([large, small]), 4.0, places=6)

    def test_worst_output_of_each_pattern(self):
        high = [1e-9, 1e-9, 1e-9, 1e-9, 2.6e-7, 2.5e-7, 2.5e-7, 2.45e-7]
        low = [1e-9, 1e-9, 1e-9, 1e-9, 2.55e-7, 2.5e-7, 2.5e-7, 2.4e-7]
        errors = datasheet.pattern_errors([high, low])
        self.assertAlmostEqual(errors[0], 4.0, places=6)
        self.assertAlmostEqual(errors[1], -4.0, places=6)

    def test_case_file(self):
        rows = datasheet.read_rows(os.path.join(CASES, "share", "share.dat"), "point", 8)
        self.assertAlmostEqual(datasheet.share_error(rows), 2.0, places=4)

    def test_garbled_file(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "not a"):
            datasheet.read_rows(os.path.join(CASES, "garbled", "share.dat"), "point", 8)

    def test_missing_file(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "missing data file"):
            datasheet.read_rows(os.path.join(CASES, "none", "share.dat"), "point", 8)

    def test_zero_input(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "positive"):
            datasheet.share_error([[0, 1e-9, 1e-9, 1e-9, 0, 1e-7, 1e-7, 1e-7]])


# ==================================================================
# RSSI straight line
# ==================================================================
class RssiLine(unittest.TestCase):
    slope = -0.0871 / 20.0

    def rows(self, totals, offsets):
        return numpy.array([[total, 1.3 + self.slope * 20 * numpy.log10(total) + offset]
                            for total, offset in zip(totals, offsets)])

    def test_straight(self):
        rows = self.rows([1e-8, 1e-7, 1e-6], [0, 0, 0])
        linearity, slope = datasheet.rssi_line(rows, 4e-9, 4e-6)
        self.assertAlmostEqual(slope, -87.1, places=6)
        self.assertAlmostEqual(linearity, 0.0, places=9)

    # Offsets of +d, -2d, +d at symmetric points leave the line alone,
    # so the worst departure is exactly 2d in dB
    def test_known_departure(self):
        step = 0.25 * abs(self.slope)
        rows = self.rows([1e-8, 1e-7, 1e-6, 1e-3], [step, -2 * step, step, 5.0])
        linearity, slope = datasheet.rssi_line(rows, 4e-9, 4e-6)
        self.assertAlmostEqual(linearity, 0.5, places=9)
        self.assertAlmostEqual(slope, -87.1, places=6)

    def test_rising(self):
        rows = numpy.array([[1e-8, 1.0], [1e-7, 1.1], [1e-6, 1.2]])
        self.assertAlmostEqual(datasheet.rssi_line(rows, 4e-9, 4e-6)[1], 100.0, places=6)

    def test_too_few_points(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "fewer than three"):
            datasheet.rssi_line(self.rows([1e-8, 1e-7, 1e-3], [0, 0, 0]), 4e-9, 4e-6)

    def test_slope_drift(self):
        drift = datasheet.slope_drift([(70, -94.0), (0, -80.0), (27, -87.1)])
        self.assertAlmostEqual(drift, -0.2, places=9)


# ==================================================================
# Loop margins
# ==================================================================
class LoopMargins(unittest.TestCase):
    def test_lowest_in_either_order(self):
        first = {"pm_deg_d_1u": 56.7, "pm_deg_d_1n": 69.3, "pm_deg_in_1n": 60.2, "pm_deg": 56.7}
        second = dict(reversed(list(first.items())))
        for figures in (first, second):
            loops = datasheet.loop_margins(figures)
            self.assertEqual(loops["d"], (56.7, "1u"))
            self.assertEqual(loops["in"], (60.2, "1n"))
            self.assertNotIn("", loops)

    def test_case_names(self):
        self.assertEqual(datasheet.case_name("in3E-10"), "in_300p")
        self.assertEqual(datasheet.case_name("d1E-06"), "d_1u")
        self.assertEqual(datasheet.case_name("sum4n"), "sum4n")


# ==================================================================
# Reading figures and tables
# ==================================================================
class Reading(unittest.TestCase):
    def test_post_log_garbled(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "not a figure line"):
            datasheet.read_figures(os.path.join(GARBLED, "post.figures"), strict=True)

    def test_not_a_number(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "not a finite number"):
            datasheet.read_figures(os.path.join(GARBLED, "nan.figures"), strict=True)

    def test_run_log_noise(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.log")
            with open(path, "w") as handle:
                handle.write("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                             "d_min_v = 0.408638\nmean1 = 8.98e-10 from= 4.5e-03 to= 5e-03\n")
            figures = datasheet.read_figures(path, strict=False)
        self.assertEqual(figures, {"d_min_v": 0.408638, "mean1": 8.98e-10})

    def test_no_logs(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(datasheet.DatasheetError, "no run.log, post.log or command.log"):
                datasheet.folder_figures(folder)

    def test_values_garbled(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "not a number"):
            datasheet.read_values(os.path.join(GARBLED, "values.csv"))
        with self.assertRaisesRegex(datasheet.DatasheetError, "expected 5 fields"):
            datasheet.read_values(os.path.join(GARBLED, "short_values.csv"))

    def test_where(self):
        self.assertEqual(datasheet.parse_where("ss_cold temp=40", "x"), ("ss_cold", 40.0, None))
        self.assertEqual(datasheet.parse_where("tt, sigma of 30 samples", "x"),
                         ("tt", None, "sigma of 30 samples"))

    def test_record_header(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "expected header"):
            datasheet.read_record(os.path.join(GARBLED, "sweep_long.csv"), datasheet.SWEEP_HEADER)

    def test_record_empty_field(self):
        rows = datasheet.read_record(os.path.join(RECORDS, "sweep_long.csv"), datasheet.SWEEP_HEADER)
        self.assertIsNone(rows[2]["share_err_pct"])
        self.assertEqual(rows[1]["share_err_pct"], 5.2)

    def test_rounding(self):
        self.assertEqual(datasheet.fmt(21.45), "21.5")
        self.assertEqual(datasheet.fmt(0.0948277), "0.0948")
        self.assertEqual(datasheet.fmt(None), datasheet.MISSING)


# ==================================================================
# Whole datasheet on a small run
# ==================================================================
class Generate(unittest.TestCase):
    def generate(self, *arguments):
        errors = io.StringIO()
        text = ""
        with tempfile.TemporaryDirectory() as folder:
            with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
                code = datasheet.main(list(arguments) + ["--output", folder])
            path = os.path.join(folder, "datasheet.rst")
            if os.path.exists(path):
                with open(path) as handle:
                    text = handle.read()
        return code, text, errors.getvalue()

    def test_small_run(self):
        code, text, _ = self.generate(RUN, RECORDS)
        self.assertEqual(code, 0)
        self.assertIn("generated by doc/datasheet.py", text.splitlines()[1])
        self.assertIn("missed at ss_cold", text)
        self.assertIn("The settle, steps and startup benches are not in this run.", text)
        self.assertIn("changes by -0.200 mV/decade per C between 0 and 70 C", text)
        self.assertIn("within 0.800 points", text)
        self.assertIn("missed share", text)
        self.assertIn("no figure", text)
        self.assertNotIn("doc/failures.rst", text)
        self.assertRegex(text, r"Total\s+0\.00600")

    def test_project_extraction(self):
        code, text, _ = self.generate(RUN, RECORDS)
        self.assertEqual(code, 0)
        self.assertIn("power bench, extracted core, schematic blocks", text)

    def test_without_records(self):
        code, text, _ = self.generate(RUN, os.path.join(CASES, "none"))
        self.assertEqual(code, 0)
        self.assertIn("no recorded results yet", text)

    def test_garbled_bench_log(self):
        with tempfile.TemporaryDirectory() as folder:
            run = os.path.join(folder, "run")
            shutil.copytree(RUN, run)
            with open(os.path.join(run, "chunorm", "spec", "power", "tt", "post.log"), "a") as handle:
                handle.write("p_total_uw 40\n")
            code, _, errors = self.generate(run, RECORDS)
        self.assertEqual(code, 1)
        self.assertIn("not a figure line", errors)

    def test_missing_run(self):
        code, _, errors = self.generate(os.path.join(CASES, "none"))
        self.assertEqual(code, 1)
        self.assertIn("missing sign-off run", errors)


if __name__ == "__main__":
    unittest.main()
