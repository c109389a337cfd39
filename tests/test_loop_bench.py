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


def test_settling_run_lasts_two_time_constants_and_a_margin(monkeypatch):
    params = model.Params(fref=250e6)
    monkeypatch.setattr(loop.model, "loop_gain", lambda p: 1.0 / (50.2 * p.period))
    monkeypatch.setattr(loop, "SETTLE_CYCLES", None)
    assert loop.settle_cycles(params) == 101 + loop.SETTLE_MARGIN
    monkeypatch.setattr(loop, "SETTLE_CYCLES", "80")
    assert loop.settle_cycles(params) == 80
