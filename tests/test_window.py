import numpy as np
import pytest

from celfvc import window
from celfvc.measure import MeasurementError

PERIOD = 4e-9
VDD = 0.7
DELAY = 60e-12


def ramp_bench(threshold, rising, slope=0.5e6, start=0.15, stop=200e-9, delay=DELAY):
    """REF falling at 1 ns and every period after, VCTRL rising at slope V/s, and an ideal
    comparator output that follows VCTRL against threshold at each falling edge, delay later."""
    t = np.arange(0.0, stop, 5e-12)
    phase = ((t - 1e-9) / PERIOD) % 1.0
    ref = np.where(phase < 0.5, 0.0, VDD)
    vctrl = start + slope * t
    edges = 1e-9 + PERIOD * np.arange(int((stop - 1e-9) / PERIOD) + 1)
    output = np.zeros_like(t)
    state = not rising
    for edge in edges:
        decided = np.interp(edge, t, vctrl) > threshold
        state = decided if rising else not decided
        output[t >= edge + delay] = VDD * state
    return t, ref, vctrl, output


@pytest.mark.parametrize("rising, threshold", [(True, 0.2013), (False, 0.1987)])
def test_threshold_and_latency_known_answer(rising, threshold):
    t, ref, vctrl, output = ramp_bench(threshold, rising)
    edges = window.decisions(t, ref, VDD / 2)
    found, latency = window.threshold(t, vctrl, output, edges, VDD / 2, rising, 2e-9, 190e-9)
    # two mV a cycle, so the mean of the samples either side lies within 1 mV
    assert found == pytest.approx(threshold, abs=1e-3)
    assert latency == pytest.approx(DELAY, abs=10e-12)


def test_decisions_are_falling_edges():
    t, ref, _, _ = ramp_bench(0.2, True, stop=20e-9)
    edges = window.decisions(t, ref, VDD / 2)
    assert edges[:3] == pytest.approx([1e-9, 5e-9, 9e-9], abs=5e-12)


def test_threshold_refuses_the_wrong_direction():
    t, ref, vctrl, output = ramp_bench(0.2, False)
    edges = window.decisions(t, ref, VDD / 2)
    with pytest.raises(MeasurementError):
        window.threshold(t, vctrl, output, edges, VDD / 2, True, 2e-9, 190e-9)


def test_threshold_refuses_an_output_that_toggles():
    t, ref, vctrl, _ = ramp_bench(0.2, True)
    toggling = np.where(((t - 1e-9) // PERIOD) % 2 == 0, VDD, 0.0)
    edges = window.decisions(t, ref, VDD / 2)
    with pytest.raises(MeasurementError):
        window.threshold(t, vctrl, toggling, edges, VDD / 2, True, 2e-9, 190e-9)


def test_threshold_refuses_an_output_that_never_changes():
    t, ref, vctrl, output = ramp_bench(0.5, True)
    edges = window.decisions(t, ref, VDD / 2)
    with pytest.raises(MeasurementError):
        window.threshold(t, vctrl, output, edges, VDD / 2, True, 2e-9, 190e-9)


def test_threshold_refuses_garbled_input():
    t, ref, vctrl, output = ramp_bench(0.2, True)
    edges = window.decisions(t, ref, VDD / 2)
    garbled = vctrl.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        window.threshold(t, garbled, output, edges, VDD / 2, True, 2e-9, 190e-9)
    with pytest.raises(MeasurementError):
        window.threshold(t, vctrl[:-1], output, edges, VDD / 2, True, 2e-9, 190e-9)
    with pytest.raises(MeasurementError):
        window.decisions(t, np.zeros_like(t), VDD / 2)
    with pytest.raises(MeasurementError):
        window.threshold(t, vctrl, output, edges, VDD / 2, True, 190e-9, 2e-9)


def test_worst_latency_in_both_orders():
    assert window.worst_latency([60e-12, 90e-12]) == pytest.approx(90e-12)
    assert window.worst_latency([90e-12, 60e-12]) == pytest.approx(90e-12)


@pytest.mark.parametrize("values", [[], [np.nan, 1e-12], [-1e-12, 1e-12]])
def test_worst_latency_refuses_garbled_input(values):
    with pytest.raises(MeasurementError):
        window.worst_latency(values)
