import pytest

from celfvc import shared
from celfvc.spice import Corner

HEADER = "* tt_0v70_25c mdiv=16\n.include /kit/tt.pm\n.temp 25\n.param vdd=0.7\n.param mdiv={mdiv}\n"


def corner(tmp_path, job, header=None, mdiv=16):
    folder = tmp_path / "run" / "spec" / job / "tt_0v70_25c"
    folder.mkdir(parents=True)
    path = folder / "header.spice"
    path.write_text(header or HEADER.format(mdiv=mdiv))
    return Corner(name="tt_0v70_25c", process="tt", vdd=0.7, temp=25.0, params={"fref": 250e6},
                  header=path, netlist=folder / "cells.spice", folder=folder)


class Counter:
    def __init__(self, value):
        self.value, self.calls = value, 0

    def __call__(self):
        self.calls += 1
        return dict(self.value)


def test_second_job_reads_the_first_jobs_value(tmp_path, capsys):
    first, second = corner(tmp_path, "loop"), corner(tmp_path, "whole")
    compute = Counter({"level": 0.4543, "cpu_s": 87.0})
    assert shared.computed(first, "bias_settled", compute, (16,)) == {"level": 0.4543, "cpu_s": 87.0}
    assert shared.computed(second, "bias_settled", compute, (16,)) == {"level": 0.4543, "cpu_s": 0.0}
    assert compute.calls == 1
    assert "computed by the job spec/loop/tt_0v70_25c of this run" in capsys.readouterr().out


def test_other_inputs_or_corner_compute_again(tmp_path):
    first = corner(tmp_path, "loop")
    hot = corner(tmp_path, "whole", header=HEADER.format(mdiv=16).replace(".temp 25", ".temp 125"))
    compute = Counter({"level": 1.0})
    shared.computed(first, "bias_settled", compute, (16,))
    shared.computed(first, "bias_settled", compute, (15,))
    shared.computed(hot, "bias_settled", compute, (16,))
    shared.computed(first, "bias_other", compute, (16,))
    assert compute.calls == 4


def test_sweep_variable_and_comments_are_not_part_of_the_corner(tmp_path):
    compute = Counter({"level": 1.0})
    shared.computed(corner(tmp_path, "loop", mdiv=16), "bias_settled", compute, ())
    shared.computed(corner(tmp_path, "model", header=HEADER.format(mdiv=16).replace(".param mdiv=16\n", "")),
                    "bias_settled", compute, ())
    assert compute.calls == 1


def test_outside_a_run_folder_every_call_computes(tmp_path):
    folder = tmp_path / "alone"
    folder.mkdir()
    (folder / "header.spice").write_text(HEADER.format(mdiv=16))
    alone = Corner(name="tt_0v70_25c", process="tt", vdd=0.7, temp=25.0, params={}, header=folder / "header.spice",
                   netlist=folder / "cells.spice", folder=folder)
    compute = Counter({"level": 1.0})
    shared.computed(alone, "bias_settled", compute, ())
    shared.computed(alone, "bias_settled", compute, ())
    assert compute.calls == 2


def test_a_failed_computation_leaves_nothing_for_the_next_job(tmp_path):
    first, second = corner(tmp_path, "loop"), corner(tmp_path, "whole")

    def failing():
        raise RuntimeError("stalled")

    with pytest.raises(RuntimeError):
        shared.computed(first, "bias_settled", failing, ())
    compute = Counter({"level": 2.0})
    assert shared.computed(second, "bias_settled", compute, ()) == {"level": 2.0}
    assert compute.calls == 1


def test_a_missing_header_fails(tmp_path):
    broken = corner(tmp_path, "loop")
    broken.header.unlink()
    with pytest.raises(FileNotFoundError):
        shared.computed(broken, "bias_settled", Counter({}), ())
