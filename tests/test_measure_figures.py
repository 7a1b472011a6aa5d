"""Box TC, LSB and worst-case figures"""

from pathlib import Path

import numpy as np
import pytest

from dogleg_vref.measure import MeasureError, box_tc_ppm, gain_error_lsb, read_table, worst

TEMPS = np.arange(-40.0, 126.0, 1.0)
SPAN = 165.0


# box TC

def test_box_tc_parabola():
    a = 1e-6
    t0 = 27.0
    volts = 0.6 * (1 - a * (TEMPS - t0) ** 2)

    # The grid mean of (T - T0)^2 is var(T) + (mean(T) - T0)^2, with
    # var(T) = (n^2 - 1) / 12 for n points one degree apart.
    n = TEMPS.size
    mean_square = (n**2 - 1) / 12 + (42.5 - t0) ** 2
    v_max = 0.6
    v_min = 0.6 * (1 - a * (125.0 - t0) ** 2)
    v_mean = 0.6 * (1 - a * mean_square)
    expected = (v_max - v_min) / (v_mean * SPAN) * 1e6

    tc = box_tc_ppm(TEMPS, volts)
    print(f"parabola box TC {tc:.4f} ppm/C")
    assert mean_square == pytest.approx(2536.5, rel=1e-15)
    assert tc == pytest.approx(expected, rel=1e-9)
    assert tc == pytest.approx(58.3541, abs=1e-4)


def test_box_tc_linear():
    slope = 50e-6
    rising = 0.6 * (1 + slope * (TEMPS - 27.0))
    falling = 0.6 * (1 - slope * (TEMPS - 27.0))

    # mean(T) - 27 = 15.5 sets the mean voltage
    expected_rising = slope / (1 + slope * 15.5) * 1e6
    expected_falling = slope / (1 - slope * 15.5) * 1e6

    tc = box_tc_ppm(TEMPS, rising)
    print(f"50 ppm/C slope gives box TC {tc:.4f} ppm/C")
    assert tc == pytest.approx(expected_rising, rel=1e-9)
    assert tc == pytest.approx(49.9613, abs=1e-4)
    assert box_tc_ppm(TEMPS, falling) == pytest.approx(expected_falling, rel=1e-9)
    assert box_tc_ppm(TEMPS, falling) == pytest.approx(50.0388, abs=1e-4)


def test_box_tc_ignores_point_order():
    volts = 0.6 * (1 - 1e-6 * (TEMPS - 27.0) ** 2)
    order = np.random.default_rng(7).permutation(TEMPS.size)

    assert box_tc_ppm(TEMPS[order], volts[order]) == pytest.approx(box_tc_ppm(TEMPS, volts), rel=1e-12)


def test_box_tc_of_wrdata_table():
    table = read_table(Path(__file__).parent / "cases" / "wrdata_good.txt", 4)
    expected = (0.60048 - 0.59951) / (np.mean([0.59962, 0.60031, 0.60048, 0.60025, 0.59951]) * SPAN) * 1e6

    assert box_tc_ppm(table[:, 0], table[:, 1]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "temps, volts",
    [
        ([-40.0, 125.0], [0.6, 0.601]),
        ([-40.0, 27.0, 125.0], [0.6, 0.601]),
        ([-40.0, 27.0, np.nan], [0.6, 0.601, 0.6]),
        ([-40.0, 27.0, 125.0], [0.6, np.inf, 0.6]),
        ([27.0, 27.0, 27.0], [0.6, 0.601, 0.6]),
    ],
)
def test_box_tc_bad_input_raises(temps, volts):
    with pytest.raises(MeasureError):
        box_tc_ppm(temps, volts)


# gain error in LSB

def test_gain_error_lsb():
    assert gain_error_lsb(0.01) == pytest.approx(40.96, rel=1e-12)
    assert round(gain_error_lsb(0.01)) == 41
    assert gain_error_lsb(-0.01) == pytest.approx(-40.96, rel=1e-12)
    assert gain_error_lsb(0.01, bits=10) == pytest.approx(10.24, rel=1e-12)
    assert gain_error_lsb(0.0) == 0.0


# worst case

@pytest.mark.parametrize(
    "values, kind, expected",
    [
        ([1, 3, 2], "max", (1, 3.0)),
        ([2, 3, 1], "max", (1, 3.0)),
        ([1, 2, 3], "max", (2, 3.0)),
        ([3, 2, 1], "max", (0, 3.0)),
        ([1, 3, 2], "min", (0, 1.0)),
        ([2, 3, 1], "min", (2, 1.0)),
        ([1, 2, 3], "min", (0, 1.0)),
        ([3, 2, 1], "min", (2, 1.0)),
        ([-2, -1, -3], "max", (1, -1.0)),
        ([-2, -1, -3], "min", (2, -3.0)),
        ([1, -3, 2], "abs", (1, -3.0)),
        ([2, -3, 1], "abs", (1, -3.0)),
        ([-1, 2, -3], "abs", (2, -3.0)),
        ([-3, 2, -1], "abs", (0, -3.0)),
        ([-1, 3, -2], "abs", (1, 3.0)),
        ([-2, 3, -1], "abs", (1, 3.0)),
        ([0.5, -0.25, 0.75], "abs", (2, 0.75)),
    ],
)
def test_worst(values, kind, expected):
    assert worst(values, kind) == expected
    assert worst(np.array(values, dtype=float), kind) == expected


def test_worst_bad_input_raises():
    with pytest.raises(MeasureError):
        worst([], "max")
    with pytest.raises(MeasureError):
        worst([1.0, np.nan, 2.0], "min")
    with pytest.raises(MeasureError):
        worst([1.0, -np.inf], "abs")
    with pytest.raises(ValueError):
        worst([1.0, 2.0], "largest")
