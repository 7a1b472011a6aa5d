"""Figures from ngspice output"""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


NAME = r"[A-Za-z_][A-Za-z0-9_]*"
NUMBER = r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf(?:inity)?)"

# the number must end at a space, a comma or the line end, so "1.2.3" is no figure
FIGURE_LINE = re.compile(rf"^\s*({NAME})\s*=\s*({NUMBER})(?=[\s,]|$)", re.IGNORECASE)


def read_figures(text):
    if text is None or not text.strip():
        raise MeasureError("no simulator output")

    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def figure(text_or_dict, name):
    if isinstance(text_or_dict, str):
        figures = read_figures(text_or_dict)
    else:
        figures = text_or_dict

    key = name.lower()
    if key not in figures:
        raise MeasureError(f"figure {key} missing from simulator output")
    value = float(figures[key])
    if not math.isfinite(value):
        raise MeasureError(f"figure {key} is {value}")
    return value


def read_table(path, columns):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()

        # skip the blank lines wrdata puts between sweeps
        if not tokens:
            continue

        if len(tokens) != columns:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        try:
            row = [float(token) for token in tokens]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value not finite")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path} holds no data")
    return np.array(rows, dtype=float)


def box_tc_ppm(temps, volts):
    temps = np.asarray(temps, dtype=float)
    volts = np.asarray(volts, dtype=float)

    # check the sweep
    if temps.ndim != 1 or volts.ndim != 1:
        raise MeasureError("box TC needs one-dimensional sweeps")
    if temps.size != volts.size:
        raise MeasureError(f"{temps.size} temperatures against {volts.size} voltages")
    if temps.size < 3:
        raise MeasureError(f"box TC needs at least 3 points, got {temps.size}")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(volts))):
        raise MeasureError("box TC input not finite")
    span = temps.max() - temps.min()
    if span == 0:
        raise MeasureError("temperature span is zero")
    mean = volts.mean()
    if mean == 0:
        raise MeasureError("mean voltage is zero")

    return float((volts.max() - volts.min()) / (mean * span) * 1e6)


def gain_error_lsb(error_fraction, bits=12):
    return error_fraction * 2**bits


def worst(values, kind):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasureError("no values to judge")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values not finite")

    # pick the index by the kind of limit
    if kind == "max":
        index = int(np.argmax(values))
    elif kind == "min":
        index = int(np.argmin(values))
    elif kind == "abs":
        index = int(np.argmax(np.abs(values)))
    else:
        raise ValueError(f"kind {kind!r} is not max, min or abs")

    return index, float(values[index])


RAW_HEADER = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points")


def read_rawfile(path, repeated_names=False):
    """Every point of an ASCII rawfile, as (names, kinds, rows)"""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    where = str(path)
    if re.search(rb"(?m)^Binary:", data):
        raise MeasureError(f"{where} is binary; the deck must set filetype=ascii before write")
    try:
        lines = data.decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise MeasureError(f"{where} is not ASCII text: {error}") from error

    # header
    header, number = {}, 0
    while number < len(lines) and lines[number].strip() != "Variables:":
        line = lines[number]
        number += 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in RAW_HEADER:
            raise MeasureError(f"{where}:{number}: unknown header line {line.strip()!r}")
        header[key] = value.strip()
    if number == len(lines):
        raise MeasureError(f"{where}: no Variables section")
    for key in ("flags", "no. variables", "no. points"):
        if key not in header:
            raise MeasureError(f"{where}: header has no {key!r} line")
    if "real" not in header["flags"].split():
        raise MeasureError(f"{where}: flags {header['flags']!r}, expected real")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError as error:
        raise MeasureError(f"{where}: {error}") from error
    if points < 1:
        raise MeasureError(f"{where}: {points} points")
    if count < 1:
        raise MeasureError(f"{where}: {count} variables")

    # variables
    names = []
    kinds = []
    seen = set()
    number += 1
    for index in range(count):
        if number >= len(lines):
            raise MeasureError(f"{where}: {index} of {count} variables listed")
        # split on tabs, because noise generator names hold spaces
        words = [word.strip() for word in lines[number].split("\t") if word.strip()]
        number += 1
        if len(words) < 3 or words[0] != str(index):
            raise MeasureError(f"{where}:{number}: variable {index} expected, got {lines[number - 1].strip()!r}")
        name = words[1].lower()
        if name in seen and not repeated_names:
            raise MeasureError(f"{where}:{number}: variable {name} listed twice")
        seen.add(name)
        names.append(name)
        kinds.append(words[2].lower())
    if number >= len(lines) or lines[number].strip() != "Values:":
        raise MeasureError(f"{where}:{number + 1}: Values section expected after {count} variables")

    # values, each point led by its index
    tokens = " ".join(lines[number + 1:]).split()
    width = count + 1
    if len(tokens) != points * width:
        raise MeasureError(f"{where}: {len(tokens)} tokens in Values, expected {points * width}")
    rows = []
    for point in range(points):
        row = tokens[point * width:(point + 1) * width]
        if row[0] != str(point):
            raise MeasureError(f"{where}: point index {row[0]!r}, expected {point}")
        values = []
        for name, token in zip(names, row[1:]):
            try:
                value = float(token)
            except ValueError as error:
                raise MeasureError(f"{where}: value of {name} at point {point} is {token!r}") from error
            if not math.isfinite(value):
                raise MeasureError(f"{where}: value of {name} at point {point} is {value}")
            values.append(value)
        rows.append(values)
    return names, kinds, rows


def read_operating_point(path, point=-1):
    """Node voltages at one point of an ASCII rawfile"""
    names, _, rows = read_rawfile(path)
    voltages = {}
    for name, value in zip(names, rows[point % len(rows)]):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            voltages[match.group(1)] = value
    if not voltages:
        raise MeasureError(f"{path} holds no node voltage")
    return voltages
