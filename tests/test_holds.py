import numpy as np
import pytest

from celfvc import holds
from celfvc.measure import MeasurementError

PERIOD = 4e-9
LEVEL = 0.35


def square(t, edges, high=0.7):
    """High between successive (rise, fall) pairs, with 10 ps edges."""
    v = np.zeros_like(t)
    for rise, fall in edges:
        v += np.clip((t - rise) / 10e-12, 0, 1) - np.clip((t - fall) / 10e-12, 0, 1)
    return high * v


def timing():
    t = np.arange(0, 20e-9, 1e-12)
    edge = 5e-9
    integrate = 0.7 - square(t, [(edge, edge + 0.9e-9)])
    redistribute = square(t, [(edge + 0.03e-9, edge + 0.38e-9)])
    discharge = square(t, [(edge + 0.41e-9, edge + 0.86e-9)])
    return t, integrate, redistribute, discharge


def test_sequence_widths_and_gaps():
    t, integrate, redistribute, discharge = timing()
    result = holds.sequence(t, integrate, redistribute, discharge, LEVEL)
    assert result["tau1"] == pytest.approx(0.35e-9, abs=2e-12)
    assert result["tau2"] == pytest.approx(0.45e-9, abs=2e-12)
    assert result["int_to_rd"] == pytest.approx(0.03e-9, abs=2e-12)
    assert result["rd_to_dis"] == pytest.approx(0.03e-9, abs=2e-12)
    assert result["dis_to_int"] == pytest.approx(0.04e-9, abs=2e-12)


def test_sequence_with_swapped_pulses_fails():
    t, integrate, redistribute, discharge = timing()
    with pytest.raises(MeasurementError):
        holds.sequence(t, integrate, discharge, redistribute, LEVEL)


def test_holds_read_after_the_y_phase():
    t = np.arange(0, 100e-9, 0.1e-9)
    phy = square(t, [(30e-9, 60e-9)])
    vx = np.where(t < 30e-9, 0.30, 0.42)
    vy = np.where(t < 60e-9, 0.30, 0.45)
    x, y = holds.holds(t, phy, vx, vy, LEVEL)
    assert x == pytest.approx(0.42)
    assert y == pytest.approx(0.45)


def test_holds_without_a_y_phase_fails():
    t = np.arange(0, 100e-9, 0.1e-9)
    phy = square(t, [(30e-9, 200e-9)])
    with pytest.raises(MeasurementError):
        holds.holds(t, phy, t * 0, t * 0, LEVEL)


def test_comparison_cycles_counts_reference_periods():
    t = np.arange(0, 160e-9, 2e-12)
    starts = [5e-9, 5e-9 + 17 * PERIOD, 5e-9 + 35 * PERIOD]
    integrate = square(t, [(s + 0.9e-9, s + 3e-9) for s in starts])
    phy = square(t, [(s + 35e-9, s + 17 * PERIOD - 2e-9) for s in starts[:2]])
    assert list(holds.comparison_cycles(t, integrate, phy, LEVEL, PERIOD)) == [17, 18]


def test_comparison_cycles_needs_two_x_phases():
    t = np.arange(0, 60e-9, 2e-12)
    integrate = square(t, [(6e-9, 8e-9)])
    with pytest.raises(MeasurementError):
        holds.comparison_cycles(t, integrate, t * 0, LEVEL, PERIOD)


def test_share_of_one_redistribution():
    t = np.arange(0, 10e-9, 1e-12)
    redistribute = square(t, [(5e-9, 5.35e-9)])
    ramp = np.where(t < 5e-9, 0.42, 0.38)
    hold = np.where(t < 5.2e-9, 0.30, 0.34)
    assert holds.share(t, ramp, hold, redistribute, LEVEL) == pytest.approx(1 / 3)


def test_share_without_a_gap_fails():
    t = np.arange(0, 10e-9, 1e-12)
    redistribute = square(t, [(5e-9, 5.35e-9)])
    with pytest.raises(MeasurementError):
        holds.share(t, t * 0 + 0.4, t * 0 + 0.4, redistribute, LEVEL)


def test_phase_settling():
    assert holds.phase_settling(0.5) == pytest.approx(1 - 2 ** -8)
    assert holds.phase_settling(0.25) == pytest.approx(1 - 0.75 ** 8)
    with pytest.raises(MeasurementError):
        holds.phase_settling(1.2)


def test_gain_and_static_error_signs():
    gain = holds.converter_gain(0.425, 0.415, 0.01)
    assert gain == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        holds.converter_gain(0.415, 0.425, 0.01)
    assert holds.static_error_pct(0.421, 0.420, gain) == pytest.approx(0.2)
    assert holds.static_error_pct(0.420, 0.421, gain) == pytest.approx(-0.2)


def test_garbled_waveform_fails():
    t = np.arange(0, 10e-9, 1e-12)
    v = np.full_like(t, np.nan)
    with pytest.raises(MeasurementError):
        holds.pulses(t, v, LEVEL)
    with pytest.raises(MeasurementError):
        holds.value_at(t, t, 11e-9)


def test_y_start_holds_the_sequencer_armed_for_div():
    from benches.converter import STAGES, y_start
    state = y_start(0.7, "xcore.xseq")
    node = lambda name: state[f"xcore.xseq.{name}"]
    assert node("phs2") == pytest.approx(0.7)
    assert node("ph") == pytest.approx(0.7)
    assert node("hold") == pytest.approx(0.7)
    assert node("ckm") == pytest.approx(0.0)
    assert node("em1") == pytest.approx(0.7)
    assert node("es2") == pytest.approx(0.0)
    assert node("go") == pytest.approx(0.0)
    assert node("clr") == pytest.approx(0.0)
    for flop in ("e", "c0", "c1", "c2", "c3", "c4", "ph"):
        assert node(f"{flop}s1") + node(f"{flop}s2") == pytest.approx(0.7)
        assert node(f"{flop}m1") + node(f"{flop}m2") == pytest.approx(0.7)
    for bit in range(5):
        assert node(f"c{bit}s2") == pytest.approx(0.0)
    for stage in range(1, STAGES + 1):
        assert node(f"l{stage}") == pytest.approx(0.7 if stage % 2 else 0.0)
    assert all(key.startswith("xcore.xseq.") for key in state)


def test_reset_clears_every_flop_and_holds_c1_empty():
    from benches.converter import RESET, sequencer_logic
    level = sequencer_logic(RESET, en=0, ref=0, div=0)
    assert level["clr"] == 1 and level["clrn"] == 0
    assert level["hold"] == 1 and level["ph"] == 0 and level["go"] == 0
    assert level["rdenb"] == 1 and level["dispb"] == 1
    for flop in ("e", "c0", "c1", "c2", "c3", "c4", "ph"):
        assert level[f"{flop}s2"] == 0 and level[f"{flop}m2"] == 1


def test_sequencer_logic_follows_the_selected_input():
    from benches.converter import RESET, Y_START, sequencer_logic
    assert sequencer_logic(RESET, en=1, ref=1, div=0)["ckm"] == 1
    assert sequencer_logic(Y_START, en=1, ref=1, div=0)["ckm"] == 0
    with pytest.raises(KeyError):
        sequencer_logic({"e": (1, 0)})


def test_shifted_moves_only_the_holds_preset():
    from benches.converter import shifted
    lines = [".ic v(vx)=0.42000 v(vy)=0.41000 v(xbias.vx)=0.1", "vvx vx 0 0.42"]
    up = shifted(lines, 0.002)
    assert up[0] == ".ic v(vx)=0.42200 v(vy)=0.41200 v(xbias.vx)=0.1"
    assert up[1] == lines[1]
    assert shifted(lines, -0.002)[0].startswith(".ic v(vx)=0.41800 v(vy)=0.40800")


def ramp_and_pulses(peaks, period=4e-9):
    """C1 ramps to each peak, RD rises 0.1 ns after the peak and C1 is then shared and cleared."""
    t = np.arange(0.0, period * len(peaks), 1e-12)
    ramp = np.zeros_like(t)
    rd = np.zeros_like(t)
    for index, peak in enumerate(peaks):
        start = index * period
        rising = (t >= start) & (t < start + 3e-9)
        ramp[rising] = peak * (t[rising] - start) / 3e-9
        held = (t >= start + 3e-9) & (t < start + 3.1e-9)
        ramp[held] = peak
        shared = (t >= start + 3.1e-9) & (t < start + 3.4e-9)
        ramp[shared] = 0.5 * peak
        rd[shared] = 0.7
    return t, ramp, rd


def test_ramp_ends_read_c1_before_each_redistribution():
    t, ramp, rd = ramp_and_pulses([0.380, 0.390, 0.395])
    levels = holds.ramp_ends(t, ramp, rd, 0.35, 0.0, t[-1])
    assert levels == pytest.approx([0.380, 0.390, 0.395], abs=1e-4)


def test_ramp_ends_keep_their_order_and_window():
    t, ramp, rd = ramp_and_pulses([0.395, 0.380, 0.390])
    levels = holds.ramp_ends(t, ramp, rd, 0.35, 4e-9, t[-1])
    assert levels == pytest.approx([0.380, 0.390], abs=1e-4)


def test_ramp_ends_without_a_redistribution_fail():
    t, ramp, rd = ramp_and_pulses([0.380])
    with pytest.raises(MeasurementError):
        holds.ramp_ends(t, ramp, np.zeros_like(rd), 0.35, 0.0, t[-1])


def windowed_ramp(windows, hold=0.390, slope=0.1e9, period=4e-9, first=0.300):
    """C1's level before each redistribution, hold + slope * (window - period); RD rises 3 ns after
    each start of a window and C1 is cleared 0.3 ns after."""
    starts = np.concatenate(([0.0], np.cumsum(windows)))
    t = np.arange(0.0, starts[-1] + period, 1e-13)
    ramp, rd = np.zeros_like(t), np.zeros_like(t)
    for index, start in enumerate(starts):
        peak = first if index == 0 else hold + slope * (windows[index - 1] - period)
        before = (t >= start + 2.9e-9) & (t < start + 3e-9)
        ramp[before] = peak
        rd[(t >= start + 3e-9) & (t < start + 3.3e-9)] = 0.7
    return t, ramp, rd


def test_ramp_points_pair_each_level_with_its_window():
    windows = np.array([4.010, 4.006, 4.002, 3.998]) * 1e-9
    t, ramp, rd = windowed_ramp(windows)
    found, levels = holds.ramp_points(t, ramp, rd, 0.35, 0.0, t[-1])
    assert found == pytest.approx(windows, abs=2e-12)
    assert levels == pytest.approx(0.390 + 0.1e9 * (windows - 4e-9), abs=1e-6)


def test_ramp_points_need_three_redistributions():
    t, ramp, rd = windowed_ramp(np.array([4.01]) * 1e-9)
    with pytest.raises(MeasurementError):
        holds.ramp_points(t, ramp, rd, 0.35, 0.0, t[-1])


def test_level_line_reads_the_hold_at_the_period():
    period = 4e-9
    windows = np.array([4.0, 3.97, 4.03, 4.0, 4.03, 3.97]) * 1e-9
    hold, slope = holds.level_line(windows, 0.390 + 0.1e9 * (windows - period), period)
    assert hold == pytest.approx(0.390, abs=1e-9)
    assert slope == pytest.approx(0.1e9, rel=1e-9)
    # windows in the other order, another hold and slope
    windows = windows[::-1] + 0.01e-9
    hold, slope = holds.level_line(windows, 0.327 + 0.2e9 * (windows - period), period)
    assert hold == pytest.approx(0.327, abs=1e-9)
    assert slope == pytest.approx(0.2e9, rel=1e-9)


def test_level_line_averages_scatter_about_the_line():
    period = 4e-9
    windows = np.array([3.97, 4.03, 4.0, 4.03, 3.97]) * 1e-9
    scatter = np.array([0.2, -0.2, 0.0, 0.2, -0.2]) * 1e-3
    hold, slope = holds.level_line(windows, 0.390 + 0.1e9 * (windows - period) + scatter, period)
    assert hold == pytest.approx(0.390, abs=1e-9)
    assert slope == pytest.approx(0.1e9, rel=1e-9)


@pytest.mark.parametrize("windows, levels", [
    ([4.03e-9, 4.05e-9, 4.07e-9], [0.391, 0.393, 0.395]),
    ([3.97e-9, 3.97e-9, 3.97e-9], [0.387, 0.390, 0.393]),
    ([3.97e-9, 4.0e-9, 4.03e-9], [0.393, 0.390, 0.387]),
    ([3.97e-9, 4.0e-9, 4.03e-9], [0.387, 0.390]),
    ([3.97e-9, 4.03e-9], [0.387, 0.393]),
    ([3.97e-9, float("nan"), 4.03e-9], [0.387, 0.390, 0.393]),
    ([], []),
])
def test_level_line_rejects_points_it_cannot_read(windows, levels):
    with pytest.raises(MeasurementError):
        holds.level_line(windows, levels, 4e-9)
