"""Bias lines split between their drivers and their loads"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "runs"))

from dogleg_vref.measure import MeasureError
from dogleg_vref.netlist import logical_lines
from inner_loops import DRIVE, LOAD, SPLIT_AMP, SPLIT_TOP, gains, nodeset_value, parse_lines, split_line

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "bias_lines_cells.spice").read_text()
TOP = (ROOT / "spice" / "dogleg_vref.spice").read_text()


def cell(text, name):
    """Header words and body lines of one cell, as word lists"""
    lines = logical_lines(text)
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    return lines[start].split(), {line.split()[0]: line.split() for line in lines[start + 1:end]}


def renames(before, after):
    """Instances whose nets changed, each with its (old, new) pairs"""
    assert sorted(before) == sorted(after)
    changed = {}
    for name in before:
        pairs = [(a, b) for a, b in zip(before[name], after[name]) if a != b]
        if pairs:
            changed[name] = pairs
    return changed


def test_internal_line_moves_its_gate_loads_to_split_load():
    split = split_line(CELLS, TOP, "p", ["xmpd"])
    assert split.node == "xdut.xamp.p" and split.loads == ["xmpk", "xmpr", "xmpt"] and not split.outside
    header, body = cell(split.text, SPLIT_AMP)
    original_header, original = cell(CELLS, "vref_amp")
    assert header[2:] == original_header[2:] + [DRIVE, LOAD]

    # the diode, the feeding drain and the capacitor stay with the driver
    changed = renames(original, body)
    print(changed)
    assert changed == {
        "xmpd": [("p", DRIVE), ("p", DRIVE)],
        "xmnf": [("p", DRIVE)],
        "xcb": [("p", DRIVE)],
        "xmpr": [("p", LOAD)],
        "xmpt": [("p", LOAD)],
        "xmpk": [("p", LOAD)],
    }

    # the top level passes both sides out
    top_header, top = cell(split.text, SPLIT_TOP)
    original_top_header, original_top = cell(TOP, "dogleg_vref")
    assert top_header[2:] == original_top_header[2:] + [DRIVE, LOAD]
    assert top["xamp"] == original_top["xamp"][:-1] + [DRIVE, LOAD, SPLIT_AMP]
    assert {name: words for name, words in top.items() if name != "xamp"} == \
        {name: words for name, words in original_top.items() if name != "xamp"}


def test_line_that_leaves_the_amplifier_keeps_its_net_as_the_load_side():
    split = split_line(CELLS, TOP, "casc", ["xmcd"])
    assert split.node == "xdut.casc" and split.loads == [] and split.outside
    header, body = cell(split.text, SPLIT_AMP)
    original_header, original = cell(CELLS, "vref_amp")
    assert header[2:] == original_header[2:] + [DRIVE]
    assert renames(original, body) == {"xmcd": [("casc", DRIVE), ("casc", DRIVE)], "xmnca": [("casc", DRIVE)]}

    # the top level's casc becomes the load port, and the core's cascodes stay on it
    top_header, top = cell(split.text, SPLIT_TOP)
    original_top_header, original_top = cell(TOP, "dogleg_vref")
    assert top_header[2:] == original_top_header[2:] + [DRIVE, "casc"]
    assert top["xamp"] == original_top["xamp"][:-1] + [DRIVE, SPLIT_AMP]
    assert top["xcore"] == original_top["xcore"]


def test_stacked_driver_and_a_line_with_a_diode_load():
    split = split_line(CELLS, TOP, "ncasc", ["xmnk1"])
    assert split.loads == ["xmnc1", "xmnc2"]
    _, body = cell(split.text, SPLIT_AMP)
    assert body["xmnk1"][1:4] == [DRIVE, DRIVE, "nk"] and body["xmnk2"][1:4] == ["nk", "nk", "vssa"]
    assert body["xmpk"][1:3] == [DRIVE, "p"]

    # c feeds the casc sink's gate and its own diode
    split = split_line(CELLS, TOP, "c", ["xmna"])
    assert split.loads == ["xmnca", "xmnf"]


@pytest.mark.parametrize("line, drivers, message", [
    ("p", ["xmpd", "xmpr"], "not a transistor in diode connection"),
    ("p", ["xmpd", "xmq"], "no driver xmq"),
    ("nk", ["xmnk1"], "not a transistor in diode connection"),
    ("nk", ["xmnk2", "xmnk3"], "no driver xmnk3"),
    ("e", ["xmnf"], "not a transistor in diode connection"),
    ("vdda", ["xmpd"], "not a transistor in diode connection"),
    ("tail", ["xmpt"], "not a transistor in diode connection"),
])
def test_wrong_drivers_raise(line, drivers, message):
    with pytest.raises(MeasureError, match=message):
        split_line(CELLS, TOP, line, drivers)


def test_a_second_diode_must_be_named():
    cells = CELLS.replace(".ends vref_amp", "xmpd2 p p vdda vdda sg13_hv_pmos w=2u l=5u ng=1 m=1\n.ends vref_amp")
    with pytest.raises(MeasureError, match="xmpd2 is a diode on p"):
        split_line(cells, TOP, "p", ["xmpd"])
    split = split_line(cells, TOP, "p", ["xmpd", "xmpd2"])
    assert split.loads == ["xmpk", "xmpr", "xmpt"]


def test_lines_that_cannot_be_split_raise():
    named = CELLS.replace(".ends vref_amp", "bsense s vssa v=v(p)*0.5\n.ends vref_amp")
    with pytest.raises(MeasureError, match="names line p outside its nodes"):
        split_line(named, TOP, "p", ["xmpd"])
    unloaded = CELLS.replace("xmnf p c e", "xmnf q c e").replace("xmpr c p", "xmpr c q").replace(
        "xmpt tail p", "xmpt tail q").replace("xmpk ncasc p", "xmpk ncasc q")
    with pytest.raises(MeasureError, match="no gate load"):
        split_line(unloaded, TOP, "p", ["xmpd"])
    with pytest.raises(MeasureError, match="already has a net named split_drive"):
        split_line(CELLS.replace("xrb e vssa", "xrb split_drive vssa"), TOP, "p", ["xmpd"])
    with pytest.raises(MeasureError, match="0 definitions of vref_amp"):
        split_line(CELLS.replace("vref_amp", "vref_amp2"), TOP, "p", ["xmpd"])


def test_line_on_a_port_of_the_top_level_raises():
    cells = CELLS.replace("xmpd p p vdda", "xmpd vdda vdda vdda")
    with pytest.raises(MeasureError, match="port or ground"):
        split_line(cells, TOP, "vdda", ["xmpd"])


def test_gains_and_their_sign():
    figures = {"drive_hold": 2.0, "drive_up": 2.0004, "drive_down": 1.9996}
    up, down = gains(figures, 1e-3)
    assert up == pytest.approx(0.4) and down == pytest.approx(0.4)
    up, down = gains({"drive_hold": 1.0, "drive_up": 0.9998, "drive_down": 1.0002}, 1e-3)
    assert up == pytest.approx(-0.2) and down == pytest.approx(-0.2)
    with pytest.raises(MeasureError, match="drive_down"):
        gains({"drive_hold": 1.0, "drive_up": 1.0}, 1e-3)


def test_line_words_and_nodesets():
    assert parse_lines(["p=xmpd", "ncasc=XMNK1,xmnk2"]) == [("p", ["xmpd"]), ("ncasc", ["xmnk1", "xmnk2"])]
    for words in (["p"], ["p="], ["p=xmpd", "p=xmpr"], ["a.b=xm"]):
        with pytest.raises(MeasureError):
            parse_lines(words)
    start = ".nodeset v(xdut.xamp.p)=2.28654712\n.nodeset v(xdut.xamp.pp)=1"
    assert nodeset_value(start, "xdut.xamp.p") == 2.28654712
    with pytest.raises(MeasureError, match="no node xdut.casc"):
        nodeset_value(start, "xdut.casc")


def test_parameter_names_are_not_the_line():
    cells = CELLS.replace("xmna c c", "xmna b b").replace("xmnf p c e", "xmnf p b e").replace("xmnca casc c", "xmnca casc b")
    assert " b=0" in cells
    split = split_line(cells, TOP, "b", ["xmna"])
    assert split.loads == ["xmnca", "xmnf"]
