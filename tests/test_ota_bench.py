import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import ota
from celfvc.measure import MeasurementError
from celfvc.spice import Result

ROOT = Path(__file__).resolve().parent.parent
LEVELS = {"vbn": 0.26, "vbc": 0.45, "vpre": 0.35}
SWING = 0.33


def held_input(level, gain):
    """Input difference that holds OUT at level on a tanh transfer of small-signal gain."""
    return SWING / abs(gain) * np.arctanh((level - 0.35) / SWING) * np.sign(gain)


class Sweep:
    def __init__(self, gain, offset=0.2e-3, spoil=False):
        self.gain, self.offset, self.spoil = gain, offset, spoil

    def __call__(self, corner, name, body, save=(), analysis=None, **options):
        words = analysis.split()
        start, stop, step = (float(word) for word in words[2:5])
        inp = np.arange(start, stop + step / 2, step)
        inn = np.full_like(inp, 0.30)
        out = 0.35 + SWING * np.tanh(abs(self.gain) * (inp - inn - self.offset) / SWING) * np.sign(self.gain)
        if self.spoil:
            out[len(out) // 2] = np.nan
        return Result(name=name, data={"v(out)": out, "v(inp)": inp, "v(inn)": inn,
                                       "i(vdda)": np.full_like(inp, -100e-6)})


def worst_segment(gain):
    levels = ota.OUT_LEVELS
    inputs = [held_input(level, gain) for level in levels]
    return min(np.diff(levels) / np.diff(inputs))


@pytest.mark.parametrize("gain", [5000.0, -5000.0, 2500.0])
def test_transfer_gain_follows_the_input_pair(monkeypatch, gain):
    monkeypatch.setattr(ota.spice, "run", Sweep(gain))
    static = ota.transfer(None, LEVELS, 0.30, "test")
    assert static["gain"] == pytest.approx(worst_segment(gain), rel=2e-3)
    assert np.sign(static["gain"]) == np.sign(gain)
    assert static["offset_v"] == pytest.approx(0.2e-3, abs=2e-6)


def test_transfer_rejects_a_garbled_sweep(monkeypatch):
    monkeypatch.setattr(ota.spice, "run", Sweep(5000.0, spoil=True))
    with pytest.raises(MeasurementError):
        ota.transfer(None, LEVELS, 0.30, "test")


class Response:
    def __init__(self, sign, rate=1.1e7, zero=-20e6, pole=300.0):
        self.sign, self.rate, self.zero, self.pole = sign, rate, zero, pole

    def __call__(self, corner, name, body, save=(), analysis=None, **options):
        frequency = np.logspace(4, 7, 61)
        s = 2j * np.pi * frequency
        gain = self.sign * self.rate * (1 + s / (2 * np.pi * self.zero)) / (s + 2 * np.pi * self.pole)
        return Result(name=name, data={"frequency": frequency, "real(v(out))": gain.real,
                                       "imag(v(out))": gain.imag, "real(v(inp))": np.ones_like(frequency),
                                       "imag(v(inp))": np.zeros_like(frequency)})


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_response_reads_the_same_dynamics_for_either_sign(monkeypatch, sign):
    monkeypatch.setattr(ota.spice, "run", Response(sign))
    dynamic = ota.response(None, LEVELS, 0.30, {"offset_v": 0.0}, "test")
    assert dynamic["gm_over_cc"] == pytest.approx(1.1e7, rel=0.02)
    assert dynamic["zero_hz"] == pytest.approx(-20e6, rel=0.05)


def test_swapped_input_patch_applies_to_the_amplifier():
    patch = ROOT / "tests/cases/faults/ota_inputs_swapped.patch"
    check = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert check.returncode == 0, check.stderr
