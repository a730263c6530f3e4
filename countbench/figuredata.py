"""Datasheet figure data."""

import csv
import glob
import math
import os
import re

import numpy

STAIRCASE_COLUMNS = ("time_s", "hold1_v", "hold2_v", "we_v")
DROOP_VECTORS = ("v(hold1_top)", "v(hold2_top)", "v(hold1_step)", "v(hold2_step)")
DROOP_COLUMNS = ("time_s", "hold1_top_v", "hold2_top_v", "hold1_step_v", "hold2_step_v")
RATE_COLUMNS = ("corner", "range", "rate_cps", "frames", "mean_error", "std_error")
RANGES = ("low", "high")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureDataError(ValueError):
    """A figure's input that is missing, garbled or incomplete."""


def number(text, where):
    """Return a finite float, or raise FigureDataError naming where the text came from."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FigureDataError("%s: '%s' is not a number" % (where, text)) from None
    if not math.isfinite(value):
        raise FigureDataError("%s: value %s is not finite" % (where, text))
    return value


def write_columns(path, names, columns):
    """Write equal-length columns to a CSV file with a header of names."""
    if len(names) != len(columns):
        raise FigureDataError("%s: %d names for %d columns" % (path, len(names), len(columns)))
    lengths = {len(column) for column in columns}
    if len(lengths) != 1:
        raise FigureDataError("%s: columns of unequal length %s" % (path, sorted(lengths)))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in zip(*columns):
            writer.writerow(["%.9g" % value for value in row])


def check_time(path, time):
    """Fail unless a time column rises from point to point."""
    if numpy.any(numpy.diff(time) <= 0):
        raise FigureDataError("%s: time does not rise from point to point" % path)


def read_columns(path, names):
    """Return {name: array} for the named columns of a numeric CSV file of two or more rows."""
    if not os.path.isfile(path):
        raise FigureDataError("%s: no such file" % path)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise FigureDataError("%s: empty file" % path)
    header = [name.strip() for name in rows[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise FigureDataError("%s: no column %s in header %s" % (path, ", ".join(missing), ",".join(header)))
    body = rows[1:]
    if len(body) < 2:
        raise FigureDataError("%s: %d data rows, two or more needed" % (path, len(body)))
    columns = {name: numpy.empty(len(body)) for name in names}
    for line, row in enumerate(body, start=2):
        if len(row) != len(header):
            raise FigureDataError("%s line %d: %d fields under a header of %d" % (path, line, len(row), len(header)))
        for name in names:
            columns[name][line - 2] = number(row[header.index(name)], "%s line %d" % (path, line))
    if "time_s" in columns:
        check_time(path, columns["time_s"])
    return columns


def wrdata_columns(path, vectors):
    """Return [time, vector, ...] from ngspice wrdata output written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise FigureDataError("%s: no such file" % path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise FigureDataError("%s: empty file" % path)
    header = [name.lower() for name in lines[0]]
    wanted = ["time"] + [vector.lower() for vector in vectors]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise FigureDataError("%s: no vector %s in header %s" % (path, ", ".join(missing), " ".join(header)))
    if len(lines) < 3:
        raise FigureDataError("%s: %d data rows, two or more needed" % (path, len(lines) - 1))
    columns = [numpy.empty(len(lines) - 1) for _ in wanted]
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise FigureDataError("%s line %d: %d fields under a header of %d" % (path, line, len(fields), len(header)))
        for column, name in zip(columns, wanted):
            column[line - 2] = number(fields[header.index(name)], "%s line %d" % (path, line))
    check_time(path, columns[0])
    return columns


def printed_figure(path, name):
    """Return the last value that a run log printed as 'name = number'."""
    if not os.path.isfile(path):
        raise FigureDataError("%s: no such file" % path)
    found = None
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match and match.group(1) == name:
                found = match.group(2)
    if found is None:
        raise FigureDataError("%s: no line '%s = ...'" % (path, name))
    return number(found, "%s, %s" % (path, name))


def sample_number(folder):
    """Return N of a run folder named CORNER_sample_N."""
    match = re.search(r"_sample_(\d+)$", folder)
    if not match:
        raise FigureDataError("%s is not a sample's run folder" % folder)
    return int(match.group(1))


def sample_figures(bench_folder, corner, name):
    """Return a figure of every mismatch sample of a bench at a corner, in sample order."""
    folders = glob.glob(os.path.join(bench_folder, "%s_sample_*" % corner))
    if not folders:
        raise FigureDataError("%s: no %s_sample_* run folders" % (bench_folder, corner))
    folders.sort(key=sample_number)
    numbers = [sample_number(folder) for folder in folders]
    if numbers != list(range(1, len(numbers) + 1)):
        raise FigureDataError("%s: samples %s are not numbered 1 to %d" % (bench_folder, numbers, len(numbers)))
    return numpy.array([printed_figure(os.path.join(folder, "run.log"), name) for folder in folders])


def recorded_value(values_path, row):
    """Return the one value that signoff's values.csv holds for a row."""
    if not os.path.isfile(values_path):
        raise FigureDataError("%s: no such file" % values_path)
    with open(values_path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if records and ("row" not in records[0] or "value" not in records[0]):
        raise FigureDataError("%s: no row and value columns" % values_path)
    values = [record["value"] for record in records if record["row"] == row]
    if len(values) != 1:
        raise FigureDataError("%s: %d values for row %s, one expected" % (values_path, len(values), row))
    return number(values[0], "%s, row %s" % (values_path, row))


def read_rate(path):
    """Return the rows of the model's rate record, each a dict with typed fields."""
    if not os.path.isfile(path):
        raise FigureDataError("%s: no such file; the model's rate record writes it" % path)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(name.strip() for name in rows[0]) != RATE_COLUMNS:
        raise FigureDataError("%s: header must be %s" % (path, ",".join(RATE_COLUMNS)))
    records = []
    for line, row in enumerate(rows[1:], start=2):
        where = "%s line %d" % (path, line)
        if len(row) != len(RATE_COLUMNS):
            raise FigureDataError("%s: %d fields, %d expected" % (where, len(row), len(RATE_COLUMNS)))
        corner, range_name = row[0].strip(), row[1].strip()
        if not corner or range_name not in RANGES:
            raise FigureDataError("%s: corner '%s' or range '%s' not understood" % (where, corner, range_name))
        rate, frames = number(row[2], where), number(row[3], where)
        mean_error, std_error = number(row[4], where), number(row[5], where)
        if rate <= 0 or frames < 1 or frames != int(frames) or std_error < 0:
            raise FigureDataError("%s: rate, frame count or spread out of range" % where)
        records.append({"corner": corner, "range": range_name, "rate_cps": rate, "frames": int(frames),
                        "mean_error": mean_error, "std_error": std_error})
    if not records:
        raise FigureDataError("%s: no data rows" % path)
    return records
