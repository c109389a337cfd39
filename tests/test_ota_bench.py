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


class Table:
    """Both decks of common_mode_table: each wrdata line writes what the last analysis gave."""

    def __init__(self, folder, rate, offset, skip=None):
        self.folder, self.rate, self.offset, self.skip = folder, rate, offset, skip
        self.balanced = []

    def __call__(self, corner, name, body, save=(), analysis=None, **options):
        inn = inp = None
        data = {}
        for line in analysis.splitlines():
            words = line.split()
            if words[:2] == ["alter", "vinn"]:
                inn = float(words[-1])
            elif words[:2] == ["alter", "vinp"]:
                inp = float(words[-1])
                self.balanced.append(inp - inn)
            elif words[0] == "dc":
                start, stop, step = (float(word) for word in words[2:5])
                swept = np.arange(start, stop + step / 2, step)
                held = np.full_like(swept, inn)
                out = 0.35 + SWING * np.tanh(5000.0 * (swept - held - self.offset(inn)) / SWING)
                data = {"v(out)": out, "v(inp)": swept, "v(inn)": held, "i(vdda)": np.full_like(swept, -1e-4)}
            elif words[0] == "ac":
                frequency = np.logspace(4, 7, 61)
                s = 2j * np.pi * frequency
                gain = self.rate(inn) * (1 + s / (2 * np.pi * -20e6)) / (s + 2 * np.pi * 300.0)
                data = {"frequency": frequency, "real(v(out))": gain.real, "imag(v(out))": gain.imag,
                        "real(v(inp))": np.ones_like(frequency), "imag(v(inp))": np.zeros_like(frequency)}
            elif words[0] == "wrdata" and words[1] != self.skip:
                names = list(data)
                rows = np.column_stack([data[key] for key in names])
                np.savetxt(words[1], rows, header=" ".join(names), comments="")
        return Result(name=name, cpu_s=1.0)


class Folder:
    def __init__(self, path):
        self.folder = path


def test_common_mode_table_reads_every_common_mode(monkeypatch, tmp_path):
    run = Table(tmp_path, rate=lambda mode: 2e7 - 2e7 * mode, offset=lambda mode: (mode - 0.4) * 1e-3)
    monkeypatch.setattr(ota.spice, "run", run)
    table = ota.common_mode_table(Folder(tmp_path), LEVELS, (0.30, 0.40, 0.50))
    rows = table["rows"]
    assert [row["common_mode"] for row in rows] == [0.30, 0.40, 0.50]
    for row in rows:
        assert row["gm_over_cc"] == pytest.approx(2e7 - 2e7 * row["common_mode"], rel=0.02)
        assert row["offset_v"] == pytest.approx((row["common_mode"] - 0.4) * 1e-3, abs=2e-6)
        assert row["zero_hz"] == pytest.approx(-20e6, rel=0.05)
    # the AC deck balances each common mode at its own offset
    assert run.balanced == pytest.approx([-0.1e-3, 0.0, 0.1e-3], abs=2e-6)
    assert table["cpu_s"] == pytest.approx(2.0)


def test_common_mode_table_fails_when_a_common_mode_was_not_written(monkeypatch, tmp_path):
    run = Table(tmp_path, rate=lambda mode: 1e7, offset=lambda mode: 0.0,
                skip=str(tmp_path / "ota_table_ac1.dat"))
    monkeypatch.setattr(ota.spice, "run", run)
    with pytest.raises(ota.spice.SimulationError):
        ota.common_mode_table(Folder(tmp_path), LEVELS, (0.30, 0.40, 0.50))


def test_common_mode_table_fails_on_a_garbled_sweep(monkeypatch, tmp_path):
    run = Table(tmp_path, rate=lambda mode: 1e7, offset=lambda mode: float("nan") if mode > 0.45 else 0.0)
    monkeypatch.setattr(ota.spice, "run", run)
    with pytest.raises(MeasurementError):
        ota.common_mode_table(Folder(tmp_path), LEVELS, (0.30, 0.40, 0.50))
