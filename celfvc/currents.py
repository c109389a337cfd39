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
