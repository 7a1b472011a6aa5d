"""The trim bench's temperature sweep, read from its two halves"""

from pathlib import Path

import numpy as np
import pytest

from dogleg_vref.measure import MeasureError
from dogleg_vref.trim import sweep_table

CASES = Path(__file__).parent / "cases"
COUNTS = {"points_cold": 11, "inject_points_cold": 11, "points_hot": 15, "inject_points_hot": 15}
V_OPERATING = 0.60012998691


def paths(hot="trim_sweep_hot.txt"):
    return {"cold": CASES / "trim_sweep_cold.txt", "hot": CASES / hot}


def test_good_sweep():
    table = sweep_table(paths(), COUNTS, V_OPERATING)
    print(f"{table.shape[0]} points from {table[0, 0]:g} to {table[-1, 0]:g} C")

    assert table.shape == (25, 2)
    assert table[0, 0] == -40.0 and table[-1, 0] == 125.0
    assert np.all(np.diff(table[:, 0]) > 0)
    assert table[np.flatnonzero(table[:, 0] == 27.0)[0], 1] == V_OPERATING


def test_injector_above_limit_inside_the_sweep_raises():
    # one point, at 69 C, carries 12.3 nA
    with pytest.raises(MeasureError, match="1.23e-08 A at 69 C"):
        sweep_table(paths("trim_sweep_hot_leak.txt"), COUNTS, V_OPERATING)


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_vector_shorter_than_the_sweep_raises(name):
    # an unsaved device vector holds one value, which wrdata repeats on every row
    with pytest.raises(MeasureError, match=name):
        sweep_table(paths(), {**COUNTS, name: 1}, V_OPERATING)
    with pytest.raises(MeasureError, match=name):
        sweep_table(paths(), {key: value for key, value in COUNTS.items() if key != name}, V_OPERATING)


def test_injector_above_limit_at_the_first_point_of_the_hot_half_raises():
    # the hot half's 27 C point is solved afresh from the nodesets, so it is checked too
    with pytest.raises(MeasureError, match="1.23e-08 A at 27 C"):
        sweep_table(paths("trim_sweep_hot_leak_first.txt"), COUNTS, V_OPERATING)


def test_vref_off_its_window_inside_the_sweep_raises(tmp_path):
    # a point that a sweep solved on another balance of the circuit
    lines = (CASES / "trim_sweep_hot.txt").read_text().splitlines()
    words = lines[6].split()
    words[1] = "5.6900000000e-01"
    lines[6] = " " + "  ".join(words) + " "
    (tmp_path / "hot.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="VREF 0.5690 V at 69 C is outside 0.5880 to 0.6120 V"):
        sweep_table({"cold": CASES / "trim_sweep_cold.txt", "hot": tmp_path / "hot.txt"}, COUNTS, V_OPERATING)
