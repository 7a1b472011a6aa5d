"""hv device voltage check"""

import re
import shutil
from pathlib import Path

import pytest

from dogleg_vref import stress
from dogleg_vref.measure import MeasureError
from dogleg_vref.netlist import logical_lines, read_definitions, read_netlist
from dogleg_vref.stress import Device, StateError, check, device_stress, flatten, main, node_voltages, read_raw, top_instance

CASES = Path(__file__).parent / "cases"
TOP = CASES / "stress_top.spice"


def case_devices():
    definitions = read_definitions([CASES / "stress_cells.spice", TOP])
    return flatten(definitions, top_instance(CASES / "stress_run.sp"))


def case_folder(folder, raw="stress_op.raw"):
    shutil.copy(CASES / "stress_cells.spice", folder / "cells.spice")
    shutil.copy(CASES / "stress_run.sp", folder / "run.sp")
    if raw:
        shutil.copy(CASES / raw, folder / "stress_op.raw")
    return folder


def by_path(rows):
    return {device.path: (value, pair, pairs) for value, pair, pairs, device in rows}


# netlist reading

def test_continuation_comments_and_case():
    lines = logical_lines("* title\nXM1 A B\n* between\n+ C D\n+ sg13_HV_pmos w = 1u ; note\nr1 a b 1k $ note\n")

    assert lines == ["xm1 a b c d sg13_hv_pmos w=1u", "r1 a b 1k"]


def test_continuation_without_a_line_raises():
    with pytest.raises(MeasureError, match="continuation"):
        logical_lines("+ a b\n")


def test_subckt_ports_and_instances():
    subckts, top = read_netlist((CASES / "stress_cells.spice").read_text(), "stress_cells.spice")
    leaf = subckts["leaf"]
    print(f"leaf holds {len(leaf.instances)} instances")

    assert top == []
    assert leaf.ports == ["vdda", "vssa", "inner", "out"]
    assert leaf.instances[0] == ("xm1", ["out", "inner", "vdda", "vdda"], "sg13_hv_pmos")
    assert leaf.instances[1] == ("xmlow", ["inner", "inner", "n1", "vssa"], "sg13_hv_nmos")
    assert [target for _, _, target in leaf.instances] == [
        "sg13_hv_pmos", "sg13_hv_nmos", "rppd", "npn13g2", "sg13_lv_nmos"]


@pytest.mark.parametrize("text, message", [
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "nested"),
    (".subckt a x\nxm1 x x x x sg13_hv_nmos\n", "no .ends"),
    (".ends\n", "outside"),
])
def test_bad_netlist_raises(text, message):
    with pytest.raises(MeasureError, match=message):
        read_netlist(text, "case")


def test_twice_defined_subckt_raises():
    with pytest.raises(MeasureError, match="defined twice"):
        read_definitions([TOP, TOP])


def test_top_instance_from_deck():
    assert top_instance(CASES / "stress_run.sp") == ("xdut", ["vdda", "0", "vref"], "mini")
    with pytest.raises(MeasureError, match="0 instances named xcore"):
        top_instance(CASES / "stress_run.sp", "xcore")


# hierarchy

def test_flatten_two_levels():
    devices = case_devices()
    print("devices: " + ", ".join(device.path for device in devices))

    assert {device.path: (device.model, device.nets) for device in devices} == {
        "xdut.xa.xm1": ("sg13_hv_pmos", ["vref", "xdut.mid", "vdda", "vdda"]),
        "xdut.xa.xmlow": ("sg13_hv_nmos", ["xdut.mid", "xdut.mid", "xdut.xa.n1", "0"]),
        "xdut.xn2": ("sg13_hv_nmos", ["vdda", "xdut.mid", "xdut.low", "0"]),
    }


def test_no_hv_device_raises():
    definitions = read_definitions([CASES / "stress_nohv.spice"])
    with pytest.raises(MeasureError, match="no sg13_hv_nmos or sg13_hv_pmos"):
        flatten(definitions, ("xdut", ["vdda", "0", "vref"], "bare"))


def test_port_count_and_missing_cell_raise():
    definitions = read_definitions([CASES / "stress_cells.spice", TOP])
    with pytest.raises(MeasureError, match="2 nets for the 3 ports"):
        flatten(definitions, ("xdut", ["vdda", "0"], "mini"))
    with pytest.raises(MeasureError, match="not defined"):
        flatten(definitions, ("xdut", ["vdda", "0", "vref"], "absent"))


# rawfile reading

def test_good_rawfile():
    vectors = read_raw(CASES / "stress_op.raw")
    volts = node_voltages(vectors)
    print(f"read {len(vectors)} vectors, {len(volts)} voltages with ground")

    assert len(vectors) == 7
    assert vectors["i(vdda)"] == ("current", pytest.approx(-1.2e-05, rel=1e-12))
    assert volts == {"0": 0.0, "vdda": 3.45, "vref": 0.6, "xdut.mid": 1.25, "xdut.low": 2.9, "xdut.xa.n1": 0.35}


def test_last_point_of_a_transient():
    vectors = read_raw(CASES / "stress_tran.raw")
    rows = device_stress(case_devices(), node_voltages(vectors))
    print(f"last point at {vectors['time'][1]:.3g} s, worst {rows[0][3].path} {rows[0][0]:.3f} V")

    assert vectors["time"] == ("time", pytest.approx(3.1e-4, rel=1e-12))
    assert (rows[0][3].path, rows[0][0]) == ("xdut.xa.xm1", pytest.approx(2.85, abs=1e-12))


def test_point_out_of_order_raises(tmp_path):
    path = tmp_path / "stress_op.raw"
    path.write_text((CASES / "stress_tran.raw").read_text().replace("\n 1\t", "\n 2\t", 1))
    with pytest.raises(MeasureError, match="point index '2', expected 1"):
        read_raw(path)


@pytest.mark.parametrize("name, message", [
    ("stress_op_garbled.raw", "value of v\\(xdut.mid\\) at point 0 is '1.250000000000000e\\+0x'"),
    ("stress_op_short.raw", "7 tokens in Values, expected 8"),
    ("absent.raw", "cannot read"),
])
def test_bad_rawfile_raises(name, message):
    with pytest.raises(MeasureError, match=message):
        read_raw(CASES / name)


@pytest.mark.parametrize("old, new, message", [
    ("Flags: real", "Flags: complex", "expected real"),
    ("No. Points: 1", "No. Points: 2", "8 tokens in Values, expected 16"),
    ("No. Points: 1", "No. Points: 0", "0 points"),
    ("No. Variables: 7", "No. Variables: seven", "invalid literal"),
    ("\t3\tv(xdut.low)", "\t4\tv(xdut.low)", "variable 3 expected"),
    ("\t3\tv(xdut.low)", "\t3\tv(xdut.mid)", "listed twice"),
    ("Plotname: Operating Point", "Plotname Operating Point", "unknown header line"),
    ("Values:", "Binary:", "binary"),
    ("Values:", "Values", "Values section expected"),
    (" 0\t3.45", " 1\t3.45", "point index '1'"),
    ("-1.200000000000000e-05", "nan", "is nan"),
    ("Variables:", "Vars:", "unknown header line"),
])
def test_damaged_rawfile_raises(tmp_path, old, new, message):
    text = (CASES / "stress_op.raw").read_text()
    assert old in text
    path = tmp_path / "stress_op.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        read_raw(path)


def test_binary_bytes_raise(tmp_path):
    text = (CASES / "stress_op.raw").read_text()
    path = tmp_path / "stress_op.raw"
    path.write_bytes(text.split("Values:")[0].encode() + b"Binary:\n\x00\x01\xff\xfe")
    with pytest.raises(MeasureError, match="binary"):
        read_raw(path)


# stress

def test_known_answer():
    rows = device_stress(case_devices(), node_voltages(read_raw(CASES / "stress_op.raw")))
    found = by_path(rows)
    print("\n" + stress.table(rows))

    assert [device.path for *_, device in rows] == ["xdut.xa.xm1", "xdut.xn2", "xdut.xa.xmlow"]

    value, pair, pairs = found["xdut.xa.xm1"]
    assert (value, pair) == (pytest.approx(2.85, abs=1e-12), "vds")
    assert pairs == pytest.approx({"vgs": -2.2, "vgd": 0.65, "vds": -2.85}, abs=1e-12)

    # the bulk of xn2 sits at 0 V, so counting it would give 3.45 V
    value, pair, pairs = found["xdut.xn2"]
    assert (value, pair) == (pytest.approx(2.2, abs=1e-12), "vgd")
    assert pairs == pytest.approx({"vgs": -1.65, "vgd": -2.2, "vds": 0.55}, abs=1e-12)

    value, _, pairs = found["xdut.xa.xmlow"]
    assert value == pytest.approx(0.9, abs=1e-12)
    assert pairs == pytest.approx({"vgs": 0.9, "vgd": 0.0, "vds": 0.9}, abs=1e-12)


def test_worst_device_in_either_order():
    first = device_stress(case_devices(), node_voltages(read_raw(CASES / "stress_op.raw")))
    second = device_stress(case_devices(), node_voltages(read_raw(CASES / "stress_op_swapped.raw")))
    print(f"worst {first[0][3].path} {first[0][0]:.3f} V, then {second[0][3].path} {second[0][0]:.3f} V")

    assert (first[0][3].path, first[0][0]) == ("xdut.xa.xm1", pytest.approx(2.85, abs=1e-12))
    assert (second[0][3].path, second[0][1], second[0][0]) == ("xdut.xn2", "vds", pytest.approx(3.15, abs=1e-12))
    assert by_path(second)["xdut.xa.xm1"][0] == pytest.approx(2.85, abs=1e-12)


def test_worst_pick_of_two_devices():
    low = Device("x.low", "sg13_hv_nmos", ["d", "g", "0", "0"])
    high = Device("x.high", "sg13_hv_pmos", ["top", "g", "s", "s"])
    for volts, worst in [({"0": 0.0, "d": 1.0, "g": 2.0, "s": 2.5, "top": 0.0}, "x.high"),
                         ({"0": 0.0, "d": 1.0, "g": 2.0, "s": 1.5, "top": 1.0}, "x.low")]:
        for devices in ([low, high], [high, low]):
            assert device_stress(devices, volts)[0][3].path == worst


def test_missing_node_raises():
    with pytest.raises(MeasureError, match="1 nets of hv devices are absent from the rawfile: xdut.xa.n1"):
        device_stress(case_devices(), node_voltages(read_raw(CASES / "stress_op_missing.raw")))


# whole check

def test_check_of_a_run_folder(tmp_path):
    rows = check(case_folder(tmp_path), TOP)

    assert len(rows) == 3
    assert rows[0][0] == pytest.approx(2.85, abs=1e-12)


def test_hung_operating_point_raises(tmp_path):
    with pytest.raises(StateError, match="VREF 0.1600 V"):
        check(case_folder(tmp_path, "stress_op_hung.raw"), TOP)


def test_hung_operating_point_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(case_folder(tmp_path, "stress_op_hung.raw")))
    assert main(["--top", str(TOP)]) == 0
    out = capsys.readouterr().out

    assert "state check failed: VREF 0.1600 V" in out
    assert "stress_v" not in out


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(case_folder(tmp_path)))
    assert main(["--top", str(TOP)]) == 0
    out = capsys.readouterr().out
    print(out)

    assert "stress_v = 2.85\n" in out
    assert "0 of 3 hv devices above 3.0 V" in out
    assert out.index("xdut.xa.xm1") < out.index("xdut.xn2") < out.index("xdut.xa.xmlow")


@pytest.mark.parametrize("raw, remove, message", [
    (None, None, "stress_op.raw"),
    ("stress_op.raw", "cells.spice", "cells.spice"),
    ("stress_op.raw", "run.sp", "run.sp"),
    ("stress_op_garbled.raw", None, "value of v\\(xdut.mid\\)"),
    ("stress_op_missing.raw", None, "xdut.xa.n1"),
])
def test_main_fails_without_a_figure(tmp_path, monkeypatch, capsys, raw, remove, message):
    folder = case_folder(tmp_path, raw)
    if remove:
        (folder / remove).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert main(["--top", str(TOP)]) == 1
    captured = capsys.readouterr()

    assert "stress_v" not in captured.out
    assert "stress check failed" in captured.err
    assert re.search(message, captured.err)


def test_main_needs_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["--top", str(TOP)]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_missing_top_level_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        check(case_folder(tmp_path), tmp_path / "absent.spice")
