"""GDS reading for the layout rules"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db


class LayoutError(Exception):
    pass


def read_cell(path, name):
    """The layout of a GDS file and one of its cells"""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise LayoutError(f"{path} holds no cell {name}")
    return layout, cell


def check_netlist(path, name):
    """Refuse a netlist that does not define the measured cell"""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    if not re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}(\s|$)", text):
        raise LayoutError(f"{path} defines no subcircuit {name}")


def shapes(layout, cell, layer):
    """Merged shapes of one GDS layer and datatype under a cell and its children"""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def dbu(layout, microns):
    return round(microns / layout.dbu)


def command(argv, label, measure):
    """Parse GDS and cell, measure and print the count, or fail with status 1"""
    parser = argparse.ArgumentParser(description=label)
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path, help="a netlist that must define the cell, as a bench hands it")
    args = parser.parse_args(argv)

    try:
        if args.netlist:
            check_netlist(args.netlist, args.cell)
            print(f"{label}: {args.netlist} defines {args.cell}", file=sys.stderr, flush=True)
        layout, cell = read_cell(args.gds, args.cell)
        print(f"{label}: read {args.gds}, cell {args.cell}, {cell.dbbox()} um", file=sys.stderr, flush=True)
        count = measure(layout, cell)
    except LayoutError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    print(f"violations = {count}")
    return 0
