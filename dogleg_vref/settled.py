"""Deck benches started from a settled power-up"""

import argparse
import re
import sys
from pathlib import Path

from dogleg_vref.deck import WINDOW_CODE16, Corner, check_state, command, nodesets, power_up, run, run_text
from dogleg_vref.measure import MeasureError
from dogleg_vref.netlist import logical_lines, read_netlist, read_text

TOP_INCLUDE = ".include spice/dogleg_vref.spice"
CODE = 16

# the broken loop: the amplifier's gate output split from the rest of its net
TOP_CELL = "dogleg_vref"
LOOP_CELL = "dogleg_vref_loop"
AMP_INSTANCE = "xamp"
AMP_CELL = "vref_amp"
AMP_PORT = "gate"
GATE_AMP = "gate_amp"
GATE_CORE = "gate_core"
LOOP_FILE = "dogleg_vref_loop.spice"

# elements whose first two words after the name are their nodes
TWO_NODES = ("b", "c", "i", "l", "r", "v")


def node_positions(words):
    """Positions of the nodes among the words of an element line"""
    kind = words[0][0]
    if kind == "x":
        # name, nodes, subcircuit, then parameters
        plain = [index for index, word in enumerate(words) if "=" not in word and word != "params:"]
        if len(plain) < 3:
            raise MeasureError(f"instance without nodes or subcircuit: {' '.join(words)}")
        return plain[1:-1]
    if kind in TWO_NODES:
        if len(words) < 3:
            raise MeasureError(f"element without two nodes: {' '.join(words)}")
        return [1, 2]
    return None


def split_gate(top_text, amp_ports):
    """The top level with the amplifier's gate output on gate_amp and the rest of its net on gate_core

    The result defines dogleg_vref_loop, whose ports are those of dogleg_vref followed by gate_core
    and gate_amp. Every other line is the top level's, as logical lines (lower case, continuations
    joined, comments dropped).
    """
    amp_ports = [port.lower() for port in amp_ports]
    if amp_ports.count(AMP_PORT) != 1:
        raise MeasureError(f"{AMP_CELL} has {amp_ports.count(AMP_PORT)} ports named {AMP_PORT}, expected 1")
    lines = logical_lines(top_text)
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", TOP_CELL]]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} definitions of {TOP_CELL} in the top level, expected 1")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].split()[0] == ".ends"]
    if not ends:
        raise MeasureError(f".subckt {TOP_CELL} has no .ends")
    end = ends[0]
    ports = lines[start].split()[2:]

    # the net on the amplifier's gate port
    body = [line.split() for line in lines[start + 1:end]]
    amps = [words for words in body if words[0] == AMP_INSTANCE]
    if len(amps) != 1:
        raise MeasureError(f"{len(amps)} instances named {AMP_INSTANCE} in {TOP_CELL}, expected 1")
    amp = amps[0]
    positions = node_positions(amp)
    cell = [word for word in amp if "=" not in word and word != "params:"][-1]
    if cell != AMP_CELL:
        raise MeasureError(f"{AMP_INSTANCE} is a {cell}, expected {AMP_CELL}")
    if len(positions) != len(amp_ports):
        raise MeasureError(f"{AMP_INSTANCE} has {len(positions)} nodes for the {len(amp_ports)} ports of {AMP_CELL}")
    net = amp[positions[amp_ports.index(AMP_PORT)]]
    if net in ports:
        raise MeasureError(f"net {net} on {AMP_INSTANCE}'s {AMP_PORT} is a port of {TOP_CELL}")
    for name in (GATE_AMP, GATE_CORE):
        if any(name in words for words in body):
            raise MeasureError(f"{TOP_CELL} already has a net named {name}")

    # split it: the amplifier's port on gate_amp, every other node of the net on gate_core
    amp_position = positions[amp_ports.index(AMP_PORT)]
    split = []
    amp_nodes = core_nodes = 0
    named = re.compile(rf"(?<![\w.\[\]]){re.escape(net)}(?![\w.\[\]])")
    for words in body:
        positions = [] if words[0].startswith(".") else node_positions(words)
        if positions is None:
            if net in words:
                raise MeasureError(f"cannot tell the nodes of {words[0]}, which names net {net}")
            positions = []

        # a B-source expression or an .ic line would keep the unsplit net
        for index, word in enumerate(words[1:], start=1):
            if index not in positions and named.search(word):
                raise MeasureError(f"{words[0]} names net {net} outside its nodes: {' '.join(words)}")
        words = list(words)
        for position in positions:
            if words[position] != net:
                continue
            if words[0] == AMP_INSTANCE and position == amp_position:
                words[position] = GATE_AMP
                amp_nodes += 1
            else:
                words[position] = GATE_CORE
                core_nodes += 1
        split.append(" ".join(words))
    if amp_nodes != 1 or core_nodes == 0:
        raise MeasureError(f"net {net} has {amp_nodes} amplifier and {core_nodes} other nodes, expected 1 and some")

    header = f".subckt {LOOP_CELL} {' '.join(ports + [GATE_CORE, GATE_AMP])}"
    footer = ".ends" if lines[end] == ".ends" else f".ends {LOOP_CELL}"
    text = lines[:start] + [header] + split + [footer] + lines[end + 1:]
    note = f"* {TOP_CELL} with net {net} split at {AMP_INSTANCE}'s {AMP_PORT} port, written by dogleg_vref.settled"
    return net, "\n".join([note] + text) + "\n"


def amp_ports(netlist):
    """Ports of the amplifier cell in the cells netlist"""
    subckts, _ = read_netlist(read_text(netlist), netlist)
    if AMP_CELL not in subckts:
        raise MeasureError(f"{netlist} defines no {AMP_CELL}")
    return subckts[AMP_CELL].ports


def renamed(lines, aliases):
    """Nodesets for a deck that splits nodes of the settled state into several nets"""
    result = []
    for line in lines.splitlines():
        node, value = line[len(".nodeset v("):].split(")=")
        for name in aliases.get(node, [node]):
            result.append(f".nodeset v({name})={value}")
    return "\n".join(result)


def settle(corner):
    """Nodesets of the reference settled at code 16 at the corner"""
    # Settle with the default solver. A KLU power-up moved the nodesets by 1e-8 V, and the DC
    # line sweep's operating point at ss_cold and 125 C then ran on through dynamic and true gmin
    # stepping for over ten minutes.
    figures = run(corner, "settle", [CODE], power_up([CODE], keep_state=True, temp=None, klu=False))
    check_state(figures, f"code{CODE}", WINDOW_CODE16)
    return nodesets(corner.folder / "power_up.raw")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dogleg_vref.settled")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--split-gate", action="store_true",
                        help=f"include the top level as {LOOP_CELL}, with the gate net split at the amplifier")
    args = parser.parse_args(argv)
    corner = Corner()
    top = corner.root / "spice" / "dogleg_vref.spice"

    start = settle(corner)

    # the broken loop's top level, and the settled gate on both of its halves
    if args.split_gate:
        net, text = split_gate(read_text(top), amp_ports(corner.netlist))
        top = corner.folder / LOOP_FILE
        top.write_text(text)
        if f".nodeset v(xdut.{net})=" not in start:
            raise MeasureError(f"the settled state has no node xdut.{net} to split")
        start = renamed(start, {f"xdut.{net}": [GATE_CORE, GATE_AMP]})

    # run the deck from that state
    try:
        title, body = args.deck.read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {args.deck}: {error}") from error
    if args.split_gate and TOP_INCLUDE not in body:
        raise MeasureError(f"{args.deck} has no line {TOP_INCLUDE!r} to replace")
    body = body.replace(TOP_INCLUDE, f".include {top}")
    text = f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{start}\n{body}"
    figures = run_text(corner, args.deck.stem, text, labelled=True)
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    sys.exit(command(main, "settled"))
