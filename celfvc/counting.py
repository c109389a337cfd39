"""Cycle counts, edge delays and averages for divided clocks."""
import numpy as np

from celfvc.measure import MeasurementError


def _edges(values, name):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError(f"{name} must be a vector of edge times")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} holds a NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    return edges


def cycle_counts(clock, divided):
    """Clock edges in each period of the divided clock, from one divided edge (excluded) to the next (included)."""
    clock = _edges(clock, "clock")
    divided = _edges(divided, "divided")
    if divided.size < 2:
        raise MeasurementError(f"{divided.size} divided edges; a period needs two")
    if clock.size == 0 or clock[0] > divided[0] or clock[-1] < divided[-1]:
        raise MeasurementError("the clock edges do not span the divided edges")
    after = np.searchsorted(clock, divided, side="right")
    return np.diff(after)


def miscounts(counts, expected, periods):
    """Periods whose count is wrong, plus the periods that never came."""
    if expected < 1 or periods < 1:
        raise MeasurementError("the expected count and the number of periods must be positive")
    counts = np.asarray(counts, dtype=int)[:periods]
    return int(np.count_nonzero(counts != expected)) + periods - counts.size


def causal_delay(chain):
    """Delay from the first signal of a chain to each edge of the last.

    chain lists edge times from cause to effect; each effect edge is traced back
    through the latest edge of every earlier signal that precedes it. Effect
    edges with no cause before them are left out.
    """
    if len(chain) < 2:
        raise MeasurementError("a delay needs a cause and an effect")
    stages = [_edges(edges, f"stage {index}") for index, edges in enumerate(chain)]
    delays = []
    for effect in stages[-1]:
        time = effect
        for cause in reversed(stages[:-1]):
            index = np.searchsorted(cause, time, side="left") - 1
            if index < 0:
                break
            time = cause[index]
        else:
            delays.append(effect - time)
    if not delays:
        raise MeasurementError("no effect edge has a cause before it")
    return np.array(delays)
