import numpy as np
import pytest

from celfvc import amplifier, measure
from celfvc.measure import MeasurementError


def held_points(gain_low, gain_high, offset=0.5e-3):
    """Output held at 0.2, 0.35 and 0.5 V with a gain change at 0.35 V."""
    return [(0.2, offset - 0.15 / gain_low), (0.35, offset), (0.5, offset + 0.15 / gain_high)]


def test_window_mean_of_a_ramp():
    t = np.linspace(0, 10e-9, 101)
    assert measure.window_mean(t, 2 * t / 10e-9, 2e-9, 4e-9) == pytest.approx(0.6)


def test_window_outside_the_waveform_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        measure.window_mean(t, t, 5e-9, 12e-9)


def test_static_gain_picks_the_lower_segment_in_either_order():
    assert amplifier.static_gain(held_points(800, 2000), 0.2, 0.5) == pytest.approx(800)
    assert amplifier.static_gain(held_points(2000, 800), 0.2, 0.5) == pytest.approx(800)
    assert amplifier.static_gain(list(reversed(held_points(800, 2000))), 0.2, 0.5) == pytest.approx(800)


def test_static_gain_is_signed():
    falling = [(out, -vin) for out, vin in held_points(800, 2000, offset=0.0)]
    assert amplifier.static_gain(falling, 0.2, 0.5) == pytest.approx(-2000)
    assert amplifier.static_gain(held_points(800, 2000, offset=0.0), 0.2, 0.5) == pytest.approx(800)


def test_static_gain_takes_a_falling_segment_as_the_worst():
    points = [(0.2, -0.15 / 800), (0.35, 0.0), (0.5, -0.1 / 800)]
    assert amplifier.static_gain(points, 0.2, 0.5) == pytest.approx(-1200)
    assert amplifier.static_gain(list(reversed(points)), 0.2, 0.5) == pytest.approx(-1200)


@pytest.mark.parametrize("points", [
    [(0.2, 0.0), (0.35, float("nan")), (0.5, 1e-4)],
    [(0.2, 1e-4), (0.35, 1e-4), (0.5, 2e-4)],
    [(0.2, 0.0), (0.2, 1e-4), (0.5, 2e-4)],
    ["garbled", (0.5, 1e-4)],
])
def test_static_gain_rejects_garbled_points(points):
    with pytest.raises(MeasurementError):
        amplifier.static_gain(points, 0.2, 0.5)


def test_static_gain_needs_the_whole_range():
    with pytest.raises(MeasurementError):
        amplifier.static_gain(held_points(1000, 1000)[:2], 0.2, 0.5)


def test_offset_is_signed():
    assert amplifier.offset_at(held_points(1000, 1000, 0.7e-3), 0.35) == pytest.approx(0.7e-3)
    assert amplifier.offset_at(held_points(1000, 1000, -0.7e-3), 0.35) == pytest.approx(-0.7e-3)


@pytest.mark.parametrize("points", [[], [(0.35, 1e-3)], [(0.2, 0.0), (0.5, float("nan"))], ["garbled"]])
def test_garbled_points_fail(points):
    with pytest.raises(MeasurementError):
        amplifier.offset_at(points, 0.35)


def test_integration_rate_from_slope_change():
    t = np.linspace(0, 60e-9, 6001)
    step_time, step, rate = 30e-9, 1e-3, 1.2e7
    drift = 5e3
    out = 0.35 + drift * t + np.where(t > step_time, rate * step * (t - step_time), 0.0)
    measured = amplifier.integration_rate(t, out, step_time, step, (-20e-9, -2e-9), (2e-9, 12e-9))
    assert measured == pytest.approx(rate, rel=1e-3)
    falling = amplifier.integration_rate(t, 0.7 - out, step_time, step, (-20e-9, -2e-9), (2e-9, 12e-9))
    assert falling == pytest.approx(-rate, rel=1e-3)


def test_integration_rate_needs_a_step():
    t = np.linspace(0, 60e-9, 601)
    with pytest.raises(MeasurementError):
        amplifier.integration_rate(t, t, 30e-9, 0.0, (-20e-9, -2e-9), (2e-9, 12e-9))


def test_preset_error_takes_the_worse_moment_in_either_order():
    t = np.linspace(0, 100e-9, 1001)
    vpre = np.full_like(t, 0.35)
    late = np.where(t < 70e-9, 0.352, 0.345)
    early = np.where(t < 70e-9, 0.345, 0.352)
    assert amplifier.preset_error(t, late, vpre, 60e-9, 70e-9, 5e-9) == pytest.approx(0.005)
    assert amplifier.preset_error(t, early, vpre, 60e-9, 70e-9, 5e-9) == pytest.approx(0.005)


def test_preset_error_outside_the_waveform_fails():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        amplifier.preset_error(t, t, t, 60e-9, 98e-9, 5e-9)


def integrator(rate, pole=2e3):
    frequency = np.logspace(4, 7, 31)
    gain = rate / (2 * np.pi * np.sqrt(frequency ** 2 + pole ** 2))
    return frequency, gain


def test_rate_from_an_integrator_response():
    frequency, gain = integrator(1.2e7)
    assert amplifier.rate_from_response(frequency, gain, 1e5) == pytest.approx(1.2e7, rel=1e-3)
    frequency, gain = integrator(2.4e7)
    assert amplifier.rate_from_response(frequency, gain, 1e5) == pytest.approx(2.4e7, rel=1e-3)


def test_rate_rejects_a_flat_response():
    frequency = np.logspace(4, 7, 31)
    with pytest.raises(MeasurementError):
        amplifier.rate_from_response(frequency, np.full_like(frequency, 30.0), 1e5)


def test_rate_needs_the_band_around_the_point():
    frequency, gain = integrator(1.2e7)
    with pytest.raises(MeasurementError):
        amplifier.rate_from_response(frequency, gain, 8e6)


def integrator_with_zero(rate, zero, pole=2e3):
    frequency = np.logspace(4, 8, 81)
    s = 2j * np.pi * frequency
    return frequency, rate * (1 + s / (2 * np.pi * zero)) / (s + 2 * np.pi * pole)


def test_zero_from_a_lead_and_a_lag():
    frequency, gain = integrator_with_zero(2e7, 8e6)
    assert amplifier.zero_from_response(frequency, gain, 1e6) == pytest.approx(8e6, rel=0.03)
    frequency, gain = integrator_with_zero(2e7, -4e6)
    assert amplifier.zero_from_response(frequency, gain, 1e6) == pytest.approx(-4e6, rel=0.03)


def test_zero_of_a_pure_integrator_is_far_away():
    frequency = np.logspace(4, 8, 81)
    gain = 2e7 / (2j * np.pi * frequency)
    assert abs(amplifier.zero_from_response(frequency, gain, 1e6)) > 1e12


def test_zero_rejects_a_flat_response():
    frequency = np.logspace(4, 8, 81)
    with pytest.raises(MeasurementError):
        amplifier.zero_from_response(frequency, np.full(frequency.shape, 30.0 + 0j), 1e6)


@pytest.mark.parametrize("at", [1e3, 1e9])
def test_zero_needs_the_point_inside_the_response(at):
    frequency, gain = integrator_with_zero(2e7, 8e6)
    with pytest.raises(MeasurementError):
        amplifier.zero_from_response(frequency, gain, at)


def test_zero_rejects_garbled_input():
    frequency, gain = integrator_with_zero(2e7, 8e6)
    with pytest.raises(MeasurementError):
        amplifier.zero_from_response(frequency[:-1], gain, 1e6)
    gain[10] = np.nan
    with pytest.raises(MeasurementError):
        amplifier.zero_from_response(frequency, gain, 1e6)


def common_mode_row(mode, rate, zero=-30e6, offset=0.0, gain=5000.0):
    return {"common_mode": mode, "gm_over_cc": rate, "zero_hz": zero, "offset_v": offset, "gain": gain}


def test_common_mode_figures_are_straight_between_rows_in_either_order():
    rows = [common_mode_row(0.30, 1.2e7, offset=-20e-6, gain=6000.0),
            common_mode_row(0.40, 0.6e7, offset=40e-6, gain=3000.0)]
    for ordered in (rows, rows[::-1]):
        middle = amplifier.at_common_mode(ordered, 0.35)
        assert middle["gm_over_cc"] == pytest.approx(0.9e7)
        assert middle["offset_v"] == pytest.approx(10e-6)
        # the leak gm1/(Cc A) is what adds linearly: 2000 /s at both rows
        assert middle["gain"] == pytest.approx(4500.0)
        # the same zero at both rows stays put while gm1/Cc moves
        assert middle["zero_hz"] == pytest.approx(-30e6)
        assert middle["inside"]
        assert not middle["gm_over_cc"] == pytest.approx(1.2e7, rel=0.2)


def test_common_mode_figures_follow_the_proportional_path_of_the_zero():
    rows = [common_mode_row(0.30, 1.0e7, zero=-100e6), common_mode_row(0.50, 1.0e7, zero=-25e6)]
    # gm1/(Cc wz) is 1/(2 pi 10) and 1/(2 pi 2.5); half way it is 1/(2 pi 4), so the zero is 40 MHz
    assert amplifier.at_common_mode(rows, 0.40)["zero_hz"] == pytest.approx(-40e6)
    rows[1]["zero_hz"] = float("inf")
    assert amplifier.at_common_mode(rows, 0.50)["zero_hz"] == float("inf")
    assert amplifier.at_common_mode(rows, 0.40)["zero_hz"] == pytest.approx(-200e6)


def test_common_mode_figures_are_flat_beyond_the_rows():
    rows = [common_mode_row(0.25, 1.3e7), common_mode_row(0.55, 0.2e7)]
    low, high = amplifier.at_common_mode(rows, 0.10), amplifier.at_common_mode(rows, 0.70)
    assert low["gm_over_cc"] == pytest.approx(1.3e7) and not low["inside"]
    assert high["gm_over_cc"] == pytest.approx(0.2e7) and not high["inside"]


@pytest.mark.parametrize("rows", [
    [common_mode_row(0.30, 1e7)],
    [common_mode_row(0.30, 1e7), common_mode_row(0.30, 0.5e7)],
    [common_mode_row(0.30, 1e7), common_mode_row(0.40, float("nan"))],
    [common_mode_row(0.30, 1e7), common_mode_row(0.40, -1e7)],
    [common_mode_row(0.30, 1e7), common_mode_row(0.40, 1e7, zero=float("nan"))],
    [common_mode_row(0.30, 1e7), {"common_mode": 0.40, "gm_over_cc": 1e7}],
    [common_mode_row(0.30, 1e7), "garbled"],
])
def test_garbled_common_mode_rows_fail(rows):
    with pytest.raises(MeasurementError):
        amplifier.at_common_mode(rows, 0.35)


def test_a_common_mode_that_is_not_a_number_fails():
    rows = [common_mode_row(0.30, 1e7), common_mode_row(0.40, 1e7)]
    with pytest.raises(MeasurementError):
        amplifier.at_common_mode(rows, float("nan"))
