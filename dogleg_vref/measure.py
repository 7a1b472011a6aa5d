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


def read_operating_point(path, point=-1):
    """Node voltages at one point of an ASCII rawfile"""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    # find the sections and the point count
    try:
        start = lines.index("Variables:")
        values_at = next(index for index, line in enumerate(lines) if line.startswith("Values:"))
        count = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    except (ValueError, StopIteration) as error:
        raise MeasureError(f"{path} is no ASCII rawfile") from error
    if values_at <= start or count < 1:
        raise MeasureError(f"{path}: no values")

    names = []
    for line in lines[start + 1:values_at]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasureError(f"{path}: unparsed variable line {line!r}")
        names.append(fields[1])

    # each point starts with its index
    tokens = " ".join(lines[values_at + 1:]).split()
    width = len(names) + 1
    if len(tokens) != count * width:
        raise MeasureError(f"{path}: {len(tokens)} tokens for {count} points of {len(names)} variables")
    try:
        row = tokens[width * (point % count):][:width]
        values = [float(token) for token in row[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error

    voltages = {}
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {name} is {value}")
            voltages[match.group(1).lower()] = value
    if not voltages:
        raise MeasureError(f"{path} holds no node voltage")
    return voltages
