"""Reader for ngspice wrdata tables, bench parameter files and the figures that benches print."""

import math
import re
from pathlib import Path

import numpy as np

from lica.errors import MeasurementError

# a figure as a bench prints it: "name = value"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")

    # wrdata ends every row with a newline, so a file without one was cut,
    # possibly inside a number that still parses.
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line has no newline, file is truncated")
    return path, [line.split() for line in text.splitlines() if line.strip()]


def _columns(path, header):
    """Group header names into (name, first column, is complex)."""
    columns = []
    index = 0
    while index < len(header):
        name = header[index]
        pair = index + 1 < len(header) and header[index + 1] == name
        columns.append((name, index, pair))
        index += 2 if pair else 1

    names = [name for name, _, _ in columns]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: header repeats {', '.join(repeated)}")
    return columns


def read_table(path, min_rows=2, expect=None):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns the vector names, scale first, and a dict of arrays: complex
    for a vector written as a real and imaginary column pair, real otherwise.
    expect, if given, is the exact list of names the header must hold.
    """
    path, rows = _read_text(path)

    header = rows[0]
    if any(_is_number(field) for field in header):
        raise MeasurementError(f"{path}: first line is not a header of vector names")
    columns = _columns(path, header)
    names = [name for name, _, _ in columns]
    if expect is not None and names != list(expect):
        raise MeasurementError(
            f"{path}: header names {' '.join(names)}, expected {' '.join(expect)}")

    # rows
    body = rows[1:]
    if len(body) < min_rows:
        raise MeasurementError(f"{path}: {len(body)} data rows, expected at least {min_rows}")
    values = np.empty((len(body), len(header)))
    for number, fields in enumerate(body, start=2):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(
                    f"{path}: line {number}, column {column + 1}: '{field}' is not a number"
                ) from None
            if not math.isfinite(value):
                raise MeasurementError(
                    f"{path}: line {number}, column {column + 1}: '{field}' is not finite")
            values[number - 2, column] = value

    # vectors
    data = {}
    for name, index, pair in columns:
        if pair:
            data[name] = values[:, index] + 1j * values[:, index + 1]
        else:
            data[name] = values[:, index]
    if columns[0][2]:
        raise MeasurementError(f"{path}: scale {names[0]} has two columns")
    if np.any(np.diff(data[names[0]]) <= 0):
        raise MeasurementError(f"{path}: scale {names[0]} is not strictly increasing")
    return names, data


def read_params(path, required):
    """Read a bench parameter file of 'name value' lines into floats."""
    path, rows = _read_text(path)
    params = {}
    for number, fields in enumerate(rows, start=1):
        if len(fields) != 2:
            raise MeasurementError(f"{path}: line {number} is not 'name value'")
        name, text = fields
        if name in params:
            raise MeasurementError(f"{path}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: {name} value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {name} value '{text}' is not finite")
        params[name] = value

    missing = [name for name in required if name not in params]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return params


def printed_figures(path):
    """The figures that a bench printed into its log, as name and the text of each value, in order."""
    text = Path(path).read_text(errors="replace")
    return [(match[1], match[2]) for match in map(FIGURE_LINE.match, text.splitlines()) if match]
