import numpy as np
import pytest

from celfvc import measure
from celfvc.measure import MeasurementError


def clock(t, period, delay=0.0, width=0.5, vdd=0.7):
    fraction = ((t - delay) / period) % 1.0
    return np.where(fraction < width, vdd, 0.0)


def test_crossings_edges_and_frequency():
    t = np.linspace(0.0, 10e-9, 10001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * (t - 0.25e-9) / 1e-9)
    rise = measure.crossings(t, v, 0.35, "rise")
    fall = measure.crossings(t, v, 0.35, "fall")
    assert rise[0] == pytest.approx(0.25e-9, abs=1e-14)
    assert fall[0] == pytest.approx(0.75e-9, abs=1e-14)
    assert measure.frequency(t, v, 0.35) == pytest.approx(1e9, rel=1e-6)


def test_window_error_from_phase():
    t = np.linspace(0.0, 200e-9, 2001)
    cycles = 4.04e9 * t
    errors = measure.window_error_pct(t, cycles, [0.0, 68e-9, 136e-9], 4.0e9)
    assert errors == pytest.approx([1.0, 1.0], abs=1e-9)
    slow = measure.window_error_pct(t, 3.96e9 * t, [0.0, 68e-9], 4.0e9)
    assert slow == pytest.approx([-1.0], abs=1e-9)


@pytest.mark.parametrize("starts", [[0.0], [0.0, 300e-9], [68e-9, 10e-9], [0.0, np.nan]])
def test_window_error_rejects_bad_starts(starts):
    t = np.linspace(0.0, 200e-9, 201)
    with pytest.raises(MeasurementError):
        measure.window_error_pct(t, 4e9 * t, starts, 4e9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_static_error_extrapolates_tail(sign):
    n = np.arange(12)
    errors = 0.3 + sign * 2.0 * 0.8 ** n
    settled, drift, last = measure.static_error(errors)
    assert settled == pytest.approx(0.3, abs=1e-9)
    assert drift == pytest.approx(sign * 2.0 * (0.8 ** 11 - 0.8 ** 10), rel=1e-9)
    assert last == errors[-1]


def test_static_error_ringing_and_flat_tails():
    n = np.arange(10)
    settled, _, _ = measure.static_error(-0.1 + 0.5 * (-0.6) ** n)
    assert settled == pytest.approx(-0.1, abs=1e-9)
    settled, drift, _ = measure.static_error(np.full(8, 0.12))
    assert (settled, drift) == (pytest.approx(0.12), 0.0)


def test_static_error_does_not_extrapolate_a_runaway():
    errors = 0.05 * np.arange(8)
    settled, drift, last = measure.static_error(errors)
    assert settled == last == pytest.approx(0.35)
    assert drift == pytest.approx(0.05)


@pytest.mark.parametrize("errors", [[0.1, 0.2, 0.3], [0.1, 0.2, np.nan, 0.3, 0.3, 0.3], []])
def test_static_error_rejects_bad_input(errors):
    with pytest.raises(MeasurementError):
        measure.static_error(errors)


def test_spur_known_answer():
    beta = 4e9 * 1e-5 / 14.7e6
    assert measure.spur_dbc(1e-5, 4e9, 14.7e6) == pytest.approx(20 * np.log10(beta / 2), abs=1e-9)
    assert measure.spur_dbc(2e-5, 4e9, 14.7e6) - measure.spur_dbc(1e-5, 4e9, 14.7e6) \
        == pytest.approx(6.0206, abs=1e-3)
    assert measure.spur_dbc(1e-5, -4e9, 14.7e6) == measure.spur_dbc(1e-5, 4e9, 14.7e6)


@pytest.mark.parametrize("args", [(0.0, 4e9, 14.7e6), (-1e-5, 4e9, 14.7e6), (1e-5, 4e9, 0.0),
                                  (np.nan, 4e9, 14.7e6), (1e-2, 4e9, 14.7e6)])
def test_spur_rejects_bad_input(args):
    with pytest.raises(MeasurementError):
        measure.spur_dbc(*args)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ripple_of_a_drifting_sine(sign):
    period = 68e-9
    t = np.sort(np.random.default_rng(1).uniform(0.0, 5.3 * period, 4000))
    v = 0.35 + 2e-4 * t / period + sign * 3e-3 * np.sin(2 * np.pi * t / period + 0.4)
    assert measure.ripple(t, v, period) == pytest.approx(6e-3, rel=2e-3)
    assert measure.ripple(t, v, period, "fundamental") == pytest.approx(3e-3, rel=2e-3)


def test_ripple_of_a_square_wave():
    period = 68e-9
    t = np.linspace(0.0, 4 * period, 40001)
    v = np.where((t / period) % 1.0 < 0.5, 1e-3, -1e-3)
    assert measure.ripple(t, v, period, detrend=False) == pytest.approx(2e-3)
    assert measure.ripple(t, v, period, "fundamental", detrend=False) \
        == pytest.approx(4e-3 / np.pi, rel=1e-3)


def test_ripple_rejects_bad_input():
    t = np.linspace(0.0, 50e-9, 101)
    v = np.sin(t / 10e-9)
    with pytest.raises(MeasurementError):
        measure.ripple(t, v, 68e-9)
    with pytest.raises(MeasurementError):
        measure.ripple(t, v, 10e-9, kind="rms")
    with pytest.raises(MeasurementError):
        measure.ripple(t, np.where(t > 20e-9, np.nan, v), 10e-9)


def test_power_mean_over_window():
    t = np.linspace(0.0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert measure.power_mw(t, current, 0.7, 2e-9, 8e-9) == pytest.approx(1.4, rel=1e-3)
    assert measure.power_mw(t, current, 0.7, 0.0, 4e-9) == pytest.approx(0.7, rel=1e-9)


def test_power_rejects_bad_input():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        measure.power_mw(t, np.full(101, 1e-3), 0.7, 0.0, 5e-9)
    with pytest.raises(MeasurementError):
        measure.power_mw(t, np.full(101, -1e-3), 0.7, 5e-9, 20e-9)
    with pytest.raises(MeasurementError):
        measure.power_mw(t, np.full(100, -1e-3), 0.7, 0.0, 5e-9)


def test_agreement_in_both_orders():
    assert measure.agreement_pct(0.9, 1.0) == pytest.approx(10.0)
    assert measure.agreement_pct(1.0, 0.9) == pytest.approx(11.111, rel=1e-4)
    assert measure.agreement_pct(-0.011, -0.010) == pytest.approx(10.0)


@pytest.mark.parametrize("pair", [(1.0, 0.0), (1.0, np.nan), (np.nan, 1.0)])
def test_agreement_rejects_bad_input(pair):
    with pytest.raises(MeasurementError):
        measure.agreement_pct(*pair)


def test_count_periods():
    period = 0.25e-9
    t = np.arange(0.0, 20e-9, 1e-12)
    fast = clock(t, period, delay=0.1e-9)
    starts = np.array([0.0, 16, 31, 47, 63]) * period + 0.15e-9
    div = np.zeros_like(t)
    for start in starts:
        div[(t >= start) & (t < start + 0.6e-9)] = 0.7
    assert list(measure.count_periods(t, fast, div, 0.35)) == [16, 15, 16, 16]


def test_count_periods_needs_two_div_edges():
    t = np.arange(0.0, 5e-9, 1e-12)
    with pytest.raises(MeasurementError):
        measure.count_periods(t, clock(t, 0.25e-9), clock(t, 4e-9, delay=1e-9), 0.35)
    with pytest.raises(MeasurementError):
        measure.count_periods(t, clock(t, 0.25e-9), np.zeros(10), 0.35)


def test_lock_verdict_settled_loop():
    errors = 0.3 * 0.4 ** np.arange(8) + 0.02
    locked, settled, drift, last = measure.lock_verdict(errors)
    assert locked
    assert settled == pytest.approx(0.02, abs=1e-6)
    assert abs(drift) < 0.05


@pytest.mark.parametrize("offset", [0.6, -0.6])
def test_lock_verdict_static_error_beyond_limit(offset):
    errors = 0.3 * 0.4 ** np.arange(8) + offset
    assert not measure.lock_verdict(errors)[0]


def test_lock_verdict_still_moving():
    # settles towards zero but still moves 0.08 % a comparison at the end
    errors = 1.0 * 0.85 ** np.arange(6)
    locked, settled, drift, last = measure.lock_verdict(errors)
    assert abs(drift) > 0.05
    assert not locked


@pytest.mark.parametrize("errors", [[0.1, 0.05, 0.02], [0.1, np.nan, 0.0, 0.0, 0.0]])
def test_lock_verdict_rejects_short_or_garbled(errors):
    with pytest.raises(MeasurementError):
        measure.lock_verdict(errors)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_held_counts_the_settled_tail(sign):
    # corrections 0.12, 0.09, 0.06, 0.04, 0.025: the last two are below 0.05
    errors = sign * np.array([0.40, 0.28, 0.19, 0.13, 0.09, 0.065])
    assert measure.lock_held(errors) == 2
    # corrections of 0.08, 0.07 and 0.06 would all count at twice the drift limit
    assert measure.lock_held(sign * np.array([0.40, 0.32, 0.25, 0.19])) == 0
    # the order matters: the same errors rising away from lock count as long as their steps allow
    assert measure.lock_held(errors[::-1]) == 0


def test_lock_held_needs_the_error_within_its_limit():
    assert measure.lock_held([0.62, 0.60, 0.58, 0.56]) == 0
    assert measure.lock_held([0.54, 0.52, 0.50, 0.49]) == 2
    # a ringing loop whose error swings through zero does not hold
    assert measure.lock_held([0.1, -0.1, 0.08, -0.07]) == 0
    assert measure.lock_held([0.30, 0.24, 0.23]) == 1
    assert measure.lock_held([0.2]) == 0


@pytest.mark.parametrize("errors", [[], [0.1, np.nan, 0.0], [[0.1, 0.0], [0.0, 0.0]]])
def test_lock_held_rejects_missing_or_garbled(errors):
    with pytest.raises(MeasurementError):
        measure.lock_held(errors)


def test_response_ok_takes_its_sign_from_the_starting_error():
    # started fast, VCTRL must fall
    assert measure.response_ok([16, 16, 16], 16, -2e-3, +0.0216)
    assert not measure.response_ok([16, 16, 16], 16, +2e-3, +0.0216)
    # started slow (the design raised VCTRL 1.67 mV from -2.01 %), it must rise
    assert measure.response_ok([16, 16], 16, +1.67e-3, -0.0201)
    assert not measure.response_ok([16, 16], 16, -1.67e-3, -0.0201)


def test_response_ok_needs_every_count_and_a_correction():
    assert not measure.response_ok([16, 15, 16], 16, -2e-3, 0.02)
    assert not measure.response_ok([16, 32, 16], 16, -2e-3, 0.02)
    assert not measure.response_ok([16, 16], 16, -0.05e-3, 0.02)
    assert not measure.response_ok([16, 16], 16, 0.05e-3, -0.02)


@pytest.mark.parametrize("args", [([], 16, -1e-3, 0.02), ([16], 16, np.nan, 0.02), ([16], 16, -1e-3, np.nan),
                                  ([16], 16, -1e-3, 0.0), ([16], 16, -1e-3, 0.001)])
def test_response_ok_rejects_bad_input(args):
    with pytest.raises(MeasurementError):
        measure.response_ok(*args)
