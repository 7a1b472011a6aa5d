"""Layout rules LU.b and wide metal spacing"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import gds_layers  # noqa: E402
import rule_lu_b  # noqa: E402
import rule_wide_metal  # noqa: E402

CELL = "vref_core"

ACTIV, CONT, NSD_BLOCK, PSD, NWELL = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2, IND = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0), (27, 0)


def draw(path, boxes, cell=CELL):
    """Write a GDS of (layer, x1, y1, x2, y2) boxes in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, *corners in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def count(script, path):
    layout, cell = gds_layers.read_cell(path, CELL)
    found = script.measure(layout, cell)
    print(f"{path.name}: {found} violations")
    return found


# LU.b shapes

def tie(x=0.0, y=0.0, contact=True):
    boxes = [(ACTIV, x, y, x + 2, y + 2), (PSD, x - 0.2, y - 0.2, x + 2.2, y + 2.2)]
    if contact:
        boxes.append((CONT, x + 0.92, y + 0.92, x + 1.08, y + 1.08))
    return boxes


def nplus(x, y=0.0, length=1.0):
    return [(ACTIV, x, y, x + length, y + 1)]


def nplus_to(x, y=1.0):
    """A 1 um N+ square whose far corner is at (x, y)"""
    return nplus(x - 1, y - 1)


def ring():
    """A contacted tie ring 62 um square and 1 um wide, its inner edge at 1 um"""
    sides = [(0, 0, 62, 1), (0, 61, 62, 62), (0, 0, 1, 62), (61, 0, 62, 62)]
    boxes = [(ACTIV, *side) for side in sides]
    boxes += [(PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2) for x1, y1, x2, y2 in sides]
    return boxes + [(CONT, 30.92, 0.42, 31.08, 0.58)]


@pytest.mark.parametrize("name, boxes, expected", [
    ("far_edge_19_9", tie() + nplus_to(2 + 19.9), 0),
    ("far_edge_20_1", tie() + nplus_to(2 + 20.1), 1),
    # corner to corner 19.80 um and 20.22 um, which a square grow would pass
    ("diagonal_19_8", tie() + nplus_to(2 + 14.0, 2 + 14.0), 0),
    ("diagonal_20_2", tie() + nplus_to(2 + 14.3, 2 + 14.3), 1),
    ("strip_across_reach", tie() + nplus(7, length=25), 1),
    ("two_far_shapes", tie() + nplus(30) + nplus(30, y=40), 2),
    ("in_nwell", tie() + nplus(32) + [(NWELL, 31, -1, 34, 2)], 0),
    ("nsd_block", tie() + nplus(32) + [(NSD_BLOCK, 31.8, -0.2, 33.2, 1.2)], 0),
    ("tie_without_contact", tie(contact=False) + nplus(7), 1),
    ("tie_in_nwell", tie() + [(NWELL, -1, -1, 3, 3)] + nplus(7), 1),
    ("no_tie", nplus(0), 1),
    ("ring_center", ring() + nplus(30.5, 30.5), 1),
    ("ring_inside_reach", ring() + nplus(19.5, 30.5), 0),
])
def test_lu_b(tmp_path, name, boxes, expected):
    assert count(rule_lu_b, draw(tmp_path / f"{name}.gds", boxes)) == expected


# wide metal shapes

def pair(layer, width, space, other=0.16, length=2.0, other_length=None):
    """A line of a given width and a second line beside it at a given space"""
    return [(layer, 0, 0, width, length),
            (layer, width + space, 0, width + space + other, other_length or length)]


@pytest.mark.parametrize("name, boxes, expected", [
    ("m1_space_0_23", pair(METAL1, 0.31, 0.23), 0),
    ("m1_space_0_21", pair(METAL1, 0.31, 0.21), 1),
    ("m1_width_0_30", pair(METAL1, 0.30, 0.21), 0),
    ("m1_run_0_9", pair(METAL1, 0.31, 0.21, other_length=0.9), 0),
    ("m1_run_1_1", pair(METAL1, 0.31, 0.21, other_length=1.1), 1),
    # the kit's deck, shielded, finds neither pair here
    ("m1_both_wide", pair(METAL1, 0.31, 0.21, other=0.31), 2),
    ("m1_wide_0_61", pair(METAL1, 10.5, 0.61, other=0.5, length=12), 0),
    ("m1_wide_0_59", pair(METAL1, 10.5, 0.59, other=0.5, length=12), 1),
    ("m1_wide_run_9_5", pair(METAL1, 10.5, 0.59, other=0.5, length=12, other_length=9.5), 0),
    ("m1_narrow_0_59", pair(METAL1, 10.0, 0.59, other=0.5, length=12), 0),
    ("m3_wide_0_59", pair(METAL3, 10.5, 0.59, other=0.5, length=12), 1),
    ("tm2_space_5_1", pair(TOPMETAL2, 5.5, 5.1, other=2, length=60), 0),
    ("tm2_space_4_9", pair(TOPMETAL2, 5.5, 4.9, other=2, length=60), 1),
    ("tm2_width_5_0", pair(TOPMETAL2, 5.0, 4.9, other=2, length=60), 0),
    ("tm2_run_45", pair(TOPMETAL2, 5.5, 4.9, other=2, length=60, other_length=45), 0),
    ("tm2_under_ind", pair(TOPMETAL2, 5.5, 4.9, other=2, length=60) + [(IND, -1, -1, 7, 61)], 0),
])
def test_wide_metal(tmp_path, name, boxes, expected):
    assert count(rule_wide_metal, draw(tmp_path / f"{name}.gds", boxes)) == expected


@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5], ids=["metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("width, space, expected", [(0.40, 0.25, 0), (0.40, 0.23, 1), (0.39, 0.23, 0)])
def test_wide_metal_upper_layers(tmp_path, layer, width, space, expected):
    path = draw(tmp_path / "upper.gds", pair(layer, width, space, other=0.2))
    assert count(rule_wide_metal, path) == expected


# command line

def netlist(path, cell=CELL):
    path.write_text(f"* case\n.subckt {cell} vdda vssa\nr1 vdda vssa 1k\n.ends\n")
    return path


@pytest.mark.parametrize("script", [rule_lu_b, rule_wide_metal])
@pytest.mark.parametrize("with_netlist", [False, True], ids=["gds", "gds_and_netlist"])
def test_figure_on_stdout(tmp_path, capsys, script, with_netlist):
    path = draw(tmp_path / "far.gds", tie() + nplus(30) + pair(METAL1, 0.31, 0.21))
    options = ["--netlist", str(netlist(tmp_path / "cells.spice"))] if with_netlist else []
    assert script.main([str(path), CELL] + options) == 0
    captured = capsys.readouterr()
    print(captured.err)

    assert captured.out == "violations = 1\n"
    assert "read" in captured.err


@pytest.mark.parametrize("script", [rule_lu_b, rule_wide_metal])
@pytest.mark.parametrize("case", ["missing_file", "garbled_file", "missing_cell", "missing_layer",
                                  "missing_netlist", "netlist_of_another_cell"])
def test_unreadable_input_fails(tmp_path, capsys, script, case):
    path = tmp_path / "case.gds"
    cell = CELL
    options = []
    if case == "garbled_file":
        path.write_text("GDS\n")
    elif case == "missing_cell":
        draw(path, tie() + pair(METAL1, 0.31, 0.23))
        cell = "vref_amp"
    elif case == "missing_layer":
        draw(path, [((63, 0), 0, 0, 1, 1)])
    elif case == "missing_netlist":
        draw(path, tie() + pair(METAL1, 0.31, 0.23))
        options = ["--netlist", str(tmp_path / "absent.spice")]
    elif case == "netlist_of_another_cell":
        draw(path, tie() + pair(METAL1, 0.31, 0.23))
        options = ["--netlist", str(netlist(tmp_path / "cells.spice", "vref_core_b"))]
    assert script.main([str(path), cell] + options) == 1
    captured = capsys.readouterr()
    print(captured.err)

    assert captured.out == ""
    assert captured.err.strip()


@pytest.mark.parametrize("script, expected", [("rule_lu_b.py", "violations = 1\n"),
                                              ("rule_wide_metal.py", "violations = 0\n")])
def test_script_as_a_command(tmp_path, script, expected):
    path = draw(tmp_path / "core.gds", tie() + nplus(30) + pair(METAL1, 0.31, 0.23))
    result = subprocess.run([sys.executable, f"layout/{script}", str(path), CELL], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stderr)
    assert (result.returncode, result.stdout) == (0, expected)

    result = subprocess.run([sys.executable, f"layout/{script}", str(tmp_path / "absent.gds"), CELL], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""
