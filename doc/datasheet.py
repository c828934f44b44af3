#!/usr/bin/env python3
# ------------------------------------------------------------------
# datasheet.py  writes the Chunorm datasheet from sign-off runs
# ------------------------------------------------------------------
import argparse
import csv
import datetime
import decimal
import json
import math
import os
import re
import sys
import tomllib

import numpy

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ITOT = 1e-6
MISSING = "not in this run"
CORE_BUDGET_MM2 = 0.12
POWER_BUDGET_UW = 55.0
PLOT_SIZE = (6.0, 4.0)
PLOT_DPI = 100

# The start-up bench's conditions, which the locked row text leaves out
STARTUP_RAMP = ("0 V to VDD in 10 us, with the detector sinks and VREF present from the "
                "start, for inputs of (1, 10, 100, 1000), (1, 1000, 1000, 1000) and "
                "(1000, 1, 1, 1) nA")
ROW_CONDITIONS = {
    "startup": (f"the ramp is {STARTUP_RAMP}, and the slowest pattern is the row; a 1 us "
                "ramp whose detector currents rise with the supply misses the row"),
}

SWEEP_HEADER = ["corner", "patterns", "seed", "share_err_pct", "worst_pattern",
                "rssi_lin_db", "rssi_points", "seconds", "date"]
MODEL_HEADER = ["corner", "itot_na", "delta1_pct", "delta2_pct", "delta3_pct",
                "delta4_pct", "ioff_pa", "alpha0", "alpha1", "n", "vr0_v", "tau_us",
                "gap_pct", "date"]
STATIC_PARAMETERS = MODEL_HEADER[1:-3]

LOOP_NAMES = {
    ("loop_conveyor", "d"): "Gate-line loop (D)",
    ("loop_conveyor", "in"): "Conveyor input loop (IN)",
    ("loop_conveyor", "xi"): "Input cascode loop (XI)",
    ("loop_rail", "sum"): "Rail follower",
    ("loop_buffer", "sum"): "RSSI buffer",
    ("loop_regulator", "in"): "Input drain regulator",
    ("loop_regulator", "out"): "Output drain regulator",
}

POWER_BLOCKS = [
    ("p_bias_uw", "Bias, Itot source and rail"),
    ("p_conveyor_uw", "Four conveyors"),
    ("p_mirror_uw", "Four mirrors with regulators"),
    ("p_buffer_uw", "RSSI buffer"),
]


class DatasheetError(Exception):
    pass


# ==================================================================
# Reading
# ==================================================================

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: not a number '{text}'") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: not a finite number '{text}'")
    return value


def read_text(path, what):
    if not os.path.isfile(path):
        raise DatasheetError(f"missing {what}: {path}")
    with open(path, encoding="utf-8") as handle:
        return handle.read()


# Every line of a post.log is a figure.  ngspice writes much else into
# run.log, so only lines shaped as `name = number` are taken there, and
# a figure that reads as no number is an error in either file.
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s.*)?$")


def read_figures(path, strict):
    figures = {}
    for count, line in enumerate(read_text(path, "figure log").splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            if strict:
                raise DatasheetError(f"{path}:{count}: not a figure line: {line}")
            continue
        name, text, rest = match.groups()
        if strict and rest:
            raise DatasheetError(f"{path}:{count}: not a figure line: {line}")
        figures[name] = number(text, f"{path}:{count}")
    return figures


# A command bench (the model) prints its figures into command.log
def folder_figures(folder):
    run_log = os.path.join(folder, "run.log")
    post_log = os.path.join(folder, "post.log")
    command_log = os.path.join(folder, "command.log")
    if not any(os.path.isfile(path) for path in (run_log, post_log, command_log)):
        raise DatasheetError(f"no run.log, post.log or command.log in {folder}")
    figures = {}
    if os.path.isfile(run_log):
        figures.update(read_figures(run_log, strict=False))
    if os.path.isfile(command_log):
        figures.update(read_figures(command_log, strict=True))
    if os.path.isfile(post_log):
        figures.update(read_figures(post_log, strict=True))
    return figures


def read_rows(path, tag, width, required=True):
    rows = []
    for count, line in enumerate(read_text(path, "data file").splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise DatasheetError(f"{path}:{count}: expected {width} values after '{tag}'")
        rows.append([number(field, f"{path}:{count}") for field in fields[1:]])
    if not rows:
        if not required:
            return None
        raise DatasheetError(f"{path}: no '{tag}' rows")
    return numpy.array(rows)


# wrdata repeats the scale before every vector
def read_wrdata(path, count):
    scale = []
    columns = []
    for line_number, line in enumerate(read_text(path, "data file").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise DatasheetError(f"{path}:{line_number}: expected {2 * count} columns")
        values = [number(field, f"{path}:{line_number}") for field in fields]
        scale.append(values[0])
        columns.append(values[1::2])
    if len(scale) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    return numpy.array(scale), numpy.array(columns).T


def read_values(path):
    text = read_text(path, "values table")
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: unexpected header {header}")
    values = []
    for count, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{count}: expected 5 fields, got {len(fields)}")
        row, where, text, unit, netlist = fields
        corner, temp, note = parse_where(where, f"{path}:{count}")
        values.append({"row": row, "where": where, "corner": corner, "temp": temp,
                       "note": note, "value": number(text, f"{path}:{count}"),
                       "unit": unit, "netlist": netlist})
    return values


# "tt", "ss_cold temp=40", "tt, sigma of 30 samples"
def parse_where(where, context):
    match = re.match(r"^([A-Za-z0-9_]+)(?:\s+temp=(-?[0-9.]+))?(?:,\s*(.+))?$", where.strip())
    if not match:
        raise DatasheetError(f"{context}: cannot read where '{where}'")
    corner, temp, note = match.groups()
    return corner, (number(temp, context) if temp else None), note


def read_record(path, header):
    text = read_text(path, "record")
    # the generator's own note comes first
    reader = csv.reader(line for line in text.splitlines() if not line.startswith("#"))
    found = next(reader, None)
    if found != header:
        raise DatasheetError(f"{path}: expected header {','.join(header)}")
    rows = []
    for count, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{count}: expected {len(header)} fields")
        row = dict(zip(header, fields))
        for key in header:
            if key in ("corner", "worst_pattern", "date"):
                continue
            # an empty field is a figure the sweep did not reach
            row[key] = number(row[key], f"{path}:{count}") if row[key].strip() else None
        rows.append(row)
    return rows


def read_json(path):
    try:
        return json.loads(read_text(path, "report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None


# ==================================================================
# Measurements
# ==================================================================

def share_errors(rows, itot=ITOT):
    rows = numpy.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 8:
        raise DatasheetError("share rows need four inputs and four outputs")
    inputs = rows[:, :4]
    if numpy.any(inputs <= 0):
        raise DatasheetError("input current must be positive")
    ideal = itot * inputs / inputs.sum(axis=1, keepdims=True)
    return 100.0 * (rows[:, 4:] / ideal - 1.0)


# Signed error of the worst output of each pattern
def pattern_errors(rows, itot=ITOT):
    errors = share_errors(rows, itot)
    worst = numpy.argmax(numpy.abs(errors), axis=1)
    return errors[numpy.arange(len(errors)), worst]


def share_error(rows, itot=ITOT):
    return float(numpy.max(numpy.abs(share_errors(rows, itot))))


def best_line(xs, ys):
    xs = numpy.asarray(xs, dtype=float)
    ys = numpy.asarray(ys, dtype=float)
    if len(xs) < 3:
        raise DatasheetError("fewer than three points for a straight line")
    mean_x = xs.mean()
    mean_y = ys.mean()
    spread = numpy.sum((xs - mean_x) ** 2)
    if spread == 0:
        raise DatasheetError("the points share one abscissa")
    slope = numpy.sum((xs - mean_x) * (ys - mean_y)) / spread
    return float(slope), float(mean_y - slope * mean_x)


# RSSI against 20 log10 of the total input; returns the worst departure
# from the best line in dB and the slope in mV per decade
def rssi_line(rows, low, high):
    rows = numpy.asarray(rows, dtype=float)
    if numpy.any(rows[:, 0] <= 0):
        raise DatasheetError("total current must be positive")
    inside = (rows[:, 0] >= low * 0.999) & (rows[:, 0] <= high * 1.001)
    decibels = 20.0 * numpy.log10(rows[inside, 0])
    volts = rows[inside, 1]
    slope, intercept = best_line(decibels, volts)
    if slope == 0:
        raise DatasheetError("RSSI does not move with the input")
    departure = numpy.abs((volts - (intercept + slope * decibels)) / slope)
    return float(departure.max()), 1000.0 * 20.0 * slope


# The samples between two times, from the last sample at or before
# each, as the post scripts cut them
def window(times, waves, start, end):
    first = int(numpy.searchsorted(times, start, side="right")) - 1
    last = int(numpy.searchsorted(times, end, side="right")) - 1
    if first < 0 or last <= first:
        raise DatasheetError(f"window {start:g} to {end:g} s is outside the run")
    return times[first:last + 1], waves[:, first:last + 1]


# Time after start at which every wave is last outside its band, a
# fraction of its final value
def settle_time(times, waves, start, band, finals):
    times = numpy.asarray(times, dtype=float)
    waves = numpy.atleast_2d(numpy.asarray(waves, dtype=float))
    if len(finals) != len(waves):
        raise DatasheetError(f"expected {len(waves)} final values, got {len(finals)}")
    latest = start
    for wave, final in zip(waves, finals):
        if final == 0:
            raise DatasheetError("final value is zero, band undefined")
        outside = (times >= start) & (numpy.abs(wave - final) > abs(final) * band)
        if not numpy.any(outside):
            continue
        last_out = times[outside][-1]
        if last_out >= times[-1]:
            raise DatasheetError("a wave is still outside its band at the end of the run")
        latest = max(latest, last_out)
    return float(latest - start)


# Slope change per degree between the coldest and the hottest point
def slope_drift(slopes):
    slopes = sorted(slopes)
    (cold, cold_slope), (hot, hot_slope) = slopes[0], slopes[-1]
    if hot == cold:
        raise DatasheetError("slope drift needs two temperatures")
    return (hot_slope - cold_slope) / (hot - cold)


# A loop case as ngspice wrote it (in1E-09) in engineering form (in_1n)
def case_name(text):
    match = re.match(r"^([a-z]+)([0-9.]+[eE][-+]?[0-9]+)$", text)
    if not match:
        return text
    prefix, value = match.group(1), float(match.group(2))
    for scale, suffix in ((1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if value >= scale * 0.999:
            return f"{prefix}_{value / scale:g}{suffix}"
    return f"{prefix}_{value:g}"


# Worst margin of every loop of a bench, from pm_deg_PREFIX_LEVEL figures
def loop_margins(figures):
    loops = {}
    for name, value in figures.items():
        match = re.match(r"^pm_deg_([a-z]+)_?([0-9.]+[munp]?)$", name)
        if not match:
            continue
        prefix, level = match.groups()
        if prefix not in loops or value < loops[prefix][0]:
            loops[prefix] = (value, level)
    return loops


# A plot must show the data that the row was judged on
def agree(path, measured, printed, tolerance=1e-4):
    if printed is None:
        return
    if abs(measured - printed) > tolerance * max(1.0, abs(printed)):
        raise DatasheetError(f"{path}: measures {measured:.6g}, the run printed {printed:.6g}")


# ==================================================================
# Configuration and runs
# ==================================================================

def load_configuration(name):
    path = os.path.join(ROOT, "signoff", f"{name}.toml")
    try:
        with open(path, "rb") as handle:
            project = tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"missing configuration: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    limits = {}
    if "include" in project:
        include = os.path.join(ROOT, project["include"])
        try:
            with open(include, "rb") as handle:
                limits = tomllib.load(handle)
        except FileNotFoundError:
            raise DatasheetError(f"missing limits file: {include}") from None
    specs = []
    for origin, table in (("specification", limits), ("project", project)):
        for spec in table.get("spec", []):
            spec = dict(spec)
            spec["origin"] = origin
            specs.append(spec)
    return {"path": os.path.relpath(path, ROOT), "kind": limits.get("kind", project.get("kind")),
            "corners": limits.get("corner", []) + project.get("corner", []), "specs": specs}


class Run:
    def __init__(self, signoff_folder, name):
        self.name = name
        self.folder = os.path.join(signoff_folder, name)
        if not os.path.isdir(self.folder):
            raise DatasheetError(f"missing sign-off run: {self.folder}")
        report_path = os.path.join(self.folder, "report.json")
        self.report = read_json(report_path)
        for key in ("version", "verdict", "figures", "checks"):
            if key not in self.report:
                raise DatasheetError(f"{report_path}: no '{key}'")
        self.finished = datetime.datetime.fromtimestamp(
            os.path.getmtime(report_path), datetime.timezone.utc)
        self.values = read_values(os.path.join(self.folder, "spec", "values.csv"))
        self.configuration = load_configuration(name)
        self.sources = {}

    # Without the bench's folder only the values table says what ran
    def listed_source(self, bench):
        figures = {spec["name"]: spec.get("figure", "") for spec in self.configuration["specs"]}
        kinds = {value["netlist"] for value in self.values
                 if figures.get(value["row"], "").split(".")[0] == bench
                 or value["row"].startswith(bench + "_")}
        if kinds == {"layout"}:
            return "extracted"
        if kinds == {"schematic"}:
            return "schematic"
        return MISSING

    def describe(self):
        when = self.finished.strftime("%Y-%m-%d %H:%M UTC")
        return (f"configuration {self.configuration['path']} (kind "
                f"{self.configuration['kind']}), signoff {self.report['version']}, "
                f"finished {when}, verdict {self.report['verdict']}")

    def bench_folder(self, bench, corner):
        return os.path.join(self.folder, "spec", bench, corner)

    def has_bench(self, bench, corner):
        return os.path.isdir(self.bench_folder(bench, corner))

    def figures(self, bench, corner):
        folder = self.bench_folder(bench, corner)
        if not os.path.isdir(folder):
            return {}
        return folder_figures(folder)

    def pending(self):
        reasons = {}
        for check in self.report["checks"].values():
            for item in check.get("items", []):
                if "pending" in item:
                    reasons[item["name"]] = item["pending"]
        return reasons

    def source(self, bench):
        if bench == "model":
            return "model"
        return self.netlist_source(bench)

    # What a bench simulated, from the cells that signoff handed its deck
    # or command (the model bench's transistors)
    def netlist_source(self, bench):
        if bench in self.sources:
            return self.sources[bench]
        bench_root = os.path.join(self.folder, "spec", bench)
        if not os.path.isdir(bench_root):
            return self.listed_source(bench)
        corner = sorted(os.listdir(bench_root))[0]
        folder = os.path.join(bench_root, corner)
        extracted, schematic = set(), set()
        cells = os.path.join(folder, "cells.spice")
        if os.path.isfile(cells):
            # signoff heads each cell with comments, one of which says
            # how it was extracted ("extracted by Magic", "by the project")
            comments = []
            for line in read_text(cells, "cell netlist").splitlines():
                if line.startswith("*"):
                    comments.append(line[1:].strip())
                elif line.lower().startswith(".subckt") and comments:
                    cell = line.split()[1]
                    (extracted if any("extracted" in text for text in comments) else schematic).add(cell)
                    comments = []
        deck = os.path.join(folder, "run.sp")
        if os.path.isfile(deck):
            for line in read_text(deck, "deck").splitlines():
                match = re.match(r"^\.include\s+\S*xschem/(\w+)\.spice", line)
                if match:
                    schematic.add(match.group(1))
        if "core" in extracted and schematic:
            label = "extracted core, schematic blocks"
        elif extracted and schematic:
            label = f"extracted {', '.join(sorted(extracted))}, schematic blocks"
        elif extracted:
            label = "extracted"
        else:
            label = "schematic"
        self.sources[bench] = label
        return label


# ==================================================================
# Formatting
# ==================================================================

# Rounded half up from the printed figure, so 21.45 reads 21.5 as it
# does in the logs rather than the 21.4 of binary rounding
def fmt(value, digits=3):
    if value is None:
        return MISSING
    size = abs(value)
    if size == 0:
        return "0"
    decimals = max(0, digits - 1 - int(math.floor(math.log10(size))))
    quantum = decimal.Decimal(1).scaleb(-decimals)
    rounded = decimal.Decimal(repr(float(value))).quantize(quantum, rounding=decimal.ROUND_HALF_UP)
    return f"{rounded:f}"


def fmt_record(value, digits=3):
    if value is None:
        return "not recorded"
    if float(value).is_integer():
        return f"{value:.0f}"
    return fmt(value, digits)


def fmt_limit(value, unit):
    text = f"{value:g}"
    return f"{text}%" if unit == "%" else f"{text} {unit}"


def table(header, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(str(header[column])), *(len(row[column]) for row in rows))
              for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def heading(number_text, title):
    text = f"{number_text}. {title}"
    return ["", text, "=" * len(text), ""]


def figure(path, caption):
    return [f".. figure:: {path}", "   :width: 600px", "", f"   {caption}", ""]


def paragraph(text):
    return [text, ""]


# A pending reason without its pointers to project files
def reason_text(reason):
    clauses = [clause for clause in reason.split("; ")
               if not re.search(r"\b[\w.-]+/[\w.-]+\.\w+\b", clause)]
    return "; ".join(clauses)


def limit_text(spec):
    unit = spec.get("unit", "")
    if "max" in spec and "min" in spec:
        text = f"{spec['min']:g} to {fmt_limit(spec['max'], unit)}"
    elif "max" in spec:
        text = f"at most {fmt_limit(spec['max'], unit)}"
    elif "min" in spec:
        text = f"at least {fmt_limit(spec['min'], unit)}"
    else:
        text = "none"
    if spec.get("corners") and len(spec["corners"]) == 1:
        text += f" at {spec['corners'][0]}"
    temp = spec.get("at", {}).get("temp")
    if isinstance(temp, (int, float)):
        text += f", {temp:g} C"
    return text


def within(spec, value):
    if "max" in spec and value > spec["max"]:
        return False
    if "min" in spec and value < spec["min"]:
        return False
    return True


# ==================================================================
# Datasheet sections
# ==================================================================

class Datasheet:
    def __init__(self, signoff_folder, records_folder, output_folder):
        self.signoff_folder = signoff_folder
        self.records_folder = records_folder
        self.output = output_folder
        self.plots = os.path.join(output_folder, "plots")
        self.chunorm = Run(signoff_folder, "chunorm")
        self.core = Run(signoff_folder, "core")
        self.corners = [corner["name"] for corner in self.chunorm.configuration["corners"]]
        self.corner_temps = {corner["name"]: corner.get("temp")
                             for corner in self.chunorm.configuration["corners"]}
        self.lines = []

    def add(self, lines):
        self.lines.extend(lines)

    def values_of(self, run, row):
        return [value for value in run.values if value["row"] == row]

    # Figure of a bench at a corner, or None
    def figure(self, bench, corner, name, run=None):
        return (run or self.chunorm).figures(bench, corner).get(name)

    # ------------------------------------------------------------------
    def build(self):
        os.makedirs(self.plots, exist_ok=True)
        self.plot_files = {}
        self.make_plots()
        signoff_name = os.path.normpath(self.signoff_folder)
        self.add([
            ".. ------------------------------------------------------------------",
            ".. datasheet.rst  generated by doc/datasheet.py (make datasheet)",
            f"..                from the sign-off runs {signoff_name}/chunorm",
            f"..                and {signoff_name}/core. Do not edit by hand.",
            ".. ------------------------------------------------------------------",
            "",
            "=================",
            "Chunorm datasheet",
            "=================",
        ])
        self.description()
        self.pins()
        self.results()
        self.area()
        self.power()
        self.rssi()
        self.dynamics()
        self.model()
        return "\n".join(self.lines).rstrip() + "\n"

    # ------------------------------------------------------------------
    def description(self):
        self.add(heading(1, "Description"))
        self.add(paragraph(
            "Chunorm is a four-channel current-mode normalizer IP for a sub-GHz "
            "wake-up receiver on SKY130. It scales four detector currents of 1 nA "
            "to 1 uA by one shared gain, so that the four outputs always sum to "
            "Itot = 1 uA, and it buffers the log of the total input as an RSSI "
            "voltage into 2 pF. There is no trim."))
        self.add(paragraph(
            "The normalizer is the translinear circuit of Vittoz, \"Analog VLSI "
            "signal processing: why, where and how?\", section \"Collective "
            "computation\". Each translinear device is a pfet_01v8_hvt in weak "
            "inversion with its source tied to its own n-well. The input devices "
            "share a well at the rail VR and the output devices share one at the "
            "common node VC, which is buffered as RSSI. A conveyor per channel holds "
            "its detector at VREF and drives the gate line, every translinear drain "
            "is held by a regulated cascode so that drain effects are common to all "
            "channels, and a low-voltage-cascode NMOS mirror per channel delivers "
            "the output current."))

    # ------------------------------------------------------------------
    def pins(self):
        self.add(heading(2, "Pins and operating conditions"))
        self.add(paragraph("The IP has the pins below."))
        self.add(table(["Pin", "Direction", "Level", "Function"], [
            ["VDD, VSS", "supply", "1.62 to 1.98 V, 0 V", "supply and substrate"],
            ["VREF", "input", "0.30 V", "detector reference, sets the IN level"],
            ["IREF", "input", "1.00 uA drawn out of the pin", "reference current, sets Itot and every bias"],
            ["IN1 to IN4", "input", "held at VREF", "detector currents"],
            ["OUT1 to OUT4", "output", "sink", "normalized currents"],
            ["RSSI", "output", "VC, buffered", "log of the total input"],
        ]))
        self.add(paragraph("Every figure in this datasheet holds under the operating conditions below."))
        self.add(table(["Condition", "Range"], [
            ["Supply VDD", "1.62 to 1.98 V"],
            ["Temperature", "0 to 70 C"],
            ["Input current, each channel", "1 nA to 1 uA"],
            ["Reference current IREF", "1 uA"],
            ["Detector source", "1 GOhm and 1 pF to VREF"],
            ["Output load", "diode-connected pfet_01v8 (W 4 um, L 1 um) per output"],
            ["RSSI load", "2 pF"],
        ]))
        rows = []
        for corner in self.chunorm.configuration["corners"]:
            extra = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap") if key in corner)
            rows.append([corner["name"], corner.get("process", ""), f"{corner.get('vdd', '')} V",
                         f"{corner.get('temp', '')} C", extra or "typical"])
        self.add(paragraph("The sign-off corners are listed in the table below."))
        self.add(table(["Corner", "Process", "Supply", "Temperature", "Passives"], rows))

    # ------------------------------------------------------------------
    def spec_row(self, run, spec):
        found = self.values_of(run, spec["name"])
        cells = []
        for corner in self.corners:
            here = [value for value in found if value["corner"] == corner]
            parts = []
            for value in here:
                text = fmt(value["value"])
                if len(here) > 1 and value["temp"] is not None:
                    text += f" ({value['temp']:g} C)"
                parts.append(text)
            cells.append(", ".join(parts))
        if not found:
            status = MISSING
        else:
            missed = sorted({value["corner"] for value in found if not within(spec, value["value"])},
                            key=lambda name: self.corners.index(name) if name in self.corners else 99)
            if not missed:
                status = "met"
            elif len(missed) == len({value["corner"] for value in found}):
                status = "missed"
            else:
                status = "missed at " + ", ".join(missed)
        bench = spec["figure"].split(".")[0]
        source = run.source(bench) if found or bench == "model" else ""
        return [spec["name"], limit_text(spec)] + cells + [status, run.name, source]

    def results(self):
        self.add(heading(3, "Results"))
        self.add(paragraph("The figures of this datasheet come from the two sign-off runs "
                           "listed below."))
        self.add(table(["Run", "Contents", "Configuration"], [
            ["chunorm", "whole circuit", self.chunorm.describe()],
            ["core", "drawn core and Itot source", self.core.describe()],
        ]))
        self.add(paragraph(self.run_agreement()))
        self.add(paragraph(
            "The source column says what was simulated. \"Extracted core, schematic "
            "blocks\" is the whole circuit with the core and the Itot source extracted "
            "from their layout and the other blocks as schematics, and \"model\" is the "
            "model bench. A blank cell is a corner at which the row is not judged."))
        header = ["Row", "Limit"] + self.corners + ["Status", "Run", "Source"]
        binding, extra = [], []
        for run in (self.chunorm, self.core):
            for spec in run.configuration["specs"]:
                row = self.spec_row(run, spec)
                if spec["origin"] == "specification" and not spec.get("stretch"):
                    binding.append(row)
                else:
                    extra.append(row + ["stretch" if spec.get("stretch") else "project"])
        self.add(paragraph("The table below holds every binding row of the specification."))
        self.add(table(header, binding))
        if "share" in self.plot_files:
            self.add(figure(self.plot_files["share"],
                            "Share error of the worst output over the share patterns at each "
                            f"corner, with the 3% and 5% limits (chunorm run, share bench, "
                            f"{self.chunorm.source('share')})."))
        self.add(paragraph("The stretch rows of the specification and the rows that the project "
                           "adds for cases found in review are given in the table below. They "
                           "are printed and gate nothing (stretch) or are held like binding "
                           "rows (project)."))
        self.add(table(header + ["Kind"], extra))
        about = []
        for run in (self.chunorm, self.core):
            for spec in run.configuration["specs"]:
                notes = sorted({value["note"] for value in self.values_of(run, spec["name"]) if value["note"]})
                conditions = [ROW_CONDITIONS[spec["name"]]] if spec["name"] in ROW_CONDITIONS else []
                about.append([spec["name"], ", ".join([spec.get("about", "")] + conditions + notes)])
        self.add(paragraph("Each row is measured as described in the table below."))
        self.add(table(["Row", "Measurement"], about))
        pending = {**self.chunorm.pending(), **self.core.pending()}
        if pending:
            self.add(paragraph("The rows below are not met in these runs and stand in the "
                               "pending list with the reason given. The attempts made on "
                               "each are recorded in the design failures document."))
            self.add(table(["Row", "Reason"], [[name, reason_text(reason)]
                                               for name, reason in sorted(pending.items())]))

    # The two runs must have judged the same sources
    def run_agreement(self):
        first = self.chunorm.report.get("inputs", {})
        second = self.core.report.get("inputs", {})
        common = sorted(set(first) & set(second))
        if not common:
            return "The two runs record no common input files, so their sources cannot be compared."
        differ = [name for name in common if first[name] != second[name]]
        if differ:
            return (f"The two runs differ in {len(differ)} of their {len(common)} common input "
                    f"files ({', '.join(differ)}), so they were not made from one revision.")
        return (f"The two runs share {len(common)} input files with identical contents, so "
                "they were made from one revision.")

    # ------------------------------------------------------------------
    def gate_area(self):
        path = os.path.join(self.core.folder, "netlists", "core.spice")
        text = read_text(path, "extracted core")
        width = {}
        lengths = set()
        dummy_area = 0.0
        for count, line in enumerate(text.splitlines(), 1):
            fields = line.split()
            if not fields or not fields[0].upper().startswith("X") or "pfet_01v8_hvt" not in line:
                continue
            match_w = re.search(r"\bw=([0-9.eE+-]+)", line)
            match_l = re.search(r"\bl=([0-9.eE+-]+)", line)
            if len(fields) < 6 or not match_w or not match_l:
                raise DatasheetError(f"{path}:{count}: cannot read device: {line}")
            drain, gate, source = fields[1:4]
            w = number(match_w.group(1), f"{path}:{count}")
            length = number(match_l.group(1), f"{path}:{count}")
            well = source if source in ("VR", "VC") else drain
            if not re.match(r"^G[1-4]$", gate):
                dummy_area += w * length
                continue
            lengths.add(length)
            key = (gate, "Min" if well == "VR" else "Mout")
            width[key] = width.get(key, 0.0) + w
            width[(key, "area")] = width.get((key, "area"), 0.0) + w * length
        if not width:
            raise DatasheetError(f"{path}: no translinear devices found")
        return width, lengths, dummy_area

    def area(self):
        self.add(heading(4, "Area"))
        width, lengths, dummy_area = self.gate_area()
        rows = []
        total = 0.0
        for channel in range(1, 5):
            gate = f"G{channel}"
            w_in = width.get((gate, "Min"), 0.0)
            w_out = width.get((gate, "Mout"), 0.0)
            area = width.get(((gate, "Min"), "area"), 0.0) + width.get(((gate, "Mout"), "area"), 0.0)
            total += area
            rows.append([str(channel), fmt_record(w_in), fmt_record(w_out), fmt(area / 1e6, 3)])
        rows.append(["Total", "", "", fmt(total / 1e6, 3)])
        length_text = ", ".join(f"{length:g}" for length in sorted(lengths))
        self.add(paragraph(
            f"The translinear devices are pfet_01v8_hvt at L {length_text} um. The table "
            "below gives their drawn gate width and area per channel, read from the "
            "extracted core netlist of the core run."))
        self.add(table(["Channel", "Min W (um)", "Mout W (um)", "Gate area (mm2)"], rows))
        self.add(paragraph(f"The dummy fingers add {fmt(dummy_area / 1e6, 3)} mm2 of gate."))
        figures = self.core.report["figures"]
        core_area = figures.get("core.area_um2")
        itot_area = figures.get("itot.area_um2")
        rows = [["Core", fmt(core_area / 1e6) if core_area else MISSING],
                ["Itot source", fmt(itot_area / 1e6, 2) if itot_area else MISSING]]
        self.add(paragraph("The drawn cells take the area below (core run, layout)."))
        self.add(table(["Cell", "Area (mm2)"], rows))
        if core_area:
            ratio = core_area / 1e6 / CORE_BUDGET_MM2
            verdict = "within" if ratio <= 1 else f"{fmt(100 * (ratio - 1), 2)}% over"
            self.add(paragraph(f"The drawn core is {verdict} its budget of {CORE_BUDGET_MM2} mm2."))
        layout = os.path.join(ROOT, "doc", "core_layout.png")
        if os.path.isfile(layout):
            self.add(figure(os.path.relpath(layout, self.output),
                            "Drawn core, with the four translinear pairs in common centroid "
                            "in each well (core run, layout)."))

    # ------------------------------------------------------------------
    def power(self):
        self.add(heading(5, "Power"))
        figures = self.chunorm.figures("power", "tt")
        source = self.chunorm.source("power")
        if not figures:
            self.add(paragraph(f"The power bench is {MISSING}."))
            return
        self.add(paragraph(
            "The table below gives the power from VDD at tt with every input at 1 uA, "
            f"by block (chunorm run, power bench, {source})."))
        total = figures.get("p_uw")
        rows = []
        for key, label in POWER_BLOCKS:
            value = figures.get(key)
            share = f"{100 * value / total:.1f}" if value is not None and total else ""
            rows.append([label, fmt(value), share])
        rows.append(["Total", fmt(total), "100" if total else ""])
        self.add(table(["Block", "Power (uW)", "Share (%)"], rows))
        if total is not None:
            self.add(paragraph(f"The limit is 65 uW and the design budget {fmt(POWER_BUDGET_UW)} uW."))

    # A table of figures, or one sentence when the run holds none of them
    def figure_table(self, intro, header, rows, what, first=1):
        if all(cell == MISSING for row in rows for cell in row[first:]):
            verb = "" if what.endswith(" are") else " is"
            self.add(paragraph(f"{what}{verb} {MISSING}."))
            return
        self.add(paragraph(intro))
        self.add(table(header, rows))

    # ------------------------------------------------------------------
    def rssi(self):
        self.add(heading(6, "RSSI"))
        source = self.chunorm.source("rssi")
        rows = []
        for corner in self.corners:
            figures = self.chunorm.figures("rssi", corner)
            rows.append([corner, fmt(figures.get("slope_mv_per_decade")),
                         fmt(figures.get("lin_db"), 2), fmt(figures.get("lin_wide_db"), 2)])
        self.figure_table(
            "RSSI falls by n UT ln 10 for every decade of total input. The table below "
            "gives its slope and its departure from the best straight line at each corner "
            f"(chunorm run, rssi bench, {source}). The limit is 1 dB from 4 nA to 4 uA "
            "total, and 1.2 nA is the stretch row's lower end.",
            ["Corner", "Slope (mV/decade)", "4 nA to 4 uA (dB)", "1.2 nA to 4 uA (dB)"], rows,
            "The rssi bench")

        slopes = sorted((value["temp"] if value["temp"] is not None else self.corner_temps.get(value["corner"]),
                         value["value"]) for name in ("rssi_slope", "rssi_slope_temps")
                        for value in self.values_of(self.chunorm, name)
                        if value["corner"] == "tt")
        if slopes:
            self.add(paragraph(f"The slope at tt over temperature is given below "
                               f"(chunorm run, rssi bench, {source})."))
            self.add(table(["Temperature (C)", "Slope (mV/decade)"],
                           [[f"{temp:g}", fmt(slope)] for temp, slope in slopes]))
            if len(slopes) >= 2 and slopes[-1][0] != slopes[0][0]:
                drift = slope_drift(slopes)
                middle_temp, middle = min(slopes, key=lambda pair: abs(pair[0] - 27))
                self.add(paragraph(
                    f"The slope changes by {fmt(drift)} mV/decade per C between "
                    f"{slopes[0][0]:g} and {slopes[-1][0]:g} C, which is "
                    f"{fmt(100 * drift / middle, 2)}% of the slope at {middle_temp:g} C per C."))
        else:
            self.add(paragraph(f"The slope at tt over temperature (rssi_slope rows) is {MISSING}."))
        if "rssi" in self.plot_files:
            self.add(figure(self.plot_files["rssi"],
                            f"RSSI against total input with the best straight line from 4 nA "
                            f"to 4 uA (chunorm run, rssi bench, {source})."))

    # ------------------------------------------------------------------
    def dynamics(self):
        self.add(heading(7, "Dynamics"))
        settle = self.chunorm.source("settle")
        rows = self.corner_rows([
            ("Settling, 25 to 250 nA (us)", "settle.t_us", 1),
            ("Falling outputs alone (us)", "settle.t_fall_us", 1),
            ("Stepped output alone (us)", "settle.t_step_us", 1),
            ("Step back, 250 to 25 nA (us)", "settle.t_down_us", 1),
            ("Recovery over the steps bench's five steps (ms)", "steps.recovery_ms", 1),
            ("Start-up (ms)", "startup.t_us", 1e-3),
            ("Start-up from zero current (ms)", self.spec_figure("startup_zero", "startup_zero.t_us"), 1e-3)])
        self.figure_table(
            "Settling is the time until every output is within 5% of its final value after "
            "IN4 steps from 25 to 250 nA with the others at 25 nA, and the step back is the "
            "return to 25 nA. The falling outputs (OUT1 to OUT3) and the stepped output (OUT4) "
            "are also timed alone on the step up. Recovery is the slowest of the five steps "
            "of the steps bench, which takes the inputs from (1, 10, 100, 1000) nA to "
            "(1000, 100, 10, 1), (1, 1, 1, 1), (1000, 1000, 1000, 1), (100, 1, 1, 1) and "
            "(1000, 1000, 1000, 1000) nA in turn. A step that takes one output from near 1 uA "
            "to 0.33 nA recovers more slowly than these. Start-up is timed from a supply ramp of "
            f"{STARTUP_RAMP}, and the slowest of its input patterns is given. Start-up from a "
            "1 us ramp whose detector currents rise with the supply misses the 5 ms row. The "
            "zero-current start begins with every output cascode off. The table below gives "
            f"these times (chunorm run, {settle}).",
            ["Figure"] + self.corners, rows, "The settle, steps and startup benches are")
        if "settle" in self.plot_files:
            self.add(figure(self.plot_files["settle"],
                            f"Output currents at tt as IN4 steps from 25 to 250 nA and back, with "
                            f"both steps marked (chunorm run, settle bench, {settle})."))

        isolated = self.chunorm.source("settle_core")
        rows = self.corner_rows([
            ("Falling outputs (us)", "settle_core.t_fall_us", 1),
            ("Stepped output (us)", "settle_core.t_step_us", 1),
            ("Core currents, falling (us)", "settle_core.core_fall_us", 1),
            ("Core current, stepped (us)", "settle_core.core_step_us", 1),
            ("Quiet gate-line kick (mV)", "settle_core.gate_kick_mv", 1),
            ("Quiet gate lines within 1 mV (us)", "settle_core.gate_1mv_us", 1)])
        self.figure_table(
            "The isolating bench (settle_core) repeats the step up with gate line 4 handed at "
            "the step from its conveyor to an ideal source at its settled level, a source that "
            "exists in the testbench only. Without the stepped channel's gate-line loop, what "
            "remains is the settling of the core, VC, the drain nodes and the mirrors. The "
            "core currents are sensed between the core and the mirrors, and the "
            "kick is the largest departure of the quiet gate lines G1 to G3 from their final "
            "level. The table below gives the 5% settling times and the kick "
            f"(chunorm run, settle_core bench, {isolated}).",
            ["Figure"] + self.corners, rows, "The isolating bench (settle_core)")

        history = self.chunorm.source("settle_history")
        rows = self.corner_rows([
            ("Every output (us)", "settle_history.t_us", 1),
            ("Falling outputs (us)", "settle_history.t_fall_us", 1),
            ("Stepped output (us)", "settle_history.t_step_us", 1),
            ("Neutralizer margin before the step (V)", "settle_history.n_margin_v", 1),
            ("Neutralizers in range after the ramp (ms)", "settle_history.n_range_us", 1e-3)])
        self.figure_table(
            "The settle-after-history bench (settle_history) ramps the supply from 0 V with "
            "inputs of 1 uA, 1 nA, 1 nA and 1 nA, moves every input to 25 nA at 5 ms and steps "
            "IN4 from 25 to 250 nA at 6 ms. The margin is the least distance of any drain "
            "neutralizer's output from VDD or from its tail node just before that step, and "
            "the last figure is the time after the ramp from which every neutralizer stays "
            "at least 0.1 V inside both. The table below gives its settling times and margins "
            f"(chunorm run, settle_history bench, {history}).",
            ["Figure"] + self.corners, rows, "The settle-after-history bench (settle_history)")

        paths = self.start_paths()
        share = self.chunorm.source("share")
        rows = self.corner_rows([(f"Largest current, {figure_name.split('.', 1)[1]} ({unit})", figure_name, 1)
                                 for figure_name, _, unit in paths])
        named = [row for _, row, _ in paths if row]
        row_text = f" (row {', '.join(named)})" if named else ""
        if rows:
            self.figure_table(
                "The start-up path carries the current below at its largest over the share "
                f"patterns{row_text} (chunorm run, share bench, {share}).",
                ["Figure"] + self.corners, rows, "The start-up path current")
        else:
            self.add(paragraph(f"The start-up path current is {MISSING}."))

        rows = []
        for bench in ("loop_buffer", "loop_conveyor", "loop_rail", "loop_regulator"):
            spec = next((spec for spec in self.chunorm.configuration["specs"]
                         if spec.get("figure") == f"{bench}.pm_deg"), None)
            limit = f"{spec['min']:g}" if spec and "min" in spec else ""
            per_corner = {corner: loop_margins(self.chunorm.figures(bench, corner))
                          for corner in self.corners}
            prefixes = sorted({prefix for loops in per_corner.values() for prefix in loops})
            for prefix in prefixes:
                cells = []
                for corner in self.corners:
                    margin = per_corner[corner].get(prefix)
                    cells.append(f"{fmt(margin[0])} ({margin[1]})" if margin else MISSING)
                rows.append([LOOP_NAMES.get((bench, prefix), f"{bench} {prefix}"), limit] + cells)
        self.figure_table(
            "Every loop is opened by a Tian probe on its port pair and measured at several "
            "currents. The table below gives each loop's lowest phase margin in degrees and, "
            "in parentheses, the current at which it occurs (chunorm run, "
            f"{self.chunorm.source('loop_conveyor')}).",
            ["Loop", "Limit (deg)"] + self.corners, rows, "The loop benches are", first=2)
        if "loops" in self.plot_files:
            self.add(figure(self.plot_files["loops"],
                            "Loop gain and phase at tt of the case that sets each loop's margin "
                            f"(chunorm run, {self.chunorm.source('loop_conveyor')})."))

    # One row per figure ("bench.name"), one cell per corner
    def corner_rows(self, entries):
        rows = []
        for label, figure_name, scale in entries:
            bench, name = figure_name.split(".", 1)
            cells = []
            for corner in self.corners:
                value = self.figure(bench, corner, name)
                cells.append(fmt(value * scale if value is not None else None))
            rows.append([label] + cells)
        return rows

    # The figure that a row of the configuration judges
    def spec_figure(self, row, default):
        for spec in self.chunorm.configuration["specs"]:
            if spec["name"] == row and spec.get("figure"):
                return spec["figure"]
        return default

    # The rows on the start-up path's current, or failing those the
    # figures that the share bench printed for it
    def start_paths(self):
        paths = [(spec["figure"], spec["name"], spec.get("unit", "pA"))
                 for spec in self.chunorm.configuration["specs"]
                 if spec.get("figure", "").startswith("share.start_path_")]
        if paths:
            return sorted(set(paths))
        printed = {name for corner in self.corners for name in self.chunorm.figures("share", corner)
                   if name.startswith("start_path_")}
        return [(f"share.{name}", None, "pA") for name in sorted(printed)]

    # ------------------------------------------------------------------
    def model(self):
        self.add(heading(8, "Model"))
        self.add(paragraph(
            "The Verilog-A model, run under OpenVAF, holds each input at VREF and follows the "
            "transistors through three lags. Each gate line tracks its input current I_i with "
            "a lag of qgate / I_i, because the conveyor loop integrates its own current error. "
            "The weights of the channels follow the pair law g(I) = (I + Ioff)^alpha, where "
            "alpha = alpha0 + alpha1 ln(sum I / Itot) is the ratio of the slope factors of the "
            "input and output devices. Their gate drives differ by VR - VC, which moves with "
            "the input sum, so alpha carries the moderate-inversion term."))
        self.add(paragraph(
            "VC brings the current that the output devices draw back to Itot with a lag tauvc. "
            "Until VC settles, that current moves with the weights of the channels, and the "
            "outputs and RSSI move with it. Settled, the shares are "
            "Iout_i = Itot (1 + delta_i) g(I_i) / sum_j (1 + delta_j) g(I_j) and "
            "RSSI = VR0 - n UT ln(sum I / Itot). Each output reaches its pin through its own "
            "drain node, with a lag of qdrain / Iout."))
        self.add(paragraph(
            "The static parameters (Itot, delta_i, Ioff, alpha0, alpha1, n and VR0) are fitted "
            "to operating points of the transistors off the share grid. The dynamic ones come "
            "from AC runs of the transistors at both ends of the settling step. The gate-line "
            "lag is read at the -3 dB frequency of gate line 4 against IN4, and the lags of VC "
            "and of the drain nodes as group delays against a current into VC. qgate and qdrain "
            "are these lags times the node's current, in geometric mean over the operating "
            "points, and tauvc is the mean lag of VC. The model is compared with the "
            "transistors over every pattern of the share bench, whose worst gap is the "
            "agreement figure, and on the step of IN4 from 25 to 250 nA and back, whose worst "
            "relative difference of the 5% settling times is the settle gap."))

        transistors = self.chunorm.netlist_source("model")
        rows = []
        for label, name, source in [
                ("qgate (pC)", "qgate_pc", "model"),
                ("tauvc (us)", "tauvc_us", "model"),
                ("qdrain (pC)", "qdrain_pc", "model"),
                ("Settling up, transistors (us)", "tran_up_us", transistors),
                ("Settling up, model (us)", "model_up_us", "model"),
                ("Settling down, transistors (us)", "tran_down_us", transistors),
                ("Settling down, model (us)", "model_down_us", "model"),
                ("Settle gap (%)", "settle_gap_pct", "model"),
                ("Stepped output lag at 250 nA (us)", "tau_us", transistors)]:
            rows.append([label, source] + [fmt(self.figure("model", corner, name))
                                           for corner in self.corners])
        self.figure_table(
            "The dynamic parameters (qgate, tauvc and qdrain), the settling times of model and "
            "transistors and the settle gap come from the model bench of the chunorm run and are "
            "given below per corner. The source column says model for the "
            "model's figures and names the netlist of the transistor figures. The last row is "
            "the small-signal lag of OUT4 against IN4 with IN4 at 250 nA, a transistor figure "
            "that the model does not use.",
            ["Figure", "Source"] + self.corners, rows, "The model bench", first=2)

        self.model_verdict("model_settle_gap", "settle_gap_pct", 25,
                           "The model's 5% settling times differ from the transistors' by at most "
                           "{value}% at tt against a limit of {limit}%, so the row is {verdict} "
                           "(chunorm run, model).")
        self.model_verdict("model_agreement", "gap_pct", 1.5,
                           "The model agrees with the transistors within {value} points of share "
                           "error at tt against a limit of {limit} points, so the row is {verdict} "
                           "(chunorm run, model).")

        records = self.record("model_parameters.csv", MODEL_HEADER)
        if records is None:
            self.add(paragraph("The static model parameters are not recorded yet."))
        else:
            rows = [[record["corner"]]
                    + [fmt_record(record[name], {"itot_na": 4, "alpha0": 6}.get(name, 3))
                       for name in STATIC_PARAMETERS]
                    + [fmt_record(record["gap_pct"]), record["date"]]
                    for record in records]
            self.add(paragraph(
                "The static parameters per corner are given below. They come from the model "
                "parameter records of the last long sweep (make sweep-long), not from the "
                "chunorm run, with the date of each record and the agreement gap of that sweep "
                "(model, long-sweep records). The tau column of the records is not a parameter "
                "of the present model and is not given."))
            self.add(table(["Corner", "Itot (nA)", "delta1 (%)", "delta2 (%)", "delta3 (%)",
                            "delta4 (%)", "Ioff (pA)", "alpha0", "alpha1", "n", "VR0 (V)",
                            "Gap (points)", "Date"], rows))

        sweep = self.record("sweep_long.csv", SWEEP_HEADER)
        if sweep is None:
            self.add(paragraph("The long sweep (make sweep-long) has no recorded results yet."))
            return
        limits = {spec["name"]: spec for spec in self.chunorm.configuration["specs"]}
        rows = []
        seconds = 0.0
        for record in sweep:
            share_limit = limits.get("share_typ" if record["corner"] == "tt" else "share_corners", {"max": 5})
            rssi_limit = limits.get("rssi_linearity", {"max": 1})
            misses = []
            if record["share_err_pct"] is None or record["rssi_lin_db"] is None:
                status = "no figure"
            else:
                if not within(share_limit, record["share_err_pct"]):
                    misses.append("share")
                if not within(rssi_limit, record["rssi_lin_db"]):
                    misses.append("RSSI")
                status = "missed " + " and ".join(misses) if misses else "met"
            seconds += record["seconds"] or 0.0
            minutes = record["seconds"] / 60.0 if record["seconds"] is not None else None
            rows.append([record["corner"], fmt_record(record["patterns"]), fmt_record(record["seed"]),
                         fmt_record(record["share_err_pct"]), record["worst_pattern"] or "not recorded",
                         fmt_record(record["rssi_lin_db"], 2), fmt_record(record["rssi_points"]),
                         fmt_record(minutes), status, record["date"]])
        self.add(paragraph(
            "The long sweep (make sweep-long) runs the model outside CI over the share "
            "patterns and RSSI points counted below. Its recorded results are given with "
            "every failure (model, long-sweep records)."))
        self.add(table(["Corner", "Patterns", "Seed", "Share error (%)", "Worst pattern",
                        "RSSI linearity (dB)", "RSSI points", "Minutes", "Status", "Date"], rows))
        self.add(paragraph(f"The recorded sweeps took {fmt(seconds / 60.0)} minutes in all."))

    # A tt row of the model bench, from the values table or else the
    # bench's own figure
    def model_verdict(self, row, name, default_limit, text):
        found = [value for value in self.values_of(self.chunorm, row) if value["corner"] == "tt"]
        value = found[0]["value"] if found else self.figure("model", "tt", name)
        spec = next((spec for spec in self.chunorm.configuration["specs"]
                     if spec["name"] == row), {"max": default_limit})
        if value is None:
            self.add(paragraph(f"The {row} row is {MISSING}."))
            return
        verdict = "met" if within(spec, value) else "missed"
        self.add(paragraph(text.format(value=fmt(value), limit=f"{spec.get('max'):g}",
                                       verdict=verdict)))

    def record(self, name, header):
        if not self.records_folder:
            return None
        path = os.path.join(self.records_folder, name)
        if not os.path.exists(path):
            return None
        return read_record(path, header)

    # ==================================================================
    # Plots
    # ==================================================================
    def save(self, figure_handle, name):
        path = os.path.join(self.plots, f"{name}.png")
        figure_handle.tight_layout()
        figure_handle.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
        pyplot.close(figure_handle)
        self.plot_files[name] = os.path.relpath(path, self.output)

    # labels, grid and legend of a one-axis plot, then the file
    def finish(self, figure_handle, axes, name, xlabel, ylabel, which="major"):
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.grid(True, which=which, alpha=0.3)
        axes.legend()
        self.save(figure_handle, name)

    def make_plots(self):
        self.plot_share()
        self.plot_rssi()
        self.plot_settle()
        self.plot_loops()

    def plot_share(self):
        series = []
        for corner in self.corners:
            if self.chunorm.has_bench("share", corner):
                path = os.path.join(self.chunorm.bench_folder("share", corner), "share.dat")
                rows = read_rows(path, "point", 8)
                agree(path, share_error(rows), self.figure("share", corner, "err_pct"))
                series.append((corner, pattern_errors(rows)))
        if not series:
            return
        handle, axes = pyplot.subplots(figsize=PLOT_SIZE)
        for corner, errors in series:
            axes.plot(numpy.arange(1, len(errors) + 1), errors, marker="o", markersize=3, label=corner)
        for level in (-5, 5):
            axes.axhline(level, color="red", linewidth=0.8, linestyle="--")
        for level in (-3, 3):
            axes.axhline(level, color="gray", linewidth=0.8, linestyle=":")
        self.finish(handle, axes, "share", "Share pattern", "Worst share error (%)")

    def plot_rssi(self):
        handle, axes = pyplot.subplots(figsize=PLOT_SIZE)
        drawn = False
        for corner in self.corners:
            if not self.chunorm.has_bench("rssi", corner):
                continue
            path = os.path.join(self.chunorm.bench_folder("rssi", corner), "rssi.dat")
            rows = read_rows(path, "point", 2)
            linearity, slope_mv = rssi_line(rows, 4e-9, 4e-6)
            agree(path, linearity, self.figure("rssi", corner, "lin_db"))
            agree(path, slope_mv, self.figure("rssi", corner, "slope_mv_per_decade"))
            inside = (rows[:, 0] >= 4e-9 * 0.999) & (rows[:, 0] <= 4e-6 * 1.001)
            slope, intercept = best_line(20 * numpy.log10(rows[inside, 0]), rows[inside, 1])
            line = axes.semilogx(rows[:, 0], rows[:, 1], marker="o", markersize=3, linestyle="none", label=corner)
            span = numpy.array([4e-9, 4e-6])
            axes.semilogx(span, intercept + slope * 20 * numpy.log10(span), color=line[0].get_color(), linewidth=0.8)
            drawn = True
        if not drawn:
            pyplot.close(handle)
            return
        self.finish(handle, axes, "rssi", "Total input (A)", "RSSI (V)", which="both")

    def plot_settle(self):
        if not self.chunorm.has_bench("settle", "tt"):
            return
        folder = self.chunorm.bench_folder("settle", "tt")
        data = os.path.join(folder, "settle.dat")
        final = os.path.join(folder, "settle.final")
        times, waves = read_wrdata(data, 4)

        # the step up, then the step back where the run has one
        marks = []
        for edge_tag, final_tag, label, judged in [
                ("start", "final", "step up",
                 [("t_us", slice(0, 4)), ("t_fall_us", slice(0, 3)), ("t_step_us", slice(3, 4))]),
                ("down", "final_down", "step back", [("t_down_us", slice(0, 4))])]:
            edges = read_rows(final, edge_tag, 2, required=edge_tag == "start")
            if edges is None:
                continue
            start, end = edges[0]
            finals = read_rows(final, final_tag, 4)[0]
            step_times, step_waves = window(times, waves, start, end)
            for name, outputs in judged:
                measured = 1e6 * settle_time(step_times, step_waves[outputs], start, 0.05, finals[outputs])
                agree(data, measured, self.figure("settle", "tt", name))
            marks.append((start, label))

        handle, axes = pyplot.subplots(figsize=PLOT_SIZE)
        for index, wave in enumerate(waves, 1):
            axes.plot(times * 1e6, wave * 1e9, label=f"OUT{index}")
        low, high = axes.get_ylim()
        axes.set_ylim(low, high + 0.1 * (high - low))
        for start, label in marks:
            axes.axvline(start * 1e6, color="gray", linewidth=0.8, linestyle="--")
            axes.annotate(label, (start * 1e6, 1.0), xycoords=("data", "axes fraction"),
                          xytext=(3, -12), textcoords="offset points", fontsize=8, color="gray")
        self.finish(handle, axes, "settle", "Time (us)", "Output current (nA)")

    def plot_loops(self):
        cases = []
        for bench in ("loop_buffer", "loop_conveyor", "loop_rail", "loop_regulator"):
            if not self.chunorm.has_bench(bench, "tt"):
                continue
            folder = self.chunorm.bench_folder(bench, "tt")
            for prefix, (margin, level) in sorted(loop_margins(self.chunorm.figures(bench, "tt")).items()):
                for name in sorted(os.listdir(folder)):
                    if name.startswith("loop_") and name.endswith(".dat") \
                            and case_name(name[5:-4]).replace("_", "") == f"{prefix}{level}":
                        cases.append((LOOP_NAMES.get((bench, prefix), f"{bench} {prefix}") + f" ({level})",
                                      os.path.join(folder, name)))
        if not cases:
            return
        handle, (gain_axes, phase_axes) = pyplot.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
        for label, path in cases:
            frequencies, (gains, phases) = read_wrdata(path, 2)
            gain_axes.semilogx(frequencies, gains, label=label, linewidth=1)
            phase_axes.semilogx(frequencies, phases, linewidth=1)
        gain_axes.axhline(0, color="gray", linewidth=0.8)
        gain_axes.set_ylabel("Gain (dB)")
        phase_axes.set_ylabel("Phase (deg)")
        phase_axes.set_xlabel("Frequency (Hz)")
        for axes in (gain_axes, phase_axes):
            axes.grid(True, which="both", alpha=0.3)
        gain_axes.legend(fontsize=6, ncol=2)
        self.save(handle, "loops")


# ==================================================================
# Entry point
# ==================================================================

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the Chunorm datasheet from sign-off runs.")
    parser.add_argument("signoff", help="folder holding the chunorm and core runs")
    parser.add_argument("records", nargs="?", default=os.path.join(ROOT, "doc", "records"),
                        help="folder of the long-sweep records")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc"),
                        help="folder that receives datasheet.rst and plots/")
    options = parser.parse_args(arguments)
    try:
        sheet = Datasheet(options.signoff, options.records, options.output)
        text = sheet.build()
        with open(os.path.join(options.output, "datasheet.rst"), "w", encoding="utf-8") as handle:
            handle.write(text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {os.path.join(options.output, 'datasheet.rst')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
