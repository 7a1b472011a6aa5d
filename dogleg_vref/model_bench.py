"""Model bench: block runs, the whole circuit and the model compared"""

import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from dogleg_vref import blocks, model, trim, trim_map
from dogleg_vref.deck import Corner, command
from dogleg_vref.measure import MeasureError, read_rawfile, read_table

# chip count and temperature step of the statistics; `make model-long` raises both
CHIPS = int(os.environ.get("DOGLEG_MODEL_CHIPS", "2000"))
TEMP_STEP = os.environ.get("DOGLEG_MODEL_TEMP_STEP")
CHIP_SEEDS = {"npn": 11, "resistor": 12, "mirror": 13, "amplifier": 14}
NOISE_BAND = (1.0, 1e6)
NOISE_POINT = 1e3
NOISE_LINES = "\n".join([
    'echo "solving noise"',
    "noise v(vref) vdda dec 10 1 1meg 1",
    "set filetype=ascii",
    "setplot noise1",
    "write noise_density.raw all",
    "setplot noise2",
    "write noise_total.raw all",
])


class Blocks:
    """Model inputs from the block runs at this corner"""

    def __init__(self, corner, code):
        self.schematic = blocks.Schematic(corner.root / "build" / "xschem" / "vref_core.spice")

        # npn groups
        devices1, devices2, volts1, volts2 = blocks.npn_groups(corner, self.schematic)
        currents = 1e-6 * np.exp(blocks.LOG_CURRENTS)
        self.q1 = model.Junction(blocks.TABLE_TEMPS, currents, volts1, devices1)
        self.q2 = model.Junction(blocks.TABLE_TEMPS, currents, volts2, devices2)
        model.check_groups(self.q1, self.q2, blocks.TABLE_TEMPS, currents[currents.size // 2])

        # resistors and R_out
        self.resistors = blocks.resistors(corner, self.schematic, code)
        self._splines = {name: CubicSpline(blocks.TABLE_TEMPS, self.resistors[name])
                         for name in ("r1a", "r1b", "r0", "r_out")}

        # systematic offset, from a first solution with none
        offsets, gates, cascs, slopes = blocks.amplifier(
            corner, self.schematic,
            lambda temps: self.core(temps, vos=0.0).va,
            lambda temps: self.core(temps, vos=0.0).branch)
        self.offset = CubicSpline(blocks.AMP_TEMPS, offsets)
        self.gate = float(np.interp(model.TRIM_TEMP, blocks.AMP_TEMPS, gates))
        self.casc = float(np.interp(model.TRIM_TEMP, blocks.AMP_TEMPS, cascs))
        self.slope = float(np.interp(model.TRIM_TEMP, blocks.AMP_TEMPS, slopes))

    def resistor(self, name, temps):
        return self._splines[name](temps)

    def core(self, temps, vos=None, **mismatch):
        temps = np.asarray(temps, dtype=float)
        if vos is None:
            vos = self.offset(temps)
        r1a = self.resistor("r1a", temps) * mismatch.pop("r1a", 1.0)
        r1b = self.resistor("r1b", temps) * mismatch.pop("r1b", 1.0)
        r0 = self.resistor("r0", temps) * mismatch.pop("r0", 1.0)
        return model.Core(self.q1, self.q2, temps, r1a, r1b, r0, vos=vos, **mismatch)

    def vref(self, temps, **mismatch):
        mirror_out = mismatch.pop("mirror_out", 0.0)
        core = self.core(temps, **mismatch)
        return core.vref(self.resistor("r_out", temps), mirror_out), core


class Sigmas:
    """Per-device mismatch, from one block mismatch run"""

    def __init__(self, corner, inputs):
        core = inputs.core(np.array([model.TRIM_TEMP]))
        device_current = float(core.iq1[0]) / inputs.q1.devices
        spread = blocks.mismatch(corner, inputs.schematic, device_current, float(core.va[0]), inputs.gate,
                                 inputs.casc, float(core.branch[0]), inputs.slope)
        emission = float(inputs.q1.emission(np.array([model.TRIM_TEMP]), core.iq1)[0])
        self.area = float(np.std(spread["vbe"], ddof=1) / (emission * model.thermal_voltage(model.TRIM_TEMP)))
        self.unit = float(np.std(spread["units"], ddof=1) / np.mean(spread["units"]))
        deviation = spread["mirrors"] / spread["mirrors"].mean(axis=0) - 1
        self.mirror = CubicSpline(blocks.MIRROR_TEMPS, np.std(deviation, axis=0, ddof=1))
        self.offset = float(np.std(spread["offsets"], ddof=1))
        self.offset_mean = float(np.mean(spread["offsets"]))


def draws(sigmas, inputs, temps, count, terms):
    """Mismatch of `count` chips, for the named terms only"""
    shape = (count, 1)
    result = {}
    units = inputs.schematic
    if "npn" in terms:
        rng = np.random.default_rng(CHIP_SEEDS["npn"])
        result["area1"] = np.exp(sigmas.area * rng.standard_normal((count, inputs.q1.devices))).mean(axis=1)[:, None]
        result["area2"] = np.exp(sigmas.area * rng.standard_normal((count, inputs.q2.devices))).mean(axis=1)[:, None]
    if "resistor" in terms:
        rng = np.random.default_rng(CHIP_SEEDS["resistor"])
        for name, vector in (("r1a", "R1A"), ("r1b", "R1B"), ("r0", "R0")):
            result[name] = 1 + sigmas.unit * rng.standard_normal(shape) / np.sqrt(units.count(vector))
    if "mirror" in terms:
        rng = np.random.default_rng(CHIP_SEEDS["mirror"])
        branches = 1 + rng.standard_normal((count, 3, 1)) * sigmas.mirror(temps)[None, None, :]
        result["mirror_ab"] = branches[:, 0] / branches[:, 1] - 1
        result["mirror_out"] = branches[:, 2] / branches[:, 1] - 1
    if "amplifier" in terms:
        rng = np.random.default_rng(CHIP_SEEDS["amplifier"])
        result["vos"] = inputs.offset(temps)[None, :] + sigmas.offset * rng.standard_normal(shape)
    return result


def output_resistors(sigmas, inputs, count, active):
    """R_out of each chip at every code, at 27 C"""
    nominal = inputs.resistors["r_out_codes"]
    if not active:
        return np.broadcast_to(nominal, (count, trim_map.CODES))
    rng = np.random.default_rng(CHIP_SEEDS["resistor"] + 100)
    unit = nominal[trim_map.CENTER_CODE] / trim_map.units(trim_map.CENTER_CODE)
    segments = (trim_map.BASE_UNITS,) + trim_map.SEGMENT_UNITS
    errors = sigmas.unit * unit * np.sqrt(segments) * rng.standard_normal((count, len(segments)))
    result = np.empty((count, trim_map.CODES))
    for code in range(trim_map.CODES):
        present = [True] + [not bit for bit in trim_map.bits(code)]
        result[:, code] = nominal[code] + errors[:, present].sum(axis=1)
    return result


def chips(sigmas, inputs, temps, terms, count=None):
    """Trim each chip at 27 C by the trim bench's rule, then follow it over temperature"""
    count = count or CHIPS
    mismatch = draws(sigmas, inputs, temps, count, terms)
    mirror_out = mismatch.pop("mirror_out", 0.0)
    core = inputs.core(temps, **mismatch)
    current = (1 + np.asarray(mirror_out)) * core.branch * np.ones((count, 1))
    r_codes = output_resistors(sigmas, inputs, count, "resistor" in terms)

    # R_out over temperature keeps the shape of the swept code
    shape = inputs.resistor("r_out", temps) / inputs.resistor("r_out", model.TRIM_TEMP)
    at_trim = int(np.flatnonzero(np.isclose(temps, model.TRIM_TEMP))[0])
    codes = np.empty(count, dtype=int)
    for chip in range(count):
        codes[chip] = model.trim_code(lambda code: current[chip, at_trim] * r_codes[chip, code])
    vref = current * r_codes[np.arange(count), codes][:, None] * shape[None, :]
    return codes, vref


def error_shapes(sigmas, inputs, temps):
    """Box TC left by one sigma of each term after an ideal scale trim at 27 C"""
    nominal, _ = inputs.vref(temps)
    base = model.scale_trim(temps, nominal)
    tc_base = model.box_tc_rows(temps, base)[0]
    mirror = sigmas.mirror(temps) * np.sqrt(2)
    terms = {
        "amplifier offset (constant)": {"vos": inputs.offset(temps) + sigmas.offset},
        "npn area ratio (PTAT)": {"area1": 1 + sigmas.area / np.sqrt(inputs.q1.devices)},
        "mirror A to B (PTAT)": {"mirror_ab": mirror},
        "mirror out to B": {"mirror_out": mirror},
        "R1/R0": {"r0": 1 + sigmas.unit * np.sqrt(1 / inputs.schematic.count("R0")
                                                   + 1 / inputs.schematic.count("R1B"))},
    }
    rows = []
    for name, mismatch in terms.items():
        vref, _ = inputs.vref(temps, **mismatch)
        untrimmed = np.max(np.abs(vref - nominal)) * 1e3
        trimmed = model.scale_trim(temps, vref)
        residual = np.max(np.abs(trimmed - base)) * 1e3
        tc = model.box_tc_rows(temps, trimmed)[0] - tc_base
        rows.append((name, untrimmed, residual, tc))
    return tc_base, rows


def noise(corner):
    """Output density, and each block's share at 1 kHz and over the band"""
    names, _, rows = read_rawfile(corner.folder / "noise_density.raw", repeated_names=True)
    data = np.array(rows)
    frequencies = data[:, names.index("frequency")]
    density = data[:, names.index("onoise_spectrum")]
    point = int(np.argmin(np.abs(np.log(frequencies / NOISE_POINT))))
    if abs(frequencies[point] / NOISE_POINT - 1) > 1e-6:
        raise MeasureError(f"noise run has no point at {NOISE_POINT} Hz")
    powers = blocks.noise_powers(names, rows)
    if np.max(np.abs(sum(powers.values()) / density ** 2 - 1)) > 0.01:
        raise MeasureError("device noise does not add up to the output density")

    # check the band integral against ngspice's own
    names_total, _, rows_total = read_rawfile(corner.folder / "noise_total.raw", repeated_names=True)
    names_total = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names_total]
    total = rows_total[0][names_total.index("onoise_total")]
    band = model.band_power(frequencies, density ** 2, (frequencies[0], frequencies[-1]))
    if abs(np.sqrt(band) / total - 1) > 0.05:
        raise MeasureError(f"integrated noise {np.sqrt(band):.4g} V against ngspice's {total:.4g} V")

    in_band = {block: model.band_power(frequencies, power, NOISE_BAND) for block, power in powers.items()}
    shares = {"1 kHz": {block: power[point] / density[point] ** 2 for block, power in powers.items()},
              "band": {block: power / sum(in_band.values()) for block, power in in_band.items()}}
    return frequencies, density, density[point], shares


def main():
    corner = Corner()

    # whole circuit: the trim bench's code and sweep, with a noise run at 27 C
    search = trim.search(corner)
    code = search.code
    print(f"circuit: code {code}, VREF {search.vrefs[code]:.5f} V", flush=True)
    table = trim.temperature_sweep(corner, code, search.vrefs[code], at_trim_temp=NOISE_LINES, options=".option sparse")
    temps, circuit = table[:, 0], table[:, 1]

    # model at the same code
    inputs = Blocks(corner, code)
    predicted, core = inputs.vref(temps)
    error = (predicted - circuit) * 1e3
    np.savetxt(corner.folder / "model_vref.txt", np.column_stack([temps, circuit, predicted]),
               header="temp_c circuit_v model_v", fmt="%.6f %.7f %.7f")
    at_trim = int(np.flatnonzero(np.isclose(temps, model.TRIM_TEMP))[0])
    print("model inputs at 27 C: "
          f"VBE1 {core.vbe1[at_trim]:.5f} V, dVBE {core.dvbe[at_trim] * 1e3:.3f} mV, "
          f"R1/R0 {inputs.resistor('r1b', 27.0) / inputs.resistor('r0', 27.0):.4f}, "
          f"R_out/R1 {inputs.resistor('r_out', 27.0) / inputs.resistor('r1b', 27.0):.4f}, "
          f"Vos {inputs.offset(27.0) * 1e3:.4f} mV", flush=True)
    for temp, volts, value, difference in zip(temps, circuit, predicted, error):
        print(f"  {temp:7.2f} C  circuit {volts:.6f} V  model {value:.6f} V  {difference:+.4f} mV")

    # mismatch of the blocks, and the chips on the sweep's grid or a finer one
    sigmas = Sigmas(corner, inputs)
    grid = np.arange(-40.0, 125.0 + float(TEMP_STEP) / 2, float(TEMP_STEP)) if TEMP_STEP else temps
    grid_trim = int(np.flatnonzero(np.isclose(grid, model.TRIM_TEMP))[0])
    print(f"sigmas: npn area {sigmas.area * 100:.2f} %, rppd unit {sigmas.unit * 100:.3f} %, "
          f"mirror branch {sigmas.mirror(27.0) * 100:.3f} % at 27 C, "
          f"amplifier offset {sigmas.offset * 1e3:.3f} mV (mean {sigmas.offset_mean * 1e3:+.3f} mV)", flush=True)
    codes, vref = chips(sigmas, inputs, grid, terms=set(CHIP_SEEDS))
    gain = model.worst_error_lsb(vref)
    trimmed = (vref[:, grid_trim] / model.TARGET - 1) * 100
    tc = model.box_tc_rows(grid, vref)
    print(f"{CHIPS} chips on {grid.size} temperatures from {grid[0]:g} to {grid[-1]:g} C")
    np.savetxt(corner.folder / "model_chips.txt", np.column_stack([np.arange(1, CHIPS + 1), codes, trimmed, gain]),
               header="chip code trimmed_error_pct gain_error_lsb", fmt="%d %d %.5f %.3f")

    # error shapes, term by term
    tc_base, rows = error_shapes(sigmas, inputs, grid)
    print(f"error shapes, one sigma each, ideal scale trim at 27 C (nominal box TC {tc_base:.2f} ppm/C):")
    for name, untrimmed, residual, change in rows:
        print(f"  {name:28s} untrimmed {untrimmed:7.3f} mV, after trim {residual:7.4f} mV, TC {change:+7.2f} ppm/C")
    print(f"TC spread of {CHIPS} chips by term (3 sigma):")
    for term in CHIP_SEEDS:
        _, alone = chips(sigmas, inputs, grid, terms={term})
        print(f"  {term:10s} {3 * np.std(model.box_tc_rows(grid, alone), ddof=1):7.2f} ppm/C")

    # noise
    frequencies, density, at_point, shares = noise(corner)
    rms = model.noise_rms(frequencies, density, NOISE_BAND)
    for label, parts in shares.items():
        print(f"noise power shares, {label}: " + ", ".join(
            f"{block} {share * 100:.1f} %" for block, share in sorted(parts.items(), key=lambda item: -item[1])))

    # figures
    print(f"max_error_mv = {np.max(np.abs(error)):.6g}")
    print(f"code = {code}")
    print(f"vbe_v = {core.vbe1[at_trim]:.6g}")
    print(f"dvbe_mv = {core.dvbe[at_trim] * 1e3:.6g}")
    print(f"vos_mv = {inputs.offset(27.0) * 1e3:.6g}")
    print(f"tc_ppm = {model.box_tc_rows(temps, predicted)[0]:.6g}")
    for name, values in (("gain_error_lsb", gain), ("tc_chips_ppm", tc), ("trimmed_error_pct", trimmed)):
        mean, three_sigma, worst = model.statistics(values)
        print(f"{name}_mean = {mean:.6g}")
        print(f"{name}_3sigma = {three_sigma:.6g}")
        print(f"{name}_worst = {worst:.6g}")
    print(f"vn_1k_uv = {at_point * 1e6:.6g}")
    print(f"vn_band_uv = {rms * 1e6:.6g}")
    print(f"noise_lsb = {model.gain_error_lsb(rms / model.TARGET):.6g}")


if __name__ == "__main__":
    sys.exit(command(main, "model"))
