import subprocess
from pathlib import Path

import pytest

from benches import vco
from celfvc import spice

ROOT = Path(__file__).resolve().parent.parent


def test_point_plan_steps_and_windows():
    plan = vco.point_plan([0.2, 0.5], [4e9, 2e9], [3e9, 1e9])
    assert plan[0] == pytest.approx((0.2, 1 / (50 * 4e9), vco.START + 1.5 / 3e9))
    # a slow point's step stops at the longest step
    assert plan[1] == pytest.approx((0.5, vco.LONGEST_STEP, vco.START + 1.5 / 1e9))


class Corner:
    name, vdd = "tt_test", 0.7

    def __init__(self, folder):
        self.folder = Path(folder)


def fake_run(ends, log):
    def run(corner, name, body, includes=(), analysis=None):
        for index, end in ends.items():
            times = [0.0, end / 2, end]
            rows = "\n".join(f"{t:.6e} 0 0 0" for t in times)
            (corner.folder / f"{name}_{index}.dat").write_text("time v(CKP) v(CKN) i(vring)\n" + rows + "\n")
        (corner.folder / f"{name}.log").write_text(log)
        if spice.FATAL.search(log):
            error = spice.SimulationError(f"{name}: ngspice failed")
            error.cpu_s = 2.0
            raise error
        return spice.Result(name=name, cpu_s=1.0)
    return run


PLAN = [(0, (0.2, 1e-11, 1e-9)), (1, (0.275, 1e-11, 1e-9))]


def test_a_stalled_point_is_left_out(tmp_path, monkeypatch):
    log = "doAnalyses: TRAN:  Timestep too small; time = 5e-10\ntran simulation(s) aborted\n"
    monkeypatch.setattr(spice, "run", fake_run({0: 4e-10, 1: 1.02e-9}, log))
    done, cpu = vco.run_points(Corner(tmp_path), "vco_band7", 7, PLAN, "")
    assert sorted(done) == [1] and cpu == 2.0
    monkeypatch.setattr(spice, "run", fake_run({0: 1.02e-9, 1: 1.02e-9}, "all well\n"))
    done, cpu = vco.run_points(Corner(tmp_path), "vco_band7", 7, PLAN, "")
    assert sorted(done) == [0, 1] and cpu == 1.0


def test_any_other_fault_fails_the_run(tmp_path, monkeypatch):
    log = "doAnalyses: TRAN:  Timestep too small; time = 5e-10\nError: no such device\n"
    monkeypatch.setattr(spice, "run", fake_run({0: 4e-10, 1: 1.02e-9}, log))
    with pytest.raises(spice.SimulationError):
        vco.run_points(Corner(tmp_path), "vco_band7", 7, PLAN, "")


def test_point_frequency_reads_a_whole_period_or_gives_none():
    import numpy as np
    t = np.linspace(0, 2e-9, 4001)
    wave = np.sin(2 * np.pi * 4e9 * t)
    data = {"time": t, "v(CKP)": wave, "v(CKN)": -wave}
    assert vco.point_frequency(data, 1.5e-9) == pytest.approx(4e9, rel=1e-3)
    # a 1 GHz ring has no whole period between START and 0.6 ns
    slow = np.sin(2 * np.pi * 1e9 * t)
    assert vco.point_frequency({"time": t, "v(CKP)": slow, "v(CKN)": -slow}, 0.6e-9) is None


def test_wire_load_patch_applies_to_the_ring():
    patch = ROOT / "tests/cases/faults/ring_wire_load.patch"
    check = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert check.returncode == 0, check.stderr
    added = [line for line in patch.read_text().splitlines() if line.startswith("+cw")]
    assert len(added) == 6 and all(line.endswith("{1.5f*cscale}") for line in added)


def ring_data(freq, stop=2e-9):
    import numpy as np
    t = np.linspace(0, stop, 8001)
    wave = np.sin(2 * np.pi * freq * t)
    return {"time": t, "v(CKP)": wave, "v(CKN)": -wave}


def test_a_point_faster_than_its_step_gets_the_step_of_its_frequency():
    stop = vco.START + 1.5 / 3e9
    plan = [(0, (0.5, 1 / (50 * 8e9), stop)), (1, (0.65, 1 / (50 * 8e9), stop))]
    done = {0: ring_data(7e9), 1: ring_data(9.5e9)}
    finer = vco.finer_points(plan, done)
    assert [index for index, _ in finer] == [1]
    assert finer[0][1] == pytest.approx((0.65, 1 / (50 * 9.5e9), stop), rel=2e-3)
    # in the other order the other point is the fast one
    assert [index for index, _ in vco.finer_points(plan, {0: ring_data(9.5e9), 1: ring_data(7e9)})] == [0]


def test_a_point_without_a_frequency_gets_no_finer_step():
    plan = [(0, (0.5, 1 / (50 * 8e9), 0.4e-9))]
    assert vco.finer_points(plan, {0: ring_data(1e9)}) == []
    with pytest.raises(KeyError):
        vco.finer_points(plan, {})


def test_slow_and_fast_points_run_again_and_keep_their_own_frequencies(monkeypatch, tmp_path):
    import numpy as np
    # the 0.2 V point is slower than its window allows and the 0.5 V point faster than its step
    speeds = {0.2: 1.2e9, 0.5: 9.5e9}
    calls = []

    def fake_run(corner, name, band, plan, initial, method=""):
        calls.append((name, [index for index, _ in plan]))
        done = {}
        for index, (vctrl, limit, stop) in plan:
            t = np.linspace(0, stop, 20001)
            wave = np.sin(2 * np.pi * speeds[vctrl] * t)
            done[index] = {"time": t, "v(CKP)": wave, "v(CKN)": -wave, "i(vring)": -1e-4 * np.ones_like(t)}
        return done, 1.0

    monkeypatch.setattr(vco, "run_points", fake_run)
    rows, _ = vco.tuning_table(Corner(tmp_path), bands=[0], vctrl_points=[0.2, 0.5], initial="")
    assert [name for name, _ in calls] == ["vco_band0", "vco_band0w", "vco_band0s"]
    assert calls[1][1] == [0] and calls[2][1] == [1]
    assert rows[0][2] == pytest.approx(1.2e9, rel=2e-3)
    assert rows[1][2] == pytest.approx(9.5e9, rel=2e-3)


def test_report_prints_the_window_floor_only_inside_the_control_points(capsys):
    rows = [(band, v, 2.0e9 * 1.15 ** (7 - band) * (1 + v)) for band in (6, 7) for v in (0.2, 0.35, 0.5)]
    power = [(band, v, 1e-4) for band, v, _ in rows]
    vco.report(rows, power, 0.735)
    text = capsys.readouterr().out
    low = 0.288 * 0.735
    # band 7 runs 2.0 GHz * (1 + VCTRL), interpolated in ln f between 0.20 and 0.35 V
    line = [entry for entry in text.splitlines() if entry.startswith("fmin_window_ghz = ")]
    expected = 2.0 * 1.2 * (1.35 / 1.2) ** ((low - 0.2) / 0.15)
    assert len(line) == 1 and float(line[0].split("=")[1]) == pytest.approx(expected, abs=1e-4)
    vco.report(rows, power, 0.665)
    assert "fmin_window_ghz = " not in capsys.readouterr().out
