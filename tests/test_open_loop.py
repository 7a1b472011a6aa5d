"""Open-loop DC transfer: the triangle sweep, the balanced point, hysteresis and jumps"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "runs"))

from dogleg_vref.measure import MeasureError
from open_loop import balanced, hysteresis, jumps, legs, triangle

CENTER = 1.94
STEP = 1e-6
POINTS = 200


def amplifier(inputs, gain=-3.6e5, center=CENTER, shift=0.0):
    """An output that swings from 3.3 V to 0 V around center, with the given gain at its middle"""
    swing = 1.65
    return 1.65 + swing * np.tanh(gain * (np.asarray(inputs) - center - shift) / swing)


def test_triangle_and_its_legs():
    values = triangle(1.0, 1.0, 3)
    assert list(values - 1.0) == [0, -1, -2, -3, -2, -1, 0, 1, 2, 3, 2, 1, 0, -1, -2, -3]
    up, down = legs(values, 3)
    assert list(up) == list(down) == [-2, -1, 0, 1, 2, 3, 4]
    with pytest.raises(MeasureError, match="expected 16"):
        legs(values[:-1], 3)


def test_balanced_point_and_gain():
    inputs = CENTER + STEP * np.arange(-POINTS, POINTS + 1)
    outputs = CENTER - 3.6e5 * (inputs - CENTER - 0.3e-6)
    (at, gain), = balanced(inputs, outputs)
    assert at == pytest.approx(CENTER + 0.3e-6, abs=1e-12) and gain == pytest.approx(-3.6e5, rel=1e-6)

    # an exact hit counts once, and an output that never meets the input gives none
    exact = np.array([2.0, 1.0, 0.0])
    assert balanced(np.array([0.0, 1.0, 2.0]), exact) == [(1.0, -1.0)]
    assert balanced(inputs, inputs + 0.1) == []

    # a transfer that folds back meets the input three times
    folded = CENTER + 1e5 * (inputs - CENTER) * (1 - ((inputs - CENTER) / 1e-4) ** 2)
    assert len(balanced(inputs, folded)) == 3


def test_smooth_transfer_has_no_hysteresis_and_no_jump():
    x = CENTER + STEP * np.arange(-POINTS, POINTS + 1)
    up = amplifier(x)
    down = up + 2e-4 * np.sin(np.arange(len(x)))
    found, largest = hysteresis(up, down)
    assert found == [] and largest == pytest.approx(2e-4, rel=0.01)
    steps, size, where = jumps(up)
    assert steps == [] and size == pytest.approx(np.max(np.abs(np.diff(up))))
    assert abs(x[where] - CENTER) < 2 * STEP


def test_shifted_down_sweep_is_hysteresis():
    x = CENTER + STEP * np.arange(-POINTS, POINTS + 1)
    up = amplifier(x, shift=2e-6)
    down = amplifier(x, shift=-2e-6)
    found, largest = hysteresis(up, down)
    assert found and largest > 1.0

    # a shift inside one step is the sweep's own resolution
    found, _ = hysteresis(amplifier(x), amplifier(x, shift=0.5e-6))
    assert found == []
    with pytest.raises(MeasureError, match="cannot be compared"):
        hysteresis(up, down[:-1])


def test_step_out_of_line_with_its_neighbours_is_a_jump():
    x = CENTER + STEP * np.arange(-POINTS, POINTS + 1)
    gentle = amplifier(x, gain=-2e3)
    broken = gentle + np.where(x > CENTER + 50 * STEP, -0.2, 0.0)
    steps, size, where = jumps(broken)
    assert steps == [where] and size == pytest.approx(0.2, rel=0.05) and x[where] == pytest.approx(CENTER + 50 * STEP)

    # flat noise under the floor is no jump
    noise = 1.0 + 1e-5 * (np.arange(len(x)) % 7 == 0)
    assert jumps(noise)[0] == []
    with pytest.raises(MeasureError, match="no steps"):
        jumps([1.0])
