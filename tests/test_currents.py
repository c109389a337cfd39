import numpy as np
import pytest

from celfvc import currents, measure
from celfvc.measure import MeasurementError


def test_window_mean_of_ramp_and_step():
    t = np.linspace(0.0, 1e-6, 1001)
    assert measure.window_mean(t, 2.0 * t / 1e-6, 0.0, 1e-6) == pytest.approx(1.0, rel=1e-9)
    step = np.where(t < 0.5e-6, 1e-6, 3e-6)
    assert measure.window_mean(t, step, 0.6e-6, 0.9e-6) == pytest.approx(3e-6, rel=1e-6)
    assert measure.window_mean(t, step, 0.0, 0.4e-6) == pytest.approx(1e-6, rel=1e-6)


def test_window_mean_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 2.0, 2.0])
    assert measure.window_mean(t, y, 0.5, 1.5) == pytest.approx(1.75)


def test_folded_ripple_keeps_only_the_clocked_part():
    period = 4e-9
    t = np.linspace(0.0, 200e-9, 200001)
    locked = 1e-6 * (1.0 + 2e-4 * np.sin(2 * np.pi * t / period))
    other = 1e-6 * 5e-3 * np.sin(2 * np.pi * t / (period * 10))
    share = currents.folded_ripple(t, locked + other, period, 0.0, 200e-9)
    assert share == pytest.approx(4e-4, rel=0.05)
    assert currents.folded_ripple(t, -locked, period, 0.0, 200e-9) == pytest.approx(4e-4, rel=1e-3)


def test_folded_ripple_ignores_a_drift():
    period = 4e-9
    t = np.linspace(0.0, 80e-9, 80001)
    wave = 1e-6 * (1.0 + 1e-4 * np.sin(2 * np.pi * t / period))
    drift = 1e-6 * 0.01 * t / 80e-9
    assert currents.folded_ripple(t, wave + drift, period, 0.0, 80e-9) == pytest.approx(2e-4, rel=0.02)


def test_folded_ripple_of_a_spike_grows_with_its_height():
    period = 4e-9
    t = np.linspace(0.0, 40e-9, 40001)
    phase = (t / period) % 1.0
    small = 1e-6 + np.where(phase < 0.05, 1e-9, 0.0)
    large = 1e-6 + np.where(phase < 0.05, 2e-9, 0.0)
    first = currents.folded_ripple(t, small, period, 0.0, 40e-9)
    second = currents.folded_ripple(t, large, period, 0.0, 40e-9)
    assert first == pytest.approx(1e-3, rel=0.01)
    assert second == pytest.approx(2e-3, rel=0.01)


@pytest.mark.parametrize("start, stop", [(-1e-9, 10e-9), (5e-9, 2e-9), (0.0, 30e-9), (np.nan, 1e-9)])
def test_window_outside_data_fails(start, stop):
    t = np.linspace(0.0, 20e-9, 201)
    with pytest.raises(MeasurementError):
        measure.window_mean(t, np.ones_like(t), start, stop)


def test_garbled_waveforms_fail():
    t = np.linspace(0.0, 20e-9, 201)
    y = np.ones_like(t)
    with pytest.raises(MeasurementError):
        measure.window_mean(t, np.where(t > 5e-9, np.nan, 1.0), 0.0, 10e-9)
    with pytest.raises(MeasurementError):
        measure.window_mean(t[::-1], y, 0.0, 10e-9)
    with pytest.raises(MeasurementError):
        measure.window_mean(t, y[:-1], 0.0, 10e-9)
    with pytest.raises(MeasurementError):
        currents.folded_ripple(t, y, 0.0, 0.0, 20e-9)
    with pytest.raises(MeasurementError):
        currents.folded_ripple(t, y, 15e-9, 0.0, 20e-9)
    with pytest.raises(MeasurementError):
        currents.folded_ripple(t, np.zeros_like(t), 4e-9, 0.0, 20e-9)


def _ringing_step(t, start, step, before, after, ripple=0.0, period=4e-9):
    wave = np.where(t < step, before, after)
    return wave * (1.0 + ripple * np.sin(2 * np.pi * (t - start) / period))


def test_period_means_of_a_ramp():
    t = np.linspace(0.0, 16e-9, 16001)
    means = currents.period_means(t, t / 1e-9, 4e-9, 0.0, 16e-9)
    assert means == pytest.approx([2.0, 6.0, 10.0, 14.0], rel=1e-6)


def test_settling_time_of_a_step_ignores_ripple_within_a_period():
    period = 4e-9
    t = np.linspace(0.0, 200e-9, 200001)
    wave = _ringing_step(t, 1e-9, 41e-9, 0.9, 1.0, ripple=0.05)
    settled = currents.settling_time(t, wave, period, 1e-9, (161e-9, 197e-9))
    assert settled == pytest.approx(40e-9, abs=1e-12)


def test_settling_time_scales_with_the_step_and_keeps_its_sign():
    period = 4e-9
    t = np.linspace(0.0, 200e-9, 200001)
    early = currents.settling_time(t, -_ringing_step(t, 0.0, 40e-9, 1.1, 1.0), period, 0.0,
                                   (160e-9, 200e-9))
    late = currents.settling_time(t, -_ringing_step(t, 0.0, 80e-9, 1.1, 1.0), period, 0.0,
                                  (160e-9, 200e-9))
    assert early == pytest.approx(40e-9, abs=1e-12)
    assert late == pytest.approx(80e-9, abs=1e-12)


def test_settling_time_of_an_exponential():
    period, tau = 4e-9, 10e-9
    t = np.linspace(0.0, 300e-9, 300001)
    wave = 1.0 - np.exp(-t / tau)
    settled = currents.settling_time(t, wave, period, 0.0, (260e-9, 300e-9))
    # period means stay within 0.2 % once exp(-a/tau) (tau/T)(1 - exp(-T/tau)) < 0.002
    starts = np.arange(0.0, 300e-9, period)
    error = np.exp(-starts / tau) * tau / period * (1 - np.exp(-period / tau))
    expected = starts[np.nonzero(error > 0.002)[0][-1]] + period
    assert settled == pytest.approx(expected, abs=1e-12)
    assert 60e-9 < settled < 72e-9


def test_settled_from_the_start_is_zero():
    t = np.linspace(0.0, 80e-9, 8001)
    assert currents.settling_time(t, np.full_like(t, 0.3), 4e-9, 0.0, (40e-9, 80e-9)) == 0.0


def test_a_signal_still_moving_in_the_final_window_fails():
    t = np.linspace(0.0, 100e-9, 10001)
    with pytest.raises(MeasurementError):
        currents.settling_time(t, t / 1e-9, 4e-9, 0.0, (60e-9, 100e-9))


def test_a_late_step_inside_the_final_window_is_reported_when_asked():
    t = np.linspace(0.0, 100e-9, 10001)
    wave = np.where(t < 84e-9, 1.003, 1.0)
    late = currents.settling_time(t, wave, 4e-9, 0.0, (80e-9, 100e-9), inside=True)
    assert late == pytest.approx(84e-9, abs=1e-12)
    with pytest.raises(MeasurementError):
        currents.settling_time(t, wave, 4e-9, 0.0, (80e-9, 100e-9))


@pytest.mark.parametrize("period, start, final, tolerance", [
    (0.0, 0.0, (40e-9, 80e-9), 0.002),
    (4e-9, 50e-9, (40e-9, 80e-9), 0.002),
    (4e-9, 0.0, (40e-9, 120e-9), 0.002),
    (4e-9, 0.0, (40e-9, 80e-9), 0.0),
    (4e-9, 0.0, (40e-9, 80e-9), np.nan),
])
def test_settling_time_refuses_bad_arguments(period, start, final, tolerance):
    t = np.linspace(0.0, 80e-9, 8001)
    with pytest.raises(MeasurementError):
        currents.settling_time(t, np.ones_like(t), period, start, final, tolerance)


def test_settling_time_refuses_garbled_waveforms():
    t = np.linspace(0.0, 80e-9, 8001)
    with pytest.raises(MeasurementError):
        currents.settling_time(t, np.where(t > 20e-9, np.nan, 1.0), 4e-9, 0.0, (40e-9, 80e-9))
    with pytest.raises(MeasurementError):
        currents.settling_time(t, np.ones(10), 4e-9, 0.0, (40e-9, 80e-9))
    with pytest.raises(MeasurementError):
        currents.settling_time(t, np.zeros_like(t), 4e-9, 0.0, (40e-9, 80e-9))


def test_slowest_picks_the_longest_in_either_order():
    assert currents.slowest({"vbn": 20e-9, "ic": 60e-9}) == ("ic", 60e-9)
    assert currents.slowest({"ic": 60e-9, "vbn": 20e-9}) == ("ic", 60e-9)
    assert currents.slowest({"vpre": 90e-9, "vbc": 30e-9}) == ("vpre", 90e-9)
    with pytest.raises(MeasurementError):
        currents.slowest({})
