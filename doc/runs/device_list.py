#!/usr/bin/env python3
"""Sorted device lists of leaf netlists"""

import re
import sys
from collections import defaultdict
from pathlib import Path

UNIT_MODEL = "rppd"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cells(path):
    cells, current = [], None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            current = {"name": words[1], "ports": words[2:], "devices": []}
        elif card == ".ends":
            cells.append(current)
            current = None
        elif current is not None and not card.startswith("."):
            params = sorted(word for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            current["devices"].append({"name": words[0], "nets": plain[:-1], "model": plain[-1], "params": params})
    return cells


def unit_strings(cell):
    """Chains of rppd units joined through nets that nothing else touches"""
    ports = set(cell["ports"])
    touches = defaultdict(list)
    for device in cell["devices"]:
        for pin, net in enumerate(device["nets"]):
            touches[net].append((device["name"], pin, device["model"]))
    units = {device["name"]: device for device in cell["devices"] if device["model"] == UNIT_MODEL}

    def internal(net):
        hits = touches[net]
        return (net not in ports and len(hits) == 2
                and all(model == UNIT_MODEL and pin < 2 for _, pin, model in hits))

    chains, seen = [], set()
    for name, unit in units.items():
        if name in seen or internal(unit["nets"][0]):
            continue

        # walk from the P end of the chain towards its M end
        chain, current = [], unit
        while True:
            chain.append(current)
            seen.add(current["name"])
            far = current["nets"][1]
            if not internal(far):
                break
            following = [units[n] for n, pin, _ in touches[far] if n != current["name"]]
            if len(following) != 1 or following[0]["nets"][0] != far:
                raise SystemExit(f"{cell['name']}: string through {far} is not P to M throughout")
            current = following[0]
        chains.append(chain)
    if seen != set(units):
        raise SystemExit(f"{cell['name']}: {len(units) - len(seen)} rppd units in no string")
    return chains


def device_lines(cell):
    names, lines = {}, []
    chains = unit_strings(cell)

    # name string nodes by the string's ends and their place in it
    for chain in chains:
        top, bottom = chain[0]["nets"][0], chain[-1]["nets"][1]
        for index, unit in enumerate(chain[:-1], start=1):
            names[unit["nets"][1]] = f"{top}~{bottom}:{index}"

    # list units without names and array members as NAME[k]
    for device in cell["devices"]:
        nets = " ".join(names.get(net, net) for net in device["nets"])
        if device["model"] == UNIT_MODEL:
            name = "unit"
        else:
            name = re.sub(r"_(\d+)$", r"[\1]", device["name"]).lower()
        lines.append(f"{name} {device['model']} {nets} {' '.join(device['params'])}")
    return sorted(lines, key=natural), len(chains)


def natural(line):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", line)]


def main(paths):
    for path in paths:
        for cell in read_cells(path):
            lines, strings = device_lines(cell)
            print(f".subckt {cell['name']} {' '.join(cell['ports'])}")
            print("\n".join(lines))
            print(f".ends {cell['name']}")
            print(f"{path}: {cell['name']}, {len(lines)} devices, {strings} unit strings", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: device_list.py NETLIST...")
    main(sys.argv[1:])
