import numpy as np
import pytest

from celfvc import counting, measure
from celfvc.measure import MeasurementError


def clock(period, count, start=0.0):
    return start + period * np.arange(count)


def test_counts_each_divided_period():
    edges = clock(100e-12, 100)
    divided = edges[[3, 19, 30, 46]] + 40e-12
    assert list(counting.cycle_counts(edges, divided)) == [16, 11, 16]


def test_count_holds_for_delay_longer_than_a_period():
    edges = clock(100e-12, 200)
    divided = edges[[10, 26, 42]] + 230e-12
    assert list(counting.cycle_counts(edges, divided)) == [16, 16]


def test_counts_need_a_clock_that_spans_the_periods():
    with pytest.raises(MeasurementError):
        counting.cycle_counts(clock(1e-10, 10), [0.5e-9, 1.5e-9])
    with pytest.raises(MeasurementError):
        counting.cycle_counts(clock(1e-10, 10), [0.5e-9])
    with pytest.raises(MeasurementError):
        counting.cycle_counts(clock(1e-10, 10), [0.5e-9, 0.3e-9])
    with pytest.raises(MeasurementError):
        counting.cycle_counts([0.0, np.nan, 2e-10], [0.5e-10, 1.5e-10])


def test_miscounts_add_wrong_and_missing_periods():
    assert counting.miscounts([16, 16, 16, 16], 16, 4) == 0
    assert counting.miscounts([16, 15, 16, 17], 16, 4) == 2
    assert counting.miscounts([16, 16], 16, 4) == 2
    assert counting.miscounts([], 12, 4) == 4
    assert counting.miscounts([12, 12, 12, 12, 13], 12, 4) == 0
    with pytest.raises(MeasurementError):
        counting.miscounts([10], 0, 4)


def test_delay_through_a_chain():
    ck = clock(250e-12, 64)
    ckp = ck[1::2] + 30e-12
    div = ckp[7::8] + 45e-12
    delays = counting.causal_delay([ck, ckp, div])
    assert delays.size == div.size
    assert np.allclose(delays, 75e-12)


def test_delay_skips_effects_without_cause_and_is_positive():
    ck = clock(250e-12, 8, start=1e-9)
    div = np.array([0.5e-9, 1.6e-9])
    assert np.allclose(counting.causal_delay([ck, div]), [0.1e-9])
    with pytest.raises(MeasurementError):
        counting.causal_delay([ck, [0.1e-9]])
    with pytest.raises(MeasurementError):
        counting.causal_delay([ck])


def test_window_mean_interpolates_the_window():
    t = np.linspace(0.0, 4e-9, 401)
    current = np.where(t < 2e-9, 1e-3, 3e-3)
    assert measure.window_mean(t, current, 1e-9, 3e-9) == pytest.approx(2e-3, rel=1e-2)
    assert measure.window_mean(t, current, 0.0, 1e-9) == pytest.approx(1e-3)
    ramp = t * 1e6
    assert measure.window_mean(t, ramp, 1.005e-9, 2.005e-9) == pytest.approx(1.505e-3)


def test_window_mean_rejects_bad_windows():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        measure.window_mean(t, t, 0.5e-9, 2e-9)
    with pytest.raises(MeasurementError):
        measure.window_mean(t, t, 0.6e-9, 0.5e-9)
    with pytest.raises(MeasurementError):
        measure.window_mean(t, t[:-1], 0.1e-9, 0.5e-9)
