"""Error and noise model of the current-mode core"""

import numpy as np
from scipy.interpolate import CubicSpline

from dogleg_vref import trim_map
from dogleg_vref.measure import MeasureError, box_tc_ppm, gain_error_lsb

KELVIN = 273.15
THERMAL_VOLTAGE_PER_KELVIN = 8.617333262e-5
TARGET = 0.600
TRIM_TEMP = 27.0

# range of the emission coefficient that a sane group table may show
EMISSION_RANGE = (0.95, 1.15)

# fit of VBE against ln(I), per temperature
FIT_ORDER = 3
FIT_REFERENCE = 1e-6
FIT_RESIDUAL_LIMIT = 20e-6

NEWTON_STEPS = 60
NEWTON_TOLERANCE = 1e-13


def thermal_voltage(temps):
    return THERMAL_VOLTAGE_PER_KELVIN * (np.asarray(temps, dtype=float) + KELVIN)


class Junction:
    """VBE of one device group against its current and temperature"""

    def __init__(self, temps, currents, volts, devices):
        temps = np.asarray(temps, dtype=float)
        currents = np.asarray(currents, dtype=float)
        volts = np.asarray(volts, dtype=float)

        # check the table
        if temps.ndim != 1 or currents.ndim != 1 or volts.shape != (temps.size, currents.size):
            raise MeasureError(f"junction table of shape {volts.shape} for {temps.size} temperatures "
                               f"and {currents.size} currents")
        if temps.size < 4 or currents.size < FIT_ORDER + 2:
            raise MeasureError("junction table too small to fit")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(temps)) and np.all(currents > 0)):
            raise MeasureError("junction table not finite or not positive")
        if np.any(np.diff(temps) <= 0) or np.any(np.diff(currents) <= 0):
            raise MeasureError("junction table not sorted")
        if np.any(np.diff(volts, axis=1) <= 0):
            raise MeasureError("VBE does not rise with current")

        # fit each temperature in ln(I)
        self.devices = devices
        self.temps = temps
        self.span = (currents[0], currents[-1])
        x = np.log(currents / FIT_REFERENCE)
        self.coefficients = np.array([np.polyfit(x, row, FIT_ORDER) for row in volts])
        residual = np.array([np.polyval(c, x) for c in self.coefficients]) - volts
        if np.max(np.abs(residual)) > FIT_RESIDUAL_LIMIT:
            raise MeasureError(f"VBE fit misses the table by {np.max(np.abs(residual)) * 1e6:.1f} uV")
        self._splines = CubicSpline(temps, self.coefficients, axis=0)

    def on_grid(self, temps):
        temps = np.asarray(temps, dtype=float)
        if temps.min() < self.temps[0] - 1e-9 or temps.max() > self.temps[-1] + 1e-9:
            raise MeasureError(f"temperatures {temps.min()} to {temps.max()} C outside the junction table")
        return self._splines(temps)

    def emission(self, temps, current):
        """Slope dVBE/dln(I) over the thermal voltage"""
        return junction_slope(self.on_grid(temps), current) * current / thermal_voltage(temps)


def junction_voltage(coefficients, current, area=1.0):
    """VBE at a current through a group whose area is scaled by `area`"""
    x = np.log(current / area / FIT_REFERENCE)
    return sum(coefficients[..., k] * x ** (FIT_ORDER - k) for k in range(FIT_ORDER + 1))


def junction_slope(coefficients, current, area=1.0):
    """dVBE/dI"""
    x = np.log(current / area / FIT_REFERENCE)
    slope = sum(power * coefficients[..., FIT_ORDER - power] * x ** (power - 1) for power in range(1, FIT_ORDER + 1))
    return slope / current


def check_groups(q1, q2, temps, current):
    """The groups' VBE difference at equal current must be about n*VT*ln(area ratio)"""
    c1, c2 = q1.on_grid(temps), q2.on_grid(temps)
    dvbe = junction_voltage(c1, current) - junction_voltage(c2, current)
    ideal = thermal_voltage(temps) * np.log(q2.devices / q1.devices)
    ratio = dvbe / ideal
    if not np.all((EMISSION_RANGE[0] < ratio) & (ratio < EMISSION_RANGE[1])):
        raise MeasureError(f"dVBE of the groups is {ratio.min():.3f} to {ratio.max():.3f} times "
                           f"VT*ln({q2.devices}/{q1.devices})")
    return dvbe


def current_mode_sum(vbe1, dvbe, vos, r1, r0, r_out):
    """VREF = (R_out/R1)*(VBE1 - Vos + (R1/R0)*(dVBE - Vos))"""
    return r_out / r1 * (vbe1 - vos + r1 / r0 * (dvbe - vos))


def zero_tc_ratio(temps, vbe, dvbe):
    """R1/R0 that cancels the VBE slope with the dVBE slope"""
    vbe_slope = np.polyfit(temps, vbe, 1)[0]
    dvbe_slope = np.polyfit(temps, dvbe, 1)[0]
    if dvbe_slope <= 0 or vbe_slope >= 0:
        raise MeasureError(f"VBE slope {vbe_slope:.3g} V/K and dVBE slope {dvbe_slope:.3g} V/K "
                           "are not CTAT and PTAT")
    return -vbe_slope / dvbe_slope


class Core:
    """Operating point of the Banba core, solved at each temperature"""

    def __init__(self, q1, q2, temps, r1a, r1b, r0, vos=0.0, area1=1.0, area2=1.0, mirror_ab=0.0):
        self.temps = np.asarray(temps, dtype=float)
        self.devices = q2.devices / q1.devices
        self.c1 = q1.on_grid(self.temps)
        self.c2 = q2.on_grid(self.temps)
        self.r1a, self.r1b, self.r0 = (np.asarray(value, dtype=float) for value in (r1a, r1b, r0))
        self.vos = np.asarray(vos, dtype=float)
        self.area1 = np.asarray(area1, dtype=float)
        self.area2 = np.asarray(area2, dtype=float)
        self.mirror_ab = np.asarray(mirror_ab, dtype=float)
        self._solve()

    def _q2_current(self, vb, guess):
        # solve VB = VBE2(IQ2) + IQ2*R0 in ln(IQ2)
        log_current = np.log(guess)
        for _ in range(NEWTON_STEPS):
            current = np.exp(log_current)
            error = junction_voltage(self.c2, current, self.area2) + current * self.r0 - vb
            slope = (junction_slope(self.c2, current, self.area2) + self.r0) * current
            step = np.clip(error / slope, -1.0, 1.0)
            log_current = log_current - step
            if np.all(np.abs(step) < NEWTON_TOLERANCE):
                return np.exp(log_current)
        raise MeasureError("core model: Q2 current does not converge")

    def _balance(self, iq1, iq2_guess):
        va = junction_voltage(self.c1, iq1, self.area1)
        vb = va - self.vos
        iq2 = self._q2_current(vb, iq2_guess)
        branch_a = iq1 + va / self.r1a
        branch_b = iq2 + vb / self.r1b
        return branch_a - (1 + self.mirror_ab) * branch_b, va, vb, iq2

    def _solve(self):
        # secant steps on ln(IQ1), from the dVBE/R0 estimate
        shape = np.broadcast_shapes(self.c1.shape[:-1], self.r0.shape, self.vos.shape, self.area1.shape,
                                    self.area2.shape, self.mirror_ab.shape, self.r1a.shape, self.r1b.shape)
        guess = np.broadcast_to(thermal_voltage(self.temps) * np.log(self.devices) / self.r0, shape).copy()
        x0, x1 = np.log(guess), np.log(guess * 1.05)
        f0 = self._balance(np.exp(x0), guess)[0]
        iq2 = guess
        for _ in range(NEWTON_STEPS):
            f1, va, vb, iq2 = self._balance(np.exp(x1), iq2)
            denominator = np.where(f1 == f0, 1.0, f1 - f0)
            step = np.where(f1 == f0, 0.0, f1 * (x1 - x0) / denominator)
            step = np.clip(step, -0.5, 0.5)
            x0, f0 = x1, f1
            x1 = x1 - step
            if np.all(np.abs(step) < NEWTON_TOLERANCE):
                break
        else:
            raise MeasureError("core model: branch currents do not balance")
        self.iq1 = np.exp(x1)
        _, self.va, self.vb, self.iq2 = self._balance(self.iq1, iq2)
        if np.any(self.iq1 <= 0) or np.any(self.iq2 <= 0):
            raise MeasureError("core model: no current in the npn groups")

        # terms of the current-mode sum
        self.vbe1 = self.va
        self.dvbe = self.va - junction_voltage(self.c2, self.iq2, self.area2)
        self.branch = self.iq2 + self.vb / self.r1b

    def vref(self, r_out, mirror_out=0.0):
        """Output voltage, with MP3 against MP2 off by `mirror_out`"""
        return (1 + np.asarray(mirror_out)) * current_mode_sum(self.vbe1, self.dvbe, self.vos, self.r1b, self.r0,
                                                               np.asarray(r_out, dtype=float))


def offset_gain(r_out, r1, r0):
    """dVREF/dVos of the current-mode sum, at fixed VBE1 and dVBE"""
    return -r_out * (1 / r1 + 1 / r0)


def scale_trim(temps, vref, target=TARGET, at=TRIM_TEMP):
    """An ideal scale trim at one temperature"""
    temps = np.asarray(temps, dtype=float)
    index = np.flatnonzero(np.isclose(temps, at))
    if index.size != 1:
        raise MeasureError(f"no single point at {at} C to trim at")
    vref = np.asarray(vref, dtype=float)
    return vref * target / vref[..., index]


def trim_code(read_vref, target=TARGET):
    """The trim rule of the trim bench: code 16, the code map, then the nearer neighbour"""
    center = trim_map.CENTER_CODE
    v_center = read_vref(center)
    step = read_vref(center + 1) - v_center
    if step == 0:
        raise MeasureError("VREF does not move with the trim code")
    direction = 1 if step > 0 else -1
    code = trim_map.code_for_target(v_center, target, direction)
    candidates = [code]
    neighbour = trim_map.neighbour(code, v_center, step, target)
    if neighbour is not None:
        candidates.append(neighbour)
    return trim_map.nearer(target, {candidate: read_vref(candidate) for candidate in candidates})


def worst_error_lsb(vref, target=TARGET, bits=12):
    """Each row's signed error of largest size, in LSB at full scale"""
    error = np.asarray(vref, dtype=float) / target - 1
    index = np.argmax(np.abs(error), axis=-1)
    worst = np.take_along_axis(error, index[..., None], axis=-1)[..., 0]
    return gain_error_lsb(worst, bits)


def box_tc_rows(temps, vref):
    vref = np.atleast_2d(vref)
    return np.array([box_tc_ppm(temps, row) for row in vref])


def statistics(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("statistics need two or more finite values")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    worst = float(values[np.argmax(np.abs(values))])
    return mean, 3 * sigma, worst


def band_power(frequencies, power, band):
    """Integral of a power density over a band, on a fine log grid"""
    frequencies = np.asarray(frequencies, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != power.shape or frequencies.size < 2:
        raise MeasureError("noise spectrum of the wrong shape")
    if np.any(np.diff(frequencies) <= 0) or np.any(power < 0) or not np.all(np.isfinite(power)):
        raise MeasureError("noise spectrum not sorted, negative or not finite")
    low, high = band
    if low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low} to {high} Hz outside the spectrum")
    grid = np.geomspace(low, high, 2001)
    fine = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(power, 1e-60))))
    return float(np.trapezoid(fine, grid))


def noise_rms(frequencies, density, band):
    """Integrated noise from a density in V/rtHz over a band"""
    return float(np.sqrt(band_power(frequencies, np.asarray(density, dtype=float) ** 2, band)))
