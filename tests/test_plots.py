import numpy as np
import pytest

from celfvc import plots


def write_tuning(path):
    lines = ["band,vctrl_v,freq_ghz"]
    for band in range(8):
        for vctrl in np.linspace(0.2, 0.5, 7):
            lines.append(f"{band},{vctrl:.3f},{2.2 * 1.15 ** band * (1 + 0.9 * (vctrl - 0.35)):.4f}")
    path.write_text("\n".join(lines) + "\n")


def write_lock(folder):
    time = np.linspace(0.0, 1000.0, 400)
    error = np.exp(-time / 200.0)
    rows = ["time_ns,vctrl_v,freq_error_pct,vx_v,vy_v"]
    rows += [f"{t:.3f},{0.35 + 0.01 * e:.5f},{e:.5f},0.4224,{0.4224 - 0.005 * e:.5f}"
             for t, e in zip(time, error)]
    (folder / "lock.csv").write_text("\n".join(rows) + "\n")


def check_png(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < len(data) < 100_000


def test_tuning_plot(tmp_path):
    write_tuning(tmp_path / "tuning.csv")
    assert plots.main(["tuning", str(tmp_path / "tuning.csv"), str(tmp_path / "tuning.png")]) == 0
    check_png(tmp_path / "tuning.png")


def test_lock_plot(tmp_path):
    write_lock(tmp_path)
    assert plots.main(["lock", str(tmp_path), str(tmp_path / "out/lock.png")]) == 0
    check_png(tmp_path / "out/lock.png")


def test_missing_column_fails(tmp_path):
    (tmp_path / "lock.csv").write_text("time_ns,vctrl_v,freq_error_pct,vx_v\n0,0.35,1.0,0.42\n")
    assert plots.main(["lock", str(tmp_path), str(tmp_path / "lock.png")]) == 1
    assert not (tmp_path / "lock.png").exists()
    with pytest.raises(plots.PlotError, match="vy_v"):
        plots.lock(tmp_path, tmp_path / "lock.png")


def test_garbled_or_missing_file_fails(tmp_path):
    (tmp_path / "tuning.csv").write_text("band,vctrl_v,freq_ghz\n0,0.2,abc\n")
    with pytest.raises(plots.PlotError):
        plots.tuning(tmp_path / "tuning.csv", tmp_path / "tuning.png")
    (tmp_path / "empty.csv").write_text("band,vctrl_v,freq_ghz\n")
    with pytest.raises(plots.PlotError):
        plots.tuning(tmp_path / "empty.csv", tmp_path / "tuning.png")
    with pytest.raises(plots.PlotError):
        plots.tuning(tmp_path / "absent.csv", tmp_path / "tuning.png")
    assert plots.main(["lock", str(tmp_path / "absent"), str(tmp_path / "lock.png")]) == 1


def test_usage(capsys):
    assert plots.main(["bode", "a", "b"]) == 2
    assert plots.main(["tuning", "a"]) == 2
    assert "usage" in capsys.readouterr().err


def write_phase_noise(path, header="offset_hz,vco_bias,converter,total,ring alone"):
    rows = [header]
    for offset in np.logspace(4, 8, 41):
        level = -67.0 - 20 * np.log10(offset / 1e6)
        rows.append(f"{offset:.4e},{level:.2f},{level - 10:.2f},{level + 0.4:.2f},{level + 1:.2f}")
    path.write_text("\n".join(rows) + "\n")


def test_phase_noise_plot(tmp_path):
    write_phase_noise(tmp_path / "phase_noise.csv")
    assert plots.main(["phase_noise", str(tmp_path / "phase_noise.csv"), str(tmp_path / "pn.png")]) == 0
    check_png(tmp_path / "pn.png")


def test_phase_noise_plot_needs_offsets_and_numbers(tmp_path):
    write_phase_noise(tmp_path / "bad.csv", header="hz,vco_bias,converter,total,ring alone")
    assert plots.main(["phase_noise", str(tmp_path / "bad.csv"), str(tmp_path / "pn.png")]) == 1
    (tmp_path / "nan.csv").write_text("offset_hz,total\n1e4,-50\n1e5,nan\n")
    assert plots.main(["phase_noise", str(tmp_path / "nan.csv"), str(tmp_path / "pn.png")]) == 1
    assert plots.main(["phase_noise", str(tmp_path / "none.csv"), str(tmp_path / "pn.png")]) == 1
    assert not (tmp_path / "pn.png").exists()
