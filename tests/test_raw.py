import numpy as np
import pytest

from celfvc.raw import RawError, state_at


def write_raw(path, names, rows, flags="real"):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(np.asarray(rows, dtype="<f8").tobytes())


def test_interpolates_between_points(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)", "v(b)"], [[0, 0.0, 0.7], [1e-9, 0.4, 0.1], [2e-9, 0.6, 0.3]])
    state = state_at(path, 0.25e-9)
    assert state["v(a)"] == pytest.approx(0.1)
    assert state["v(b)"] == pytest.approx(0.55)
    assert state_at(path, 2e-9)["v(b)"] == pytest.approx(0.3)


def test_time_outside_run_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [[0, 0.0], [1e-9, 0.4]])
    with pytest.raises(RawError):
        state_at(path, 2e-9)


def test_short_data_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [[0, 0.0], [1e-9, 0.4]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(RawError):
        state_at(path, 0.5e-9)


def test_missing_header_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: nothing\n")
    with pytest.raises(RawError):
        state_at(path, 0.0)


def test_complex_data_refused(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [[0, 0.0]], flags="complex")
    with pytest.raises(RawError):
        state_at(path, 0.0)
