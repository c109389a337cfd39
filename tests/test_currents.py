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
