import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cpu_table", ROOT / "tools/cpu_table.py")
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_jobs_and_faults_summed(tmp_path):
    write(tmp_path / "spec/loop/tt/command.log", "loop settle bench: wall 900 s, CPU 600 s\n")
    write(tmp_path / "spec/logic/tt/command.log", "failures = 0\nlogic bench: CPU 60.0 s\n")
    write(tmp_path / "faults/rz/run/spec/model/tt/command.log", "model bench: wall 10 s, CPU 1800 s\n")
    rows = dict(cpu_table.jobs(tmp_path))
    assert rows == {"loop/tt": 600.0, "logic/tt": 60.0, "fault rz: model/tt": 1800.0}
    text, total = cpu_table.table(list(rows.items()))
    assert total == pytest.approx(41.0)
    assert "(over 25)" in text.splitlines()[-2]


def test_last_line_counts(tmp_path):
    write(tmp_path / "spec/vco/ss/command.log", "vco bench: wall 1 s, CPU 30 s\nvco bench: wall 2 s, CPU 90 s\n")
    assert cpu_table.jobs(tmp_path) == [("vco/ss", 90.0)]


def test_missing_line_fails(tmp_path):
    write(tmp_path / "spec/vco/ss/command.log", "vco bench: wall 1 s, CPU many s\n")
    with pytest.raises(ValueError, match="no bench CPU line"):
        cpu_table.jobs(tmp_path)


def test_no_logs_fails(tmp_path):
    with pytest.raises(ValueError, match="no command.log"):
        cpu_table.jobs(tmp_path)
