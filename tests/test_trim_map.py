"""Trim code map"""

import pytest

from dogleg_vref import trim_map
from dogleg_vref.trim_map import bits, code_for_target, nearer, predict, scale, units


# resistor units

def test_units_at_the_ends_and_center():
    assert units(0) == 171
    assert units(31) == 140
    assert units(16) == 155
    assert [units(code) for code in range(32)] == list(range(171, 139, -1))


def test_constants():
    assert trim_map.BASE_UNITS == 140
    assert trim_map.SEGMENT_UNITS == (16, 8, 4, 2, 1)
    assert trim_map.NOMINAL_UNITS == 155.5
    assert trim_map.CODES == 32


def test_scale_range_and_steps():
    # the ends sit 15.5 units from the nominal 155.5, which is 9.968 % and not quite 10 %
    top = 100 * (scale(0) - 1)
    bottom = 100 * (scale(31) - 1)
    print(f"code 0 {top:+.4f} %, code 16 {100 * (scale(16) - 1):+.4f} %, code 31 {bottom:+.4f} %")
    assert top == pytest.approx(100 * 15.5 / 155.5, rel=1e-12)
    assert bottom == pytest.approx(-100 * 15.5 / 155.5, rel=1e-12)
    assert abs(top - 10.0) < 0.05
    assert abs(bottom + 10.0) < 0.05
    assert 100 * (scale(16) - 1) == pytest.approx(-0.3215, abs=1e-4)

    for code in range(31):
        step = 100 * (scale(code) - scale(code + 1))
        assert 0.62 < step < 0.66
    assert 100 * (scale(0) - scale(1)) == pytest.approx(100 / 155.5, rel=1e-12)


def test_bits():
    assert bits(16) == (1, 0, 0, 0, 0)
    assert bits(1) == (0, 0, 0, 0, 1)
    assert bits(0) == (0, 0, 0, 0, 0)
    assert bits(31) == (1, 1, 1, 1, 1)
    assert bits(10) == (0, 1, 0, 1, 0)

    # a closed switch removes its segment
    for code in range(32):
        removed = sum(segment for segment, bit in zip((16, 8, 4, 2, 1), bits(code)) if bit)
        assert units(code) == 171 - removed


@pytest.mark.parametrize("code", [-1, 32, 1.5, 16.0, "3", None, True])
def test_bad_code_raises(code):
    with pytest.raises(ValueError):
        units(code)
    with pytest.raises(ValueError):
        bits(code)


# predicted VREF

def test_predict():
    assert predict(0.6, 16, 16) == pytest.approx(0.6, rel=1e-15)
    assert predict(0.6, 16, 0) == pytest.approx(0.6 * 171 / 155, rel=1e-12)
    assert predict(0.6, 16, 31) == pytest.approx(0.6 * 140 / 155, rel=1e-12)
    assert predict(0.62, 0, 31) == pytest.approx(0.62 * 140 / 171, rel=1e-12)


def test_nearer():
    assert nearer(0.6, {15: 0.6019, 16: 0.5985, 17: 0.5946}) == 16
    assert nearer(0.6, {17: 0.5946, 15: 0.6012, 16: 0.5985}) == 15

    # break an exact tie toward the lower code
    assert nearer(0.625, {4: 0.75, 3: 0.5}) == 3
    assert nearer(0.625, {3: 0.5, 4: 0.75}) == 3

    with pytest.raises(ValueError):
        nearer(0.6, {})


# code for the target

def test_code_for_target_centered():
    assert code_for_target(0.600) == 16
    assert code_for_target(0.600, direction=+1) == 16

    # code 16 carries 155 units: a VREF of 0.6 * 155 / 155.2 needs 155.2, nearest code 16
    assert code_for_target(0.6 * 155 / 155.2) == 16
    assert code_for_target(0.6 * 155 / 155.7) == 15

    # 0.6 * 155 / 155.5 needs the 155.5 nominal units, an exact half step between 15 and 16
    assert code_for_target(0.6 * 155 / 155.5) == 15


def test_code_for_target_follows_error():
    high = code_for_target(0.606)
    low = code_for_target(0.594)
    print(f"code 16 at +1 % trims to {high}, at -1 % to {low}")

    # +1 % needs 0.6 * 155 / 0.606 = 153.47 units, -1 % needs 156.57
    assert high == 18
    assert low == 14
    assert predict(0.606, 16, high) == pytest.approx(0.59818, abs=1e-5)
    assert predict(0.594, 16, low) == pytest.approx(0.60167, abs=1e-5)


def test_code_for_target_mirrored_direction():
    high = code_for_target(0.606, direction=+1)
    low = code_for_target(0.594, direction=+1)
    print(f"mirrored map: +1 % trims to {high}, -1 % to {low}")

    # the mirrored map holds 140 + code units, 156 at code 16
    assert high == 14
    assert low == 18
    assert high != code_for_target(0.606, direction=-1)


def test_code_for_target_clamps():
    assert code_for_target(0.7) == 31
    assert code_for_target(0.5) == 0
    assert code_for_target(0.7, direction=+1) == 0
    assert code_for_target(0.5, direction=+1) == 31

    # a 0.30 V target from 0.31 V needs 150 units, code 21
    assert code_for_target(0.31, target=0.3) == 21
    assert code_for_target(0.6, target=0.54) == 31
    assert code_for_target(0.6, target=0.67) == 0


@pytest.mark.parametrize(
    "arguments",
    [
        {"v_at_16": 0.6, "direction": 0},
        {"v_at_16": 0.6, "direction": 2},
        {"v_at_16": 0.6, "direction": -2},
        {"v_at_16": 0.0},
        {"v_at_16": -0.6},
        {"v_at_16": float("nan")},
        {"v_at_16": 0.6, "target": 0.0},
    ],
)
def test_code_for_target_bad_input_raises(arguments):
    with pytest.raises(ValueError):
        code_for_target(**arguments)
