import math

import numpy as np
import pytest

from celfvc import noise
from celfvc.measure import MeasurementError

F0 = 4.0e9
INSTANTS = 64


def cycle():
    return np.arange(INSTANTS) / INSTANTS


def test_white_noise_gives_the_textbook_period_jitter():
    # Gamma_rms = 0.5, q_max = 2 fC, i_n^2/df = 1e-23 A^2/Hz at every instant
    gamma = 0.5 * math.sqrt(2.0) * np.cos(2 * np.pi * cycle())
    q_max = 2e-15
    density = np.full(INSTANTS, 1e-23)
    rate = noise.white_rate(gamma / q_max, density)
    textbook = math.sqrt(0.5 ** 2 * 1e-23 / (2 * q_max ** 2) / F0) / (2 * math.pi * F0)
    assert noise.white_period_jitter(rate, F0) == pytest.approx(textbook, rel=1e-9, abs=0)

    grid = noise.frequency_grid(F0)
    integral = noise.period_jitter(grid, noise.phase_spectrum(grid, noise.ring_spectrum(grid, rate, 0.0)), F0)
    assert integral == pytest.approx(textbook, rel=0.01, abs=0)
    # a factor of 2 in the variance would show
    assert not integral == pytest.approx(math.sqrt(2) * textbook, rel=0.2, abs=0)
    assert not integral == pytest.approx(textbook / math.sqrt(2), rel=0.2, abs=0)


def test_white_rate_weights_the_isf_where_the_noise_is():
    h = np.where(cycle() < 0.5, 1.0, 0.0)
    loud_first = np.where(cycle() < 0.5, 4.0, 1.0)
    loud_last = np.where(cycle() < 0.5, 1.0, 4.0)
    assert noise.white_rate(h, loud_first) == pytest.approx(2.0)
    assert noise.white_rate(h, loud_last) == pytest.approx(0.5)


def test_flicker_converts_through_the_cycle_average_only():
    pure = np.cos(2 * np.pi * cycle())
    assert noise.flicker_rate(pure, np.full(INSTANTS, 1e-18)) == pytest.approx(0.0, abs=1e-40)
    offset = 0.2 + pure
    assert noise.flicker_rate(offset, np.full(INSTANTS, 4.0)) == pytest.approx(0.16)
    assert noise.flicker_rate(-offset, np.full(INSTANTS, 4.0)) == pytest.approx(0.16)
    # noise that is on only while the ISF is positive converts, with its sign kept
    on = np.where(pure > 0, 1.0, 0.0)
    assert noise.flicker_rate(pure, on) == pytest.approx((1 / math.pi) ** 2, rel=0.01)


def test_flicker_period_jitter_is_bounded_by_the_loop():
    grid = noise.frequency_grid(F0)
    spectrum = noise.phase_spectrum(grid, noise.ring_spectrum(grid, 0.0, 1e16))
    narrow = noise.period_jitter(grid, spectrum * noise.loop_highpass(grid, 0.5e6), F0)
    wide = noise.period_jitter(grid, spectrum * noise.loop_highpass(grid, 2e6), F0)
    assert 0 < wide < narrow


def test_loop_shapes():
    grid = np.array([1e5, 7e5, 7e7])
    assert noise.loop_highpass(grid, 7e5) == pytest.approx([1 / 50, 0.5, 1 / (1 + 1e-4)], rel=1e-9)


def test_control_noise_in_band_is_the_input_over_the_converter_gain():
    gm_over_cc, kvco, bandwidth = 1.2e7, 3.8e9, 0.7e6
    grid = np.array([1e3, 1e4])
    density = np.full(2, 1e-14)
    omega = noise.control_spectrum(grid, density, gm_over_cc, kvco, bandwidth)
    gain = 2 * math.pi * bandwidth * F0 / (gm_over_cc * kvco)
    assert omega / (2 * math.pi) ** 2 == pytest.approx(F0 ** 2 * 1e-14 / gain ** 2, rel=1e-3, abs=0)
    far = noise.control_spectrum(np.array([70e6]), density[:1], gm_over_cc, kvco, bandwidth)
    assert far[0] == pytest.approx(omega[0] * 1e-4, rel=1e-3, abs=0)


def test_converter_density_of_the_capacitors_alone():
    c1, c2, temperature, comparison = 120e-15, 100e-15, 300.0, 68e-9
    kt = noise.BOLTZMANN * temperature
    share = c1 / (c1 + c2)
    hold = (share ** 2 * kt / c1 + kt / (c1 + c2)) / (1 - (1 - share) ** 2)
    assert noise.converter_density(0.0, 4e-9, c1, c2, comparison, temperature) == \
        pytest.approx(4 * hold * comparison, rel=1e-12, abs=0)
    # the ramp's share: S_I T / (2 C1^2)
    louder = noise.converter_density(1e-23, 4e-9, c1, c2, comparison, temperature)
    ramp = 1e-23 * 4e-9 / (2 * c1 ** 2)
    assert louder - 4 * hold * comparison == pytest.approx(
        4 * share ** 2 * ramp / (1 - (1 - share) ** 2) * comparison, rel=1e-9, abs=0)


def test_split_flicker_reads_white_and_one_over_f():
    frequency = np.logspace(3, 10, 71)
    density = 2e-24 + 3e-18 / frequency
    white, coefficient = noise.split_flicker(frequency, density, 1e3, 1e4, 1e9)
    assert white == pytest.approx(2e-24, rel=1e-6, abs=0)
    assert coefficient == pytest.approx(3e-18, rel=1e-6, abs=0)
    with pytest.raises(MeasurementError):
        noise.split_flicker(frequency, 2e-24 + 3e-15 / frequency ** 2, 1e3, 1e4, 1e9)
    with pytest.raises(MeasurementError):
        noise.split_flicker(frequency[:40], density[:40], 1e3, 1e4, 1e9)


def test_figure_of_merit():
    assert noise.figure_of_merit(-100.0, 4e9, 1e6, 1e-3) == pytest.approx(100 + 20 * math.log10(4000))
    assert noise.figure_of_merit(-100.0, 4e9, 1e6, 1e-4) == pytest.approx(110 + 20 * math.log10(4000))
    assert noise.single_sideband_dbc(np.array([2e-10])) == pytest.approx([-100.0])


def test_tabulated_follows_a_power_law_and_stops_at_its_ends():
    grid = np.array([1e2, 1e4, 3e5, 1e7, 1e9])
    table = noise.tabulated(grid, [1e3, 1e8], [1e-10, 1e-20], 1e8)
    assert table == pytest.approx([0.0, 1e-12, (1e3 / 3e5) ** 2 * 1e-10, 1e-18, 0.0], rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [("amplifier", "vco_bias"), ("vco_bias", "amplifier")])
def test_shares_put_the_largest_first_in_either_order(order):
    values = {"amplifier": 0.1e-12, "vco_bias": 0.3e-12}
    rows = noise.shares({name: values[name] for name in order})
    assert [row[0] for row in rows] == ["vco_bias", "amplifier"]
    assert [row[2] for row in rows] == pytest.approx([0.9, 0.1])
    assert noise.total_jitter(values) == pytest.approx(math.sqrt(0.1) * 1e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("call", [
    lambda: noise.white_rate([1.0, 2.0], [1.0]),
    lambda: noise.white_rate([1.0, np.nan], [1.0, 1.0]),
    lambda: noise.white_rate([1.0, 2.0], [1.0, -1.0]),
    lambda: noise.flicker_rate([], []),
    lambda: noise.white_period_jitter(1.0, 0.0),
    lambda: noise.period_jitter(np.array([1e3, 1e4]), np.array([1.0]), F0),
    lambda: noise.period_jitter(np.array([1e4, 1e3]), np.array([1.0, 1.0]), F0),
    lambda: noise.shares({}),
    lambda: noise.shares({"ring": "0.3"}),
    lambda: noise.shares({"ring": float("nan")}),
    lambda: noise.shares({"ring": 0.0}),
    lambda: noise.converter_density(-1.0, 4e-9, 1e-13, 1e-13, 68e-9, 300.0),
    lambda: noise.converter_density(1e-23, 4e-9, 0.0, 1e-13, 68e-9, 300.0),
    lambda: noise.control_spectrum(np.array([1e3]), np.array([1e-14]), 1e7, 0.0, 7e5),
    lambda: noise.tabulated(np.array([1e3]), [1e4, 1e3], [1.0, 1.0], 1e9),
    lambda: noise.figure_of_merit(float("nan"), F0, 1e6, 1e-3),
])
def test_missing_or_garbled_inputs_raise(call):
    with pytest.raises(MeasurementError):
        call()


# coloured sources, buffer edges and the charging current's flicker

def table(shape):
    frequencies = np.logspace(3, 12, 181)
    return frequencies, shape(frequencies)


def test_coloured_rate_of_white_noise_is_the_white_rate():
    h = 0.3 + np.cos(2 * np.pi * cycle()) - 0.4 * np.sin(6 * np.pi * cycle())
    frequencies, density = table(lambda f: np.full(f.size, 3e-24))
    assert noise.coloured_rate(h, frequencies, density, F0) == pytest.approx(
        noise.white_rate(h, np.full(INSTANTS, 3e-24)), rel=1e-9)


def test_coloured_rate_reads_each_harmonic_where_it_folds():
    # a density rising as f^2 weighs harmonic n by n^2: cos(wt) gives S(f0)/2, cos(3wt) 9 S(f0)/2
    frequencies, density = table(lambda f: 1e-24 * (f / F0) ** 2)
    first = noise.coloured_rate(np.cos(2 * np.pi * cycle()), frequencies, density, F0)
    third = noise.coloured_rate(np.cos(6 * np.pi * cycle()), frequencies, density, F0)
    assert first == pytest.approx(0.5e-24, rel=0.01)
    assert third == pytest.approx(4.5e-24, rel=0.01)
    # the cycle average folds the lowest frequency of the table
    assert noise.coloured_rate(np.full(INSTANTS, 2.0), frequencies, density, F0) == pytest.approx(
        4 * density[0], rel=1e-9)


def test_coloured_rate_refuses_a_short_or_garbled_table():
    h = np.cos(2 * np.pi * cycle())
    frequencies, density = table(lambda f: np.full(f.size, 1e-24))
    with pytest.raises(MeasurementError):
        noise.coloured_rate(h, frequencies[:100], density[:100], F0)
    with pytest.raises(MeasurementError):
        noise.coloured_rate(h, frequencies, -density, F0)
    with pytest.raises(MeasurementError):
        noise.coloured_rate(h, frequencies[::-1], density, F0)
    with pytest.raises(MeasurementError):
        noise.coloured_rate(h, frequencies, density[:-1], F0)


def test_edge_jitter_known_answer():
    # 1e-22 A^2/Hz over 10 ps with 50 uA slewing the node
    sigma = noise.edge_jitter(1e-22, 10e-12, 50e-6)
    assert sigma == pytest.approx(math.sqrt(1e-22 * 10e-12 / 2) / 50e-6, rel=1e-12)
    assert noise.edge_jitter(1e-22, 10e-12, -50e-6) == pytest.approx(sigma)
    assert noise.edge_jitter(4e-22, 10e-12, 50e-6) == pytest.approx(2 * sigma)
    assert noise.edge_jitter(1e-22, 10e-12, 100e-6) == pytest.approx(sigma / 2)
    for bad in ((-1e-22, 10e-12, 50e-6), (1e-22, 0.0, 50e-6), (1e-22, 10e-12, 0.0), (float("nan"), 1e-11, 1e-5)):
        with pytest.raises(MeasurementError):
            noise.edge_jitter(*bad)


def test_edge_phase_noise_gives_twice_the_edge_variance_per_period():
    grid = noise.frequency_grid(F0)
    spectrum = noise.edge_phase_noise(grid, 50e-15, F0)
    assert noise.period_jitter(grid, spectrum, F0) == pytest.approx(math.sqrt(2) * 50e-15, rel=0.01)
    assert not noise.period_jitter(grid, spectrum, F0) == pytest.approx(50e-15, rel=0.2, abs=0)
    assert np.all(spectrum[grid > F0 / 2] == 0)
    with pytest.raises(MeasurementError):
        noise.edge_phase_noise(grid, -1e-15, F0)


def test_charging_noise_reaches_the_input_only_as_a_change_between_phases():
    spacing = 34e-9
    grid = np.array([1e3, 2e3, 1 / (2 * spacing)])
    flicker = 1e-20 / grid
    density = noise.charging_slow_density(grid, flicker, 13e-6, 0.4, spacing)
    # sin^2 is one at f = 1/(2 spacing): hold^2 S / I^2 * 4
    assert density[2] == pytest.approx(0.4 ** 2 * flicker[2] / 13e-6 ** 2 * 4, rel=1e-9)
    # far below 1/spacing the difference of a flicker current grows as f
    assert density[1] / density[0] == pytest.approx(2.0, rel=1e-3)
    assert not density[1] / density[0] == pytest.approx(4.0, rel=0.2)
    assert np.all(noise.charging_slow_density(grid, 0 * grid, 13e-6, 0.4, spacing) == 0.0)
    for bad in ((-flicker, 13e-6, 0.4, spacing), (flicker, 0.0, 0.4, spacing), (flicker, 13e-6, 0.4, 0.0),
                (flicker[:2], 13e-6, 0.4, spacing)):
        with pytest.raises(MeasurementError):
            noise.charging_slow_density(grid, *bad)
