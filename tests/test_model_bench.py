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
