"""Simulated netlist of the extracted core"""

import collections
import re
import sys
from pathlib import Path

GROUND = "vssa"

# Coupling capacitors under this value are moved to ground at both of their nets. Over eight
# thousand of them (about a tenth of the wiring capacitance) lie between neighbouring units of
# the resistor strings, and they make every transient run four times longer.
COUPLING_FLOOR = 0.1e-15

NPN = re.compile(r"^X\S+(?:\s+\S+){4}\s+npn13g2\b", re.IGNORECASE)
RESISTOR = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+\S+\s+rppd\b", re.IGNORECASE)
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
FLOATING = re.compile(r"^Rfloat\S*\s+(\S+)\s+0\s+\S+\s*$")


class NetlistError(Exception):
    pass


def simplify(lines):
    """The core's netlist with npn self-heating off, resistor bodies and small couplings moved"""
    floating = {match.group(1) for match in map(FLOATING.match, lines) if match}
    resistors = [match.groups() for match in map(RESISTOR.match, lines) if match]
    if not resistors:
        raise NetlistError("no rppd in the netlist")
    if floating and len(floating) != len(resistors):
        raise NetlistError(f"{len(floating)} floating nets against {len(resistors)} rppd bodies")

    kept, grounded = [], collections.defaultdict(float)
    body_total, npn_count, subckt_end = 0.0, 0, None
    for line in lines:
        if FLOATING.match(line):
            continue

        # The extraction writes each npn13G2 without the instance's selft=0, and with
        # self-heating on, a cold start from zero current stalls.
        if NPN.match(line):
            if "selft" in line.lower():
                raise NetlistError(f"an npn already sets selft: {line}")
            kept.append(f"{line.rstrip()} selft=0")
            npn_count += 1
            continue

        # Each rppd body extracts as a net of its own, held only by capacitance. Its share goes
        # to the two ends of its resistor further down.
        match = CAPACITOR.match(line)
        if match:
            first, second, text = match.groups()
            try:
                value = float(text)
            except ValueError as error:
                raise NetlistError(f"unreadable capacitor: {line}") from error
            if first in floating or second in floating:
                body_total += value
            elif GROUND in (first, second):
                grounded[second if first == GROUND else first] += value
            elif value < COUPLING_FLOOR:
                grounded[first] += value
                grounded[second] += value
            else:
                kept.append(line)
            continue

        if line.lower().startswith(".ends"):
            subckt_end = len(kept)
        kept.append(line)

    if npn_count == 0:
        raise NetlistError("no npn13G2 in the netlist")
    if subckt_end is None:
        raise NetlistError("no .ends in the netlist")

    # each resistor's body capacitance, half at each end
    if floating:
        half = body_total / len(resistors) / 2
        for first, second in resistors:
            grounded[first] += half
            grounded[second] += half
    grounded.pop(GROUND, None)
    added = [f"Cg{index} {net} {GROUND} {value:.6g}" for index, (net, value) in enumerate(sorted(grounded.items()))]
    return kept[:subckt_end] + added + kept[subckt_end:], npn_count


def main(source, target):
    try:
        lines, npn_count = simplify(Path(source).read_text().splitlines())
    except (OSError, NetlistError) as error:
        sys.exit(f"extracted: {source}: {error}")
    Path(target).write_text("\n".join(lines) + "\n")
    print(f"extracted: {target}, selft=0 on {npn_count} npn13G2", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
