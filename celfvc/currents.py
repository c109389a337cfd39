"""Bias and charging currents read from bench waveforms."""
import numpy as np

from celfvc.measure import MeasurementError, checked


def _checked(t, y, start, stop):
    t, y = checked(t, y)
    if not (np.isfinite(start) and np.isfinite(stop)) or not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside the data")
    return t, y


def folded_ripple(t, y, period, start, stop, points=400):
    """Peak-to-peak of the part of y that repeats every period, as a share of its mean.

    The window is cut to whole periods and the periods are averaged phase by phase,
    so that only what is locked to the clock remains. The straight line through the
    means of the periods is removed first, so that a slow drift does not count.
    """
    t, y = _checked(t, y, start, stop)
    if not np.isfinite(period) or period <= 0:
        raise MeasurementError("period must be positive")
    count = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if count < 2:
        raise MeasurementError("the window holds fewer than two whole periods")
    phase = np.arange(points) / points
    grid = start + period * (np.arange(count)[:, None] + phase[None, :])
    values = np.interp(grid, t, y)
    slope = np.polyfit(np.arange(count) * period, values.mean(axis=1), 1)[0]
    shape = (values - slope * (grid - start)).mean(axis=0)
    mean = shape.mean()
    if mean == 0:
        raise MeasurementError("the mean is zero")
    return float((shape.max() - shape.min()) / abs(mean))


def period_means(t, y, period, start, stop):
    """Mean of y over each whole period from start, up to stop."""
    t, y = _checked(t, y, start, stop)
    if not np.isfinite(period) or period <= 0:
        raise MeasurementError("period must be positive")
    count = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasurementError("the window holds no whole period")
    means = []
    for index in range(count):
        begin = start + index * period
        grid = np.linspace(begin, begin + period, 201)
        means.append(np.trapezoid(np.interp(grid, t, y), grid) / period)
    return np.array(means)


def settling_time(t, y, period, start, final, tolerance=0.002, inside=False):
    """Time from start after which every period mean of y stays within tolerance of its final value.

    final is the (begin, end) window whose mean is taken as the settled value. Period means
    are used so that the ripple within a period does not count. A signal that still leaves
    the band inside the final window has not settled, and is refused unless inside is set,
    in which case the time is returned as it is.
    """
    begin, end = final
    if not (np.isfinite(tolerance) and tolerance > 0):
        raise MeasurementError("tolerance must be positive")
    if not start < begin < end:
        raise MeasurementError("the final window must lie after the start")
    t, y = _checked(t, y, start, end)
    target = float(np.trapezoid(np.interp(np.linspace(begin, end, 401), t, y),
                                np.linspace(begin, end, 401)) / (end - begin))
    if target == 0:
        raise MeasurementError("the final value is zero")
    means = period_means(t, y, period, start, end)
    outside = np.nonzero(np.abs(means - target) > tolerance * abs(target))[0]
    if outside.size == 0:
        return 0.0
    settled = (outside[-1] + 1) * period
    if start + settled > begin + 1e-15 and not inside:
        raise MeasurementError(f"still outside {tolerance:.2%} of its final value at "
                               f"{start + settled:.4g} s, inside the final window")
    return float(settled)


def slowest(times):
    """Name and value of the longest settling time."""
    if not times:
        raise MeasurementError("no settling times")
    name = max(times, key=lambda key: times[key])
    return name, times[name]
