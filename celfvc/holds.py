"""Converter timing and hold voltages read from a transient of fvc and fvc_seq."""
import numpy as np

from celfvc.measure import MeasurementError, crossings


def pulses(t, v, level):
    """(start, end) of every complete high pulse of v."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    pairs = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            pairs.append((start, later[0]))
    return np.array(pairs).reshape(-1, 2)


def value_at(t, v, when):
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise MeasurementError(f"{when:.4g} s lies outside the waveform")
    return float(np.interp(when, t, v))


def phase_ends(t, phy, level):
    """Ends of the X phases (PHY rises) and of the Y phases (PHY falls)."""
    return crossings(t, phy, level, "rise"), crossings(t, phy, level, "fall")


def holds(t, phy, vx, vy, level, settle=0.1e-9):
    """VX and VY held at the end of the first complete comparison.

    Both are read just after the Y phase ends, when VY has taken its last
    redistribution and VX still holds the X phase before it.
    """
    x_ends, y_ends = phase_ends(t, phy, level)
    if x_ends.size == 0 or y_ends.size == 0 or y_ends[-1] < x_ends[0]:
        raise MeasurementError("no X phase followed by a Y phase")
    when = y_ends[y_ends > x_ends[0]][0] + settle
    return value_at(t, vx, when), value_at(t, vy, when)


def comparison_cycles(t, integrate, phy, level, period):
    """Length of each comparison in reference periods.

    A comparison runs from the first ramp of an X phase to the first ramp of
    the next. An X phase starts with the first INT rise after PHY falls (or
    after the start of the run).
    """
    rises = crossings(t, integrate, level, "rise")
    _, y_ends = phase_ends(t, phy, level)
    starts = []
    for begin in np.concatenate(([t[0]], y_ends)):
        later = rises[rises > begin]
        if later.size:
            starts.append(later[0])
    starts = np.unique(starts)
    if starts.size < 2:
        raise MeasurementError("fewer than two X phases start in the waveform")
    cycles = np.diff(starts) / period
    if np.any(np.abs(cycles - np.round(cycles)) > 0.05):
        raise MeasurementError(f"comparisons of {cycles} periods are not whole")
    return np.round(cycles).astype(int)


def sequence(t, integrate, redistribute, discharge, level):
    """Widths and gaps of the first complete INT low, RD, DIS, INT high sequence."""
    rd = pulses(t, redistribute, level)
    if rd.size == 0:
        raise MeasurementError("no redistribution pulse")
    start, end = rd[0]
    int_fall = crossings(t, integrate, level, "fall")
    int_rise = crossings(t, integrate, level, "rise")
    dis = pulses(t, discharge, level)
    before = int_fall[int_fall < start]
    after_dis = dis[dis[:, 0] > end] if dis.size else dis
    if before.size == 0 or after_dis.size == 0:
        raise MeasurementError("redistribution pulse without INT fall before or DIS after")
    dis_start, dis_end = after_dis[0]
    later = int_rise[int_rise > dis_end]
    if later.size == 0:
        raise MeasurementError("INT does not rise after DIS")
    return {"tau1": end - start, "tau2": dis_end - dis_start,
            "int_to_rd": start - before[-1], "rd_to_dis": dis_start - end,
            "dis_to_int": later[0] - dis_end, "int_low": later[0] - before[-1]}


def share(t, ramp, hold, redistribute, level, guard=20e-12):
    """Share of the gap between C1 and a hold capacitor closed by the first redistribution.

    C1 is read just before the pulse starts and the hold just before and
    after it.
    """
    rd = pulses(t, redistribute, level)
    if rd.size == 0:
        raise MeasurementError("no redistribution pulse")
    start, end = rd[0]
    before = value_at(t, hold, start - guard)
    gap = value_at(t, ramp, start - guard) - before
    if abs(gap) < 1e-3:
        raise MeasurementError(f"C1 and the hold differ by {gap * 1e3:.3f} mV, too little to read a share")
    return (value_at(t, hold, end + guard) - before) / gap


def phase_settling(step_share, redistributions=8):
    """Share of a hold step reached after one phase of redistributions."""
    if not 0 < step_share < 1:
        raise MeasurementError(f"a redistribution share of {step_share} is not between 0 and 1")
    return 1 - (1 - step_share) ** redistributions


def converter_gain(v_long, v_short, delta):
    """dV/d(dT/T) from holds at periods T(1 + delta) and T(1 - delta)."""
    if delta <= 0:
        raise MeasurementError("delta must be positive")
    gain = (v_long - v_short) / (2 * delta)
    if gain <= 0:
        raise MeasurementError(f"the hold falls as the period grows (gain {gain:.4g} V)")
    return gain


def static_error_pct(v_div, v_ref, gain):
    """Frequency error in % that a hold difference at equal periods stands for."""
    if gain <= 0:
        raise MeasurementError("gain must be positive")
    return (v_div - v_ref) / gain * 100


def ramp_ends(t, ramp, redistribute, level, begin, end, guard=20e-12):
    """C1's voltage just before each redistribution that starts between begin and end.

    This is the level that the hold tends to after enough redistributions at the same period, and
    it does not depend on how far the hold still is from it.
    """
    starts = crossings(t, redistribute, level, "rise")
    starts = starts[(starts > begin) & (starts < end)]
    if starts.size == 0:
        raise MeasurementError("no redistribution starts in the window")
    return np.array([value_at(t, ramp, start - guard) for start in starts])


def ramp_points(t, ramp, redistribute, level, begin, end):
    """Window and C1's level before each redistribution that starts between begin and end.

    The window of a redistribution is the time since the one before, so the first, whose ramp
    starts from the preset state, gives none. Needs three redistributions.
    """
    starts = crossings(t, redistribute, level, "rise")
    starts = starts[(starts > begin) & (starts < end)]
    if starts.size < 3:
        raise MeasurementError(f"{starts.size} redistributions in the phase, 3 needed")
    levels = ramp_ends(t, ramp, redistribute, level, starts[0], end)
    return np.diff(starts), levels


def level_line(windows, levels, period):
    """C1's level at a window of period and its slope dV/dT, from a least-squares line."""
    windows = np.asarray(windows, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if windows.ndim != 1 or windows.shape != levels.shape or windows.size < 3:
        raise MeasurementError("three or more windows, each with its level, are needed")
    if not (np.all(np.isfinite(windows)) and np.all(np.isfinite(levels)) and np.isfinite(period)):
        raise MeasurementError("a window or a level is not finite")
    if not windows.min() <= period <= windows.max():
        raise MeasurementError(f"the windows ({windows.min() * 1e9:.4f} to {windows.max() * 1e9:.4f} ns) "
                               f"do not straddle {period * 1e9:.4f} ns")
    if windows.max() - windows.min() < 1e-4 * period:
        raise MeasurementError("the windows do not spread, so they give no slope")
    slope, intercept = np.polyfit(windows - period, levels, 1)
    if slope <= 0:
        raise MeasurementError(f"C1's level does not rise with the window ({slope:.4g} V/s)")
    return float(intercept), float(slope)
