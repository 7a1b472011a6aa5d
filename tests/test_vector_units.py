"""Vector instances of a candidate netlist written out unit by unit"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "runs"))

from vector_units import bus, expand, units

CASES = Path(__file__).parent / "cases"


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "xX"}


def test_bus_items():
    assert bus("a") == ["a"]
    assert bus("t[1:3],mid") == ["t[1]", "t[2]", "t[3]", "mid"]
    assert bus("top,t[3:2],t[7]") == ["top", "t[3]", "t[2]", "t[7]"]
    for word in ("a,,b", "t[1:", "t:1"):
        with pytest.raises(ValueError):
            bus(word)


def test_unit_strings_run_from_the_first_net_to_the_second():
    found = instances(expand((CASES / "vector_units.spice").read_text()))
    print(sorted(found))
    assert [found[f"XRA[{k}]"][1:4] for k in (1, 2, 3)] == [
        ["top", "ra[1]", "vssa"], ["ra[1]", "ra[2]", "vssa"], ["ra[2]", "mid", "vssa"]]

    # a falling range keeps its order, and a continuation line is joined
    assert [found[f"XRB[{k}]"][1:3] for k in (4, 3, 2, 1)] == [
        ["mid", "rb[1]"], ["rb[1]", "rb[2]"], ["rb[2]", "rb[3]"], ["rb[3]", "bottom"]]
    assert found["XRB[1]"][5:] == ["w=1u", "l=3.6u", "m=1", "b=0"]


def test_lists_give_one_net_to_each_unit():
    found = instances(expand((CASES / "vector_units.spice").read_text()))
    chain = [found[f"XMT[{k}]"][1:5] for k in (1, 2, 3, 4)]
    assert chain == [["t[1]", "vssa", "top", "vdda"], ["t[2]", "vssa", "t[1]", "vdda"],
                     ["t[3]", "vssa", "t[2]", "vdda"], ["mid", "vssa", "t[3]", "vdda"]]

    # plain nets on anything but rppd make parallel units, and plain instances stay as they are
    assert found["XQ[1]"][1:] == found["XQ[2]"][1:] == ["vssa", "vssa", "bottom", "vssa", "npn13G2", "Nx=1"]
    assert found["XMP"] == "XMP top top vdda vdda sg13_hv_pmos w=1u l=1u ng=1 m=1".split()
    assert len(found) == 3 + 4 + 4 + 2 + 1


def test_comments_and_cell_lines_are_kept():
    text = expand((CASES / "vector_units.spice").read_text())
    lines = text.splitlines()
    assert lines[0].startswith("* unit strings")
    assert lines[1] == ".subckt cell top bottom vssa vdda" and lines[-1] == ".ends"


@pytest.mark.parametrize("line, message", [
    ("XR[1:3] a,b c vssa rppd w=1u", "has 2 nets for 3 units"),
    ("XR a,b c vssa rppd w=1u", "node list on a plain instance"),
    ("XR[1:2] a rppd", "needs two nodes"),
])
def test_unreadable_vectors_raise(line, message):
    with pytest.raises(ValueError, match=message):
        units(line)


def test_inner_nets_may_not_land_on_nets_of_the_cell():
    with pytest.raises(ValueError, match="inner net ra\\[1\\]"):
        units("XRA[1:2] top mid vssa rppd w=1u", taken={"ra[1]"})
    text = ".subckt cell a b vssa\nXRA[1:2] a b vssa rppd w=1u\nXM ra[1] a vssa vssa sg13_hv_nmos w=1u\n.ends\n"
    with pytest.raises(ValueError, match="already a net"):
        expand(text)
