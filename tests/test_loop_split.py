"""The broken loop of the loop bench, derived from the top level"""

from pathlib import Path

import pytest

from dogleg_vref.measure import MeasureError
from dogleg_vref.netlist import logical_lines
from dogleg_vref.settled import split_gate

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
AMP_PORTS = ["vdda", "vssa", "gate", "casc", "tail", "d1", "d2"]


def differences(top, derived):
    """Lines of the derived netlist against the top level's, as (top words, derived words) where they differ"""
    top_lines = logical_lines(top)
    derived_lines = logical_lines(derived)
    assert len(derived_lines) == len(top_lines)
    return [(a.split(), b.split()) for a, b in zip(top_lines, derived_lines) if a != b]


@pytest.mark.parametrize("path", [ROOT / "spice" / "dogleg_vref.spice", CASES / "loop_top.spice"])
def test_only_the_gate_is_split(path):
    top = path.read_text()
    net, derived = split_gate(top, AMP_PORTS)
    changed = differences(top, derived)
    print(f"{path.name}: {len(changed)} lines differ")

    # the header gains the two halves as ports, and the end line follows the new name
    (header_top, header), *body, (end_top, end) = changed
    assert net == "gate"
    assert header == [".subckt", "dogleg_vref_loop"] + header_top[2:] + ["gate_core", "gate_amp"]
    assert end_top == [".ends", "dogleg_vref"] and end == [".ends", "dogleg_vref_loop"]

    # every other changed line only renames gate: to gate_amp on xamp, to gate_core elsewhere
    assert len(body) >= 2
    for before, after in body:
        assert len(before) == len(after)
        renamed = {(a, b) for a, b in zip(before, after) if a != b}
        assert renamed == ({("gate", "gate_amp")} if before[0] == "xamp" else {("gate", "gate_core")})
    assert sorted(before[0] for before, _ in body) == ["cwire_gate", "xamp", "xcore"]


def test_split_without_the_amplifier_raises():
    top = (ROOT / "spice" / "dogleg_vref.spice").read_text().replace("xamp ", "xamp2 ")
    with pytest.raises(MeasureError, match="xamp"):
        split_gate(top, AMP_PORTS)
    with pytest.raises(MeasureError, match="ports named gate"):
        split_gate((ROOT / "spice" / "dogleg_vref.spice").read_text(), ["vdda", "vssa", "out"])


@pytest.mark.parametrize("line", ["bsense sense vssa v=v(gate)*0.5", ".ic v(gate)=1.9", ".nodeset v(gate)=1.9"])
def test_gate_outside_the_nodes_of_a_line_raises(line):
    top = (ROOT / "spice" / "dogleg_vref.spice").read_text().replace("\n.ends", f"\n{line}\n.ends", 1)
    assert line in top
    with pytest.raises(MeasureError, match="names net gate outside its nodes"):
        split_gate(top, AMP_PORTS)


def test_names_that_contain_the_net_are_left_alone():
    top = (ROOT / "spice" / "dogleg_vref.spice").read_text().replace(
        "\n.ends", "\nbsense sense vssa v=v(gate_sense)*0.5+v(xamp.gate)\n.ends", 1)
    net, derived = split_gate(top, AMP_PORTS)
    assert net == "gate" and "v=v(gate_sense)*0.5+v(xamp.gate)" in derived
