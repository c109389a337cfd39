import pytest

from benches import divider


class Corner:
    vdd = 0.665


def test_ring_top_is_band_zero_with_vctrl_at_the_supply(monkeypatch):
    calls = []

    def table(corner, bands, points, initial=None):
        calls.append((bands, points))
        return [(bands[0], points[0], 4.2e9)], [(bands[0], points[0], 1e-4)]

    monkeypatch.setattr(divider.vco, "tuning_table", table)
    assert divider.ring_top(Corner()) == pytest.approx(4.2e9)
    assert calls == [([0], [0.665])]


def test_ring_top_fails_with_the_tuning_run(monkeypatch):
    def table(corner, bands, points, initial=None):
        raise divider.spice.SimulationError("vco_band0: no whole run at VCTRL 0.665 V under trap or gear")

    monkeypatch.setattr(divider.vco, "tuning_table", table)
    with pytest.raises(divider.spice.SimulationError):
        divider.ring_top(Corner())
