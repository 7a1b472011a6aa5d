"""Trim search and temperature sweep"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dogleg_vref import trim_map
from dogleg_vref.deck import (INJECTOR, INJECTOR_LIMIT, TRIM_TEMP, WINDOW_CODE16, WINDOW_TRIMMED, Corner,
                              active_nodes, check_state, command, nodesets, power_up, run)
from dogleg_vref.measure import MeasureError, box_tc_ppm, figure, read_table

TARGET = 0.600
CENTER = trim_map.CENTER_CODE

# The circuit powers up once, at code 16, and every other state is an operating point
# solved from that power-up's nodesets, so it is settled by construction. A plain
# operating point from zero can run for many minutes in gmin and source stepping under
# mismatch, and source stepping can land in a false state of the npn model. Each sweep
# starts at the power-up's own code and temperature and walks out to each end (a first
# point at -40 C stalls in the npn model).
CODES_DOWN = (CENTER, 0, -1)
CODES_UP = (CENTER, trim_map.CODES - 1, 1)
SWEEP_COLD = (TRIM_TEMP, -40, -6.7)
SWEEP_HOT = (TRIM_TEMP, 125, 7)
SWEEP_MATCH = 1e-4
CODE_HALVES = (("down", CODES_DOWN), ("up", CODES_UP))
HALVES = (("cold", SWEEP_COLD), ("hot", SWEEP_HOT))
PLACES = {"down": "code {:g}", "up": "code {:g}", "cold": "{:g} C", "hot": "{:g} C"}

# saved vectors, each with the name under which its length is printed
VREF = ("points", "v(vref)")
INJECT = ("inject_points", INJECTOR)
VA = ("va_points", "v(xdut.va)")
VB = ("vb_points", "v(xdut.vb)")
BITS = tuple((f"bit{bit}_points", f"v(bit{bit})") for bit in range(4, -1, -1))
CODE_VECTORS = (VREF, INJECT, VA, VB) + BITS
TEMP_VECTORS = (VREF, INJECT)


@dataclass
class Trim:
    """The trim rule's reading of one circuit at 27 C"""
    code: int
    vrefs: dict
    candidates: dict
    step: float
    vos: float

    @property
    def v_center(self):
        return self.vrefs[CENTER]


def window(code):
    """State window of VREF at a code, the code-16 window scaled by the code map"""
    scale = trim_map.units(int(code)) / trim_map.units(CENTER)
    return WINDOW_CODE16[0] * scale, WINDOW_CODE16[1] * scale


def sweep_points(sweep):
    """Point count of a sweep, both ends included"""
    first, last, step = sweep
    return int(math.floor((last - first) / step + 1e-6)) + 1


def sweep_lines(label, source, sweep, vectors):
    """One half of a .dc sweep, with the length of each saved vector and its table"""
    first, last, step = sweep
    lines = [f'echo "solving sweep_{label}"', f"dc {source} {first:g} {last:g} {step:g}"]
    for name, vector in vectors:
        lines += [f"let {name}_{label} = length({vector})", f'echo "{name}_{label} = $&{name}_{label}"']
    lines.append(f"wrdata sweep_{label}.txt {' '.join(vector for _, vector in vectors)}")
    return lines


def read_half(path, figures, label, sweep, vectors, limits):
    """One half's table as scale and vector columns, with VREF and the injector checked on every row"""
    path = Path(path)

    # Without a save, wrdata repeats the last value of a device vector on every row,
    # so the vectors' lengths are read as well as the table's.
    expected = sweep_points(sweep)
    for name, _ in vectors:
        count = figure(figures, f"{name}_{label}")
        if count != expected:
            raise MeasureError(f"{name}_{label} is {count:g}, expected the sweep's {expected} points")
    table = read_table(path, 2 * len(vectors))
    if table.shape[0] != expected:
        raise MeasureError(f"{path} holds {table.shape[0]} rows, expected {expected}")
    scale = table[:, 0]
    if not all(np.array_equal(scale, table[:, column]) for column in range(2, table.shape[1], 2)):
        raise MeasureError(f"{path}: the scale columns differ")
    first, _, step = sweep
    if not np.allclose(scale, first + step * np.arange(expected), rtol=0, atol=1e-6 * abs(step)):
        raise MeasureError(f"{path}: the scale runs from {scale[0]:g} to {scale[-1]:g}, not the sweep's points")
    table = table[:, [0] + list(range(1, table.shape[1], 2))]

    # VREF inside its window and the injector off at every point
    for point, vref in zip(scale, table[:, 1 + vectors.index(VREF)]):
        low, high = limits(point)
        if not low < vref < high:
            raise MeasureError(f"VREF {vref:.4f} V at {PLACES[label].format(point)} is outside {low:.4f} to {high:.4f} V")
    inject = table[:, 1 + vectors.index(INJECT)]
    leaking = np.flatnonzero(np.abs(inject) >= INJECTOR_LIMIT)
    if leaking.size:
        points = ", ".join(f"{inject[index]:.3g} A at {PLACES[label].format(scale[index])}" for index in leaking)
        raise MeasureError(f"injector conducts during the sweep {label}: {points}")
    return table


def read_halves(paths, figures, halves, vectors, v_start, limits):
    """Both halves, each starting at the state v_start, joined in rising order of the scale"""
    tables = []
    for label, sweep in halves:
        table = read_half(paths[label], figures, label, sweep, vectors, limits)
        if abs(table[0, 1] - v_start) > SWEEP_MATCH:
            raise MeasureError(f"sweep {label} starts at {table[0, 1]:.5f} V, away from {v_start:.5f} V")
        tables.append(table)
    low, high = tables
    return np.vstack([low[::-1], high[1:]])


def sweep_table(paths, figures, v_operating):
    """VREF from -40 to 125 C from the two halves' tables"""
    table = read_halves(paths, figures, HALVES, TEMP_VECTORS, v_operating, lambda temp: WINDOW_TRIMMED)
    if table[0, 0] > -39.9 or table[-1, 0] < 124.9:
        raise MeasureError(f"sweep covers {table[0, 0]} to {table[-1, 0]} C only")
    return table[:, :2]


def code_table(paths, figures, v_power, dvdd):
    """VREF and VA - VB at every code from the two halves' tables, each code's state checked"""
    table = read_halves(paths, figures, CODE_HALVES, CODE_VECTORS, v_power, window)
    codes = np.arange(trim_map.CODES)
    if not np.array_equal(table[:, 0], codes):
        raise MeasureError(f"code sweep holds {table[:, 0]}, expected 0 to {trim_map.CODES - 1}")

    # the bits must spell each code
    column = 1 + CODE_VECTORS.index(BITS[0])
    spelled = table[:, column:column + len(BITS)] / dvdd
    expected = np.array([trim_map.bits(int(code)) for code in codes])
    if np.max(np.abs(spelled - expected)) > 1e-6:
        raise MeasureError(f"trim bits off their codes by up to {np.max(np.abs(spelled - expected)):.3g} of dvdd")

    vrefs = {int(row[0]): float(row[1 + CODE_VECTORS.index(VREF)]) for row in table}
    offsets = {int(row[0]): float(row[1 + CODE_VECTORS.index(VA)] - row[1 + CODE_VECTORS.index(VB)]) for row in table}
    return vrefs, offsets


def choose_code(vrefs):
    """The trim rule: the code map from VREF at code 16, then the nearer of that code and one neighbour"""
    v_center = vrefs[CENTER]
    step = vrefs[CENTER + 1] - v_center
    if step == 0:
        raise MeasureError("VREF does not move with the trim code")
    direction = 1 if step > 0 else -1
    code = trim_map.code_for_target(v_center, TARGET, direction)

    # step once more toward the target from the linear prediction
    neighbour = trim_map.neighbour(code, v_center, step, TARGET)
    candidates = {candidate: vrefs[candidate] for candidate in [code] + ([neighbour] if neighbour is not None else [])}
    return trim_map.nearer(TARGET, candidates), candidates, step


def settle(corner):
    """Power up at code 16 and keep the state for the operating points"""
    figures = run(corner, "trim_power_up", [CENTER], power_up([CENTER], keep_state=True))
    return check_state(figures, f"code{CENTER}", WINDOW_CODE16)


def start(corner, options=""):
    # Nodesets only on the active nets, because each one slows every Newton iteration
    # (doc/notes/nodeset-cost.md).
    return f"{options}\n{nodesets(corner.folder / 'power_up.raw', active=active_nodes(corner))}"


def read_codes(corner, v_power):
    """VREF at every code, by a .dc sweep of the code from the power-up's state"""
    save = " ".join(vector for _, vector in CODE_VECTORS)
    control = "\n".join([
        f"option temp={TRIM_TEMP}",
        f"save {save}",
        *(line for label, sweep in CODE_HALVES for line in sweep_lines(label, "vcode", sweep, CODE_VECTORS)),
    ])
    figures = run(corner, "trim_codes", None, control, start=start(corner), labelled=True)
    return code_table({label: corner.folder / f"sweep_{label}.txt" for label, _ in CODE_HALVES}, figures,
                      v_power, corner.dvdd)


def search(corner):
    """Power up once and apply the trim rule to the operating points at 27 C"""
    v_power = settle(corner)
    vrefs, offsets = read_codes(corner, v_power)
    code, candidates, step = choose_code(vrefs)
    low, high = WINDOW_TRIMMED
    if not low < vrefs[code] < high:
        raise MeasureError(f"VREF {vrefs[code]:.4f} V at the chosen code {code} is outside {low} to {high} V")
    return Trim(code, vrefs, candidates, step, offsets[CENTER])


def temperature_sweep(corner, code, v_trimmed, at_trim_temp="", options=""):
    """VREF from -40 to 125 C at the chosen code, with other analyses at 27 C if asked"""
    control = "\n".join([
        f"option temp={TRIM_TEMP}",
        'echo "solving trimmed_op"',
        "op",
        "let vref_trimmed = v(vref)",
        f"let inject_trimmed = {INJECTOR}",
        'echo "vref_trimmed = $&vref_trimmed"',
        'echo "inject_trimmed = $&inject_trimmed"',
        at_trim_temp,
        # after the analyses at 27 C, whose outputs a save list would cut down
        f"save v(vref) {INJECTOR}",
        *(line for label, sweep in HALVES for line in sweep_lines(label, "temp", sweep, TEMP_VECTORS)),
    ])
    figures = run(corner, "trim_sweep", [code], control, start=start(corner, options), labelled=True)

    # the operating point must be the one that the code sweep found
    v_operating = check_state(figures, "trimmed", WINDOW_TRIMMED)
    if abs(v_operating - v_trimmed) > SWEEP_MATCH:
        raise MeasureError(f"operating point {v_operating:.5f} V, code sweep {v_trimmed:.5f} V")
    return sweep_table({label: corner.folder / f"sweep_{label}.txt" for label, _ in HALVES}, figures, v_operating)


def main():
    corner = Corner()

    trim = search(corner)
    print(f"code {CENTER}: VREF {trim.v_center:.5f} V, {trim.step * 1e3:+.3f} mV per code", flush=True)
    print(f"candidates {trim.candidates}, chosen {trim.code}", flush=True)

    table = temperature_sweep(corner, trim.code, trim.vrefs[trim.code])
    np.savetxt(corner.folder / "vref_vs_temp.txt", table, header="temp_c vref_v")

    print(f"code = {trim.code}")
    print(f"vref_error_pct = {(trim.vrefs[trim.code] / TARGET - 1) * 100:.6g}")
    print(f"vref0_error_pct = {(trim.v_center / TARGET - 1) * 100:.6g}")
    print(f"vos_mv = {trim.vos * 1e3:.6g}")
    print(f"tc_ppm = {box_tc_ppm(table[:, 0], table[:, 1]):.6g}")


if __name__ == "__main__":
    sys.exit(command(main, "trim"))
