"""Model equations on inputs with known answers"""

from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from dogleg_vref import blocks, model, trim_map
from dogleg_vref.measure import MeasureError

CASES = Path(__file__).parent / "cases"
TEMPS = np.arange(-40.0, 126.0, 5.0)
SWEEP = np.r_[27 - 6.7 * np.arange(10, 0, -1), 27 + 7.0 * np.arange(15)]
CURRENTS = 1e-6 * np.exp(np.arange(-0.9, 1.65, 0.1))
EMISSION = 1.02
R1 = 268e3
R0 = 35e3
R_OUT = 155e3


def saturation(temps):
    kelvin = np.asarray(temps) + model.KELVIN
    return 1e-18 * (kelvin / 300.15) ** 3 * np.exp(-1.12 / model.thermal_voltage(temps) + 1.12 / 0.025865)


def ideal_group(devices, drawn=None):
    """VBE table of `drawn` ideal diodes in parallel, listed as `devices`"""
    vt = model.thermal_voltage(TEMPS)[:, None]
    volts = EMISSION * vt * np.log(CURRENTS[None, :] / ((drawn or devices) * saturation(TEMPS)[:, None]))
    return model.Junction(TEMPS, CURRENTS, volts, devices)


def test_slope_cancelled_at_computed_ratio():
    print("ideal VBE line and PTAT dVBE")
    vbe = 0.75 - 1.9e-3 * (TEMPS + 40)
    dvbe = 0.19e-3 * (TEMPS + model.KELVIN)
    ratio = model.zero_tc_ratio(TEMPS, vbe, dvbe)
    assert ratio == pytest.approx(10.0, rel=1e-12)
    vref = model.current_mode_sum(vbe, dvbe, 0.0, R1, R1 / ratio, R_OUT)
    assert model.box_tc_ppm(TEMPS, vref) == pytest.approx(0.0, abs=1e-9)

    # a ratio off by 1 % leaves a slope
    vref = model.current_mode_sum(vbe, dvbe, 0.0, R1, R1 / ratio / 1.01, R_OUT)
    assert model.box_tc_ppm(TEMPS, vref) > 10


def test_slope_signs_checked():
    vbe = 0.75 - 1.9e-3 * (TEMPS + 40)
    dvbe = 0.19e-3 * (TEMPS + model.KELVIN)
    with pytest.raises(MeasureError):
        model.zero_tc_ratio(TEMPS, dvbe, vbe)


def test_constant_error_removed_by_scale_trim():
    print("flat VREF with a constant error")
    vref = np.full(SWEEP.size, 0.6) - 4e-3
    trimmed = model.scale_trim(SWEEP, vref)
    assert np.max(np.abs(trimmed - 0.6)) == pytest.approx(0.0, abs=1e-15)


def test_ptat_error_gives_known_box_tc():
    print("flat VREF with a 1 % PTAT error")
    epsilon = 0.01
    kelvin = SWEEP + model.KELVIN
    vref = 0.6 * (1 + epsilon * kelvin / 300.15)
    trimmed = model.scale_trim(SWEEP, vref)
    expected = epsilon / 300.15 / (1 + epsilon * kelvin.mean() / 300.15) * 1e6
    assert trimmed[10] == pytest.approx(0.6, abs=1e-15)
    assert model.box_tc_ppm(SWEEP, trimmed) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(33.0, abs=0.2)


def test_core_matches_closed_form():
    print("core on ideal diodes, no offset")
    q1, q2 = ideal_group(8), ideal_group(64)
    core = model.Core(q1, q2, TEMPS, R1, R1, R0)
    vt = model.thermal_voltage(TEMPS)
    current = EMISSION * vt * np.log(8) / R0
    va = EMISSION * vt * np.log(current / (8 * saturation(TEMPS)))
    expected = R_OUT * (va / R1 + current)
    assert np.max(np.abs(core.vref(R_OUT) - expected)) < 1e-9
    assert np.max(np.abs(core.dvbe - EMISSION * vt * np.log(8))) < 1e-9


def reference_solution(q1, q2, temp, vos, area1):
    """The core solved by a scalar root search, apart from the model's solver"""
    c1 = q1.on_grid(np.array([temp]))[0]
    c2 = q2.on_grid(np.array([temp]))[0]

    def q2_current(vb):
        return brentq(lambda current: model.junction_voltage(c2, current) + current * R0 - vb, 1e-12, 1e-3,
                      xtol=1e-20, rtol=1e-14)

    def balance(iq1):
        va = model.junction_voltage(c1, iq1, area1)
        vb = va - vos
        return iq1 + va / R1 - (q2_current(vb) + vb / R1)

    iq1 = brentq(balance, 1e-8, 1e-5, xtol=1e-20, rtol=1e-14)
    vb = model.junction_voltage(c1, iq1, area1) - vos
    return R_OUT * (q2_current(vb) + vb / R1)


@pytest.mark.parametrize("vos", [2e-3, -2e-3])
def test_offset_and_area_follow_reference(vos):
    print(f"core with {vos * 1e3:+.0f} mV offset and Q1 area +5 %")
    q1, q2 = ideal_group(8), ideal_group(64)
    core = model.Core(q1, q2, TEMPS, R1, R1, R0, vos=vos, area1=1.05)
    for index in (0, 13, TEMPS.size - 1):
        assert core.vref(R_OUT)[index] == pytest.approx(reference_solution(q1, q2, TEMPS[index], vos, 1.05),
                                                        abs=1e-9)


def test_offset_lowers_vref_by_the_offset_gain_or_more():
    q1, q2 = ideal_group(8), ideal_group(64)
    nominal = model.Core(q1, q2, TEMPS, R1, R1, R0).vref(R_OUT)
    shifted = model.Core(q1, q2, TEMPS, R1, R1, R0, vos=1e-3).vref(R_OUT)
    gain = (shifted - nominal) / 1e-3
    plain = model.offset_gain(R_OUT, R1, R0)
    assert np.all(gain < plain)
    assert np.all(gain > 2 * plain)


def test_doubled_or_swapped_groups_refused():
    print("group tables with dVBE doubled, then swapped")
    q1, q2 = ideal_group(8), ideal_group(64)
    model.check_groups(q1, q2, TEMPS, 1.5e-6)
    with pytest.raises(MeasureError):
        model.check_groups(q1, ideal_group(64, drawn=512), TEMPS, 1.5e-6)
    with pytest.raises(MeasureError):
        model.check_groups(ideal_group(8, drawn=64), ideal_group(64, drawn=8), TEMPS, 1.5e-6)


@pytest.mark.parametrize("damage", ["nan", "falling", "shape", "unsorted"])
def test_garbled_junction_table_refused(damage):
    vt = model.thermal_voltage(TEMPS)[:, None]
    volts = EMISSION * vt * np.log(CURRENTS[None, :] / saturation(TEMPS)[:, None])
    temps, currents = TEMPS.copy(), CURRENTS.copy()
    if damage == "nan":
        volts[3, 4] = np.nan
    elif damage == "falling":
        volts = volts[:, ::-1]
    elif damage == "shape":
        volts = volts[:, :-1]
    else:
        temps[[2, 3]] = temps[[3, 2]]
    with pytest.raises(MeasureError):
        model.Junction(temps, currents, volts, 1)


def test_trim_code_follows_the_trim_rule():
    print("trim rule on a chip 3 % high")
    current = 1.03 * 0.6 / trim_map.units(trim_map.CENTER_CODE)
    code = model.trim_code(lambda each: current * trim_map.units(each))
    expected = min(range(trim_map.CODES), key=lambda each: abs(current * trim_map.units(each) - 0.6))
    assert code == expected
    with pytest.raises(MeasureError):
        model.trim_code(lambda each: 0.6)


def test_neighbour_steps_toward_the_target():
    assert trim_map.neighbour(18, 0.604, -0.0039, 0.6) == 17
    assert trim_map.neighbour(18, 0.610, -0.0039, 0.6) == 19
    assert trim_map.neighbour(31, 0.8, -0.0039, 0.6) is None


def test_worst_error_in_lsb_both_orders():
    vref = np.array([[0.603, 0.594], [0.594, 0.603]])
    assert model.worst_error_lsb(vref) == pytest.approx([-40.96, -40.96])
    assert model.statistics([0.2, -0.5, 0.1])[2] == -0.5
    assert model.statistics([-0.5, 0.7, 0.1])[2] == 0.7
    with pytest.raises(MeasureError):
        model.statistics([np.nan, 1.0])


def test_band_noise_of_a_flat_density():
    frequencies = np.geomspace(1, 1e6, 61)
    density = np.full(frequencies.size, 1e-6)
    assert model.noise_rms(frequencies, density, (1, 1e6)) == pytest.approx(1e-6 * np.sqrt(1e6 - 1), rel=1e-6)
    with pytest.raises(MeasureError):
        model.noise_rms(frequencies, density, (0.1, 1e6))
    with pytest.raises(MeasureError):
        model.noise_rms(frequencies[::-1], density, (1, 1e6))


def test_schematic_vectors():
    schematic = blocks.Schematic(CASES / "model_core.spice")
    assert schematic.count("R0") == 3
    assert schematic.model("XQ1[1]", 4) == "npn13G2 Nx=1 selft=0"
    lines = schematic.renamed(["XMP1"], "m2", keep={"vdda", "gate"})
    assert lines == ["xm2_MP1 m1_m2 gate s1_m2 vdda sg13_hv_pmos w=20u l=5u ng=2 m=1"]
    with pytest.raises(MeasureError):
        schematic.units("R1A")
    with pytest.raises(MeasureError):
        schematic.line("XMP9")
    with pytest.raises(MeasureError):
        blocks.Schematic(CASES / "missing_core.spice")


def test_nested_sweep_table_checked():
    inner = np.array([0.0, 0.5, 1.0])
    outer = np.array([-40.0, 27.0])
    table = np.column_stack([np.tile(inner, 2), np.arange(6.0)])
    volts, = blocks.grid(table, inner, outer, [1])
    assert volts.tolist() == [[0, 1, 2], [3, 4, 5]]
    with pytest.raises(MeasureError):
        blocks.grid(table[:-1], inner, outer, [1])
    with pytest.raises(MeasureError):
        blocks.grid(table, inner * 2, outer, [1])


def test_servo_offset_corrected_and_checked():
    offset = blocks.at_target(np.array([1e-3]), np.array([3.8e-6]), 4e-6, 0.02)
    assert offset[0] == pytest.approx(1e-3 + 1e-5)
    with pytest.raises(MeasureError):
        blocks.at_target(np.array([1e-3]), np.array([2e-6]), 4e-6, 0.02)
    with pytest.raises(MeasureError):
        blocks.at_target(np.array([30e-3]), np.array([4e-6]), 4e-6, 0.02)


def test_noise_powers_by_block():
    names = ["frequency", "onoise_spectrum", "onoise_n.xdut.xamp.xmn1.nsg13_hv_nmos",
             "onoise_n.xdut.xamp.xmn1.nsg13_hv_nmos_flicker", "onoise_n.xdut.xcore.x4.nr1",
             "onoise_n.xdut.xcore.x4.nr1_body thermal noise", "onoise_rbit0"]
    rows = [[1e3, 5e-7, 3e-7, 2.9e-7, 4e-7, 4e-7, 1e-9]]
    powers = blocks.noise_powers(names, rows)
    assert powers["xamp"][0] == pytest.approx(9e-14)
    assert powers["xcore"][0] == pytest.approx(16e-14)
    assert powers["bench"][0] == pytest.approx(1e-18)
    with pytest.raises(MeasureError):
        blocks.noise_powers(["frequency", "onoise_spectrum", "onoise_rbit0"], [[1e3, 1e-9, 1e-9]])
