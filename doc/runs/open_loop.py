#!/usr/bin/env python3
"""Open-loop DC transfer at the balanced point"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dogleg_vref.deck import DUT, INJECTOR, INJECTOR_LIMIT, SOLVER, WINDOW_CODE16, Corner, command, run_text
from dogleg_vref.measure import MeasureError, read_rawfile
from dogleg_vref.netlist import read_text
from dogleg_vref.settled import GATE_AMP, GATE_CORE, LOOP_CELL, LOOP_FILE, amp_ports, renamed, settle, split_gate
from inner_loops import bench, check_newton, nodeset_value

STEP = 1e-6
RANGE = 1e-3

# the ends of the sweep must be this far down from the gain at the balanced point
EDGE_FRACTION = 0.01
# the high-gain region, for its width
HIGH_FRACTION = 0.1

# up and down disagree where they differ by more than a neighbouring step of the up sweep and this
HYSTERESIS_FLOOR = 1e-3
# a step is a jump where it is this many times both of its neighbours, and above the floor
JUMP_RATIO = 4.0
JUMP_FLOOR = 1e-3


def triangle(center, step, points):
    """Input at each index of the sweep: down from center to the low end, up to the high end, down to the low end"""
    index = np.arange(5 * points + 1)
    offset = np.where(index <= points, -index, np.where(index <= 3 * points, index - 2 * points, 4 * points - index))
    return center + step * offset


def legs(values, points):
    """The up leg and the down leg of a triangle sweep, both in rising input order"""
    values = np.asarray(values, dtype=float)
    if len(values) != 5 * points + 1:
        raise MeasureError(f"{len(values)} sweep points, expected {5 * points + 1}")
    return values[points:3 * points + 1], values[3 * points:][::-1]


def balanced(inputs, outputs):
    """Crossings of output = input, each as (input at the crossing, gain of its segment)"""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    error = outputs - inputs
    crossings = []
    for i in range(len(error) - 1):
        rise = inputs[i + 1] - inputs[i]
        gain = (outputs[i + 1] - outputs[i]) / rise
        if error[i] == 0:
            crossings.append((float(inputs[i]), float(gain)))
        elif error[i] * error[i + 1] < 0:
            at = inputs[i] - error[i] * rise / (error[i + 1] - error[i])
            crossings.append((float(at), float(gain)))
    if len(error) > 1 and error[-1] == 0:
        crossings.append((float(inputs[-1]), float((outputs[-1] - outputs[-2]) / (inputs[-1] - inputs[-2]))))
    return crossings


def hysteresis(up, down, floor=HYSTERESIS_FLOOR):
    """Points where the down sweep leaves the up sweep by more than a neighbouring step of the up sweep and the floor

    Both sweeps are given in rising input order. Returns the indices and the largest difference.
    """
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or len(up) < 2:
        raise MeasureError(f"sweeps of {len(up)} and {len(down)} points cannot be compared")
    steps = np.abs(np.diff(up))
    reach = np.maximum(np.concatenate([[0.0], steps]), np.concatenate([steps, [0.0]]))
    difference = np.abs(up - down)
    return [int(i) for i in np.flatnonzero(difference > reach + floor)], float(difference.max())


def jumps(values, ratio=JUMP_RATIO, floor=JUMP_FLOOR):
    """Steps between neighbouring points that exceed the floor and ratio times both neighbouring steps

    Returns the indices of the steps (step i runs from point i to i + 1) and the largest step with its index.
    """
    steps = np.abs(np.diff(np.asarray(values, dtype=float)))
    if len(steps) == 0:
        raise MeasureError("a sweep of one point has no steps")
    found = []
    for i, step in enumerate(steps):
        before = steps[i - 1] if i > 0 else 0.0
        after = steps[i + 1] if i + 1 < len(steps) else 0.0
        if step > floor and step > ratio * max(before, after):
            found.append(i)
    largest = int(np.argmax(steps))
    return found, float(steps[largest]), largest


def local_gains(inputs, outputs):
    return np.diff(np.asarray(outputs, dtype=float)) / np.diff(np.asarray(inputs, dtype=float))


def deck(corner, loop_path, center, step, points, start):
    """One DC sweep of an index, which drives the core's side of gate along the triangle"""
    text = bench(corner, loop_path, [GATE_CORE, GATE_AMP], LOOP_CELL)
    offset = (f"(v(index) <= {points} ? -v(index) : (v(index) <= {3 * points} ? "
              f"v(index) - {2 * points} : {4 * points} - v(index)))")

    # Newton takes the point after a corner of the triangle on the slope of the leg before it,
    # and on the volt scale of gate that error of one or two steps passes as converged. So the
    # offset is made in steps, far outside the tolerance there, and scaled onto gate by linear
    # sources.
    text += (f"vindex index 0 dc 0\nboffset offset 0 v={offset}\n"
             f"vcenter {GATE_CORE} shift dc {center:.12g}\neshift shift 0 offset 0 {step:.9g}\n")
    control = "\n".join([
        SOLVER,
        f"save v(index) v({GATE_CORE}) v({GATE_AMP}) v(vref) {INJECTOR}",
        f"dc vindex 0 {5 * points} 1",
        "set filetype=ascii",
        "write open_loop.raw",
        "quit",
    ])
    return f"* dogleg_vref open-loop DC transfer at code 16\n{text}\n{start}\n.control\n{control}\n.endc\n.end\n"


def column(names, rows, name):
    if name not in names:
        raise MeasureError(f"the sweep holds no {name}")
    return np.array([row[names.index(name)] for row in rows])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="open_loop.py",
        description="Run as a command bench of a signoff configuration. Sweeps the core's side of gate from "
                    "its settled value down by the range, up to the settled value plus the range and down again.")
    parser.add_argument("--step", type=float, default=STEP, help="input step in V")
    parser.add_argument("--range", type=float, default=RANGE, dest="span", help="sweep each side of the settled gate in V")
    args = parser.parse_args(argv)
    points = int(round(args.span / args.step))
    if not args.step > 0 or points < 2 or abs(points * args.step - args.span) > args.step * 1e-6:
        raise MeasureError("the range must be a whole number of at least two positive steps")
    corner = Corner()

    # settle, then split gate at the amplifier as the loop bench does
    start = settle(corner)
    net, text = split_gate(read_text(corner.root / "spice" / "dogleg_vref.spice"), amp_ports(corner.netlist))
    loop_path = corner.folder / LOOP_FILE
    loop_path.write_text(text)
    center = nodeset_value(start, f"{DUT}.{net}")
    start = renamed(start, {f"{DUT}.{net}": [GATE_CORE, GATE_AMP]})
    print(f"settled gate {center:.9g} V, sweep +-{args.span * 1e6:g} uV in {args.step * 1e6:g} uV steps, "
          f"{5 * points + 1} points", flush=True)

    # sweep, and check that gate_core followed the triangle
    run_text(corner, "open_loop", deck(corner, loop_path, center, args.step, points, start))
    check_newton(corner, "open_loop")
    names, _, rows = read_rawfile(corner.folder / "open_loop.raw")
    index = column(names, rows, "v(index)")
    if not np.array_equal(index, np.arange(5 * points + 1)):
        raise MeasureError("the sweep did not run through every index in order")
    inputs = column(names, rows, f"v({GATE_CORE})")
    if np.max(np.abs(inputs - triangle(center, args.step, points))) > args.step * 1e-3:
        raise MeasureError(f"{GATE_CORE} did not follow the triangle")
    outputs = column(names, rows, f"v({GATE_AMP})")
    vref = column(names, rows, "v(vref)")
    inject = column(names, rows, f"i({INJECTOR.lower()})")

    # refuse a start off the balance
    if not WINDOW_CODE16[0] < vref[0] < WINDOW_CODE16[1] or abs(inject[0]) >= INJECTOR_LIMIT:
        raise MeasureError(f"state at the settled gate: vref {vref[0]:.4f} V, injector {inject[0]:.3g} A")

    x_up, x_down = legs(inputs, points)
    if np.max(np.abs(x_up - x_down)) > args.step * 1e-3:
        raise MeasureError("the up and down sweeps do not meet the same inputs")
    up, down = legs(outputs, points)
    vref_up, vref_down = legs(vref, points)

    # read the gain at the balanced point, each way
    figures, problems = {}, []
    for name, values in (("up", up), ("down", down)):
        crossings = balanced(x_up, values)
        if len(crossings) != 1:
            problems.append(f"the {name} sweep crosses output = input {len(crossings)} times")
            continue
        at, gain = crossings[0]
        figures[f"balanced_offset_uv_{name}"] = (at - center) * 1e6
        figures[f"gain_{name}"] = gain
        figures[f"gain_db_{name}"] = 20 * np.log10(abs(gain))
        figures[f"vref_balanced_{name}"] = float(np.interp(at, x_up, vref_up if name == "up" else vref_down))

    # check that the range leaves the high-gain region on both sides
    slopes = local_gains(x_up, up)
    peak = np.max(np.abs(slopes))
    edge = max(abs(slopes[0]), abs(slopes[-1]))
    figures["edge_gain_fraction"] = edge / peak
    if edge > EDGE_FRACTION * peak:
        problems.append(f"the gain at the ends is {edge / peak:.3g} of the peak, above {EDGE_FRACTION}: widen the range")
    high = np.flatnonzero(np.abs(slopes) >= HIGH_FRACTION * peak)
    figures["high_gain_width_uv"] = (x_up[high[-1] + 1] - x_up[high[0]]) * 1e6

    # compare the two sweeps and look for jumps
    disagree, difference = hysteresis(up, down)
    figures["hysteresis_points"] = len(disagree)
    figures["up_down_max_mv"] = difference * 1e3
    step_count = 0
    for name, values in (("up", up), ("down", down)):
        found, largest, where = jumps(values)
        step_count += len(found)
        figures[f"largest_step_mv_{name}"] = largest * 1e3
        figures[f"largest_step_at_uv_{name}"] = (x_up[where] - center) * 1e6
    figures["jumps"] = step_count
    figures["gate_amp_low_end"] = float(up[0])
    figures["gate_amp_high_end"] = float(up[-1])
    figures["vref_min"] = float(min(vref_up.min(), vref_down.min()))
    figures["vref_max"] = float(max(vref_up.max(), vref_down.max()))

    # write the table in rising input order
    table = corner.folder / "open_loop.txt"
    with table.open("w") as out:
        out.write("# gate_core_v gate_amp_up_v gate_amp_down_v vref_up_v vref_down_v\n")
        for row in zip(x_up, up, down, vref_up, vref_down):
            out.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    print(f"wrote {table}")

    # print the figures and the verdict
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    for problem in problems:
        print(f"open_loop: {problem}", file=sys.stderr)
    verdict = "agree" if not disagree else f"disagree at {len(disagree)} points"
    print(f"{corner.name or '?'}: up and down {verdict}, {step_count} jumps", flush=True)
    return 1 if problems or disagree or step_count else 0


if __name__ == "__main__":
    sys.exit(command(main, "open_loop"))
