"""Loop dynamics of the behavioural loop: transfer function, margin, relock and overshoot."""
import math
from dataclasses import dataclass, replace

import numpy as np

from celfvc.measure import MeasurementError, checked

CONVERSIONS = 8
LAGS = 16


@dataclass(frozen=True)
class Loop:
    """Linearised loop at one operating point.

    kvf is K_vco/f in 1/V, slope the ramp's dV/dt in V/s, zero_hz the amplifier's zero (signed,
    negative for a net lag, inf for none), tau1 the redistribution pulse and tau the whole
    redistribution and discharge, delay the divider's delay, and pole_hz the pole of the
    oscillator's bias lines between VCTRL and the ring (inf for none).
    """
    kvf: float
    gm_over_cc: float
    dc_gain: float
    zero_hz: float
    slope: float
    period: float
    share: float
    tau1: float
    tau: float
    delay: float = 0.0
    pole_hz: float = math.inf

    def __post_init__(self):
        values = (self.kvf, self.gm_over_cc, self.dc_gain, self.slope, self.period, self.share,
                  self.tau1, self.tau, self.delay)
        if not all(math.isfinite(value) for value in values) or math.isnan(self.zero_hz):
            raise MeasurementError("loop figures must be finite")
        if min(self.kvf, self.gm_over_cc, self.dc_gain, self.slope, self.period) <= 0:
            raise MeasurementError("gains, slope and period must be positive")
        if not 0 < self.share < 1 or not 0 <= self.tau1 <= self.tau < self.period:
            raise MeasurementError("share must lie in (0, 1) and 0 <= tau1 <= tau < T")
        if math.isnan(self.pole_hz) or self.pole_hz <= 0:
            raise MeasurementError("the bias pole must be a positive frequency or inf")

    @property
    def gain(self):
        """Loop gain K_v in 1/s."""
        return self.kvf * self.gm_over_cc * self.slope * self.period


def timing(loop, lag):
    """Y window edges, hold updates and comparison length, all from the X phase's first edge."""
    period = loop.period
    x_end = CONVERSIONS * period + loop.tau
    first = CONVERSIONS * period + (lag + loop.delay) % period
    while first <= x_end:
        first += period
    edges = first + period * np.arange(CONVERSIONS + 1)
    updates = edges[1:] + loop.tau1
    comparison = math.ceil((edges[-1] + loop.tau) / period - 1e-9) * period
    return edges, updates, comparison


def converter_response(loop, omega, lag):
    """Baseband transfer from the fractional DIV frequency error to VY.

    Each Y window integrates the error, and each update moves VY by its share of the ramp
    change and leaves the rest to decay over the later updates.
    """
    edges, updates, comparison = timing(loop, lag)
    share = loop.share
    jw = 1j * omega
    repeats = 1 + math.ceil(60.0 / (CONVERSIONS * -math.log2(1.0 - share)))
    later = (updates[None, :] + comparison * np.arange(repeats)[:, None]).ravel()
    total = 0.0
    for index in range(CONVERSIONS):
        window = (np.exp(jw * edges[index + 1]) - np.exp(jw * edges[index])) / jw
        times = later[index:]
        levels = -loop.slope * share * (1.0 - share) ** np.arange(times.size - 1)
        held = np.sum(levels * (np.exp(-jw * times[:-1]) - np.exp(-jw * times[1:]))) / jw
        total += window * held
    return total / comparison


def amplifier(loop, omega):
    """VCTRL over VY - VX: gm1/Cc integrator with finite DC gain and a signed zero."""
    jw = 1j * omega
    zero = 0.0 if math.isinf(loop.zero_hz) else jw / (2 * math.pi * loop.zero_hz)
    return loop.gm_over_cc * (1.0 + zero) / (jw + loop.gm_over_cc / loop.dc_gain)


def bias_lines(loop, omega):
    """Ring frequency over its quasi-static value: the single pole of VSN and VSP."""
    return 1.0 / (1.0 + 1j * omega / (2 * math.pi * loop.pole_hz))


def open_loop(loop, freq_hz, lag):
    """Return ratio at freq_hz; negative feedback gives about K_v/s well below crossover."""
    omega = 2 * math.pi * freq_hz
    return -loop.kvf * amplifier(loop, omega) * bias_lines(loop, omega) * converter_response(loop, omega, lag)


def crossing(loop, lag):
    """Unity-gain frequency in Hz and phase margin in degrees at one DIV lag."""
    guess = loop.gain / (2 * math.pi)
    low, high = guess / 20, guess * 20
    if abs(open_loop(loop, low, lag)) < 1 or abs(open_loop(loop, high, lag)) > 1:
        raise MeasurementError("no unity-gain crossover near K_v")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(open_loop(loop, middle, lag)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    margin = 180.0 + math.degrees(np.angle(open_loop(loop, crossover, lag)))
    return crossover, margin


def margins(loop):
    """Bandwidth and phase margin at the DIV lag that gives the lowest margin."""
    lags = loop.period * (np.arange(LAGS) + 0.5) / LAGS
    return min((crossing(loop, lag) for lag in lags), key=lambda pair: pair[1])


def with_trim(loop, trim, fitted_trim):
    """The loop with the charging current scaled from fitted_trim units to trim units."""
    if trim <= 0 or fitted_trim <= 0:
        raise MeasurementError("trim codes must be positive")
    return replace(loop, slope=loop.slope * trim / fitted_trim)


def settle_time(t, value, target, tolerance, start):
    """Time after start at which value enters target*(1 +- tolerance) for good.

    The value must end inside the band; a value that never leaves it counts from start.
    """
    t, value = checked(t, value)
    if not t[0] <= start < t[-1]:
        raise MeasurementError(f"start {start:g} s is outside the waveform")
    if target <= 0 or not 0 < tolerance < 1:
        raise MeasurementError("target must be positive and the tolerance a fraction")
    after = t >= start
    outside = np.abs(value[after] / target - 1.0) > tolerance
    if outside[-1]:
        raise MeasurementError(f"the value ends {100 * (value[-1] / target - 1):+.3f} % from the target")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times, values = t[after], value[after]
    edge = target * (1 + math.copysign(tolerance, values[last] - target))
    # interpolate where the value crosses back into the band
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start)


def overshoot_pct(errors):
    """Largest swing past zero after a step, in % of the first error."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise MeasurementError("three or more finite errors are needed")
    if errors[0] == 0:
        raise MeasurementError("the first error is zero, so there is no step")
    beyond = -errors[1:] * math.copysign(1.0, errors[0])
    return float(max(0.0, beyond.max()) / abs(errors[0]) * 100)


def second_order_margin(overshoot):
    """Phase margin in degrees of the second-order loop with this step overshoot in %.

    No overshoot returns the margin at critical damping, 76.3 degrees, as a lower bound.
    """
    if not math.isfinite(overshoot) or not 0 <= overshoot < 100:
        raise MeasurementError(f"overshoot {overshoot} % is not between 0 and 100")
    if overshoot == 0:
        damping = 1.0
    else:
        log = math.log(overshoot / 100)
        damping = -log / math.sqrt(math.pi ** 2 + log ** 2)
    inner = math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2
    return math.degrees(math.atan(2 * damping / math.sqrt(inner)))


def second_order_overshoot(margin):
    """Step overshoot in % of the second-order loop with this phase margin; none above 76.3 deg."""
    if not math.isfinite(margin) or margin <= 0:
        raise MeasurementError(f"margin {margin} deg is not positive")
    if margin >= second_order_margin(0.0):
        return 0.0
    low, high = 1e-6, 1.0
    for _ in range(100):
        damping = 0.5 * (low + high)
        inner = math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2
        if math.degrees(math.atan(2 * damping / math.sqrt(inner))) < margin:
            low = damping
        else:
            high = damping
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
