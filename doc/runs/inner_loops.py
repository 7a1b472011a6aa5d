#!/usr/bin/env python3
"""Inner-loop gains of the amplifier's bias lines"""

import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dogleg_vref.deck import (DUT, INJECTOR, SOLVER, STEPPING, TOP_CELL, WINDOW_CODE16, Corner, check_state,
                              circuit, command, run_text)
from dogleg_vref.measure import MeasureError
from dogleg_vref.netlist import logical_lines, read_text
from dogleg_vref.settled import AMP_CELL, AMP_INSTANCE, CODE, node_positions, renamed, settle

SPLIT_AMP = f"{AMP_CELL}_split"
SPLIT_TOP = f"{TOP_CELL}_split"
DRIVE = "split_drive"
LOAD = "split_load"

# nets of the bench on either side of the split
BENCH_DRIVE = "drive"
BENCH_LOAD = "load"

STEP = 1e-3
GOAL = 0.5

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos")
DRAIN, GATE, SOURCE = 1, 2, 3

Split = namedtuple("Split", "text node loads outside")


def subckt_span(lines, name, source):
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} definitions of {name} in {source}, expected 1")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].split()[0] == ".ends":
            return start, end
    raise MeasureError(f".subckt {name} in {source} has no .ends")


def header_ports(line):
    ports = []
    for word in line.split()[2:]:
        if "=" in word or word == "params:":
            raise MeasureError(f"parameters on .subckt line: {line}")
        ports.append(word)
    return ports


def mos_pins(words):
    """Drain, gate and source nets of a kit MOS instance, or None for any other element"""
    plain = [word for word in words if "=" not in word]
    if words[0][0] != "x" or len(plain) != 6 or not MOS_MODEL.fullmatch(plain[-1]):
        return None
    return plain[DRAIN], plain[GATE], plain[SOURCE]


def split_line(cells_text, top_text, line, drivers):
    """The amplifier and the top level with one bias line split between its drivers and its loads

    The loads are the gates on the line of transistors whose drain and source are off it; they
    keep the net, or take split_load where the line does not leave the amplifier. The drivers,
    and every other pin of the amplifier on the line, move to split_drive. The result defines
    vref_amp_split and dogleg_vref_split, whose ports are those of dogleg_vref followed by
    split_drive and split_load, with the node that the settled state names for the line, the
    loads inside the amplifier and whether the line has loads outside it.
    """
    line = line.lower()
    drivers = [driver.lower() for driver in drivers]
    cells = logical_lines(cells_text)
    start, end = subckt_span(cells, AMP_CELL, "the cells netlist")
    ports = header_ports(cells[start])
    body = [words.split() for words in cells[start + 1:end]]
    is_port = line in ports
    for name in (DRIVE, LOAD):
        if any(name in words for words in body):
            raise MeasureError(f"{AMP_CELL} already has a net named {name}")

    # sort each pin on the line to the driver's side or the loads' side
    named = re.compile(rf"(?<![\w.\[\]]){re.escape(line)}(?![\w.\[\]])")
    split, loads, found = [], [], set()
    for words in body:
        positions = [] if words[0].startswith(".") else node_positions(words)
        if positions is None:
            if line in words:
                raise MeasureError(f"cannot tell the nodes of {words[0]}, which names line {line}")
            positions = []
        for index, word in enumerate(words[1:], start=1):
            value = word.split("=", 1)[-1]
            if index not in positions and named.search(value):
                raise MeasureError(f"{words[0]} names line {line} outside its nodes: {' '.join(words)}")
        on_line = [position for position in positions if words[position] == line]
        if not on_line:
            split.append(words)
            continue

        pins = mos_pins(words)
        gate_load = pins is not None and pins[1] == line and line not in (pins[0], pins[2])
        if words[0] in drivers:
            if pins is None or pins[1] != line or line not in (pins[0], pins[2]):
                raise MeasureError(f"driver {words[0]} is not a transistor in diode connection on {line}")
            found.add(words[0])
        elif pins is not None and pins[1] == line and not gate_load:
            raise MeasureError(f"{words[0]} is a diode on {line} but not one of its drivers")
        words = list(words)
        for position in on_line:
            if gate_load and position == GATE:
                loads.append(words[0])
                if not is_port:
                    words[position] = LOAD
            else:
                words[position] = DRIVE
        split.append(words)

    # refuse drivers that are not there and lines that load nothing
    missing = sorted(set(drivers) - found)
    if missing:
        raise MeasureError(f"no driver {', '.join(missing)} on line {line} in {AMP_CELL}")
    if not loads and not is_port:
        raise MeasureError(f"line {line} has no gate load in {AMP_CELL}")

    # give the amplifier the new ports
    amp_ports = ports + [DRIVE] + ([] if is_port else [LOAD])
    amp = [f".subckt {SPLIT_AMP} {' '.join(amp_ports)}"] + [" ".join(words) for words in split] + [f".ends {SPLIT_AMP}"]

    # pass the new ports out through the top level
    top = logical_lines(top_text)
    start, end = subckt_span(top, TOP_CELL, "the top level")
    top_ports = header_ports(top[start])
    top_body = [words.split() for words in top[start + 1:end]]
    for name in (DRIVE, LOAD):
        if any(name in words for words in top_body):
            raise MeasureError(f"{TOP_CELL} already has a net named {name}")
    instances = [words for words in top_body if words[0] == AMP_INSTANCE]
    if len(instances) != 1:
        raise MeasureError(f"{len(instances)} instances named {AMP_INSTANCE} in {TOP_CELL}, expected 1")
    instance = instances[0]
    positions = node_positions(instance)
    cell = [word for word in instance if "=" not in word][-1]
    if cell != AMP_CELL or len(positions) != len(ports):
        raise MeasureError(f"{AMP_INSTANCE} is not a {AMP_CELL} with {len(ports)} nodes")
    nodes = [instance[position] for position in positions]
    if is_port:
        net = nodes[ports.index(line)]
        if net in top_ports or net in ("0", "gnd"):
            raise MeasureError(f"line {line} is net {net} of {TOP_CELL}, which is a port or ground")
        load_port = net
        settled = f"{DUT}.{net}"
        rewired = nodes + [DRIVE]
    else:
        load_port = LOAD
        settled = f"{DUT}.{AMP_INSTANCE}.{line}"
        rewired = nodes + [DRIVE, LOAD]
    params = [word for word in instance if "=" in word]
    top_split = []
    for words in top_body:
        if words is instance:
            words = [AMP_INSTANCE] + rewired + [SPLIT_AMP] + params
        top_split.append(" ".join(words))
    header = f".subckt {SPLIT_TOP} {' '.join(top_ports + [DRIVE, load_port])}"
    note = f"* {TOP_CELL} with bias line {line} split at its drivers {', '.join(drivers)}, written by inner_loops.py"
    text = "\n".join([note] + amp + [header] + top_split + [f".ends {SPLIT_TOP}"]) + "\n"
    return Split(text, settled, sorted(set(loads)), is_port)


def nodeset_value(start, node):
    match = re.search(rf"^\.nodeset v\({re.escape(node)}\)=(\S+)$", start, re.MULTILINE)
    if match is None:
        raise MeasureError(f"the settled state has no node {node}")
    return float(match.group(1))


def gains(figures, step):
    """Driver-side change over the step, for the step up and the step down

    A positive gain means that the driver's side follows the loads' side, which is positive feedback.
    """
    try:
        hold, up, down = (figures[f"drive_{tag}"] for tag in ("hold", "up", "down"))
    except KeyError as error:
        raise MeasureError(f"figure {error} not printed") from error
    # adding 0.0 turns a negative zero into zero
    return (up - hold) / step + 0.0, (down - hold) / -step + 0.0


def bench(corner, include, nodes, cell):
    """The settled benches' circuit around a derived top level, instantiated with extra nodes"""
    text = circuit(corner, [CODE])
    top = f".include {corner.root / 'spice' / 'dogleg_vref.spice'}"
    instance = f"xdut vdda 0 vref trim4 trim3 trim2 trim1 trim0 {TOP_CELL}"
    for old in (top, instance):
        if text.count(old) != 1:
            raise MeasureError(f"the bench circuit has {text.count(old)} lines {old!r}, expected 1")
    text = text.replace(top, f".include {include}")
    return text.replace(instance, f"xdut vdda 0 vref trim4 trim3 trim2 trim1 trim0 {' '.join(nodes)} {cell}")


def check_newton(corner, name):
    log = (corner.folder / f"{name}.log").read_text()
    other = STEPPING.search(log)
    if other:
        raise MeasureError(f"{name} left Newton ({other.group(0)})")


def deck(corner, split_path, line, hold, step, start):
    """An operating point with the loads' side held at the settled value, then a step each way"""
    text = bench(corner, split_path, [BENCH_DRIVE, BENCH_LOAD], SPLIT_TOP)
    text += f"vhold {BENCH_LOAD} 0 dc {hold:.9g}\n"
    control = [SOLVER, f"save v({BENCH_DRIVE}) v({BENCH_LOAD}) v(vref) {INJECTOR}"]
    for tag, value in (("hold", hold), ("up", hold + step), ("down", hold - step)):
        control += [
            f"alter @vhold[dc] = {value:.9g}",
            "op",
            f"let drive_{tag} = v({BENCH_DRIVE})",
            f"let load_{tag} = v({BENCH_LOAD})",
            f"let vref_{tag} = v(vref)",
            f"let inject_{tag} = {INJECTOR}",
            f"print drive_{tag} load_{tag} vref_{tag} inject_{tag}",
        ]
    control = "\n".join(control)
    return f"* dogleg_vref inner loop through {line}\n{text}\n{start}\n.control\n{control}\n.endc\n.end\n"


def measure(corner, line, drivers, split, start, step):
    path = corner.folder / f"split_{line}.spice"
    path.write_text(split.text)
    hold = nodeset_value(start, split.node)
    aliases = renamed(start, {split.node: [BENCH_DRIVE, BENCH_LOAD]})
    name = f"inner_{line}"
    figures = run_text(corner, name, deck(corner, path, line, hold, step, aliases))
    check_newton(corner, name)

    # refuse a state off the balance, and a hold that did not hold
    for tag, offset in (("hold", 0.0), ("up", step), ("down", -step)):
        check_state(figures, tag, WINDOW_CODE16)
        if abs(figures.get(f"load_{tag}", float("nan")) - hold - offset) > step / 100:
            raise MeasureError(f"{name}: the loads' side is not at the held value at {tag}")
    up, down = gains(figures, step)
    balance = figures["drive_hold"] - hold
    return {"line": line, "drivers": ",".join(drivers), "loads": load_names(split), "hold": hold,
            "balance": balance, "up": up, "down": down}


def load_names(split):
    names = split.loads + (["outside the amplifier"] if split.outside else [])
    return ", ".join(names)


def parse_lines(words):
    """LINE=DRIVER[,DRIVER] words as (line, [drivers])"""
    lines = []
    for word in words:
        line, equals, drivers = word.partition("=")
        if not equals or not re.fullmatch(r"\w+", line) or not drivers:
            raise MeasureError(f"cannot read line {word!r}, expected LINE=DRIVER[,DRIVER]")
        lines.append((line.lower(), [driver for driver in drivers.lower().split(",") if driver]))
    names = [line for line, _ in lines]
    if len(set(names)) != len(names):
        raise MeasureError("a line is given twice")
    return lines


def table(corner_name, rows, step, goal):
    out = [f"Inner-loop gains at {corner_name}, code {CODE}, loads' side held at the settled value and stepped by "
           f"+-{step * 1e3:g} mV. A positive gain is positive feedback. Goal: {goal} or less.",
           "",
           "| Corner | Line | Drivers | Loads | Held (V) | Balance (uV) | Gain, step up | Gain, step down | Goal |",
           "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if "error" in row:
            out.append(f"| {corner_name} | {row['line']} | {row['drivers']} | | | | failed: {row['error']} | | failed |")
            continue
        verdict = "met" if max(row["up"], row["down"]) <= goal else "missed"
        out.append(f"| {corner_name} | {row['line']} | {row['drivers']} | {row['loads']} | {row['hold']:.6f} | "
                   f"{row['balance'] * 1e6:.3f} | {row['up']:.4g} | {row['down']:.4g} | {verdict} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="inner_loops.py",
        description="Run as a command bench of a signoff configuration, with the bias lines of the amplifier "
                    "and their diode devices, e.g. p=xmpd c=xmna nbias=xmnbd ncasc=xmnk1 casc=xmcd.")
    parser.add_argument("lines", nargs="+", metavar="LINE=DRIVER[,DRIVER]")
    parser.add_argument("--step", type=float, default=STEP, help="step of the loads' side in V")
    parser.add_argument("--goal", type=float, default=GOAL)
    args = parser.parse_args(argv)
    if not args.step > 0:
        raise MeasureError("the step must be positive")
    lines = parse_lines(args.lines)
    corner = Corner()
    cells = read_text(corner.netlist)
    top = read_text(corner.root / "spice" / "dogleg_vref.spice")

    # split every line before any simulation
    splits = {line: split_line(cells, top, line, drivers) for line, drivers in lines}
    for line, drivers in lines:
        print(f"line {line}: drivers {', '.join(drivers)}, loads {load_names(splits[line])}", flush=True)

    # settle once, then hold and step each line
    start = settle(corner)
    rows = []
    for line, drivers in lines:
        try:
            row = measure(corner, line, drivers, splits[line], start, args.step)
        except MeasureError as error:
            row = {"line": line, "drivers": ",".join(drivers), "error": str(error)}
            print(f"inner_loops: {error}", file=sys.stderr)
        rows.append(row)
        if "error" not in row:
            print(f"gain_{line}_up = {row['up']:.6g}")
            print(f"gain_{line}_down = {row['down']:.6g}", flush=True)

    # write the table beside the runs
    text = table(corner.name or "?", rows, args.step, args.goal)
    (corner.folder / "inner_loops.txt").write_text(text)
    print(text)
    return 1 if any("error" in row for row in rows) else 0


if __name__ == "__main__":
    sys.exit(command(main, "inner_loops"))
