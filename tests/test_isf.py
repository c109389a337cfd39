import math

import numpy as np
import pytest

from celfvc import isf
from celfvc.measure import MeasurementError

F0 = 4.0e9
PAIRS = 5


def sensitivity(phase):
    """An uneven ISF: a tall positive lobe near 0.9 and a shallower negative one near 0.4."""
    return 0.02 * np.exp(-((phase - 0.9) / 0.06) ** 2) - 0.01 * np.exp(-((phase - 0.4) / 0.08) ** 2) + 0.001


def ring(kicks, stop=12e-9, step=0.5e-12, ringing=0.0):
    """Five differential pairs of a ring whose phase steps by sensitivity(phase) at each kick.

    Pair k lags pair 0 by k/10 of a cycle. ringing adds a decaying disturbance after each kick
    that the fit must wait out.
    """
    t = np.arange(0.0, stop, step)
    phase = 2 * math.pi * F0 * t
    disturbance = np.zeros_like(t)
    shifts, phases = [], []
    for kick in kicks:
        before = 2 * math.pi * F0 * kick + sum(shifts)
        where = (before / (2 * math.pi)) % 1.0
        shift = float(sensitivity(where))
        phases.append(where)
        shifts.append(shift)
        after = t >= kick
        phase[after] += shift
        disturbance[after] += ringing * np.exp(-(t[after] - kick) * F0 / 0.1)
    waves = []
    for index in range(PAIRS):
        wave = np.sin(phase - 2 * math.pi * index / 10) + disturbance * np.cos(3 * phase)
        waves.append((0.35 + 0.3 * wave, 0.35 - 0.3 * wave))
    return t, waves, np.array(phases), np.array(shifts)


def kick_times(count=16, start=1e-9):
    stride = (1 + 1 / count) / F0
    return start + stride * np.arange(count) + 0.123 / F0


def test_fit_recovers_every_kick_phase_and_step():
    kicks = kick_times()
    t, waves, phases, shifts = ring(kicks)
    times, series = isf.differential_crossings(t, waves)
    fit = isf.fit_kicks(times, series, kicks, 1 / F0 * 1.001, 0.2e-9, 0.6)
    assert fit.period == pytest.approx(1 / F0, rel=1e-6, abs=0)
    assert fit.shifts == pytest.approx(shifts, abs=2e-5)
    # the phases count from pair 0's rising crossing, so a falling reference would be half a cycle off
    assert np.abs(np.angle(np.exp(2j * np.pi * (fit.phases - phases)))) == pytest.approx(0.0, abs=2e-3)
    assert fit.residual < 1e-15


def test_fit_waits_out_the_disturbance_after_a_kick():
    kicks = kick_times()
    t, waves, _, shifts = ring(kicks, ringing=0.05)
    times, series = isf.differential_crossings(t, waves)
    settled = isf.fit_kicks(times, series, kicks, 1 / F0, 0.2e-9, 0.6)
    assert settled.shifts == pytest.approx(shifts, abs=1e-4)
    hasty = isf.fit_kicks(times, series, kicks, 1 / F0, 0.2e-9, 0.0)
    assert np.max(np.abs(hasty.shifts - shifts)) > 1e-3


def test_phase_steps_keep_their_sign():
    kicks = kick_times()
    t, waves, _, shifts = ring(kicks)
    times, series = isf.differential_crossings(t, waves)
    fit = isf.fit_kicks(times, series, kicks, 1 / F0, 0.2e-9, 0.6)
    assert np.sign(fit.shifts[np.abs(shifts) > 1e-3]) == pytest.approx(np.sign(shifts[np.abs(shifts) > 1e-3]))


def test_fit_refuses_bad_inputs():
    kicks = kick_times(4)
    t, waves, _, _ = ring(kicks, stop=4e-9)
    times, series = isf.differential_crossings(t, waves)
    with pytest.raises(MeasurementError):
        isf.fit_kicks(times, series, kicks[::-1], 1 / F0, 0.2e-9, 0.6)
    with pytest.raises(MeasurementError):
        isf.fit_kicks(times, series, kicks, 1 / F0, kicks[0] + 1e-12, 0.6)
    with pytest.raises(MeasurementError):
        isf.fit_kicks(np.append(times, np.nan), np.append(series, 0), kicks, 1 / F0, 0.2e-9, 0.6)
    with pytest.raises(MeasurementError):
        isf.fit_kicks(times, series[:-1], kicks, 1 / F0, 0.2e-9, 0.6)
    # kicks a tenth of a cycle apart leave no crossing between them
    with pytest.raises(MeasurementError):
        isf.fit_kicks(times, series, np.array([2e-9, 2.025e-9]), 1 / F0, 0.2e-9, 0.6)
    with pytest.raises(MeasurementError):
        isf.fit_kicks(times, series + 2, kicks, 1 / F0, 0.2e-9, 0.6)


def samples(count, offset=0.013):
    phases = (np.arange(count) + offset) / count
    return phases, 0.3 + np.sin(2 * np.pi * phases)


def test_mean_and_rms_of_a_known_isf():
    phases, values = samples(64)
    assert isf.mean(phases, values) == pytest.approx(0.3, abs=1e-4)
    assert isf.rms(phases, values) == pytest.approx(math.sqrt(0.09 + 0.5), rel=1e-3)
    # order does not matter
    shuffled = np.random.default_rng(3).permutation(64)
    assert isf.mean(phases[shuffled], values[shuffled]) == pytest.approx(0.3, abs=1e-4)


def test_hermite_passes_through_samples_and_follows_a_smooth_isf():
    phases, values = samples(24)
    assert isf.hermite(phases, values, phases) == pytest.approx(values, abs=1e-12)
    at = np.linspace(0, 1, 97)
    assert isf.hermite(phases, values, at) == pytest.approx(0.3 + np.sin(2 * np.pi * at), abs=5e-3)
    assert isf.hermite(phases, values, at + 1.0) == pytest.approx(isf.hermite(phases, values, at))


def test_hermite_does_not_overshoot_next_to_close_samples():
    phases = np.array([0.0, 0.1, 0.2, 0.45, 0.455, 0.6, 0.8])
    values = np.array([0.0, 0.0, 0.1, 1.0, 0.98, 0.1, 0.0])
    curve = isf.hermite(phases, values, np.linspace(0, 1, 1001))
    assert curve.max() <= 1.0 + 1e-12 and curve.min() >= -1e-12


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_peak_phase_takes_the_larger_lobe_in_either_order(sign):
    phases = np.arange(40) / 40
    values = sign * (np.exp(-((phases - 0.25) / 0.05) ** 2) - 0.5 * np.exp(-((phases - 0.75) / 0.05) ** 2))
    assert isf.peak_phase(phases, values) == pytest.approx(0.25, abs=0.005)
    assert isf.peak_phase(phases, -0.4 * values + sign * 2 * np.exp(-((phases - 0.75) / 0.05) ** 2)) == \
        pytest.approx(0.75, abs=0.005)


@pytest.mark.parametrize("phases, values", [
    ([0.1, 0.2], [1.0, 2.0]),
    ([0.1, 0.2, 0.2], [1.0, 2.0, 3.0]),
    ([0.1, 0.2, 0.3], [1.0, np.nan, 3.0]),
    ([0.1, 0.2, 0.3], [1.0, 2.0]),
])
def test_isf_samples_must_be_usable(phases, values):
    for function in (isf.mean, isf.rms):
        with pytest.raises(MeasurementError):
            function(phases, values)
    with pytest.raises(MeasurementError):
        isf.hermite(phases, values, [0.5])
