"""Operating-point rawfile and nodesets"""

from pathlib import Path

import pytest

from dogleg_vref.deck import nodesets
from dogleg_vref.measure import MeasureError, read_operating_point
from dogleg_vref.netlist import active_nets, read_definitions

CASES = Path(__file__).parent / "cases"


def test_node_voltages_by_name():
    voltages = read_operating_point(CASES / "op_good.raw")
    print("voltages read:", voltages)
    assert voltages["vref"] == pytest.approx(0.598841800476511, abs=1e-15)
    assert voltages["xdut.gate"] == pytest.approx(1.931555863979697, abs=1e-15)
    assert voltages["vdda"] == pytest.approx(3.3, abs=1e-15)
    assert "i(vdda)" not in voltages and all(not name.startswith("i(") for name in voltages)


def test_nodesets_skip_sources_and_device_nodes():
    lines = nodesets(CASES / "op_good.raw").splitlines()
    print("\n".join(lines))
    assert lines == [".nodeset v(xdut.gate)=1.93155586", ".nodeset v(vref)=0.5988418"]


@pytest.mark.parametrize("name", ["op_truncated.raw", "op_garbled.raw", "missing.raw", "measure_empty.log"])
def test_broken_rawfile_raises(name):
    with pytest.raises(MeasureError):
        read_operating_point(CASES / name)


def test_active_nets_leave_out_resistor_and_capacitor_nodes():
    definitions = read_definitions([CASES / "nodes_cells.spice", CASES / "nodes_top.spice"])
    active = active_nets(definitions, ("xdut", ["vdda", "0", "vref"], "ref"))
    print("active nets:", sorted(active))
    assert active == {"vdda", "vref", "0", "xdut.gate"}


def test_nodesets_only_on_active_nodes():
    lines = nodesets(CASES / "op_nodes.raw", active={"xdut.gate"}).splitlines()
    print("\n".join(lines))
    assert lines == [".nodeset v(vref)=0.6", ".nodeset v(xdut.gate)=1.2", ".nodeset v(xcload.1)=0.6"]
    assert len(nodesets(CASES / "op_nodes.raw").splitlines()) == 6


def test_nodesets_with_no_active_node_in_the_rawfile_raise():
    with pytest.raises(MeasureError, match="none of the reference's active nodes"):
        nodesets(CASES / "op_nodes.raw", active={"xdut.absent"})
