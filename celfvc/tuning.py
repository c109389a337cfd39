"""Oscillator tuning curves: frequency per control step, band edges, overlap and gain."""
import csv
import math

import numpy as np

from celfvc.measure import MeasurementError, crossings


def window_frequency(t, v, level, start, stop, periods=2, edge="rise"):
    """Frequency over the last whole periods that end inside [start, stop].

    edge "either" takes rising or falling crossings, whichever set ends later, so a window of
    periods + 0.5 cycles always holds one.
    """
    if stop <= start:
        raise MeasurementError(f"empty window {start:.3e} to {stop:.3e} s")
    kinds = ("rise", "fall") if edge == "either" else (edge,)
    best = None
    for kind in kinds:
        edges = crossings(t, v, level, kind)
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size >= periods + 1 and (best is None or edges[-1] > best[-1]):
            best = edges[-(periods + 1):]
    if best is None:
        raise MeasurementError(
            f"fewer than {periods + 1} {edge} edges between {start:.3e} and {stop:.3e} s: "
            f"no oscillation there")
    return periods / (best[-1] - best[0])


def _curves(table):
    curves = {}
    for row in table:
        if len(row) != 3:
            raise MeasurementError(f"tuning row {row!r} is not (band, vctrl, freq)")
        band, vctrl, freq = row
        if not (math.isfinite(vctrl) and math.isfinite(freq)) or freq <= 0:
            raise MeasurementError(f"band {band} at {vctrl} V has frequency {freq}")
        curves.setdefault(int(band), []).append((float(vctrl), float(freq)))
    if not curves:
        raise MeasurementError("empty tuning table")
    out = {}
    for band, points in curves.items():
        points.sort()
        vctrl = np.array([p[0] for p in points])
        if vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
            raise MeasurementError(f"band {band} needs two or more distinct control points")
        out[band] = (vctrl, np.array([p[1] for p in points]))
    return out


def band_ranges(table):
    """Lowest and highest frequency of each band."""
    return {band: (freq.min(), freq.max()) for band, (_, freq) in _curves(table).items()}


def overlap_pct(table):
    """Least overlap of adjacent bands in percent of the frequency at the overlap.

    A gap between two bands reads as a negative overlap.
    """
    ranges = band_ranges(table)
    bands = sorted(ranges)
    if len(bands) < 2 or bands != list(range(bands[0], bands[-1] + 1)):
        raise MeasurementError(f"bands {bands} are not two or more adjacent codes")
    worst = None
    for low, high in zip(bands, bands[1:]):
        top = min(ranges[low][1], ranges[high][1])
        bottom = max(ranges[low][0], ranges[high][0])
        share = 200.0 * (top - bottom) / (top + bottom)
        worst = share if worst is None else min(worst, share)
    return worst


def relative_gain(vctrl, freq):
    """Mean K_vco/f in 1/V from the end points of one tuning curve."""
    vctrl, freq = _curves([(0, v, f) for v, f in zip(vctrl, freq)])[0]
    return math.log(freq[-1] / freq[0]) / (vctrl[-1] - vctrl[0])


def local_gain(vctrl, freq, at):
    """K_vco/f in 1/V at one control voltage, from the slope of ln f."""
    vctrl, freq = _curves([(0, v, f) for v, f in zip(vctrl, freq)])[0]
    if not vctrl[0] <= at <= vctrl[-1]:
        raise MeasurementError(f"{at} V lies outside the curve ({vctrl[0]} to {vctrl[-1]} V)")
    slope = np.gradient(np.log(freq), vctrl)
    return float(np.interp(at, vctrl, slope))


def lowest_at(table, at):
    """Lowest frequency over the bands at one control voltage, interpolated in ln f.

    The slowest band at the window comparator's low threshold is the lowest frequency that the
    loop can hold, because VCTRL below it sets VC_LOW.
    """
    lowest = None
    for band, (vctrl, freq) in _curves(table).items():
        if not vctrl[0] <= at <= vctrl[-1]:
            raise MeasurementError(f"{at} V lies outside band {band}'s points ({vctrl[0]} to {vctrl[-1]} V)")
        value = float(np.exp(np.interp(at, vctrl, np.log(freq))))
        lowest = value if lowest is None else min(lowest, value)
    return lowest


def locate(table, target):
    """Band that holds target farthest from its edges: (band, vctrl, margin in percent)."""
    best = None
    for band, (vctrl, freq) in _curves(table).items():
        if np.any(np.diff(freq) <= 0) or not freq[0] < target < freq[-1]:
            continue
        margin = 100.0 * min(math.log(target / freq[0]), math.log(freq[-1] / target))
        if best is None or margin > best[2]:
            best = (band, float(np.interp(math.log(target), np.log(freq), vctrl)), margin)
    if best is None:
        raise MeasurementError(f"no band rises monotonically through {target:.4g} Hz")
    return best


def write_csv(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "freq_ghz"])
        for band, vctrl, freq in table:
            writer.writerow([band, f"{vctrl:.3f}", f"{freq / 1e9:.5f}"])
