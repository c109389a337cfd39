"""Impulse sensitivity of the ring from charge kicks in one transient."""
from dataclasses import dataclass

import numpy as np

from celfvc.measure import MeasurementError, checked, crossings

# fewest crossings that a window between two kicks must hold
LEAST_CROSSINGS = 2
# a crossing this share of a period before a kick may be interpolated across the kick's start
GUARD = 0.02


@dataclass
class KickFit:
    period: float
    phases: np.ndarray
    shifts: np.ndarray
    residual: float
    reference: float


def differential_crossings(t, pairs):
    """Zero crossings of every differential pair, both edges, as (times, series).

    Series 2k holds the rising crossings of pair k and 2k + 1 its falling ones.
    """
    times, series = [], []
    for index, (positive, negative) in enumerate(pairs):
        t, difference = checked(t, np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float))
        for offset, edge in enumerate(("rise", "fall")):
            found = crossings(t, difference, 0.0, edge)
            times.append(found)
            series.append(np.full(found.size, 2 * index + offset))
    times, series = np.concatenate(times), np.concatenate(series)
    order = np.argsort(times)
    return times[order], series[order]


def fit_kicks(times, series, kicks, period_guess, start, settle):
    """Period, phase and phase step of every kick from the crossings around it.

    Every crossing series follows t = a_s + T n + b (t - t_mid)^2 + o_k, where o_k is the
    time offset that the kicks before it have left (o_0 = 0 before the first). Crossings
    less than settle periods after a kick are left out, because the ring's amplitude is
    still recovering there, and so are those just before a kick. A kick's phase is measured from the last rising crossing of
    series 0 before it, in cycles; its phase step is -2 pi (o_k+1 - o_k) / T in radians,
    positive when the kick advances the ring.
    """
    times = np.asarray(times, dtype=float)
    series = np.asarray(series, dtype=int)
    kicks = np.asarray(kicks, dtype=float)
    if times.ndim != 1 or times.shape != series.shape or times.size == 0:
        raise MeasurementError("crossing times and series must be equal, non-empty vectors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(kicks))):
        raise MeasurementError("crossing or kick times hold a NaN or infinity")
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise MeasurementError("kick times must be one or more increasing values")
    if not (period_guess > 0 and settle >= 0 and start < kicks[0]):
        raise MeasurementError("the period must be positive and the first window must open before the first kick")

    segment = np.searchsorted(kicks, times, side="right")
    opens = np.concatenate(([start], kicks + settle * period_guess))
    closes = np.concatenate((kicks - GUARD * period_guess, [np.inf]))
    used = (times >= opens[segment]) & (times < closes[segment])
    times, series, segment = times[used], series[used], segment[used]
    counts = np.bincount(segment, minlength=kicks.size + 1)
    thin = np.nonzero(counts < LEAST_CROSSINGS)[0]
    if thin.size:
        raise MeasurementError(f"the window after kick {thin[0]} holds {counts[thin[0]]} crossings, "
                               f"{LEAST_CROSSINGS} are needed")
    labels = np.unique(series)
    if 0 not in labels:
        raise MeasurementError("series 0, the phase reference, has no crossing")

    # cycle numbers per series, counted from its first crossing
    cycles = np.zeros(times.size)
    for label in labels:
        mine = series == label
        cycles[mine] = np.round((times[mine] - times[mine][0]) / period_guess)

    middle = 0.5 * (times[0] + times[-1])
    columns = labels.size + 2 + kicks.size
    matrix = np.zeros((times.size, columns))
    matrix[np.arange(times.size), np.searchsorted(labels, series)] = 1.0
    matrix[:, labels.size] = cycles
    matrix[:, labels.size + 1] = ((times - middle) / period_guess) ** 2
    rows = np.nonzero(segment > 0)[0]
    matrix[rows, labels.size + 1 + segment[rows]] = 1.0
    solution, _, rank, _ = np.linalg.lstsq(matrix, times, rcond=None)
    if rank < columns:
        raise MeasurementError("the crossings do not determine every kick's offset")
    residual = float(np.std(times - matrix @ solution))

    period = solution[labels.size]
    drift = solution[labels.size + 1]
    offsets = np.concatenate(([0.0], solution[labels.size + 2:]))
    reference = solution[0]
    phases = np.empty(kicks.size)
    for index, kick in enumerate(kicks):
        # the model's series-0 crossing times about the kick
        count = np.floor((kick - reference - offsets[index]) / period)
        near = np.arange(count - 1, count + 2)
        predicted = reference + period * near + drift * ((reference + period * near - middle) / period_guess) ** 2
        predicted += offsets[index]
        before = predicted[predicted <= kick]
        if before.size == 0:
            raise MeasurementError(f"kick {index} has no reference crossing before it")
        phases[index] = (kick - before[-1]) / period
    phases = np.mod(phases, 1.0)
    shifts = -2.0 * np.pi * np.diff(offsets) / period
    return KickFit(period=float(period), phases=phases, shifts=shifts, residual=residual, reference=float(reference))


def _sorted(phases, values):
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or phases.size < 3:
        raise MeasurementError("an ISF needs three or more (phase, value) samples")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasurementError("ISF samples hold a NaN or infinity")
    phases = np.mod(phases, 1.0)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasurementError("two ISF samples share one phase")
    return phases, values


def hermite(phases, values, at):
    """Periodic monotone cubic (Fritsch and Carlson) through the ISF samples, at phases in cycles.

    It rounds a peak between two kicks, where linear interpolation cuts it off, without the
    overshoot that a spline gives next to samples set close together.
    """
    phases, values = _sorted(phases, values)
    count = phases.size
    steps = np.diff(np.concatenate((phases, phases[:1] + 1.0)))
    slopes = np.diff(np.concatenate((values, values[:1]))) / steps
    before, after = np.roll(slopes, 1), slopes
    width_before, width_after = np.roll(steps, 1), steps
    tangents = np.zeros(count)
    same = before * after > 0
    weight_before = 2.0 * width_after + width_before
    weight_after = width_after + 2.0 * width_before
    tangents[same] = (weight_before + weight_after)[same] / (
        weight_before[same] / before[same] + weight_after[same] / after[same])

    at = np.mod(np.asarray(at, dtype=float), 1.0)
    left = np.searchsorted(phases, at, side="right") - 1
    start = np.where(left < 0, phases[-1] - 1.0, phases[np.mod(left, count)])
    left = np.mod(left, count)
    following = np.mod(left + 1, count)
    width = steps[left]
    s = (at - start) / width
    return ((2 * s ** 3 - 3 * s ** 2 + 1) * values[left] + (s ** 3 - 2 * s ** 2 + s) * width * tangents[left]
            + (-2 * s ** 3 + 3 * s ** 2) * values[following] + (s ** 3 - s ** 2) * width * tangents[following])


def mean(phases, values, points=2000):
    """Cycle average of the ISF through its samples."""
    return float(np.mean(hermite(phases, values, np.arange(points) / points)))


def rms(phases, values, points=2000):
    """Root mean square over the cycle of the ISF through its samples."""
    return float(np.sqrt(np.mean(hermite(phases, values, np.arange(points) / points) ** 2)))


def peak_phase(phases, values, points=1000):
    """Phase in cycles where the curve through the samples is largest in magnitude."""
    grid = np.arange(points) / points
    return float(grid[np.argmax(np.abs(hermite(phases, values, grid)))])
