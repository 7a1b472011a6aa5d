"""SPICE netlist reading"""

import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from dogleg_vref.measure import MeasureError

GROUND = ("0", "gnd")
MAX_DEPTH = 20

# Resistor and capacitor terminals alone do not need a starting value, because a Newton
# step through them is nearly linear.
PASSIVE_MODELS = frozenset({"rppd", "cap_cmim"})


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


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


# hierarchy

def leaves(definitions, instance):
    """Every device of the kit under one top-level instance, as (path, model, nets) with nets as ngspice names them"""
    found = []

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
            if target in definitions:
                walk(child, [net(node) for node in nodes], target, depth + 1)
            else:
                found.append((child, target, [net(node) for node in nodes]))

    name, nodes, target = instance
    if target not in definitions:
        raise MeasureError(f"subcircuit {target} of {name} is not defined")
    walk(name, ["0" if node in GROUND else node for node in nodes], target, 1)
    return found


def active_nets(definitions, instance):
    """Nets under an instance that a terminal of some device other than a resistor or capacitor touches"""
    models = defaultdict(set)
    for _, model, nets in leaves(definitions, instance):
        for net in nets:
            models[net].add(model)
    return {net for net, touching in models.items() if not touching <= PASSIVE_MODELS}
