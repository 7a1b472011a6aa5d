"""hv device voltages at the operating point"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from dogleg_vref.deck import INJECTOR, INJECTOR_LIMIT, WINDOW_CODE16, command
from dogleg_vref.measure import MeasureError, read_rawfile

HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
GROUND = ("0", "gnd")
LIMIT_V = 3.0
TOP = Path("spice/dogleg_vref.spice")
INSTANCE = "xdut"
SHOWN = 5
MAX_DEPTH = 20

CELLS_FILE = "cells.spice"
DECK_FILE = "run.sp"
RAW_FILE = "stress_op.raw"

PAIRS = ("vgs", "vgd", "vds")


class StateError(MeasureError):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    model: str
    nets: list

    def pairs(self, volts):
        drain, gate, source = (volts[net] for net in self.nets[:3])
        return {"vgs": gate - source, "vgd": gate - drain, "vds": drain - source}

    def stress(self, volts):
        pairs = self.pairs(volts)
        pair = max(PAIRS, key=lambda name: abs(pairs[name]))
        return abs(pairs[pair]), pair, pairs


# netlist reading

def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue

        # ngspice takes ';' anywhere, and '$' after white space, as the start of a comment
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not line:
            continue

        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def instance_line(line):
    words = [word for word in line.split() if "=" not in word and word != "params:"]
    if len(words) < 2:
        raise MeasureError(f"instance without a subcircuit: {line}")
    return words[0], words[1:-1], words[-1]


def read_netlist(text, source):
    """Subcircuits of a netlist and the instances outside them"""
    subckts, top, current, control = {}, [], None, False
    for line in logical_lines(text):
        words = line.split()
        card = words[0]
        if control or card == ".control":
            control = card != ".endc"
            continue
        if card == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"{source}: .subckt without a name")
            if current is not None:
                raise MeasureError(f"{source}: nested .subckt {words[1]} in {current.name}")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = Subckt(words[1], ports)
        elif card == ".ends":
            if current is None:
                raise MeasureError(f"{source}: .ends outside a subcircuit")
            subckts[current.name] = current
            current = None
        elif card.startswith("x"):
            (current.instances if current else top).append(instance_line(line))
    if current is not None:
        raise MeasureError(f"{source}: .subckt {current.name} has no .ends")
    return subckts, top


def read_definitions(paths):
    definitions = {}
    for path in paths:
        subckts, _ = read_netlist(read_text(path), path)
        for name, subckt in subckts.items():
            if name in definitions:
                raise MeasureError(f"{path}: subcircuit {name} is defined twice")
            definitions[name] = subckt
    return definitions


def top_instance(deck_path, name=INSTANCE):
    _, top = read_netlist(read_text(deck_path), deck_path)
    found = [instance for instance in top if instance[0] == name]
    if len(found) != 1:
        raise MeasureError(f"{deck_path}: {len(found)} instances named {name}, expected 1")
    return found[0]


# hierarchy

def flatten(definitions, instance):
    """hv devices under one top-level instance, with nets named as ngspice names them"""
    devices = []

    def walk(path, nets, cell_name, depth):
        if depth > MAX_DEPTH:
            raise MeasureError(f"{path}: hierarchy deeper than {MAX_DEPTH}, recursive subcircuit?")
        cell = definitions[cell_name]
        if len(nets) != len(cell.ports):
            raise MeasureError(f"{path}: {len(nets)} nets for the {len(cell.ports)} ports of {cell_name}")
        mapping = dict(zip(cell.ports, nets))

        def net(node):
            if node in GROUND:
                return "0"
            return mapping.get(node, f"{path}.{node}")

        for name, nodes, target in cell.instances:
            child = f"{path}.{name}"
            if target in HV_MODELS:
                if len(nodes) != 4:
                    raise MeasureError(f"{child}: {len(nodes)} nodes on {target}, expected d g s b")
                devices.append(Device(child, target, [net(node) for node in nodes]))
            elif target in definitions:
                walk(child, [net(node) for node in nodes], target, depth + 1)

    name, nodes, target = instance
    if target not in definitions:
        raise MeasureError(f"subcircuit {target} of {name} is not defined")
    walk(name, ["0" if node in GROUND else node for node in nodes], target, 1)
    if not devices:
        raise MeasureError(f"no sg13_hv_nmos or sg13_hv_pmos device under {name}")
    return devices


# rawfile reading

def read_raw(path):
    """Vectors at the last point of an ASCII rawfile, as {name: (type, value)}"""
    names, kinds, rows = read_rawfile(path)
    return {name: (kind, value) for name, kind, value in zip(names, kinds, rows[-1])}


def node_voltages(vectors):
    """Node voltages by net name, with ground at 0 V"""
    volts = {"0": 0.0}
    for name, (kind, value) in vectors.items():
        if kind != "voltage":
            continue
        match = re.fullmatch(r"v\((.+)\)", name)
        volts[match[1] if match else name] = value
    return volts


# check

def check_state(vectors):
    """Refuse an operating point that is not the released reference"""
    volts = node_voltages(vectors)
    injector = f"i({INJECTOR})"
    if "vref" not in volts:
        raise MeasureError("v(vref) is absent from the rawfile")
    if injector not in vectors:
        raise MeasureError(f"{injector} is absent from the rawfile")

    vref = volts["vref"]
    inject = vectors[injector][1]
    low, high = WINDOW_CODE16
    if not low < vref < high:
        raise StateError(f"VREF {vref:.4f} V at the operating point is outside {low} to {high} V")
    if abs(inject) >= INJECTOR_LIMIT:
        raise StateError(f"injector carries {inject:.3g} A at the operating point")
    return vref, inject


def device_stress(devices, volts):
    """Each device with its largest terminal voltage, the worst first"""
    missing = sorted({net for device in devices for net in device.nets if net not in volts})
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise MeasureError(f"{len(missing)} nets of hv devices are absent from the rawfile: {shown}")

    rows = []
    for device in devices:
        value, pair, pairs = device.stress(volts)
        rows.append((value, pair, pairs, device))
    rows.sort(key=lambda row: (-row[0], row[3].path))
    return rows


def table(rows):
    lines = [f"{'device':<26} {'model':<13} {'vgs':>8} {'vgd':>8} {'vds':>8} {'worst':>8}  pair"]
    for value, pair, pairs, device in rows:
        lines.append(f"{device.path:<26} {device.model:<13} {pairs['vgs']:>8.4f} {pairs['vgd']:>8.4f} "
                     f"{pairs['vds']:>8.4f} {value:>8.4f}  {pair}")
    return "\n".join(lines)


def check(folder, top=TOP):
    folder = Path(folder)
    definitions = read_definitions([folder / CELLS_FILE, top])
    print(f"read {len(definitions)} subcircuits from {folder / CELLS_FILE} and {top}", flush=True)

    devices = flatten(definitions, top_instance(folder / DECK_FILE))
    print(f"found {len(devices)} hv devices under {INSTANCE}", flush=True)

    vectors = read_raw(folder / RAW_FILE)
    print(f"read {len(vectors)} vectors from {folder / RAW_FILE}", flush=True)

    vref, inject = check_state(vectors)
    print(f"operating point: VREF {vref:.5f} V, injector {inject * 1e9:.3f} nA", flush=True)

    return device_stress(devices, node_voltages(vectors))


def report(args):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    try:
        rows = check(folder, args.top)
    except StateError as error:
        # Print no figure, as the benches do, so that the other rows of the deck keep their values.
        print(f"state check failed: {error}")
        return 0

    over = [row for row in rows if row[0] > LIMIT_V]
    print(f"{len(over)} of {len(rows)} hv devices above {LIMIT_V} V")
    print(table(rows if args.all else rows[:SHOWN]))
    print(f"stress_v = {rows[0][0]:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dogleg_vref.stress")
    parser.add_argument("--all", action="store_true", help="list every hv device, not only the worst five")
    parser.add_argument("--top", type=Path, default=TOP, help="hand-written top level")
    return command(report, "stress check failed", parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
