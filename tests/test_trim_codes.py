"""The trim bench's code sweep and its trim rule"""

from pathlib import Path

import numpy as np
import pytest

from dogleg_vref import trim_map
from dogleg_vref.measure import MeasureError
from dogleg_vref.trim import CODE_VECTORS, choose_code, code_table

CASES = Path(__file__).parent / "cases"
DVDD = 1.2
V_POWER = 0.6040020786
COUNTS = {f"{name}_{label}": points for name, _ in CODE_VECTORS for label, points in (("down", 17), ("up", 16))}


def paths(folder=CASES, down="trim_codes_down.txt", up="trim_codes_up.txt"):
    return {"down": folder / down, "up": folder / up}


def edited(tmp_path, half, row, column, value):
    """A copy of the case tables with one value replaced"""
    for label in ("down", "up"):
        lines = (CASES / f"trim_codes_{label}.txt").read_text().splitlines()
        if label == half:
            words = lines[row].split()
            words[column] = f"{value:.10e}"
            lines[row] = " " + "  ".join(words) + " "
        (tmp_path / f"trim_codes_{label}.txt").write_text("\n".join(lines) + "\n")
    return paths(tmp_path)


def map_vrefs(v_center, direction=-1):
    """VREF at every code as the code map predicts it"""
    units = trim_map.units if direction == -1 else trim_map._mirrored_units
    return {code: v_center * units(code) / units(trim_map.CENTER_CODE) for code in range(trim_map.CODES)}


def test_good_code_table():
    vrefs, offsets = code_table(paths(), COUNTS, V_POWER, DVDD)
    print("VREF by code:", {code: round(value, 5) for code, value in vrefs.items()})

    assert sorted(vrefs) == list(range(32))
    assert vrefs[16] == pytest.approx(0.60400207837, abs=1e-11)
    assert vrefs[0] == pytest.approx(0.666294, abs=1e-6) and vrefs[31] == pytest.approx(0.545663, abs=1e-6)
    assert all(vrefs[code + 1] < vrefs[code] for code in range(31))
    assert offsets[16] * 1e3 == pytest.approx(-0.041935, abs=1e-6)


def test_code_table_rule_picks_the_bench_code():
    vrefs, _ = code_table(paths(), COUNTS, V_POWER, DVDD)
    code, candidates, step = choose_code(vrefs)
    print(f"chosen {code} from {candidates}, step {step * 1e3:.3f} mV")
    assert code == 17
    assert sorted(candidates) == [17, 18]
    assert step * 1e3 == pytest.approx(-3.868, abs=1e-3)


@pytest.mark.parametrize("half,row,column,value,message", [
    ("down", 0, 9, 0.0, "bits off their codes"),
    ("up", 5, 11, 1.2, "bits off their codes"),
    ("up", 3, 3, 12.3e-9, "1.23e-08 A at code 19"),
    ("down", 0, 3, 12.3e-9, "1.23e-08 A at code 16"),
    ("down", 16, 1, 0.75, "VREF 0.7500 V at code 0"),
    ("up", 15, 1, 0.48, "VREF 0.4800 V at code 31"),
    ("up", 0, 1, 0.6043, "sweep up starts at 0.60430 V"),
])
def test_bad_code_table_raises(tmp_path, half, row, column, value, message):
    with pytest.raises(MeasureError, match=message):
        code_table(edited(tmp_path, half, row, column, value), COUNTS, V_POWER, DVDD)


def test_power_up_far_from_the_sweep_raises():
    with pytest.raises(MeasureError, match="away from 0.60500 V"):
        code_table(paths(), COUNTS, 0.605, DVDD)


@pytest.mark.parametrize("name", ["points_down", "inject_points_up", "bit0_points_down"])
def test_vector_shorter_than_the_code_sweep_raises(name):
    with pytest.raises(MeasureError, match=name):
        code_table(paths(), {**COUNTS, name: 1}, V_POWER, DVDD)


def test_scale_off_the_codes_raises(tmp_path):
    lines = (CASES / "trim_codes_up.txt").read_text().splitlines()
    words = lines[2].split()
    words[0::2] = ["1.8500000000e+01"] * len(words[0::2])
    lines[2] = " " + "  ".join(words) + " "
    (tmp_path / "trim_codes_up.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "trim_codes_down.txt").write_text((CASES / "trim_codes_down.txt").read_text())
    with pytest.raises(MeasureError, match="not the sweep's points"):
        code_table(paths(tmp_path), COUNTS, V_POWER, DVDD)


def test_rule_on_the_code_map_falling():
    vrefs = map_vrefs(0.604)
    code, candidates, step = choose_code(vrefs)
    print(f"chosen {code} from {candidates}")
    # 0.604 V * 154/155 = 0.60010 V at code 17, above the target, so code 18 is the neighbour
    assert code == 17 and sorted(candidates) == [17, 18]
    assert step < 0


def test_rule_takes_the_neighbour_when_it_is_nearer():
    vrefs = map_vrefs(0.604)
    vrefs[18] = 0.59995
    code, candidates, _ = choose_code(vrefs)
    assert code == 18 and candidates[18] == 0.59995


def test_rule_on_the_code_map_rising():
    vrefs = map_vrefs(0.596, direction=1)
    code, candidates, step = choose_code(vrefs)
    print(f"chosen {code} from {candidates}")
    # 0.596 V * 157/156 = 0.59982 V at code 17, below the target, so code 18 is the neighbour
    assert code == 17 and sorted(candidates) == [17, 18]
    assert step > 0


def test_rule_refuses_a_flat_code():
    vrefs = map_vrefs(0.604)
    vrefs[17] = vrefs[16]
    with pytest.raises(MeasureError, match="does not move"):
        choose_code(vrefs)
