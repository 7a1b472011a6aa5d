"""Simulated netlist of the extracted core"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import extracted  # noqa: E402

CASE = Path(__file__).parent / "cases" / "extracted_core.spice"


def grounded(lines):
    values = {}
    for line in lines:
        if line.startswith("Cg"):
            _, net, ground, value = line.split()
            assert ground == "vssa"
            values[net] = float(value)
    return values


def test_npn_gets_selft_off():
    lines, count = extracted.simplify(CASE.read_text().splitlines())
    print(f"npn lines: {[line for line in lines if 'npn13g2' in line]}")
    assert count == 1
    assert "X2 q2 q2 vssa vssa npn13g2 nx=1 selft=0" in lines


def test_bodies_go_half_to_each_resistor_end():
    lines, _ = extracted.simplify(CASE.read_text().splitlines())
    values = grounded(lines)
    print(f"grounded: {values}")

    # 1.3 fF of body capacitance over two resistors: 0.325 fF at each end, and the 0.05 fF
    # coupling between va and n1 at both of them
    assert values["n1"] == pytest.approx(0.70e-15, rel=1e-9, abs=0)
    assert values["va"] == pytest.approx(0.375e-15, rel=1e-9, abs=0)
    assert not any(line.startswith("Rfloat") for line in lines)
    assert not any("body_" in line for line in lines)


def test_small_coupling_moves_to_ground_and_large_stays():
    lines, _ = extracted.simplify(CASE.read_text().splitlines())
    values = grounded(lines)
    assert "Cw4 va q2 2e-15" in lines
    assert not any(line.startswith("Cw3") for line in lines)
    assert values["q2"] == pytest.approx(1e-15, rel=1e-9, abs=0)


def test_capacitance_is_kept():
    source = CASE.read_text().splitlines()
    lines, _ = extracted.simplify(source)
    before = sum(float(line.split()[3]) for line in source if line.startswith("C"))
    after = sum(float(line.split()[3]) for line in lines if line.startswith("C"))
    print(f"capacitance before {before:.4g} F, after {after:.4g} F")

    # A coupling moved to ground counts at both of its nets, and the body share that lands on
    # vssa itself (0.325 fF at X1's lower end) is no capacitor.
    assert after == pytest.approx(before + 0.05e-15 - 0.325e-15, rel=1e-9, abs=0)


def test_added_capacitors_stay_inside_the_subckt():
    lines, _ = extracted.simplify(CASE.read_text().splitlines())
    end = lines.index(".ends")
    assert all(index < end for index, line in enumerate(lines) if line.startswith("Cg"))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X2 q2 q2 vssa vssa npn13g2 nx=1", ""), "no npn13G2"),
    (lambda text: text.replace("nx=1", "nx=1 selft=1"), "already sets selft"),
    (lambda text: text.replace("Cw5 q2 vssa 1e-15", "Cw5 q2 vssa 1e-1x5"), "unreadable capacitor"),
    (lambda text: text.replace("Rfloat1 body_b 0 1e15", ""), "floating nets"),
    (lambda text: text.replace(".ends", ""), "no .ends"),
    (lambda text: "", "no rppd"),
])
def test_garbled_netlist_fails(change, message):
    with pytest.raises(extracted.NetlistError, match=message):
        extracted.simplify(change(CASE.read_text()).splitlines())


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        extracted.main(tmp_path / "missing.spice", tmp_path / "out.spice")
