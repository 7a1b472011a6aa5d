#!/usr/bin/env python3
"""Vector instances written out unit by unit"""

import re
import sys
from pathlib import Path

UNIT_MODEL = "rppd"
VECTOR_NAME = re.compile(r"(\w+)\[(\d+):(\d+)\]")
BUS_ITEM = re.compile(r"([^\s\[\],]+)\[(\d+)(?::(\d+))?\]")


def span(first, last):
    step = 1 if last >= first else -1
    return list(range(first, last + step, step))


def bus(word):
    """The nets of a node word: comma-separated names, each plain, NAME[k] or NAME[i:j]"""
    nets = []
    for item in word.split(","):
        if not item:
            raise ValueError(f"empty item in node {word!r}")
        match = BUS_ITEM.fullmatch(item)
        if match is None:
            if "[" in item or "]" in item or ":" in item:
                raise ValueError(f"cannot read node item {item!r}")
            nets.append(item)
        elif match.group(3) is None:
            nets.append(item)
        else:
            nets += [f"{match.group(1)}[{k}]" for k in span(int(match.group(2)), int(match.group(3)))]
    return nets


def units(line, taken=frozenset()):
    """Lines of the single units of one vector instance, or the line itself for a plain instance

    Nets that are lists give one net to each unit in order, and a plain net goes to every unit.
    An rppd vector whose nets are all plain is a string from its first net to its second, with
    its inner nets named after the instance (XRB[1:3] a b s gives rb[1] and rb[2]), which must
    not be in taken. Any other vector with plain nets is a set of units in parallel.
    """
    words = line.split()
    match = VECTOR_NAME.fullmatch(words[0])
    if match is None:
        if any("," in word for word in words[1:]):
            raise ValueError(f"node list on a plain instance: {line}")
        return [line]
    stem, indices = match.group(1), span(int(match.group(2)), int(match.group(3)))
    count = len(indices)

    # nodes, then the model, then parameters
    plain = [index for index, word in enumerate(words) if index > 0 and "=" not in word]
    if len(plain) < 2:
        raise ValueError(f"instance without nodes or model: {line}")
    node_positions, model = plain[:-1], words[plain[-1]].lower()
    nets = {}
    for position in node_positions:
        found = bus(words[position])
        if len(found) not in (1, count):
            raise ValueError(f"{words[0]}: node {words[position]!r} has {len(found)} nets for {count} units")
        nets[position] = found

    # a unit string between the first two nodes
    if model == UNIT_MODEL and all(len(found) == 1 for found in nets.values()) and count > 1:
        if len(node_positions) < 2:
            raise ValueError(f"{words[0]}: a unit string needs two nodes")
        base = stem[1:].lower() if stem[0] in "xX" else stem.lower()
        inner = [f"{base}[{k}]" for k in range(1, count)]
        clash = sorted(set(inner) & set(taken))
        if clash:
            raise ValueError(f"{words[0]}: inner net {clash[0]} is already a net of the cell")
        first, second = node_positions[:2]
        nets[first] = [nets[first][0]] + inner
        nets[second] = inner + [nets[second][0]]

    lines = []
    for order, index in enumerate(indices):
        unit = list(words)
        unit[0] = f"{stem}[{index}]"
        for position, found in nets.items():
            unit[position] = found[order] if len(found) == count else found[0]
        lines.append(" ".join(unit))
    return lines


def expand(text):
    """A netlist with every vector instance written out, comments and other lines kept"""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and joined and not joined[-1].startswith("*"):
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    # every net of a cell, so that the inner nets of a string cannot land on one
    taken, current = {}, None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            taken[current] = set(word.lower() for word in words[2:] if "=" not in word)
        elif current is not None and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word][:-1]
            for word in plain:
                taken[current].update(net.lower() for net in bus(word))
        elif words[0].lower() == ".ends":
            current = None

    result, current = [], None
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        elif words and words[0].lower() == ".ends":
            current = None
        if words and words[0][0] in "xX":
            result += units(line, taken.get(current, set()))
        else:
            result.append(line)
    return "\n".join(result) + "\n"


def main(paths):
    for path in paths:
        text = expand(Path(path).read_text())
        sys.stdout.write(text)
        count = sum(1 for line in text.splitlines() if line[:1] in "xX")
        print(f"{path}: {count} instances", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: vector_units.py NETLIST...")
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        raise SystemExit(f"vector_units: {error}")
