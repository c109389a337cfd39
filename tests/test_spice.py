import pytest

from celfvc import spice


def test_wrdata_columns_by_name(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) v(b)\n 0 0.1 0.7\n 1e-12 0.2 0.6\n")
    data = spice.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][1] == pytest.approx(0.6)
    assert data["v(a)"][0] == pytest.approx(0.1)


def test_wrdata_short_row_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) v(b)\n 0 0.1\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(path)


def test_fatal_lines_are_caught():
    assert spice.FATAL.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert spice.FATAL.search("Error: no such vector v(x)")
    assert not spice.FATAL.search("Warning: singular matrix:  check node n.x1.nn#t")


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.Corner.from_env()


def test_stop_condition_is_told_apart_from_an_abort():
    stopped = "1 : condition met: stop  when v(vctrl) > 0.45\ndoAnalyses: pause requested\n\nrun simulation interrupted\n"
    assert spice.STOPPED.search(stopped)
    assert not spice.FATAL.search(spice.INTERRUPTED.sub("", stopped))
    aborted = "doAnalyses: TRAN:  Timestep too small\nrun simulation interrupted\n"
    assert not spice.STOPPED.search(aborted)
    assert spice.FATAL.search(spice.INTERRUPTED.sub("", aborted))


def test_ic_lines_hold_six_nodes_each_in_node_order():
    lines = spice.ic_lines({f"n{index}": 0.1 * index for index in (6, 5, 4, 3, 2, 1, 0)})
    assert lines[0] == (".ic v(n0)=0.000000000 v(n1)=0.100000000 v(n2)=0.200000000 "
                        "v(n3)=0.300000000 v(n4)=0.400000000 v(n5)=0.500000000")
    assert lines[1] == ".ic v(n6)=0.600000000"
    assert spice.params_lines({"vdd": 0.7}) == [".param vdd=0.7"]


def test_simulated_span_reads_the_last_transient():
    assert spice.simulated_span(".tran 10p 2.5e-07 0 50p") == pytest.approx(250e-9)
    assert spice.simulated_span(".param a=1", "tran 1p 12.4n\nlet a = 1") == pytest.approx(12.4e-9)
    assert spice.simulated_span(".tran 1p 4n\n", "tran 1p 8ns") == pytest.approx(8e-9)


def test_simulated_span_without_a_transient():
    assert spice.simulated_span(".param a=1\n* tran 1p 2n") is None
    assert spice.simulated_span(".tran 1p later") is None


def test_nodeset_lines_leave_out_held_nodes_internals_and_branches():
    values = {"time": 0.0, "vx": 0.34, "v(ref)": 0.665, "xconv.vy": 0.35, "n.xconv.m1#dint": 0.1,
              "vdd#branch": -1e-4, "xseq.l1": 0.0}
    body = "vdd vdd 0 {vdd}\n.ic v(xconv.vy)=0.35 v(VX)=0.34\n.tran 10p 1n"
    lines = spice.nodeset_lines(values, body)
    assert lines == [".nodeset v(ref)=0.665000000 v(xseq.l1)=0.000000000"]


def test_nodeset_lines_fail_on_a_garbled_or_empty_run():
    with pytest.raises(spice.SimulationError):
        spice.nodeset_lines({"time": 0.0, "vx": float("nan")}, "")
    with pytest.raises(spice.SimulationError):
        spice.nodeset_lines({"time": 0.0, "vx": 0.3}, ".ic v(vx)=0.3")
