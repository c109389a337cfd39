import math

import numpy as np
import pytest

from celfvc import tuning
from celfvc.measure import MeasurementError


def ring(t, frequency, vdd=0.7):
    return 0.5 * vdd * (1 + np.sin(2 * np.pi * frequency * t))


def curve(band, f0, gain=0.9, points=(0.2, 0.35, 0.5)):
    return [(band, v, f0 * math.exp(gain * (v - 0.2))) for v in points]


def test_window_frequency_uses_window():
    t = np.linspace(0, 4e-9, 40001)
    v = np.where(t < 2e-9, ring(t, 2e9), ring(t, 4e9))
    assert tuning.window_frequency(t, v, 0.35, 0.2e-9, 1.9e-9) == pytest.approx(2e9, rel=1e-4)
    assert tuning.window_frequency(t, v, 0.35, 2.1e-9, 3.9e-9) == pytest.approx(4e9, rel=1e-4)


def test_window_frequency_fails_without_oscillation():
    t = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasurementError):
        tuning.window_frequency(t, np.full_like(t, 0.7), 0.35, 0.5e-9, 1.9e-9)
    with pytest.raises(MeasurementError):
        tuning.window_frequency(t, ring(t, 1e9), 0.35, 0.5e-9, 1.9e-9)
    with pytest.raises(MeasurementError):
        tuning.window_frequency(t, ring(t, 4e9), 0.35, 1.0e-9, 0.5e-9)


def chirp(t, first, second, switch, vdd=0.7):
    phase = 2 * np.pi * np.where(t < switch, first * t, first * switch + second * (t - switch))
    return 0.5 * vdd * (1 + np.sin(phase))


def test_window_frequency_either_edge_takes_the_later_pair():
    t = np.linspace(0, 4e-9, 80001)
    v = ring(t, 4e9)
    # rising crossings at k/f, falling at (k + 0.5)/f: only falls make a pair in this window
    start, stop = 0.1 / 4e9, 1.6 / 4e9
    with pytest.raises(MeasurementError):
        tuning.window_frequency(t, v, 0.35, start, stop, 1, "rise")
    assert tuning.window_frequency(t, v, 0.35, start, stop, 1, "either") == pytest.approx(4e9, rel=1e-4)
    assert tuning.window_frequency(t, v, 0.35, start, stop, 1, "fall") == pytest.approx(4e9, rel=1e-4)

    # 2 GHz up to 1 ns, then 3 GHz: rises at 0.5 and 1.0 ns, falls at 0.75 and 1.167 ns, so the
    # falling pair ends later and spans the change
    v = chirp(t, 2e9, 3e9, 1e-9)
    spanning = 1 / (1e-9 + 0.5 / 3e9 - 0.75e-9)
    assert tuning.window_frequency(t, v, 0.35, 0.45e-9, 1.2e-9, 1, "rise") == pytest.approx(2e9, rel=1e-3)
    assert tuning.window_frequency(t, v, 0.35, 0.45e-9, 1.2e-9, 1, "fall") == pytest.approx(spanning, rel=1e-3)
    assert tuning.window_frequency(t, v, 0.35, 0.45e-9, 1.2e-9, 1, "either") == pytest.approx(spanning, rel=1e-3)


def test_window_frequency_refuses_unknown_edge():
    t = np.linspace(0, 2e-9, 20001)
    with pytest.raises(MeasurementError):
        tuning.window_frequency(t, ring(t, 4e9), 0.35, 0.1e-9, 1.9e-9, 1, "sideways")


def test_overlap_known_answer_either_order():
    table = [(0, 0.2, 4.0e9), (0, 0.5, 5.0e9), (1, 0.2, 3.5e9), (1, 0.5, 4.2e9)]
    expected = 100 * 0.2 / 4.1
    assert tuning.overlap_pct(table) == pytest.approx(expected, rel=1e-9)
    assert tuning.overlap_pct(table[::-1]) == pytest.approx(expected, rel=1e-9)


def test_overlap_picks_least_and_reads_gap_negative():
    wide = [(0, 0.2, 4.0e9), (0, 0.5, 5.0e9), (1, 0.2, 3.0e9), (1, 0.5, 4.5e9)]
    gap = [(2, 0.2, 2.0e9), (2, 0.5, 2.8e9)]
    assert tuning.overlap_pct(wide + gap) == pytest.approx(-100 * 0.2 / 2.9, rel=1e-9)
    assert tuning.overlap_pct(gap + wide) == pytest.approx(-100 * 0.2 / 2.9, rel=1e-9)


def test_overlap_rejects_bad_tables():
    with pytest.raises(MeasurementError):
        tuning.overlap_pct(curve(0, 4e9))
    with pytest.raises(MeasurementError):
        tuning.overlap_pct(curve(0, 4e9) + curve(2, 3e9))
    with pytest.raises(MeasurementError):
        tuning.overlap_pct(curve(0, 4e9) + [(1, 0.2, float("nan")), (1, 0.5, 3e9)])
    with pytest.raises(MeasurementError):
        tuning.overlap_pct(curve(0, 4e9) + [(1, 0.2, 0.0), (1, 0.5, 3e9)])
    with pytest.raises(MeasurementError):
        tuning.overlap_pct([(0, 0.2)])


def test_gain_known_answer_and_sign():
    points = np.linspace(0.2, 0.5, 7)
    rising = 3e9 * np.exp(0.9 * (points - 0.2))
    assert tuning.relative_gain(points, rising) == pytest.approx(0.9, rel=1e-9)
    assert tuning.relative_gain(points[::-1], rising[::-1]) == pytest.approx(0.9, rel=1e-9)
    assert tuning.relative_gain(points, rising[::-1]) == pytest.approx(-0.9, rel=1e-9)
    assert tuning.local_gain(points, rising, 0.35) == pytest.approx(0.9, rel=1e-3)
    with pytest.raises(MeasurementError):
        tuning.local_gain(points, rising, 0.6)
    with pytest.raises(MeasurementError):
        tuning.relative_gain([0.2, 0.2], [3e9, 3.1e9])


def test_locate_prefers_the_band_with_margin():
    table = curve(0, 3.6e9) + curve(1, 3.1e9)
    band, vctrl, margin = tuning.locate(table, 4.0e9)
    assert band == 0
    assert vctrl == pytest.approx(0.2 + math.log(4.0 / 3.6) / 0.9, rel=1e-9)
    assert margin == pytest.approx(100 * math.log(4.0 / 3.6), rel=1e-9)
    assert tuning.locate(table[::-1], 4.0e9)[0] == 0
    assert tuning.locate(curve(0, 4.5e9) + curve(1, 3.4e9), 4.0e9)[0] == 1
    with pytest.raises(MeasurementError):
        tuning.locate(table, 9e9)


def test_csv_header_and_units(tmp_path):
    path = tmp_path / "tuning.csv"
    tuning.write_csv(path, [(3, 0.35, 4.0e9)])
    assert path.read_text().splitlines() == ["band,vctrl_v,freq_ghz", "3,0.350,4.00000"]


def test_lowest_at_interpolates_the_slowest_band():
    # ln f is linear in VCTRL here, so the interpolation is exact
    slow, fast = curve(7, 2.0e9, 1.0, (0.2, 0.275)), curve(6, 2.3e9, 1.0, (0.2, 0.275))
    expected = 2.0e9 * math.exp(1.0 * 0.012)
    for table in (slow + fast, fast + slow):
        assert tuning.lowest_at(table, 0.212) == pytest.approx(expected, rel=1e-9)
    # the bottom point and the threshold differ by 1.2 %, the two bands by 15 %
    assert tuning.lowest_at(slow + fast, 0.2) == pytest.approx(2.0e9, rel=1e-9)


def test_lowest_at_refuses_a_point_outside_the_curves_or_a_garbled_row():
    table = curve(7, 2.0e9, 1.0, (0.2, 0.275))
    with pytest.raises(MeasurementError):
        tuning.lowest_at(table, 0.19)
    with pytest.raises(MeasurementError):
        tuning.lowest_at(table, 0.3)
    with pytest.raises(MeasurementError):
        tuning.lowest_at([], 0.212)
    with pytest.raises(MeasurementError):
        tuning.lowest_at([(7, 0.2, float("nan")), (7, 0.275, 2.1e9)], 0.212)
