# ------------------------------------------------------------------
# test_datasheet.py  known answers for the datasheet generator
# ------------------------------------------------------------------
import contextlib
import io
import os
import re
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
# Settling time
# ==================================================================
class SettleTime(unittest.TestCase):
    times = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])

    # last outside the 5% band (0.5) at 3, counted from the step at 1
    def test_known(self):
        wave = [0.0, 10.0, 8.0, 10.6, 10.2, 10.0]
        self.assertAlmostEqual(datasheet.settle_time(self.times, [wave], 1.0, 0.05, [10.0]), 2.0)

    def test_falling(self):
        wave = [10.0, 10.0, 4.0, 2.2, 2.05, 2.0]
        self.assertAlmostEqual(datasheet.settle_time(self.times, [wave], 1.0, 0.05, [2.0]), 2.0)

    def test_slowest_in_either_order(self):
        early = [0.0, 10.0, 8.0, 10.0, 10.0, 10.0]
        late = [0.0, 10.0, 8.0, 9.0, 10.0, 10.0]
        for waves in ([early, late], [late, early]):
            self.assertAlmostEqual(datasheet.settle_time(self.times, waves, 1.0, 0.05, [10.0, 10.0]), 2.0)

    def test_before_the_step(self):
        wave = [0.0, 10.0, 10.0, 10.0, 10.0, 10.0]
        self.assertAlmostEqual(datasheet.settle_time(self.times, [wave], 1.0, 0.05, [10.0]), 0.0)

    def test_outside_at_end(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "still outside"):
            datasheet.settle_time(self.times, [[0, 10, 10, 10, 10, 9]], 1.0, 0.05, [10.0])

    def test_zero_final(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "zero"):
            datasheet.settle_time(self.times, [[0, 0, 0, 0, 0, 0]], 1.0, 0.05, [0.0])

    def test_final_count(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "final values"):
            datasheet.settle_time(self.times, [[0, 10, 10, 10, 10, 10]], 1.0, 0.05, [10.0, 10.0])

    def test_window(self):
        waves = numpy.array([[0, 1, 2, 3, 4, 5], [5, 4, 3, 2, 1, 0]], dtype=float)
        times, cut = datasheet.window(self.times, waves, 1.5, 4.0)
        self.assertEqual(list(times), [1.0, 2.0, 3.0, 4.0])
        self.assertEqual(list(cut[1]), [4.0, 3.0, 2.0, 1.0])
        with self.assertRaisesRegex(datasheet.DatasheetError, "outside the run"):
            datasheet.window(self.times, waves, -1.0, 4.0)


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
def generate(*arguments):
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


class Generate(unittest.TestCase):
    def generate(self, *arguments):
        return generate(*arguments)

    def test_small_run(self):
        code, text, _ = self.generate(RUN, RECORDS)
        self.assertEqual(code, 0)
        self.assertIn("generated by doc/datasheet.py", text.splitlines()[1])
        self.assertIn("missed at ss_cold", text)
        self.assertIn("The start-up path current is not in this run.", text)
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

    def test_without_dynamics_benches(self):
        with tempfile.TemporaryDirectory() as folder:
            run = copy_run(folder)
            for bench in ("settle", "settle_core", "model"):
                shutil.rmtree(os.path.join(run, "chunorm", "spec", bench))
            code, text, _ = self.generate(run, RECORDS)
        self.assertEqual(code, 0)
        self.assertIn("The settle, steps and startup benches are not in this run.", text)
        self.assertIn("The isolating bench (settle_core) is not in this run.", text)
        self.assertIn("The model bench is not in this run.", text)
        self.assertIn("within 0.800 points", text)

    def test_missing_run(self):
        code, _, errors = self.generate(os.path.join(CASES, "none"))
        self.assertEqual(code, 1)
        self.assertIn("missing sign-off run", errors)


def copy_run(folder):
    run = os.path.join(folder, "run")
    shutil.copytree(RUN, run)
    return run


def append(run, bench, line, name="post.log"):
    with open(os.path.join(run, "chunorm", "spec", bench, "tt", name), "a") as handle:
        handle.write(line + "\n")


def drop(run, bench, figure_name):
    path = os.path.join(run, "chunorm", "spec", bench, "tt", "post.log")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith(figure_name + " ")]
    with open(path, "w") as handle:
        handle.writelines(lines)


# ==================================================================
# Dynamics and model sections
# ==================================================================
def section(text, number):
    start = text.index(f"\n{number}. ")
    end = text.find(f"\n{number + 1}. ", start)
    return text[start:end if end >= 0 else None]


class Dynamics(unittest.TestCase):
    # the case run as it stands, written once for the reading tests
    @classmethod
    def setUpClass(cls):
        cls.code, cls.text, _ = generate(RUN, RECORDS)

    def test_settle_rows(self):
        self.assertEqual(self.code, 0)
        dynamics = section(self.text, 7)
        self.assertRegex(dynamics, r"Settling, 25 to 250 nA \(us\)\s+23\.0\s+not in this run")
        self.assertRegex(dynamics, r"Falling outputs alone \(us\)\s+23\.0\s")
        self.assertRegex(dynamics, r"Stepped output alone \(us\)\s+10\.0\s")
        self.assertRegex(dynamics, r"Step back, 250 to 25 nA \(us\)\s+58\.0\s")
        self.assertRegex(dynamics, r"Start-up from zero current \(ms\)\s+not in this run")
        self.assertIn("both steps marked (chunorm run, settle bench, extracted core, schematic blocks)",
                      dynamics)

    def test_isolating_rows(self):
        self.assertEqual(self.code, 0)
        dynamics = section(self.text, 7)
        for label, value in [("Falling outputs", "12.4"), ("Stepped output", "7.05"),
                             ("Core currents, falling", "11.9"), ("Core current, stepped", "6.98"),
                             ("Quiet gate-line kick (mV)", "62.5"),
                             ("Quiet gate lines within 1 mV (us)", "10.2")]:
            self.assertRegex(dynamics, re.escape(label) + r"[^\n]*\s" + re.escape(value) + r"\s")
        self.assertIn("(chunorm run, settle_core bench, extracted core, schematic blocks)", dynamics)
        self.assertIn("ideal source", dynamics)

    def test_model_rows(self):
        self.assertEqual(self.code, 0)
        model = section(self.text, 8)
        self.assertRegex(model, r"qgate \(pC\)\s+model\s+0\.620\s")
        self.assertRegex(model, r"tauvc \(us\)\s+model\s+1\.85\s")
        self.assertRegex(model, r"qdrain \(pC\)\s+model\s+0\.410\s")
        self.assertRegex(model, r"Settling up, transistors \(us\)\s+extracted core, schematic blocks\s+17\.9\s")
        self.assertRegex(model, r"Settling down, model \(us\)\s+model\s+44\.3\s")
        self.assertRegex(model, r"Settle gap \(%\)\s+model\s+18\.6\s")
        self.assertIn("by at most 18.6% at tt against a limit of 25%, so the row is met", model)
        self.assertRegex(self.text, r"model_settle_gap\s+at most 25% at tt\s+18\.6\s+met")

    def test_static_parameters_from_records(self):
        self.assertEqual(self.code, 0)
        model = section(self.text, 8)
        self.assertIn("not from the chunorm run", model)
        self.assertRegex(model, r"ss_cold\s+1001\s+0\.100\s+-0\.100\s+0\.200\s+-0\.200\s+2\s+1\.00100"
                                r"\s+0\.00200\s+1\.38\s+1\.02\s+0\.900\s+2026-12-20")
        self.assertNotIn("tau (us)", model)
        self.assertNotIn("1000.4", model)

    def test_missing_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            run = copy_run(folder)
            drop(run, "settle_core", "gate_kick_mv")
            drop(run, "model", "qdrain_pc")
            code, text, _ = generate(run, RECORDS)
        self.assertEqual(code, 0)
        self.assertRegex(text, r"Quiet gate-line kick \(mV\)\s+not in this run\s+not in this run")
        self.assertRegex(text, r"qdrain \(pC\)\s+model\s+not in this run")
        self.assertRegex(text, r"Quiet gate lines within 1 mV \(us\)\s+10\.2\s")

    def test_garbled_figures(self):
        for bench, line, message in [("settle_core", "core_step_us = fast", "not a number"),
                                     ("model", "qgate_pc = nan", "not a finite number"),
                                     ("settle", "t_step_us 10", "not a figure line")]:
            with self.subTest(bench=bench), tempfile.TemporaryDirectory() as folder:
                run = copy_run(folder)
                append(run, bench, line)
                code, _, errors = generate(run, RECORDS)
                self.assertEqual(code, 1)
                self.assertIn(message, errors)

    def test_plot_disagrees(self):
        for name in ("t_step_us", "t_down_us"):
            with self.subTest(name=name), tempfile.TemporaryDirectory() as folder:
                run = copy_run(folder)
                append(run, "settle", f"{name} = 5")
                code, _, errors = generate(run, RECORDS)
                self.assertEqual(code, 1)
                self.assertRegex(errors, r"settle\.dat: measures [0-9.]+, the run printed 5")

    def test_settle_data_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            run = copy_run(folder)
            os.remove(os.path.join(run, "chunorm", "spec", "settle", "tt", "settle.final"))
            code, _, errors = generate(run, RECORDS)
        self.assertEqual(code, 1)
        self.assertIn("missing data file", errors)

    # A run from before the step back: only the step up is judged
    def test_step_up_only(self):
        with tempfile.TemporaryDirectory() as folder:
            run = copy_run(folder)
            path = os.path.join(run, "chunorm", "spec", "settle", "tt", "settle.final")
            with open(path) as handle:
                lines = [line for line in handle if not line.startswith(("down", "final_down"))]
            with open(path, "w") as handle:
                handle.writelines(lines)
            drop(run, "settle", "t_down_us")
            code, text, _ = generate(run, RECORDS)
        self.assertEqual(code, 0)
        self.assertRegex(text, r"Step back, 250 to 25 nA \(us\)\s+not in this run")

    # Rows of the zero-current start, found through the configuration
    def test_startup_rows_when_present(self):
        with tempfile.TemporaryDirectory() as folder:
            run = copy_run(folder)
            for bench, corner, line in [("startup_zero", "tt", "t_us = 3210"),
                                        ("startup_zero", "ff_hot", "t_us = 2460"),
                                        ("share", "tt", "start_path_pa = 42")]:
                bench_folder = os.path.join(run, "chunorm", "spec", bench, corner)
                os.makedirs(bench_folder, exist_ok=True)
                with open(os.path.join(bench_folder, "post.log"), "a") as handle:
                    handle.write(line + "\n")
            shutil.copy(os.path.join(CASES, "share", "share.dat"),
                        os.path.join(run, "chunorm", "spec", "share", "tt"))
            code, text, _ = generate(run, RECORDS)
        self.assertEqual(code, 0)
        dynamics = section(text, 7)
        self.assertRegex(dynamics, r"Start-up from zero current \(ms\)\s+3\.21\s+not in this run\s+2\.46")
        self.assertRegex(dynamics, r"Largest current, start_path_pa \(pA\)\s+42\.0\s")
        self.assertIn("(row start_path)", dynamics)
        self.assertNotIn("The start-up path current is not in this run.", dynamics)
        self.assertRegex(text, r"startup_zero\s+at most 5000 us")


if __name__ == "__main__":
    unittest.main()
