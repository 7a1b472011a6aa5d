"""Trim search and temperature sweep"""

import sys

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
SWEEP_COLD = f"dc temp {TRIM_TEMP} -40 -6.7"
SWEEP_HOT = f"dc temp {TRIM_TEMP} 125 7"
SWEEP_MATCH = 1e-4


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
        SWEEP_COLD,
        f"wrdata sweep_cold.txt v(vref) {INJECTOR}",
        SWEEP_HOT,
        f"wrdata sweep_hot.txt v(vref) {INJECTOR}",
    ])
    start = f"{options}\n{nodesets(corner.folder / 'power_up.raw')}"
    figures = run(corner, "trim_sweep", [code], control, start=start)

    # the operating point must be the power-up's state
    v_operating = check_state(figures, "trimmed", WINDOW_TRIMMED)
    if abs(v_operating - v_trimmed) > SWEEP_MATCH:
        raise MeasureError(f"operating point {v_operating:.5f} V, power-up {v_trimmed:.5f} V")

    # join the halves and check the state along them
    cold = read_table(corner.folder / "sweep_cold.txt", 4)
    hot = read_table(corner.folder / "sweep_hot.txt", 4)
    for first in (cold[0, 1], hot[0, 1]):
        if abs(first - v_operating) > SWEEP_MATCH:
            raise MeasureError(f"sweep starts at {first:.5f} V, away from the operating point {v_operating:.5f} V")
    table = np.vstack([cold[::-1], hot[1:]])[:, [0, 1, 3]]
    if table[0, 0] > -39.9 or table[-1, 0] < 124.9:
        raise MeasureError(f"sweep covers {table[0, 0]} to {table[-1, 0]} C only")
    if np.any(np.abs(table[:, 2]) >= INJECTOR_LIMIT):
        raise MeasureError("injector conducts during the sweep")
    return table[:, :2]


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
