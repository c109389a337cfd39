"""Thresholds and latency of the VCTRL window comparator from a slow ramp of VCTRL."""
import numpy as np

from celfvc.measure import MeasurementError, checked, crossings


def decisions(t, ref, level):
    """Times at which the comparators decide: the falling edges of REF."""
    edges = crossings(t, ref, level, edge="fall")
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} falling REF edges; the ramp needs two or more")
    return edges


def states(t, output, edges, level):
    """The output after each decision, read halfway to the next one."""
    t, output = checked(t, output)
    edges = np.asarray(edges, dtype=float)
    period = float(np.median(np.diff(edges)))
    reads = edges + period / 2
    if reads[-1] > t[-1]:
        edges, reads = edges[:-1], reads[:-1]
    return edges, np.interp(reads, t, output) > level


def threshold(t, vctrl, output, edges, level, rising, start, stop):
    """VCTRL at which output changes while VCTRL ramps between start and stop, and the latency.

    rising says whether the output is expected to go high (HIGH on a rising ramp) or low (LOW on
    a rising ramp). Exactly one change is allowed in the ramp, and it must be the expected one.
    The threshold lies between VCTRL at the last decision before the change and at the one that
    made it, and is given as their mean. The latency runs from that decision to the output's
    crossing of level.
    """
    t, vctrl = checked(t, vctrl)
    if not start < stop:
        raise MeasurementError(f"ramp window {start:g} to {stop:g} s is empty")
    edges, high = states(t, output, edges, level)
    inside = (edges >= start) & (edges <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two decisions between {start:g} and {stop:g} s")
    edges, high = edges[inside], high[inside]
    changes = np.nonzero(high[1:] != high[:-1])[0]
    if changes.size == 0:
        raise MeasurementError(f"no change of the output between {start:g} and {stop:g} s")
    if changes.size > 1:
        raise MeasurementError(f"{changes.size} changes of the output between {start:g} and {stop:g} s")
    index = changes[0] + 1
    if high[index] != rising:
        raise MeasurementError("the output changed the wrong way")
    before, after = np.interp(edges[index - 1:index + 1], t, vctrl)
    if not after > before:
        raise MeasurementError("VCTRL does not rise across the change")
    found = crossings(t, output, level, edge="rise" if rising else "fall")
    found = found[(found > edges[index]) & (found < edges[index] + (edges[index] - edges[index - 1]))]
    if found.size == 0:
        raise MeasurementError("the output does not cross its level within a cycle of the decision")
    return float((before + after) / 2), float(found[0] - edges[index])


def worst_latency(latencies):
    """The longest of the comparators' latencies."""
    values = np.asarray(list(latencies), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError("latencies must be finite, non-negative and at least one")
    return float(values.max())
