import math
from dataclasses import replace

import numpy as np
import pytest

from celfvc import dynamics, model
from celfvc.measure import MeasurementError

PARAMS = model.Params(gm_over_cc=2.2e7, dc_gain=7000.0, tau=0.6e-9, tau1=0.3e-9, c1=120e-15,
                      c2=100e-15, ich=12.8e-6)


def loop_of(params, **changes):
    vctrl = model.lock_vctrl(params)
    kvf = params.kvco(vctrl) / float(params.frequency(vctrl))
    base = dynamics.Loop(kvf=kvf, gm_over_cc=params.gm_over_cc, dc_gain=params.dc_gain,
                         zero_hz=math.inf, slope=params.ramp_slope, period=params.period,
                         share=params.share, tau1=params.tau1, tau=params.tau)
    return replace(base, **changes)


LOOP = loop_of(PARAMS)


# transfer function

def test_open_loop_matches_the_python_model_without_zero_or_delay():
    for freq in (1e5, 7e5, 3e6):
        ours = dynamics.open_loop(LOOP, freq, 0.5 * PARAMS.period)
        theirs = model.open_loop(PARAMS, freq, 0.5 * PARAMS.period)
        assert ours == pytest.approx(theirs, rel=1e-9)


def test_open_loop_is_an_integrator_well_below_crossover():
    freq = LOOP.gain / (2 * math.pi) / 50
    value = dynamics.open_loop(LOOP, freq, 0.5 * PARAMS.period)
    assert abs(value) == pytest.approx(LOOP.gain / (2 * math.pi * freq), rel=0.02)
    assert math.degrees(np.angle(value)) == pytest.approx(-90, abs=3)


def test_margins_follow_the_python_model():
    bandwidth, margin = dynamics.margins(LOOP)
    assert bandwidth == pytest.approx(model.bandwidth_hz(PARAMS), rel=1e-6)
    assert margin == pytest.approx(model.phase_margin_deg(PARAMS), abs=1e-6)


def test_bandwidth_doubles_with_the_amplifier():
    single = dynamics.margins(LOOP)[0]
    double = dynamics.margins(replace(LOOP, gm_over_cc=2 * LOOP.gm_over_cc))[0]
    assert 1.7 < double / single < 2.1


def test_trim_scales_the_ramp():
    assert dynamics.with_trim(LOOP, 24, 16).slope == pytest.approx(1.5 * LOOP.slope)
    with pytest.raises(MeasurementError):
        dynamics.with_trim(LOOP, 0, 16)


def test_zero_sign_moves_the_margin_both_ways():
    margin = dynamics.margins(LOOP)[1]
    lead = dynamics.margins(replace(LOOP, zero_hz=5e6))[1]
    lag = dynamics.margins(replace(LOOP, zero_hz=-5e6))[1]
    assert lead > margin + 5 and lag < margin - 5


def test_margin_is_the_worst_over_the_lags():
    worst = dynamics.margins(LOOP)[1]
    lags = PARAMS.period * (np.arange(dynamics.LAGS) + 0.5) / dynamics.LAGS
    each = [dynamics.crossing(LOOP, lag)[1] for lag in lags]
    assert worst == pytest.approx(min(each))
    assert max(each) > worst


def test_delay_costs_margin():
    late = replace(LOOP, delay=0.4 * PARAMS.period)
    assert dynamics.crossing(late, 0.1 * PARAMS.period)[1] != dynamics.crossing(LOOP, 0.1 * PARAMS.period)[1]


def test_timing_gives_seventeen_or_eighteen_cycles():
    lengths = {round(dynamics.timing(LOOP, lag)[2] / PARAMS.period)
               for lag in PARAMS.period * np.linspace(0.01, 0.99, 40)}
    assert lengths <= {17, 18} and 17 in lengths


def test_loop_refuses_bad_figures():
    with pytest.raises(MeasurementError):
        replace(LOOP, kvf=-1.0)
    with pytest.raises(MeasurementError):
        replace(LOOP, share=1.2)
    with pytest.raises(MeasurementError):
        replace(LOOP, slope=float("nan"))
    with pytest.raises(MeasurementError):
        replace(LOOP, tau=2 * PARAMS.period)


# relock time

def decay(start, stop, target, first_error, tau):
    t = np.linspace(0, stop, 4001)
    value = np.where(t < start, target * (1 + first_error),
                     target * (1 + first_error * np.exp(-(t - start) / tau)))
    return t, value


def test_settle_time_known_answer():
    t, value = decay(1e-6, 10e-6, 3.25e9, 0.05, 0.5e-6)
    assert dynamics.settle_time(t, value, 3.25e9, 0.005, 1e-6) == pytest.approx(0.5e-6 * math.log(10), rel=0.01)


def test_settle_time_from_below_and_above():
    above = dynamics.settle_time(*decay(1e-6, 10e-6, 3.25e9, 0.05, 0.5e-6), 3.25e9, 0.005, 1e-6)
    below = dynamics.settle_time(*decay(1e-6, 10e-6, 3.25e9, -0.05, 0.5e-6), 3.25e9, 0.005, 1e-6)
    assert above == pytest.approx(below, rel=0.01)


def test_settle_time_takes_the_last_exit():
    t = np.linspace(0, 4e-6, 4001)
    value = np.full_like(t, 1.0)
    value[(t > 2e-6) & (t < 2.5e-6)] = 1.02
    assert dynamics.settle_time(t, value, 1.0, 0.005, 0.0) == pytest.approx(2.5e-6, abs=2e-9)


def test_settle_time_refuses_a_value_that_ends_outside():
    t, value = decay(1e-6, 2e-6, 3.25e9, 0.05, 2e-6)
    with pytest.raises(MeasurementError):
        dynamics.settle_time(t, value, 3.25e9, 0.005, 1e-6)


def test_settle_time_refuses_garbled_input():
    t, value = decay(1e-6, 10e-6, 3.25e9, 0.05, 0.5e-6)
    value[100] = np.nan
    with pytest.raises(MeasurementError):
        dynamics.settle_time(t, value, 3.25e9, 0.005, 1e-6)
    with pytest.raises(MeasurementError):
        dynamics.settle_time(t[::-1], value, 3.25e9, 0.005, 1e-6)
    with pytest.raises(MeasurementError):
        dynamics.settle_time(t, value, 3.25e9, 0.005, 20e-6)


# overshoot and its second-order margin

def test_overshoot_known_answer_both_signs():
    assert dynamics.overshoot_pct([1.0, 0.2, -0.1, 0.02]) == pytest.approx(10.0)
    assert dynamics.overshoot_pct([-1.0, -0.2, 0.1, -0.02]) == pytest.approx(10.0)
    assert dynamics.overshoot_pct([2.0, 0.5, 0.1, 0.01]) == 0.0


def test_overshoot_refuses_short_or_flat_input():
    with pytest.raises(MeasurementError):
        dynamics.overshoot_pct([1.0, 0.5])
    with pytest.raises(MeasurementError):
        dynamics.overshoot_pct([0.0, 0.5, 0.2])
    with pytest.raises(MeasurementError):
        dynamics.overshoot_pct([1.0, float("nan"), 0.2])


def test_second_order_margin_known_points():
    assert dynamics.second_order_margin(0.0) == pytest.approx(76.35, abs=0.05)
    # damping 0.5: 16.3 % overshoot and 51.8 degrees
    assert dynamics.second_order_margin(16.303) == pytest.approx(51.83, abs=0.1)
    assert dynamics.second_order_margin(5.0) > dynamics.second_order_margin(20.0)
    with pytest.raises(MeasurementError):
        dynamics.second_order_margin(-1.0)


# log filters and code reading of the model bench

def test_pauses_of_the_deck_are_told_from_an_abort():
    from benches import model as bench
    paused = ("1 : condition met: stop  when v(caldone) > 0.35\ndoAnalyses: pause requested\n\n"
              "run simulation interrupted\n2 : condition met: stop  when time > 6e-05\n"
              "doAnalyses: pause requested\n\nsimulation interrupted\n")
    rest, count = bench.PAUSE.subn("", paused)
    assert count == len(bench.STOP.findall(paused)) == 2
    assert not spice_fatal(rest)
    aborted = "doAnalyses: TRAN:  Timestep too small\nrun simulation interrupted\n"
    assert bench.PAUSE.subn("", aborted)[1] == 0


def test_only_the_shim_reversal_line_is_counted():
    from benches import model as bench
    text = ("Error: time reversal (1.052e-06->1.051919949e-06) in Icarus Shim VPI!\n"
            "Error: no such vector v(x)\n")
    rest, count = bench.REVERSAL.subn("", text)
    assert count == 1 and spice_fatal(rest)


def test_code_at_reads_msb_first():
    from benches import model as bench
    t = np.array([0.0, 1.0])
    data = {"time": t, "v(b2)": np.array([0.7, 0.7]), "v(b1)": np.array([0.0, 0.0]),
            "v(b0)": np.array([0.7, 0.0])}
    assert bench.code_at(data, 0.0, bench.BAND, 0.7) == 5
    assert bench.code_at(data, 1.0, bench.BAND, 0.7) == 4


def spice_fatal(text):
    from celfvc import spice
    return bool(spice.FATAL.search(text))


def test_second_order_overshoot_inverts_the_margin():
    assert dynamics.second_order_overshoot(80.0) == 0.0
    assert dynamics.second_order_overshoot(110.0) == 0.0
    assert dynamics.second_order_overshoot(51.83) == pytest.approx(16.3, abs=0.1)
    for overshoot in (1.0, 5.0, 20.0):
        margin = dynamics.second_order_margin(overshoot)
        assert dynamics.second_order_overshoot(margin) == pytest.approx(overshoot, rel=1e-3)
    with pytest.raises(MeasurementError):
        dynamics.second_order_overshoot(float("nan"))


def test_bias_pole_costs_its_phase_at_crossover():
    bandwidth, margin = dynamics.margins(LOOP)
    pole = 30e6
    _, slower = dynamics.margins(replace(LOOP, pole_hz=pole))
    # a single pole lags atan(f/p) at the crossover, about 1.4 degrees here
    assert margin - slower == pytest.approx(math.degrees(math.atan(bandwidth / pole)), rel=0.05)
    _, faster = dynamics.margins(replace(LOOP, pole_hz=3 * pole))
    assert slower < faster < margin
    # the Python model carries the same pole
    assert slower == pytest.approx(model.phase_margin_deg(replace(PARAMS, pole_hz=pole)), abs=1e-6)
    for bad in (0.0, -30e6, float("nan")):
        with pytest.raises(MeasurementError):
            replace(LOOP, pole_hz=bad)
