import pytest

from benches import model as bench


def test_edge_phase_places_the_first_rising_edge():
    # d_osc rises where its phase passes 180 degrees
    assert bench.edge_phase(1e-9, 4e-9) == pytest.approx(90.0)
    assert bench.edge_phase(3e-9, 4e-9) == pytest.approx(270.0)
    assert bench.edge_phase(5e-9, 4e-9) == pytest.approx(90.0)
    assert bench.edge_phase(-1e-9, 4e-9) == pytest.approx(270.0)


class Corner:
    fref = 250e6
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
