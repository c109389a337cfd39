"""Measurements on the error amplifier's waveforms."""
import math

import numpy as np

from celfvc.measure import MeasurementError, checked as _checked


def _inside(t, start, stop):
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s is not inside {t[0]:g} to {t[-1]:g} s")


def window_slope(t, v, start, stop):
    """Least-squares slope of v over [start, stop], in units of v per second."""
    t, v = _checked(t, v)
    _inside(t, start, stop)
    grid = np.linspace(start, stop, 401)
    return float(np.polyfit(grid - start, np.interp(grid, t, v), 1)[0])


def _points(points):
    try:
        out, vin = (np.asarray(column, dtype=float) for column in zip(*points))
    except (TypeError, ValueError):
        raise MeasurementError("points must be (output, input difference) pairs") from None
    if out.size < 2 or not (np.all(np.isfinite(out)) and np.all(np.isfinite(vin))):
        raise MeasurementError("need two or more finite (output, input difference) points")
    order = np.argsort(out)
    out, vin = out[order], vin[order]
    if np.any(np.diff(out) <= 0):
        raise MeasurementError("two points hold the same output")
    return out, vin


def static_gain(points, low, high, margin=0.02):
    """Lowest signed small-signal DC gain between neighbouring held points.

    points are (output, input difference) pairs taken with the output held at
    several levels; they must span low to high within margin volts. The gain is
    negative where the output falls as the input difference rises.
    """
    out, vin = _points(points)
    if out[0] > low + margin or out[-1] < high - margin:
        raise MeasurementError(f"held outputs {out[0]:.3f} to {out[-1]:.3f} V do not span {low} to {high} V")
    if np.any(np.diff(vin) == 0):
        raise MeasurementError("two held outputs need the same input difference")
    return float((np.diff(out) / np.diff(vin)).min())


def offset_at(points, level):
    """Input difference that holds the output at level, interpolated between held points."""
    out, vin = _points(points)
    if not out[0] <= level <= out[-1]:
        raise MeasurementError(f"level {level} V is outside the held outputs {out[0]:.3f} to {out[-1]:.3f} V")
    return float(np.interp(level, out, vin))


def integration_rate(t, out, step_time, step, before, after):
    """gm/Cc from the change of output slope at a small input step.

    before and after are (start, stop) offsets from step_time in seconds; the
    rate is the slope after the step less the slope before it, per volt of step.
    """
    if step == 0 or not np.isfinite(step):
        raise MeasurementError("input step must be finite and non-zero")
    t, out = _checked(t, out)
    slope_before = window_slope(t, out, step_time + before[0], step_time + before[1])
    slope_after = window_slope(t, out, step_time + after[0], step_time + after[1])
    return (slope_after - slope_before) / step


def preset_error(t, out, vpre, hold_time, release_time, delay):
    """Worst distance of the output from VPRE at the end of a preset and just after its release."""
    t, out = _checked(t, out)
    t, vpre = _checked(t, vpre)
    for moment in (hold_time, release_time + delay):
        if not t[0] <= moment <= t[-1]:
            raise MeasurementError(f"time {moment:g} s is outside the waveform")
    held = np.interp(hold_time, t, out) - np.interp(hold_time, t, vpre)
    started = np.interp(release_time + delay, t, out) - np.interp(release_time, t, vpre)
    return float(max(abs(held), abs(started)))


def rate_from_response(frequency, gain, at):
    """gm/Cc as 2 pi f |A| from an open-loop AC response, which must fall at 20 dB a decade there."""
    frequency, gain = _checked(frequency, gain)
    if not (frequency[0] <= at / 2 and at * 2 <= frequency[-1]):
        raise MeasurementError(f"{at:g} Hz needs the response from {at / 2:g} to {at * 2:g} Hz")
    if np.any(gain <= 0):
        raise MeasurementError("gain magnitude must be positive")
    log_gain = np.interp(np.log10([at / 2, at * 2]), np.log10(frequency), np.log10(gain))
    slope = (log_gain[1] - log_gain[0]) / np.log10(4)
    if abs(slope + 1) > 0.05:
        raise MeasurementError(f"response falls {-20 * slope:.1f} dB a decade at {at:g} Hz, not 20")
    return float(2 * np.pi * at * 10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(gain)))


def zero_from_response(frequency, gain, at):
    """Zero of an integrator A = (gm/Cc)(1 + s/wz)/s from the phase of the complex gain at `at` Hz.

    The result is signed: positive for a phase lead (a left-half-plane zero), negative for a net lag
    such as a right-half-plane zero or the second pole. A phase of exactly -90 degrees gives inf.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise MeasurementError("frequency and gain must be equal-length arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(gain == 0):
        raise MeasurementError("frequency and gain must be finite and the gain non-zero")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz is outside the response")
    rotated = 1j * gain
    where = np.log10(at)
    value = complex(np.interp(where, np.log10(frequency), rotated.real),
                    np.interp(where, np.log10(frequency), rotated.imag))
    phase = math.atan2(value.imag, value.real)
    if value.real <= 0 or abs(phase) > math.radians(60):
        raise MeasurementError(f"phase {math.degrees(phase) - 90:.1f} degrees at {at:g} Hz is not an integrator's")
    if phase == 0:
        return math.inf
    return at / math.tan(phase)


COMMON_MODE_KEYS = ("common_mode", "gm_over_cc", "zero_hz", "offset_v", "gain")


def common_mode_rows(rows):
    """Amplifier figures at several common modes, checked and sorted by common mode.

    Each row gives common_mode, gm_over_cc, zero_hz (signed, inf for none), offset_v and the
    signed DC gain. Each row gains proportional_v (gm1/Cc over the zero in rad/s, the zero's
    proportional path) and leak (gm1/Cc over the gain), the two figures that add linearly.
    """
    checked_rows = []
    for row in rows:
        try:
            values = {key: float(row[key]) for key in COMMON_MODE_KEYS}
        except (KeyError, TypeError, ValueError):
            raise MeasurementError(f"amplifier row {row!r} lacks one of {', '.join(COMMON_MODE_KEYS)}") from None
        finite = [values[key] for key in COMMON_MODE_KEYS if key != "zero_hz"]
        if not all(math.isfinite(value) for value in finite) or math.isnan(values["zero_hz"]):
            raise MeasurementError(f"amplifier row at {values['common_mode']} V holds a NaN or infinity")
        if values["gm_over_cc"] <= 0 or values["gain"] == 0 or values["zero_hz"] == 0:
            raise MeasurementError(f"amplifier row at {values['common_mode']} V has no integrator")
        values["proportional_v"] = 0.0 if math.isinf(values["zero_hz"]) else \
            values["gm_over_cc"] / (2 * math.pi * values["zero_hz"])
        values["leak"] = values["gm_over_cc"] / values["gain"]
        checked_rows.append(values)
    checked_rows.sort(key=lambda values: values["common_mode"])
    if len(checked_rows) < 2:
        raise MeasurementError("the amplifier needs figures at two or more common modes")
    modes = [values["common_mode"] for values in checked_rows]
    if any(high - low <= 0 for low, high in zip(modes, modes[1:])):
        raise MeasurementError(f"two amplifier rows share a common mode in {modes}")
    return checked_rows


def at_common_mode(rows, level):
    """Amplifier figures at the common mode level, straight between rows and flat beyond them.

    gm1/Cc, the offset, the proportional path and the leak are interpolated; the zero and the
    gain are read back from them. inside says whether level lies within the rows.
    """
    rows = common_mode_rows(rows)
    if not math.isfinite(level):
        raise MeasurementError(f"common mode {level!r} is not a number")
    modes = [row["common_mode"] for row in rows]

    def between(key):
        return float(np.interp(level, modes, [row[key] for row in rows]))

    rate, proportional, leak = between("gm_over_cc"), between("proportional_v"), between("leak")
    return {"common_mode": level, "gm_over_cc": rate, "offset_v": between("offset_v"),
            "zero_hz": math.inf if proportional == 0 else rate / (2 * math.pi * proportional),
            "gain": rate / leak, "proportional_v": proportional, "leak": leak,
            "inside": modes[0] <= level <= modes[-1]}
