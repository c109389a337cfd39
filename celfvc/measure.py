"""Measurements on simulated waveforms."""
import numpy as np


LOCK_LIMIT_PCT = 0.5
DRIFT_LIMIT_PCT = 0.05


class MeasurementError(ValueError):
    pass


def checked(t, v):
    """Time and value as float vectors, refused when unequal, non-finite or not increasing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("time and value must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    t, v = checked(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip=1, edge="rise"):
    """Mean frequency over whole periods between rising edges, after skipping the first edges."""
    edges = crossings(t, v, level, edge)[skip:]
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} usable edges; a frequency needs two")
    return (edges.size - 1) / (edges[-1] - edges[0])


def _finite(name, *values):
    for value in values:
        array = np.asarray(value, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasurementError(f"{name}: input is empty, NaN or infinite")


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop], trapezoidal, with the ends interpolated."""
    t, v = checked(t, v)
    _finite("window_mean", start, stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty or outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(times, t, v), times) / (stop - start))


def _window(t, v, start, stop):
    """Samples of v on [start, stop], with the end points interpolated."""
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s is not inside the data "
                               f"({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def window_error_pct(t, cycles, starts, target_hz):
    """Frequency error in % over each interval between successive start times.

    cycles is the oscillator phase in cycles (the phase node of fll_osc), so the
    frequency of an interval is its phase advance over its length.
    """
    t, cycles = checked(t, cycles)
    starts = np.asarray(starts, dtype=float)
    _finite("window_error_pct", starts, target_hz)
    if starts.ndim != 1 or starts.size < 2 or np.any(np.diff(starts) <= 0):
        raise MeasurementError("two or more increasing start times are needed")
    if target_hz <= 0:
        raise MeasurementError("target frequency must be positive")
    if starts[0] < t[0] or starts[-1] > t[-1]:
        raise MeasurementError("start times lie outside the data")
    phase = np.interp(starts, t, cycles)
    return 100.0 * (np.diff(phase) / np.diff(starts) / target_hz - 1.0)


def static_error(errors_pct, tail=4):
    """Settled error and drift per comparison from per-comparison errors in %.

    The last tail differences are taken as a geometric series, and the settled
    error is its limit. A tail that does not decay is not extrapolated.
    Returns (settled_pct, drift_pct, last_pct).
    """
    errors = np.asarray(errors_pct, dtype=float)
    if errors.ndim != 1:
        raise MeasurementError("errors must be a vector")
    if tail < 2:
        raise MeasurementError("tail must hold two or more differences")
    if errors.size < tail + 1:
        raise MeasurementError(f"{errors.size} comparisons; {tail + 1} are needed")
    _finite("static_error", errors)

    steps = np.diff(errors[-(tail + 1):])
    last, drift = errors[-1], steps[-1]
    if np.all(np.abs(steps) <= 1e-12 * max(1.0, abs(last))):
        return last, drift, last

    with np.errstate(divide="ignore", invalid="ignore"):
        ratios = steps[1:] / steps[:-1]
    ratio = float(np.median(ratios[np.isfinite(ratios)])) if np.any(np.isfinite(ratios)) else 1.0
    if not abs(ratio) < 0.98:
        return last, drift, last
    return last + drift * ratio / (1.0 - ratio), drift, last


def spur_dbc(amplitude_v, kvco_hz_per_v, ripple_hz):
    """Narrow-band FM sideband in dBc from a sinusoidal ripple of amplitude_v on VCTRL."""
    _finite("spur_dbc", amplitude_v, kvco_hz_per_v, ripple_hz)
    if amplitude_v <= 0 or ripple_hz <= 0 or kvco_hz_per_v == 0:
        raise MeasurementError("amplitude, oscillator gain and ripple frequency must be nonzero "
                               "and amplitude and frequency positive")
    beta = abs(kvco_hz_per_v) * amplitude_v / ripple_hz
    if beta >= 0.5:
        raise MeasurementError(f"modulation index {beta:.3g} is outside the narrow-band range")
    return 20.0 * np.log10(beta / 2.0)


def ripple(t, v, period, kind="pp", detrend=True):
    """Peak-to-peak ("pp") or fundamental amplitude ("fundamental") of a periodic wave.

    The last whole number of periods in the data is used. With detrend the straight
    line through the window is removed first, so a settling drift does not count.
    """
    if kind not in ("pp", "fundamental"):
        raise MeasurementError(f"kind must be pp or fundamental, not {kind!r}")
    t, v = checked(t, v)
    _finite("ripple", period)
    if period <= 0:
        raise MeasurementError("period must be positive")
    count = int(np.floor((t[-1] - t[0]) / period * (1 + 1e-12)))
    if count < 1:
        raise MeasurementError("the data hold less than one whole period")

    start = t[-1] - count * period
    points = count * 1024
    grid = start + (t[-1] - start) * np.arange(points) / points
    values = np.interp(grid, t, v)
    if detrend:
        # a least-squares line would take part of the wave itself, so the drift is
        # read from the means of the first and last periods
        if count > 1:
            means = values.reshape(count, -1).mean(axis=1)
            slope = (means[-1] - means[0]) / ((count - 1) * period)
        else:
            slope = (v[-1] - np.interp(start, t, v)) / period
        values = values - slope * (grid - start)
    if kind == "pp":
        return float(values.max() - values.min())
    return float(2.0 * abs(np.mean(values * np.exp(-2j * np.pi * (grid - start) / period))))


def power_mw(t, current, voltage, start, stop):
    """Mean of -I*V in mW over [start, stop], for a source whose current ngspice reports."""
    t, current = checked(t, current)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape)
    _finite("power_mw", voltage, start, stop)
    times, power = _window(t, -current * voltage, start, stop)
    mean = np.trapezoid(power, times) / (stop - start)
    if mean < 0:
        raise MeasurementError("the source absorbs power; check the sign of its current")
    return 1e3 * mean


def agreement_pct(transistor, model):
    """Disagreement of a transistor figure with the model's in % of the model's."""
    _finite("agreement_pct", transistor, model)
    if model == 0:
        raise MeasurementError("the model figure is zero")
    return 100.0 * abs(transistor - model) / abs(model)


def count_periods(t, clock, div, level):
    """Rising edges of clock between successive rising edges of div."""
    t, clock = checked(t, clock)
    _, div = checked(t, div)
    inputs = crossings(t, clock, level)
    outputs = crossings(t, div, level)
    if outputs.size < 2:
        raise MeasurementError(f"{outputs.size} DIV edges; a count needs two")
    return np.diff(np.searchsorted(inputs, outputs, side="right"))


def lock_verdict(errors_pct, limit_pct=LOCK_LIMIT_PCT, drift_limit_pct=DRIFT_LIMIT_PCT, tail=4):
    """Lock from per-comparison errors: settled and last error within limit, drift below its own.

    Returns (locked, settled_pct, drift_pct, last_pct).
    """
    settled, drift, last = static_error(errors_pct, tail)
    locked = abs(settled) <= limit_pct and abs(last) <= limit_pct and abs(drift) < drift_limit_pct
    return locked, settled, drift, last


def lock_held(errors_pct, limit_pct=LOCK_LIMIT_PCT, drift_limit_pct=DRIFT_LIMIT_PCT):
    """Comparisons in a row, up to the last, whose error is within limit and whose change from the
    comparison before is below drift_limit. The first comparison has no change and never counts."""
    errors = np.asarray(errors_pct, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise MeasurementError("errors must be a vector of one or more comparisons")
    _finite("lock_held", errors)
    held = 0
    for index in range(errors.size - 1, 0, -1):
        if abs(errors[index]) > limit_pct or not abs(errors[index] - errors[index - 1]) < drift_limit_pct:
            break
        held += 1
    return held


def response_ok(counts, mdiv, dvctrl, start_error, least_v=0.1e-3, least_error=0.005):
    """Whole-run response: every whole DIV period counts mdiv and VCTRL moves against the error.

    start_error is the oscillator's measured fractional error at the start, positive for fast, so
    a fast start must pull VCTRL down by at least least_v and a slow one push it up. A start within
    least_error of lock sets no sign to judge and fails.
    """
    counts = np.asarray(counts)
    _finite("response_ok", counts, dvctrl, start_error)
    if counts.ndim != 1 or counts.size == 0:
        raise MeasurementError("no whole DIV period to count")
    if abs(start_error) < least_error:
        raise MeasurementError(f"the run starts {start_error * 100:+.3f} % from lock, too close to judge a sign")
    return bool(np.all(counts == mdiv) and -np.sign(start_error) * dvctrl >= least_v)
