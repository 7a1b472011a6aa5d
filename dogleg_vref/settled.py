"""Deck benches started from a settled power-up"""

import argparse
import sys
from pathlib import Path

from dogleg_vref.deck import WINDOW_CODE16, Corner, check_state, command, nodesets, power_up, run, run_text
from dogleg_vref.measure import MeasureError

TOP_INCLUDE = ".include spice/dogleg_vref.spice"
CODE = 16


def renamed(lines, flat, aliases):
    """Nodesets for a deck that wires the leaf cells itself"""
    if not flat:
        return lines
    result = []
    for line in lines.splitlines():
        node, value = line[len(".nodeset v("):].split(")=")
        node = node.removeprefix("xdut.")
        for name in aliases.get(node, [node]):
            result.append(f".nodeset v({name})={value}")
    return "\n".join(result)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dogleg_vref.settled")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--flat", action="store_true", help="the deck instantiates the leaf cells, not xdut")
    parser.add_argument("--alias", action="append", default=[], metavar="NODE=NAME,NAME",
                        help="a top-level node that the deck splits into several nets")
    args = parser.parse_args(argv)
    corner = Corner()

    # settle the reference at the corner and keep its state
    figures = run(corner, "settle", [CODE], power_up([CODE], keep_state=True, temp=None))
    check_state(figures, f"code{CODE}", WINDOW_CODE16)
    aliases = {node: names.split(",") for node, names in (alias.split("=") for alias in args.alias)}
    start = renamed(nodesets(corner.folder / "power_up.raw"), args.flat, aliases)

    # run the deck from that state
    try:
        title, body = args.deck.read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {args.deck}: {error}") from error
    body = body.replace(TOP_INCLUDE, f".include {corner.root / 'spice' / 'dogleg_vref.spice'}")
    text = f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{start}\n{body}"
    figures = run_text(corner, args.deck.stem, text)
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    sys.exit(command(main, "settled"))
