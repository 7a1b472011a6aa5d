"""Trim search and temperature sweep"""

import math
import sys
from pathlib import Path

import numpy as np

from dogleg_vref import trim_map
from dogleg_vref.deck import (INJECTOR, INJECTOR_LIMIT, TRIM_TEMP, WINDOW_CODE16, WINDOW_TRIMMED, Corner,
                              check_state, command, nodesets, power_up, run)
from dogleg_vref.measure import MeasureError, box_tc_ppm, figure, read_table

TARGET = 0.600
CENTER = trim_map.CENTER_CODE

# The 27 C points come from a power-up, because plain operating points of this circuit can
# run for many minutes in gmin and source stepping under mismatch. The sweep starts at 27 C
# and walks out to each end (a first point at -40 C stalls in the npn model). Its first point
# is solved afresh, and source stepping can land in a false state of the npn model, so the
# sweep deck starts from nodesets of the last power-up.
SWEEP_COLD = (TRIM_TEMP, -40, -6.7)
SWEEP_HOT = (TRIM_TEMP, 125, 7)
SWEEP_MATCH = 1e-4
HALVES = (("cold", SWEEP_COLD), ("hot", SWEEP_HOT))


def read_slope(corner):
    """VREF at code 16 and at its neighbour"""
    codes = [CENTER, CENTER + 1]
    figures = run(corner, "trim_center", codes, power_up(codes))
    v_center = check_state(figures, f"code{CENTER}", WINDOW_CODE16)
    v_next = check_state(figures, f"code{CENTER + 1}", WINDOW_CODE16)
    if v_next == v_center:
        raise MeasureError("VREF does not move with the trim code")
    vos = figure(figures, f"va_code{CENTER}") - figure(figures, f"vb_code{CENTER}")
    return v_center, v_next - v_center, vos


def choose_code(corner, v_center, step):
    """The computed code against its neighbour toward the target"""
    direction = 1 if step > 0 else -1
    code = trim_map.code_for_target(v_center, TARGET, direction)

    # step once more toward the target from the linear prediction
    neighbour = trim_map.neighbour(code, v_center, step, TARGET)
    candidates = [code] + ([neighbour] if neighbour is not None else [])

    figures = run(corner, "trim_choose", candidates, power_up(candidates, keep_state=True))
    measured = {candidate: check_state(figures, f"code{candidate}", WINDOW_CODE16) for candidate in candidates}
    return trim_map.nearer(TARGET, measured), measured


def sweep_points(sweep):
    """Point count of a temperature sweep, both ends included"""
    first, last, step = sweep
    return int(math.floor((last - first) / step + 1e-6)) + 1


def sweep_lines(label, sweep):
    """One half of the sweep, with the length of each saved vector and its table"""
    first, last, step = sweep
    return [
        f"dc temp {first:g} {last:g} {step:g}",
        f"let points_{label} = length(v(vref))",
        f"let inject_points_{label} = length({INJECTOR})",
        f'echo "points_{label} = $&points_{label}"',
        f'echo "inject_points_{label} = $&inject_points_{label}"',
        f"wrdata sweep_{label}.txt v(vref) {INJECTOR}",
    ]


def sweep_table(paths, figures, v_operating):
    """VREF from -40 to 125 C from the two halves' tables, with the injector checked at every point"""
    halves = []
    for label, sweep in HALVES:
        path = Path(paths[label])
        # Without a save, wrdata repeats the last value of a device vector on every row,
        # so the vectors' lengths are read as well as the table's.
        expected = sweep_points(sweep)
        for name in (f"points_{label}", f"inject_points_{label}"):
            count = figure(figures, name)
            if count != expected:
                raise MeasureError(f"{name} is {count:g}, expected the sweep's {expected} points")
        table = read_table(path, 4)
        if table.shape[0] != expected:
            raise MeasureError(f"{path} holds {table.shape[0]} rows, expected {expected}")
        if not np.array_equal(table[:, 0], table[:, 2]):
            raise MeasureError(f"{path}: the two temperature columns differ")
        if abs(table[0, 1] - v_operating) > SWEEP_MATCH:
            raise MeasureError(f"sweep starts at {table[0, 1]:.5f} V, away from the operating point {v_operating:.5f} V")
        halves.append(table)

    # join the halves and check the state along them
    cold, hot = halves
    table = np.vstack([cold[::-1], hot[1:]])[:, [0, 1, 3]]
    if table[0, 0] > -39.9 or table[-1, 0] < 124.9:
        raise MeasureError(f"sweep covers {table[0, 0]} to {table[-1, 0]} C only")
    leaking = np.flatnonzero(np.abs(table[:, 2]) >= INJECTOR_LIMIT)
    if leaking.size:
        temps = ", ".join(f"{table[index, 2]:.3g} A at {table[index, 0]:g} C" for index in leaking)
        raise MeasureError(f"injector conducts during the sweep: {temps}")
    return table[:, :2]


def temperature_sweep(corner, code, v_trimmed, at_trim_temp="", options=""):
    """VREF from -40 to 125 C at the chosen code, with other analyses at 27 C if asked"""
    control = "\n".join([
        f"option temp={TRIM_TEMP}",
        "op",
        "let vref_trimmed = v(vref)",
        f"let inject_trimmed = {INJECTOR}",
        'echo "vref_trimmed = $&vref_trimmed"',
        'echo "inject_trimmed = $&inject_trimmed"',
        at_trim_temp,
        # after the analyses at 27 C, whose outputs a save list would cut down
        f"save v(vref) {INJECTOR}",
        *(line for label, sweep in HALVES for line in sweep_lines(label, sweep)),
    ])
    start = f"{options}\n{nodesets(corner.folder / 'power_up.raw')}"
    figures = run(corner, "trim_sweep", [code], control, start=start)

    # the operating point must be the power-up's state
    v_operating = check_state(figures, "trimmed", WINDOW_TRIMMED)
    if abs(v_operating - v_trimmed) > SWEEP_MATCH:
        raise MeasureError(f"operating point {v_operating:.5f} V, power-up {v_trimmed:.5f} V")
    return sweep_table({label: corner.folder / f"sweep_{label}.txt" for label, _ in HALVES}, figures, v_operating)


def main():
    corner = Corner()

    v_center, step, vos = read_slope(corner)
    print(f"code {CENTER}: VREF {v_center:.5f} V, {step * 1e3:+.3f} mV per code", flush=True)

    code, measured = choose_code(corner, v_center, step)
    print(f"candidates {measured}, chosen {code}", flush=True)

    table = temperature_sweep(corner, code, measured[code])
    np.savetxt(corner.folder / "vref_vs_temp.txt", table, header="temp_c vref_v")

    print(f"code = {code}")
    print(f"vref_error_pct = {(measured[code] / TARGET - 1) * 100:.6g}")
    print(f"vref0_error_pct = {(v_center / TARGET - 1) * 100:.6g}")
    print(f"vos_mv = {vos * 1e3:.6g}")
    print(f"tc_ppm = {box_tc_ppm(table[:, 0], table[:, 1]):.6g}")


if __name__ == "__main__":
    sys.exit(command(main, "trim"))
