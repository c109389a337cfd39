import pytest

from benches import model as bench
from celfvc import measure


def test_edge_phase_places_the_first_rising_edge():
    # d_osc rises where its phase passes 180 degrees
    assert bench.edge_phase(1e-9, 4e-9) == pytest.approx(90.0)
    assert bench.edge_phase(3e-9, 4e-9) == pytest.approx(270.0)
    assert bench.edge_phase(5e-9, 4e-9) == pytest.approx(90.0)
    assert bench.edge_phase(-1e-9, 4e-9) == pytest.approx(270.0)


class Corner:
    fref = 250e6
    vdd = 0.665
    params = {"cscale": 1.0}


def fit(hold=0.3925, slope=0.1053e9):
    converter = {"hold_v": hold, "slope": slope, "tau_s": 0.581e-9}
    return bench.Fit(corner=Corner(), state={}, table=[], amplifier={}, converter=converter, delay=0.0)


def test_the_ramp_holds_the_converter_hold_and_slope():
    model = fit()
    assert model.slope == pytest.approx(0.1053e9)
    assert model.intercept == pytest.approx(4e-9 - 0.3925 / 0.1053e9)
    assert model.slope * (model.period - model.intercept) == pytest.approx(0.3925)
    assert model.hold(8) == pytest.approx(0.3925 / 2)
    # a steeper slope through the same hold starts the ramp later
    assert fit(slope=0.2106e9).intercept > model.intercept


def test_held_band_table_takes_the_model_points_from_the_ring_fit(monkeypatch):
    rows = [(3, vctrl, 3.5e9 + 2e9 * vctrl) for vctrl in (0.20, 0.275, 0.35, 0.425, 0.50)]
    monkeypatch.setattr(bench.loop, "ring_rows", lambda corner, state: (3, {"v0": 0.35}, rows))
    table = bench.held_band_table(Corner(), {})
    assert [row[1] for row in table] == [0.20, 0.35, 0.50]
    assert {row[0] for row in table} == {3}


def test_held_band_table_fails_without_every_point(monkeypatch):
    rows = [(3, vctrl, 3.5e9) for vctrl in (0.20, 0.275, 0.425, 0.50)]
    monkeypatch.setattr(bench.loop, "ring_rows", lambda corner, state: (3, {"v0": 0.35}, rows))
    with pytest.raises(bench.measure.MeasurementError):
        bench.held_band_table(Corner(), {})


def test_held_band_table_moves_its_points_to_a_lock_above_the_range(monkeypatch):
    volts = (0.20, 0.275, 0.35, 0.425, 0.50, 0.575, 0.65)
    rows = [(0, vctrl, 2.9e9 + 2e9 * vctrl) for vctrl in volts]
    monkeypatch.setattr(bench.loop, "ring_rows", lambda corner, state: (0, {"v0": 0.54}, rows))
    assert [row[1] for row in bench.held_band_table(Corner(), {})] == [0.35, 0.50, 0.65]
    monkeypatch.setattr(bench.loop, "ring_rows", lambda corner, state: (0, {"v0": 0.30}, rows))
    assert [row[1] for row in bench.held_band_table(Corner(), {})] == [0.20, 0.35, 0.50]


def test_held_points_span_the_lock_with_the_middle_nearest_it():
    volts = [0.575, 0.20, 0.425, 0.35, 0.275, 0.50]
    assert bench.held_points(volts, 0.47) == (0.275, 0.425, 0.575)
    assert bench.held_points(volts, 0.36) == (0.20, 0.35, 0.50)
    with pytest.raises(bench.measure.MeasurementError):
        bench.held_points(volts, 0.60)
    with pytest.raises(bench.measure.MeasurementError):
        bench.held_points([0.20, 0.35], 0.30)


def test_a_held_table_above_the_range_sets_the_deck_points_but_not_the_window():
    table = [(0, 0.35, 3.4e9), (0, 0.50, 3.9e9), (0, 0.65, 4.25e9)]
    model = bench.Fit(corner=Corner(), state={"VPRE": 0.35}, table=table,
                      amplifier={"gm_over_cc": 1e7, "offset_v": 0.0, "gain": 5e3, "out_low_v": 0.1,
                                 "out_high_v": 0.6, "zero_hz": 14e6},
                      converter={"hold_v": 0.39, "slope": 0.105e9, "tau_s": 0.58e-9}, delay=50e-12,
                      poles=((0.20, 30e6), (0.35, 25e6), (0.50, 20e6)), points=(0.35, 0.50, 0.65))
    values = bench.loop_params(model)
    assert (values["vlow"], values["vhigh"]) == (0.35, 0.65)
    assert (values["vwlow"], values["vwhigh"]) == (0.20, 0.50)
    assert model.lock_vctrl(0, 4.0e9) == pytest.approx(0.5369, abs=1e-4)


def test_a_held_table_fills_every_band_of_the_deck_with_its_own_curve():
    table = [(5, 0.20, 3.6e9), (5, 0.35, 4.0e9), (5, 0.50, 4.3e9)]
    model = bench.Fit(corner=Corner(), state={"VPRE": 0.35}, table=table,
                      amplifier={"gm_over_cc": 1e7, "offset_v": 0.0, "gain": 5e3, "out_low_v": 0.1,
                                 "out_high_v": 0.6, "zero_hz": 14e6},
                      converter={"hold_v": 0.39, "slope": 0.105e9, "tau_s": 0.58e-9}, delay=50e-12,
                      poles=((0.20, 30e6), (0.35, 25e6), (0.50, 20e6)))
    values = bench.loop_params(model)
    assert values["fmid5"] == pytest.approx(4.0e9)
    assert values["flow0"] == pytest.approx(3.6e9) and values["fhigh7"] == pytest.approx(4.3e9)


def test_relock_spans_finds_each_low_stretch_after_the_start():
    import numpy as np
    t = np.arange(0, 10.0, 1.0)
    lock = np.array([0, 0, 0.7, 0.7, 0, 0, 0.7, 0.7, 0.7, 0])
    assert bench.relock_spans(t, lock, 0.7, 2.0) == [(4.0, 6.0), (9.0, 9.0)]
    # before the start a low lock is the cold start, not a relock
    assert bench.relock_spans(t, lock, 0.7, 6.0) == [(9.0, 9.0)]


def test_outside_error_skips_comparisons_inside_a_relock_and_takes_the_worst_magnitude():
    errors = [0.1, -0.4, 3.0, 0.2]
    starts, ends = [0.0, 1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0]
    assert bench.outside_error(errors, starts, ends, [(2.5, 2.8)]) == pytest.approx(0.4)
    assert bench.outside_error(errors[::-1], starts, ends, [(1.5, 1.8)]) == pytest.approx(0.4)
    assert bench.outside_error(errors, starts, ends, []) == pytest.approx(3.0)


def test_outside_error_fails_when_every_comparison_is_in_a_relock():
    with pytest.raises(bench.measure.MeasurementError):
        bench.outside_error([0.1, 0.2], [0.0, 1.0], [1.0, 2.0], [(0.0, 2.0)])


def test_rail_dwell_takes_the_longest_stay_near_either_rail():
    import numpy as np
    t = np.arange(0, 8.0, 1.0)
    vctrl = np.array([0.30, 0.04, 0.04, 0.30, 0.69, 0.69, 0.69, 0.30])
    assert bench.rail_dwell(t, vctrl, 0.037, 0.699) == pytest.approx(3.0)
    assert bench.rail_dwell(t, vctrl[::-1], 0.037, 0.699) == pytest.approx(3.0)
    assert bench.rail_dwell(t, np.full(8, 0.35), 0.037, 0.699) == 0.0


def test_equivalent_pole_known_answer_both_signs_of_line():
    import math
    # a 20 MHz pole lags atan(1/20) at 1 MHz; VSP starts at -180 degrees and lags the same
    lag = math.atan(1e6 / 20e6)
    assert bench.equivalent_pole(0.0, -lag) == pytest.approx(20e6, rel=1e-9)
    assert bench.equivalent_pole(math.pi, math.pi - lag) == pytest.approx(20e6, rel=1e-9)
    assert bench.equivalent_pole(-math.pi + 1e-9, math.pi - lag) == pytest.approx(20e6, rel=1e-6)
    assert not bench.equivalent_pole(0.0, -lag) == pytest.approx(40e6, rel=0.2)
    # a lead, no lag at all and a garbled phase fail
    for low, high in ((0.0, lag), (0.0, 0.0), (float("nan"), 0.0)):
        with pytest.raises(bench.measure.MeasurementError):
            bench.equivalent_pole(low, high)


def test_fit_pole_is_straight_between_points_and_flat_beyond():
    model = fit()
    with pytest.raises(bench.measure.MeasurementError):
        model.pole(0.35)
    for poles in (((0.2, 15e6), (0.35, 17e6), (0.5, 19e6)), ((0.5, 19e6), (0.2, 15e6), (0.35, 17e6))):
        model = bench.Fit(corner=Corner(), state={}, table=[], amplifier={}, converter={}, delay=0.0,
                          poles=poles)
        assert model.pole(0.275) == pytest.approx(16e6)
        assert model.pole(0.1) == pytest.approx(15e6) and model.pole(0.6) == pytest.approx(19e6)


def test_drift_speeds_put_the_fit_at_the_corner_temperature():
    cold, hot = bench.drift_speeds(-40.0)
    assert (cold, hot) == pytest.approx((1.0, 0.88))
    cold, hot = bench.drift_speeds(125.0)
    assert (cold, hot) == pytest.approx((1.12, 1.0))
    cold, hot = bench.drift_speeds(25.0)
    assert cold > 1.0 > hot and cold - hot == pytest.approx(0.12)


def test_held_codes_takes_each_held_code_and_skips_a_glitch():
    import numpy as np
    t = np.arange(0.0, 10.0, 0.5)
    levels = np.array([0.0] + [16] * 5 + [17.0, 24.2] + [24] * 6 + [27] * 4 + [19.6, 20])
    assert bench.held_codes(t, levels, 1.0) == [(0.5, 3.0, 16), (3.5, 7.0, 24), (7.0, 9.0, 27), (9.0, 9.5, 20)]
    # a code held shorter than least is its own stretch only where least allows it
    assert bench.held_codes(t, levels, 0.4)[:3] == [(0.0, 0.5, 0), (0.5, 3.0, 16), (3.0, 3.5, 17)]
    assert bench.held_codes(t, np.full(t.size, 16.0), 1.0) == [(0.0, 9.5, 16)]


def test_held_codes_fails_on_garbled_input():
    import numpy as np
    t = np.arange(0.0, 4.0, 1.0)
    for levels in (np.array([16.0, np.nan, 16.0, 16.0]), np.array([16.0, 16.0])):
        with pytest.raises(bench.measure.MeasurementError):
            bench.held_codes(t, levels, 1.0)
    with pytest.raises(bench.measure.MeasurementError):
        bench.held_codes(t, np.full(4, 16.0), 0.0)


def amplifier_rows():
    return [{"common_mode": 0.30, "gm_over_cc": 1.2e7, "zero_hz": -30e6, "offset_v": -20e-6, "gain": 6000.0},
            {"common_mode": 0.50, "gm_over_cc": 0.4e7, "zero_hz": -10e6, "offset_v": 40e-6, "gain": 4000.0}]


def test_the_deck_amplifier_takes_the_table_flat_beyond_its_ends():
    model = bench.Fit(corner=Corner(), state={}, table=[], amplifier={"rows": amplifier_rows()},
                      converter={}, delay=0.0)
    lines = bench.amplifier_lines(model)
    rate = next(line for line in lines if line.startswith("brate "))
    # gm1/Cc in 1/us, with the end rows repeated at the guards
    assert "pwl(v(holdcm), -1.0000, 12, 0.3000, 12, 0.5000, 4, 2.0000, 4)" in rate
    assert lines[0] == "bholdcm holdcm 0 v=(v(vx)+v(vy))/2"
    assert model.amplifier_at(0.40)["gm_over_cc"] == pytest.approx(0.8e7)
    assert model.amplifier_at(0.60)["gm_over_cc"] == pytest.approx(0.4e7)
    model.amplifier["rows"][1]["gain"] = float("nan")
    with pytest.raises(bench.measure.MeasurementError):
        bench.amplifier_lines(model)


def test_ratios_from_reads_a_comma_list_and_refuses_a_garbled_one():
    assert bench.ratios_from(None) == list(range(10, 17))
    assert bench.ratios_from("10") == [10]
    assert bench.ratios_from("16, 10") == [16, 10]
    for text in ("", "9", "17", "10,10", "ten", "10;11", "10.5"):
        with pytest.raises(measure.MeasurementError):
            bench.ratios_from(text)


def test_spread_shifts_run_evenly_from_one_end_to_the_other():
    shifts = bench.spread_shifts(12, 0.002)
    assert len(shifts) == 12
    assert shifts[0] == pytest.approx(-0.002) and shifts[-1] == pytest.approx(0.002)
    steps = [later - earlier for earlier, later in zip(shifts, shifts[1:])]
    assert steps == pytest.approx([0.004 / 11] * 11)
    assert bench.spread_shifts(3, 0.001) == pytest.approx([-0.001, 0.0, 0.001])
    for starts, shift in ((1, 0.002), (12, 0.0), (12, -0.002)):
        with pytest.raises(measure.MeasurementError):
            bench.spread_shifts(starts, shift)


def outcome(ratio, index, calibrated, bandwidth=None, margin=None, trim=9):
    return {"ratio": ratio, "index": index, "shift": 0.0, "calibrated": calibrated, "trim": trim,
            "bandwidth": bandwidth, "margin": margin}


def test_spread_summary_counts_misses_and_takes_the_extremes_in_either_order():
    first = outcome(10, 0, True, 0.70e6, 82.0, trim=9)
    second = outcome(10, 1, True, 0.85e6, 79.5, trim=10)
    missed = outcome(10, 2, False, 1.40e6, 76.0, trim=16)
    for order in ([first, second, missed], [missed, second, first]):
        summary = bench.spread_summary(order)
        assert summary["starts"] == 3 and summary["missed"] == 1
        assert summary["bandwidth_low"] == 0.70e6 and summary["bandwidth_high"] == 0.85e6
        assert summary["margin_low"] == 79.5
        assert summary["trims"] == [9, 10]


def test_spread_summary_fails_on_no_start_or_a_start_without_an_outcome():
    with pytest.raises(measure.MeasurementError):
        bench.spread_summary([])
    with pytest.raises(measure.MeasurementError):
        bench.spread_summary([outcome(10, 0, True, 0.7e6, 82.0), outcome(10, 1, None)])
    with pytest.raises(measure.MeasurementError):
        bench.spread_summary([{"ratio": 10, "index": 0}])


def test_print_spread_prints_each_ratio_and_the_missed_count(capsys):
    outcomes = [outcome(10, 0, True, 0.78e6, 81.3), outcome(10, 1, False, 1.338e6, 77.0, trim=16),
                outcome(11, 0, True, 0.80e6, 81.0)]
    whole = bench.print_spread(outcomes)
    text = capsys.readouterr().out
    assert whole["missed"] == 1
    assert "M 10: 2 starts, 1 missed" in text and "held at TRIM 16, 1.338 MHz there" in text
    assert "M 11: 1 starts, 0 missed" in text
    assert "spread_starts = 3\n" in text and "missed_starts = 1\n" in text


def test_workers_from_reads_a_count_and_refuses_a_garbled_one():
    assert bench.workers_from(None) == 1
    assert bench.workers_from("4") == 4
    for text in ("0", "", "four", "-2", "65"):
        with pytest.raises(measure.MeasurementError):
            bench.workers_from(text)
