"""Period jitter and phase noise estimated from the ring's impulse sensitivity and device noise."""
import math

import numpy as np

from celfvc.measure import MeasurementError

BOLTZMANN = 1.380649e-23


def _array(name, values, ndim=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != ndim or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty {ndim}-dimensional array")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a NaN or infinity")
    return array


def _positive(name, *values):
    for value in values:
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be a positive number, not {value!r}")


def _instants(isf, density):
    isf = _array("ISF", isf)
    density = _array("noise density", density)
    if isf.shape != density.shape:
        raise MeasurementError(f"ISF has {isf.size} instants and the noise density {density.size}")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    return isf, density


def split_flicker(frequency, density, low, high, white, tolerance=0.05):
    """White density A and flicker coefficient B of a device's S = A + B/f.

    B comes from the densities at low and white, A from the one at white, and the density at high
    must agree within tolerance wherever the flicker is a tenth of the white density at low or more.
    """
    frequency = _array("frequency", frequency)
    density = _array("density", density)
    if frequency.shape != density.shape or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasurementError("a device's noise must be non-negative densities at increasing frequencies")
    if not frequency[0] <= low < high < white <= frequency[-1]:
        raise MeasurementError(f"the noise run spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {white:g} Hz")
    at = {point: float(np.interp(point, frequency, density)) for point in (low, high, white)}
    coefficient = max(at[low] - at[white], 0.0) / (1.0 / low - 1.0 / white)
    level = max(at[white] - coefficient / white, 0.0)
    expected = level + coefficient / high
    if coefficient / low > 0.1 * level and abs(at[high] / expected - 1.0) > tolerance:
        raise MeasurementError(f"flicker noise does not fall as 1/f: {at[high]:.3e} at {high:g} Hz against "
                               f"{expected:.3e}")
    return level, coefficient


def white_rate(isf, density):
    """<h^2 S>: frequency noise in (rad/s)^2/Hz of a white current source over the cycle.

    isf holds h = Gamma/q_max in rad/C and density the one-sided current noise in A^2/Hz, both
    at the same evenly spaced instants of one cycle.
    """
    isf, density = _instants(isf, density)
    return float(np.mean(isf ** 2 * density))


def flicker_rate(isf, coefficient):
    """<h sqrt(B)>^2: the 1/f frequency noise S_w = F/f in (rad/s)^2 of a flicker source.

    coefficient holds B in A^2 (S_i = B/f) at the instants. Only the cycle average of the
    effective ISF converts baseband noise, so the flicker is weighted coherently.
    """
    isf, coefficient = _instants(isf, coefficient)
    return float(np.mean(isf * np.sqrt(coefficient)) ** 2)


def coloured_rate(isf, frequencies, density, f0):
    """Frequency noise in (rad/s)^2/Hz of a stationary current source whose density is not white.

    Each harmonic n of the ISF (power P_n, Parseval's share of <h^2>) converts the noise near
    n f0 down to the carrier, so the rate is the sum of P_n S(n f0), with S(0) read at the table's
    lowest frequency. A white density gives white_rate.
    """
    isf = _array("ISF", isf)
    frequencies = _array("table frequencies", frequencies)
    density = _array("table density", density)
    _positive("f0", f0)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise MeasurementError("a table needs two or more (frequency, density) points")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0 or np.any(density < 0):
        raise MeasurementError("table frequencies must be positive and increasing, densities non-negative")
    count = isf.size
    spectrum = np.abs(np.fft.rfft(isf) / count) ** 2
    spectrum[1:(count + 1) // 2] *= 2.0
    harmonics = np.arange(spectrum.size) * f0
    if harmonics[-1] > frequencies[-1]:
        raise MeasurementError(f"the noise table ends at {frequencies[-1]:.3g} Hz, below harmonic "
                               f"{spectrum.size - 1} of the carrier ({harmonics[-1]:.3g} Hz)")
    levels = np.exp(np.interp(np.log(np.maximum(harmonics[1:], frequencies[0])), np.log(frequencies),
                              np.log(np.maximum(density, 1e-300))))
    return float(spectrum[0] * density[0] + np.sum(spectrum[1:] * levels))


def edge_jitter(density, window, current):
    """rms time noise of one edge of a buffer node, in s.

    A white noise current of one-sided density S (A^2/Hz) that flows while the node moves from its
    rail to its threshold (window, s) moves the threshold crossing by its charge over the current
    that slews the node: sigma^2 = S window / (2 i^2).
    """
    _positive("window", window)
    if not (math.isfinite(density) and density >= 0):
        raise MeasurementError(f"noise density must be non-negative, not {density!r}")
    if not (math.isfinite(current) and current != 0):
        raise MeasurementError(f"the slewing current must be a non-zero number, not {current!r}")
    return math.sqrt(density * window / (2.0 * current ** 2))


def edge_phase_noise(grid, sigma, f0):
    """S_phi of independent edge jitter sigma on every edge: flat to f0/2, 2 (w0 sigma)^2 / f0."""
    grid = _array("grid", grid)
    _positive("f0", f0)
    if not (math.isfinite(sigma) and sigma >= 0):
        raise MeasurementError(f"edge jitter must be non-negative, not {sigma!r}")
    level = 2.0 * (2.0 * math.pi * f0 * sigma) ** 2 / f0
    return np.where(grid <= f0 / 2.0, level, 0.0)


def charging_slow_density(grid, density, current, hold, spacing):
    """Noise density in V^2/Hz at the amplifier's input from the charging current's slow noise.

    density is the current's noise above its white level (flicker and what the bias passes), in
    A^2/Hz on the grid. X and Y ramp on the same current, so only its change between the two
    phases (spacing apart) reaches VY - VX, as a share of the hold:
    S = hold^2 S_I / I^2 * 4 sin^2(pi f spacing).
    """
    grid = _array("grid", grid)
    density = _array("current density", density)
    if density.shape != grid.shape:
        raise MeasurementError("current density and grid differ in length")
    if np.any(density < 0):
        raise MeasurementError("a current density is negative")
    _positive("current", current)
    _positive("hold", hold)
    _positive("spacing", spacing)
    return (hold / current) ** 2 * density * 4.0 * np.sin(math.pi * grid * spacing) ** 2


def white_period_jitter(rate, f0):
    """sigma_T = sqrt(<h^2 S> T / (2 w0^2)), the period jitter of white noise alone, in s."""
    _positive("f0", f0)
    if not (math.isfinite(rate) and rate >= 0):
        raise MeasurementError(f"rate must be a non-negative number, not {rate!r}")
    return math.sqrt(rate / f0 / (2.0 * (2.0 * math.pi * f0) ** 2))


def frequency_grid(f0, low=1e3, per_decade=2000, top_ratio=100.0):
    """Offsets from low to top_ratio * f0, evenly spaced on a log axis."""
    _positive("f0", f0, low, per_decade, top_ratio)
    decades = math.log10(top_ratio * f0 / low)
    return low * 10.0 ** (np.arange(int(decades * per_decade) + 1) / per_decade)


def tabulated(grid, frequencies, density, top):
    """A tabulated spectrum on the grid, log-log interpolated, zero outside its range and above top."""
    grid = _array("grid", grid)
    frequencies = _array("table frequencies", frequencies)
    density = _array("table density", density)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise MeasurementError("a table needs two or more (frequency, density) points")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasurementError("table frequencies must be positive and increasing")
    if np.any(density < 0):
        raise MeasurementError("a tabulated density is negative")
    inside = (grid >= frequencies[0]) & (grid <= min(frequencies[-1], top))
    values = np.zeros_like(grid)
    floor = np.maximum(density, 1e-300)
    values[inside] = np.exp(np.interp(np.log(grid[inside]), np.log(frequencies), np.log(floor)))
    return values


def ring_spectrum(grid, white, flicker):
    """S_w(f) = W + F/f, the ring's own frequency noise in (rad/s)^2/Hz."""
    grid = _array("grid", grid)
    for name, value in (("white", white), ("flicker", flicker)):
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"{name} rate must be a non-negative number, not {value!r}")
    return white + flicker / grid


def loop_highpass(grid, bandwidth):
    """|1/(1 + L)|^2 of the type-1 frequency loop: it removes the oscillator's slow frequency noise."""
    grid = _array("grid", grid)
    _positive("bandwidth", bandwidth)
    return grid ** 2 / (grid ** 2 + bandwidth ** 2)


def control_spectrum(grid, input_density, gm_over_cc, kvco, bandwidth):
    """Frequency noise in (rad/s)^2/Hz from noise at the amplifier's input inside the locked loop.

    The amplifier integrates its input at gm1/Cc and the loop closes at 2 pi f_L, so VCTRL holds
    S_in (gm1/Cc / 2 pi f_L)^2 / (1 + (f/f_L)^2), and the ring turns it into (2 pi K_vco)^2 S_VCTRL.
    Within the bandwidth this is the input noise over the converter's gain, f0^2 S_in / G^2.
    """
    grid = _array("grid", grid)
    input_density = _array("input density", input_density)
    if input_density.shape != grid.shape:
        raise MeasurementError("input density and grid differ in length")
    if np.any(input_density < 0):
        raise MeasurementError("an input density is negative")
    _positive("gm1/Cc", gm_over_cc)
    _positive("K_vco", kvco)
    _positive("bandwidth", bandwidth)
    control = input_density * (gm_over_cc / (2.0 * math.pi * bandwidth)) ** 2 / (1.0 + (grid / bandwidth) ** 2)
    return (2.0 * math.pi * kvco) ** 2 * control


def converter_density(charge_noise, ramp, c1, c2, comparison, temperature):
    """Noise density in V^2/Hz that the two holds add at the amplifier's input.

    A ramp of length ramp integrates the charging current's white noise charge_noise (A^2/Hz) on
    C1 and starts from the kT/C1 left by its discharge. Each redistribution passes a share
    s = C1/(C1 + C2) of the ramp to the hold and adds kT/(C1 + C2). The hold therefore settles to
    a variance (s^2 var_ramp + kT/(C1 + C2)) / (1 - (1 - s)^2), and each hold is a new value
    held for one comparison, so the two give 4 var_hold T_cmp at offsets well below 1/T_cmp.
    """
    _positive("ramp", ramp)
    _positive("C1", c1)
    _positive("C2", c2)
    _positive("comparison", comparison)
    _positive("temperature", temperature)
    if not (math.isfinite(charge_noise) and charge_noise >= 0):
        raise MeasurementError(f"charging-current noise must be non-negative, not {charge_noise!r}")
    thermal = BOLTZMANN * temperature
    ramp_variance = charge_noise * ramp / (2.0 * c1 ** 2) + thermal / c1
    share = c1 / (c1 + c2)
    hold_variance = (share ** 2 * ramp_variance + thermal / (c1 + c2)) / (1.0 - (1.0 - share) ** 2)
    return 4.0 * hold_variance * comparison


def phase_spectrum(grid, frequency_noise):
    """S_phi = S_w / (2 pi f)^2, one-sided, in rad^2/Hz."""
    grid = _array("grid", grid)
    frequency_noise = _array("frequency noise", frequency_noise)
    if grid.shape != frequency_noise.shape:
        raise MeasurementError("frequency noise and grid differ in length")
    return frequency_noise / (2.0 * math.pi * grid) ** 2


def period_jitter(grid, phase_noise, f0):
    """sigma_T from sigma^2 = integral of S_phi(f) 4 sin^2(pi f T) / w0^2 df over the grid, in s."""
    grid = _array("grid", grid)
    phase_noise = _array("phase noise", phase_noise)
    _positive("f0", f0)
    if grid.shape != phase_noise.shape or grid.size < 2:
        raise MeasurementError("phase noise and grid differ in length")
    if np.any(np.diff(grid) <= 0) or np.any(phase_noise < 0):
        raise MeasurementError("the grid must increase and the phase noise must not be negative")
    weight = 4.0 * np.sin(math.pi * grid / f0) ** 2 / (2.0 * math.pi * f0) ** 2
    return math.sqrt(float(np.trapezoid(phase_noise * weight, grid)))


def single_sideband_dbc(phase_noise):
    """L(f) = S_phi / 2 in dBc/Hz."""
    phase_noise = _array("phase noise", phase_noise)
    if np.any(phase_noise <= 0):
        raise MeasurementError("phase noise must be positive for a level in dBc/Hz")
    return 10.0 * np.log10(phase_noise / 2.0)


def figure_of_merit(level_dbc, f0, offset, power):
    """FoM = -L(df) + 20 log(f0/df) - 10 log(P / 1 mW), in dB."""
    _positive("f0", f0)
    _positive("offset", offset)
    _positive("power", power)
    if not math.isfinite(level_dbc):
        raise MeasurementError(f"phase noise {level_dbc!r} is not a number")
    return -level_dbc + 20.0 * math.log10(f0 / offset) - 10.0 * math.log10(power / 1e-3)


def shares(jitters):
    """(name, sigma, share of the variance) for every source, largest first.

    jitters maps each source to its period jitter in s. Sources are independent, so their
    variances add.
    """
    if not jitters:
        raise MeasurementError("no noise source to share out")
    for name, value in jitters.items():
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value >= 0):
            raise MeasurementError(f"source {name!r} has jitter {value!r}")
    total = sum(value ** 2 for value in jitters.values())
    if total <= 0:
        raise MeasurementError("every source is silent")
    rows = [(name, float(value), float(value ** 2 / total)) for name, value in jitters.items()]
    return sorted(rows, key=lambda row: row[1], reverse=True)


def total_jitter(jitters):
    """Root sum of squares of independent sources' period jitter."""
    return math.sqrt(sum(sigma ** 2 for _, sigma, _ in shares(jitters)))

