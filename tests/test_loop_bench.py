import numpy as np
import pytest

from benches import loop
from celfvc import model
from celfvc.spice import Result


def stopped_run(vctrl_end):
    t = np.linspace(0.0, 40e-9, 5)
    return Result(name="settle", data={"time": t, "v(vctrl)": np.linspace(0.35, vctrl_end, 5)}, stopped=True)


def test_runaway_error_reads_the_fitted_curve_at_the_stop():
    params = model.Params(f0=4.0e9, v0=0.35, kv1=1.0, kv2=0.0, mdiv=16, fref=250e6)
    assert loop.runaway_figures(params, stopped_run(0.45)) == pytest.approx(10.0, rel=1e-4)
    assert loop.runaway_figures(params, stopped_run(0.25)) == pytest.approx(-10.0, rel=1e-4)


def test_runaway_needs_the_control_voltage():
    params = model.Params(f0=4.0e9, v0=0.35, kv1=1.0, kv2=0.0, mdiv=16, fref=250e6)
    with pytest.raises(KeyError):
        loop.runaway_figures(params, Result(name="settle", data={"time": np.zeros(3)}, stopped=True))


def test_settling_cap_holds_its_comparisons_at_eighteen_cycles():
    # a comparison takes 17 REF cycles, or 18 from some phases of DIV
    assert loop.settle_cycles() == 145
    assert loop.settle_cycles() >= 0.5 + loop.SETTLE_CAP * 18


def test_runaway_is_read_from_the_control_voltage_at_the_end():
    run = stopped_run(0.361)
    run.values["vctrl_start"] = 0.35
    assert loop.ran_away(run)
    run.values["vctrl_start"] = 0.352
    assert not loop.ran_away(run)
    falling = stopped_run(0.339)
    falling.values["vctrl_start"] = 0.35
    assert loop.ran_away(falling)
    with pytest.raises(KeyError):
        loop.ran_away(stopped_run(0.45))


def piece(times, vctrl, stopped=False):
    run = Result(name="piece", data={"time": np.array(times), "v(vctrl)": np.array(vctrl)}, stopped=stopped)
    return run


def test_joined_pieces_share_one_time_axis_and_drop_the_repeated_edge():
    first = piece([0.0, 1e-9, 2e-9], [0.30, 0.31, 0.32])
    second = piece([0.0, 1e-9, 3e-9], [0.32, 0.33, 0.34], stopped=True)
    run = loop.joined([(0.0, first), (2e-9, second)], 7.0)
    assert run.data["time"] == pytest.approx([0.0, 1e-9, 2e-9, 3e-9, 5e-9])
    assert run.data["v(vctrl)"] == pytest.approx([0.30, 0.31, 0.32, 0.33, 0.34])
    assert run.stopped and run.cpu_s == 7.0
    # the order of the pieces is the order of time: swapped offsets give a time axis that goes back
    swapped = loop.joined([(2e-9, first), (0.0, second)], 7.0)
    assert np.any(np.diff(swapped.data["time"]) < 0)


def test_joined_pieces_need_the_same_waves():
    first = piece([0.0, 1e-9], [0.30, 0.31])
    second = Result(name="piece", data={"time": np.array([0.0, 1e-9])})
    with pytest.raises(KeyError):
        loop.joined([(0.0, second), (1e-9, first)], 1.0)


class Fref:
    fref = 250e6


def test_restart_deck_leaves_sources_and_internal_nodes_alone():
    levels = {"time": 4e-8, "vdd": 0.7, "refsrc": 0.7, "phase": 160.25, "xconv.vx": 0.39,
              "n.xconv.xfvc.nnint#t": 0.1, "vip#branch": -1e-4, "ref": 0.7, "t4s": 0.0}
    deck = loop.restart_deck(Fref(), {"f0": 4e9, "v0": 0.35, "kv1": 1.0, "kv2": 0.0}, levels)
    text = "\n".join(deck)
    # the restart starts in the first piece's phase of REF, high and falling 1 ns later
    assert ".param phase0=160.25" in text and ".param refhigh=1" in text and ".param refdelay=1e-09" in text
    ics = " ".join(line for line in deck if line.startswith(".ic"))
    assert "v(xconv.vx)=0.390000000" in ics and "v(ref)=0.700000000" in ics
    for name in ("vdd", "refsrc", "phase", "#", "time", "t4s"):
        assert f"v({name}" not in ics


def test_held_nodes_leave_the_whole_decks_sources_alone():
    levels = {"time": 8e-9, "vdd": 0.7, "vbench": 0.7, "b2s": 0.0, "ss": 0.7, "ckout": 0.3,
              "xdut.xclock.xring.p1": 0.5, "vip#branch": -1e-4}
    nodes = loop.held_nodes(levels, loop.DECKS / "loop_whole.sp")
    assert nodes == {"ckout": 0.3, "xdut.xclock.xring.p1": 0.5}


class FailingOnce:
    def __init__(self, folder, text):
        self.folder, self.text, self.bodies = folder, text, []

    def __call__(self, corner, name, body, **options):
        self.bodies.append(body)
        if len(self.bodies) == 1:
            (self.folder / f"{name}.log").write_text(self.text)
            raise loop.spice.SimulationError(f"{name}: ngspice failed")
        return Result(name=name)


class Folder:
    def __init__(self, path):
        self.folder = path


def test_a_failed_operating_point_is_repeated_with_more_iterations(tmp_path, monkeypatch):
    runner = FailingOnce(tmp_path, "Error: The operating point could not be simulated successfully.\n")
    monkeypatch.setattr(loop.spice, "run", runner)
    loop.run_deck(Folder(tmp_path), "settle", "\n".join(["r1 a 0 1k", loop.TRAN, ".tran 1p 1n"]))
    assert len(runner.bodies) == 2
    assert loop.TRAN + loop.ITERATIONS in runner.bodies[1].split("\n")
    assert loop.TRAN in runner.bodies[0].split("\n")


def test_a_stall_after_the_operating_point_is_not_repeated(tmp_path, monkeypatch):
    runner = FailingOnce(tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 3.8e-08\n")
    monkeypatch.setattr(loop.spice, "run", runner)
    with pytest.raises(loop.spice.SimulationError):
        loop.run_deck(Folder(tmp_path), "settle", "\n".join([loop.TRAN, ".tran 1p 1n"]))
    assert len(runner.bodies) == 1


class FailingTwice:
    """Two runs without an operating point, then the warm run and the last run."""

    def __init__(self, folder):
        self.folder, self.calls = folder, []

    def __call__(self, corner, name, body, **options):
        self.calls.append((name, body, options))
        if len(self.calls) <= 2:
            (self.folder / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise loop.spice.SimulationError(f"{name}: ngspice failed")
        if name.endswith("_warm"):
            return Result(name=name, data={"time": np.array([0.0, 1e-12]), "a": np.array([0.25, 0.3]),
                                           "b": np.array([0.5, 0.5]), "vdd#branch": np.array([-1e-4, -1e-4])})
        return Result(name=name)


def test_an_operating_point_that_fails_twice_starts_from_the_warm_one(tmp_path, monkeypatch):
    runner = FailingTwice(tmp_path)
    monkeypatch.setattr(loop.spice, "run", runner)
    body = "\n".join(["r1 a b 1k", ".ic v(b)=0.5", loop.TRAN, ".tran 1p 1n"])
    loop.run_deck(Folder(tmp_path), "settle", body, includes=["spice/fll_core.sp"])
    names = [name for name, _, _ in runner.calls]
    assert names == ["settle", "settle", "settle_warm", "settle"]
    warm = runner.calls[2]
    assert warm[1].endswith(f".temp {loop.WARM:g}") and warm[2]["includes"] == ["spice/fll_core.sp"]
    last = runner.calls[3][1].split("\n")
    # the held node keeps its .ic, the free one starts at its warm level
    assert last[0] == ".nodeset v(a)=0.250000000"
    assert loop.TRAN + loop.ITERATIONS in last


def phase_waves(begin, end, t):
    """DIV rising at begin and every 4 ns, PHY high until end, VY stepping down 1 mV a DIV period
    with VX following a quarter of it, and VCTRL falling 0.1 mV a nanosecond after end."""
    div = np.where(((t - begin) % 4e-9 < 2e-9) & (t >= begin), 0.7, 0.0)
    phy = np.where(t < end, 0.7, 0.0)
    steps = np.clip(np.floor((t - begin) / 4e-9), 0, 8)
    vy = 0.40 - 1e-3 * steps
    vx = 0.40 - 0.25e-3 * steps
    vctrl = 0.35 - 0.1e6 * np.clip(t - end, 0, None)
    return div, phy, vx, vy, vctrl


def test_first_phase_runs_from_the_first_div_edge_to_phy_falling():
    t = np.linspace(0.0, 48e-9, 48001)
    div, phy, vx, vy, vctrl = phase_waves(3e-9, 35.1e-9, t)
    phase = loop.first_phase(t, phy, div, vx, vy, vctrl, 0.35)
    assert phase["begin"] == pytest.approx(3e-9, abs=2e-12)
    assert phase["end"] == pytest.approx(35.1e-9, abs=2e-12)
    assert phase["dvy"] == pytest.approx(-8e-3, abs=1e-6)
    assert phase["dvx"] == pytest.approx(-2e-3, abs=1e-6)
    assert phase["dvctrl"] == pytest.approx(0.0, abs=1e-7)


def test_first_phase_needs_its_start_and_its_end():
    t = np.linspace(0.0, 48e-9, 4801)
    div, phy, vx, vy, vctrl = phase_waves(3e-9, 35.1e-9, t)
    with pytest.raises(loop.measure.MeasurementError):
        loop.first_phase(t, phy, np.zeros_like(t), vx, vy, vctrl, 0.35)
    with pytest.raises(loop.measure.MeasurementError):
        loop.first_phase(t, np.full_like(t, 0.7), div, vx, vy, vctrl, 0.35)
    # PHY falling before DIV's first edge belongs to no Y phase of the run
    with pytest.raises(loop.measure.MeasurementError):
        loop.first_phase(t, np.where(t < 2e-9, 0.7, 0.0), div, vx, vy, vctrl, 0.35)


def test_trajectory_aligns_both_runs_on_their_y_phase():
    t = np.linspace(0.0, 48e-9, 4801)
    div, phy, vx, vy, vctrl = phase_waves(3e-9, 35.1e-9, t)
    run = {"time": t, "v(vctrl)": vctrl}
    # the model starts its Y phase 1 ns later and falls twice as fast
    model_t = np.linspace(0.0, 49e-9, 4901)
    _, model_phy, _, _, model_vctrl = phase_waves(4e-9, 36.1e-9, model_t)
    model_vctrl = 0.35 + 2 * (model_vctrl - 0.35)
    model_run = {"time": model_t, "v(vctrl)": model_vctrl, "v(phy)": model_phy}
    rows = loop.trajectory(run, 3e-9, model_run, 4e-9, 0.7)
    assert len(rows) == 1
    when, transistor, behavioural = rows[0]
    assert when == pytest.approx(32.1e-9, abs=2e-11)
    assert transistor == pytest.approx(0.0, abs=1e-9)
    # a later end of the model's phase reads both at the same time into the phase
    model_phy = np.where((model_t < 36.1e-9) | (model_t > 40e-9), 0.7, 0.0)
    rows = loop.trajectory(run, 3e-9, dict(model_run, **{"v(phy)": model_phy}), 4e-9, 0.7)
    when, transistor, behavioural = rows[1]
    assert when == pytest.approx(36.0e-9, abs=2e-11)
    assert behavioural == pytest.approx(2 * transistor, rel=1e-3)
    assert transistor == pytest.approx(-0.39e-3, rel=1e-2)


def test_trajectory_needs_a_model_phase_inside_the_run():
    t = np.linspace(0.0, 48e-9, 4801)
    div, phy, vx, vy, vctrl = phase_waves(3e-9, 35.1e-9, t)
    model_run = {"time": t, "v(vctrl)": vctrl, "v(phy)": np.full_like(t, 0.7)}
    with pytest.raises(loop.measure.MeasurementError):
        loop.trajectory({"time": t, "v(vctrl)": vctrl}, 3e-9, model_run, 3e-9, 0.7)
    with pytest.raises(KeyError):
        loop.trajectory({"time": t}, 3e-9, dict(model_run, **{"v(phy)": phy}), 3e-9, 0.7)


def test_pieces_restart_at_the_last_whole_period_before_a_stall(monkeypatch):
    period = 4e-9
    calls = []

    def piece(corner, name, deck, cycles, period_, limit, stops, waves, includes):
        calls.append((name, deck[0], cycles, limit))
        t = np.linspace(0.0, cycles * period, 4 * cycles + 1)
        run = Result(name=name, data={"time": t, "v(vctrl)": np.full(t.size, float(len(calls)))})
        run.values["states"] = [{"row": row} for row in range(cycles + 1)]
        if len(calls) == 1:
            stop = t <= 5.4 * period
            run.data = {key: values[stop] for key, values in run.data.items()}
            return run, 5.4 * period
        return run, None

    monkeypatch.setattr(loop, "piece_run", piece)
    restarts = []

    def restart(levels):
        restarts.append(levels["row"])
        return [f"restart from {levels['row']}", loop.TRAN]

    run = loop.pieces(None, "whole", ["first", loop.TRAN], restart, 12, period, ("5p", "20p"), [], [])
    # the stall at 5.4 periods restarts from period 4, under gear to period 7, then trap to 12
    assert [call[0] for call in calls] == ["whole", "whole_restart_1", "whole_restart_2"]
    assert [call[2] for call in calls] == [12, 3, 5]
    assert [call[3] for call in calls] == ["5p", "20p", "5p"]
    assert restarts == [4, 3]
    assert run.data["time"][-1] == pytest.approx(12 * period)
    assert np.all(np.diff(run.data["time"]) > 0)


def test_initial_error_reads_the_first_two_div_periods():
    period = 4e-9
    fast = period / 1.016
    edges = np.concatenate((0.5e-9 + fast * np.arange(3), 0.5e-9 + 2 * fast + period * np.arange(1, 6)))
    t = np.arange(0.0, edges[-1] + 1e-9, 1e-12)
    div = np.zeros_like(t)
    for edge in edges:
        div[(t >= edge) & (t < edge + 0.5e-9)] = 0.7
    assert loop.initial_error(t, div, 0.35, period) == pytest.approx(0.016, abs=2e-4)
    slow = np.zeros_like(t)
    for edge in 0.5e-9 + period * 1.01 * np.arange(5):
        slow[(t >= edge) & (t < edge + 0.5e-9)] = 0.7
    assert loop.initial_error(t, slow, 0.35, period) == pytest.approx(1 / 1.01 - 1, abs=2e-4)


def test_initial_error_needs_three_div_edges():
    t = np.linspace(0.0, 10e-9, 1001)
    div = np.where((t > 1e-9) & (t < 2e-9), 0.7, 0.0)
    with pytest.raises(loop.measure.MeasurementError):
        loop.initial_error(t, div, 0.35, 4e-9)


def comparison_piece(start, stop, period, errors):
    """PHY falling every 17 periods from half a period in, and the phase of an oscillator whose
    error over each comparison is the next of errors (in %)."""
    t = np.arange(start, stop + 1e-15, period / 40)
    errors = list(errors) + [errors[-1]] * 4
    ends = 0.5 * period + 17 * period * np.arange(-1, len(errors) + 1)
    steps = 16 * 17 * (1 + np.array([errors[0]] + errors) / 100)
    phase_at_ends = 10.0 - steps[0] + np.concatenate(([0.0], np.cumsum(steps)))
    phase = np.interp(t, ends, phase_at_ends)
    offset = (t - 0.5 * period) % (17 * period)
    phy = np.where(offset < 8.5 * period, 0.0, 0.7)
    return Result(name="piece", data={"time": t - start, "v(phy)": phy, "v(phase)": phase})


def test_settle_progress_counts_the_comparisons_and_the_lock():
    period, target = 4e-9, 4e9
    errors = [0.40, 0.28, 0.19, 0.13, 0.09, 0.065]
    run = comparison_piece(0.0, 104 * period, period, errors)
    ends, measured, held = loop.settle_progress(run, 0.35, target)
    assert ends / period == pytest.approx(0.5 + 17 * np.arange(7), abs=1 / 40)
    assert measured == pytest.approx(errors, abs=2e-3)
    assert held == 2
    # one comparison fewer: the last correction below 0.05 % is not yet repeated
    short = comparison_piece(0.0, 87 * period, period, errors)
    assert loop.settle_progress(short, 0.35, target)[2] == 1
    # a fast start reads the same count as a slow one
    assert loop.settle_progress(comparison_piece(0.0, 104 * period, period, [-e for e in errors]),
                                0.35, target)[2] == 2


def test_settle_progress_needs_the_phase_and_phy():
    run = comparison_piece(0.0, 40 * 4e-9, 4e-9, [0.4, 0.3])
    del run.data["v(phase)"]
    with pytest.raises(KeyError):
        loop.settle_progress(run, 0.35, 4e9)


def test_settle_extent_reaches_past_an_eighteen_cycle_comparison():
    period = 4e-9
    # first segment: four comparisons of up to 18 cycles from the preset Y phase's end at 8.5
    assert loop.settle_extent([8.5 * period], 0, period) + loop.LOCK_TAIL * 18 == 81
    assert loop.settle_extent(np.array([0.5, 17.5, 34.5, 51.5, 68.5]) * period, 73, period) == 14
    assert loop.settle_extent(np.array([68.5, 86.5]) * period, 87, period) == 18
    assert loop.settle_extent(np.array([68.5, 85.5]) * period, 87, period) == 17
    with pytest.raises(loop.measure.MeasurementError):
        loop.settle_extent(np.zeros(0), 81, period)


def test_settle_done_waits_for_the_count_over_four_comparisons_or_the_cap():
    assert not loop.settle_done([0.3, 0.04, 0.03], 2, 52)
    assert loop.settle_done([0.4, 0.3, 0.04, 0.03], 2, 73)
    assert not loop.settle_done([0.4, 0.3, 0.2, 0.1, 0.05], 1, 87)
    assert not loop.settle_done([0.4] * 7, 0, 120)
    assert loop.settle_done([0.4] * 8, 0, 140)
    assert loop.settle_done([0.4] * 5, 0, 145)


def test_div_source_steps_each_window_from_the_reference_fall():
    corner = type("Corner", (), {"fref": 250e6, "vdd": 0.7})()
    line, rises = loop.div_source(corner, (0, -1, 1))
    period, step = 4e-9, loop.SLOPE_STEP
    assert rises[0] == pytest.approx(1e-9, abs=1e-15)
    assert np.diff(rises) == pytest.approx([period, period * (1 - step), period * (1 + step)], abs=1e-15)
    values = [float(value) for value in line[line.index("(") + 1:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    assert times[:-1][np.diff(levels) > 0] == pytest.approx(rises, abs=1e-15)
    assert np.diff(times)[np.diff(levels) > 0] == pytest.approx(30e-12, abs=1e-15)
    assert levels[0] == 0.0 and levels.max() == pytest.approx(0.7)


def test_points_above_the_range_keep_its_spacing_up_to_the_supply():
    points = [0.20, 0.275, 0.35, 0.425, 0.50]
    assert loop.points_above(points, 0.665) == pytest.approx([0.575, 0.65])
    assert loop.points_above(points, 0.70) == pytest.approx([0.575, 0.65, 0.70])
    assert loop.points_above(points, 0.52) == pytest.approx([0.52])


def test_nearest_rows_come_in_order_of_control_voltage():
    rows = [(0, 0.20, 1.0), (0, 0.35, 2.0), (0, 0.50, 3.0), (0, 0.575, 3.5), (0, 0.65, 4.0)]
    assert loop.nearest_rows(rows, 0.60, 3) == [rows[2], rows[3], rows[4]]
    assert loop.nearest_rows(rows[::-1], 0.30, 2) == [rows[0], rows[1]]


def ring_table(curves, calls):
    """A stand-in for the vco bench's tuning table: each band's frequency is a line in VCTRL."""
    def table(corner, bands, points, initial=None):
        calls.append((bands[0], list(points)))
        offset, slope = curves[bands[0]]
        return [(bands[0], v, offset + slope * v) for v in points], []
    return table


class FitCorner:
    fref = 250e6
    vdd = 0.665
    name = "ss_0v665_125c"


def test_fit_measures_band_zero_above_the_range_when_it_falls_short(monkeypatch):
    calls = []
    # band 0 reaches 3.9 GHz at 0.5 V and 4.0 GHz at 0.54 V
    curves = {2: (1.0e9, 2.0e9), 1: (1.5e9, 2.5e9), 0: (2.65e9, 2.5e9)}
    monkeypatch.setattr(loop.vco, "tuning_table", ring_table(curves, calls))
    monkeypatch.setattr(loop, "vco_initial", lambda state: "")
    band, oscillator, rows = loop.fit_oscillator(FitCorner(), {})
    assert band == 0
    assert calls[-1] == (0, [0.575, 0.65])
    assert oscillator["v0"] == pytest.approx(0.54, abs=1e-6)
    assert oscillator["f0"] == pytest.approx(4.0e9, rel=1e-6)
    assert oscillator["kv1"] == pytest.approx(2.5e9 / 4.0e9, rel=1e-6)
    assert len(rows) == len(loop.vco.VCTRL_POINTS) + 2


def test_fit_inside_the_range_measures_no_point_above_it(monkeypatch):
    calls = []
    curves = {2: (1.0e9, 2.0e9), 1: (2.0e9, 4.0e9)}
    monkeypatch.setattr(loop.vco, "tuning_table", ring_table(curves, calls))
    monkeypatch.setattr(loop, "vco_initial", lambda state: "")
    band, oscillator, rows = loop.fit_oscillator(FitCorner(), {})
    assert band == 1 and [call[0] for call in calls] == [2, 1]
    assert oscillator["v0"] == pytest.approx(0.5, abs=1e-6)
    assert len(rows) == len(loop.vco.VCTRL_POINTS)


def test_fit_fails_where_band_zero_stays_short_up_to_the_supply(monkeypatch):
    curves = {2: (1.0e9, 2.0e9), 1: (1.5e9, 2.5e9), 0: (2.0e9, 2.5e9)}
    monkeypatch.setattr(loop.vco, "tuning_table", ring_table(curves, []))
    monkeypatch.setattr(loop, "vco_initial", lambda state: "")
    with pytest.raises(loop.measure.MeasurementError, match="does not rise through 4.000 GHz"):
        loop.fit_oscillator(FitCorner(), {})
