import json
import math
import shutil

import pytest

from benches import logic
from celfvc.model import LogicPlant, Params, Ring


def results_xml(folder, cases):
    rows = []
    for name, outcome in cases:
        inner = {"pass": "", "fail": "<failure message='x'/>", "error": "<error message='x'/>"}[outcome]
        rows.append(f"<testcase name='{name}' classname='logic_cases'>{inner}</testcase>")
    path = folder / "results.xml"
    path.write_text("<testsuites><testsuite name='all'>" + "".join(rows) + "</testsuite></testsuites>")
    return path


def line(name, checks, failed):
    return json.dumps({"case": name, "checks": checks, "failed": failed})


# tally of the cases

def test_tally_counts_failed_checks(tmp_path):
    path = results_xml(tmp_path, [("a", "pass"), ("b", "fail"), ("c", "pass")])
    lines = [line("a", 4, []), line("b", 5, ["lock", "band"]), line("c", 2, [])]
    failures, cases, misses = logic.tally(path, lines)
    assert (failures, cases) == (2, 3)
    assert misses == ["b: lock", "b: band"]


def test_tally_does_not_depend_on_order(tmp_path):
    path = results_xml(tmp_path, [("b", "fail"), ("a", "pass")])
    forward = logic.tally(path, [line("a", 1, []), line("b", 3, ["x", "y", "z"])])
    backward = logic.tally(path, [line("b", 3, ["x", "y", "z"]), line("a", 1, [])])
    assert forward[:2] == backward[:2] == (3, 2)


def test_case_without_its_own_line_fails(tmp_path):
    path = results_xml(tmp_path, [("a", "pass"), ("b", "error")])
    failures, cases, misses = logic.tally(path, [line("a", 2, [])])
    assert (failures, cases) == (1, 2)
    assert misses == ["b: no result"]


def test_error_after_passing_checks_fails(tmp_path):
    path = results_xml(tmp_path, [("a", "error")])
    assert logic.tally(path, [line("a", 2, [])])[0] == 1


def test_case_without_checks_fails(tmp_path):
    path = results_xml(tmp_path, [("a", "pass")])
    assert logic.tally(path, [line("a", 0, [])])[0] == 1


def test_line_for_an_unlisted_case_fails(tmp_path):
    path = results_xml(tmp_path, [("a", "pass")])
    assert logic.tally(path, [line("a", 1, []), line("ghost", 1, [])])[0] == 1


def test_missing_results_file_raises(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.tally(tmp_path / "results.xml", [])


def test_garbled_results_raise(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testcase name='a'>")
    with pytest.raises(logic.BenchError):
        logic.tally(path, [])
    empty = results_xml(tmp_path, [])
    with pytest.raises(logic.BenchError):
        logic.tally(empty, [])
    listed = results_xml(tmp_path, [("a", "pass")])
    with pytest.raises(logic.BenchError):
        logic.tally(listed, ['{"case": "a", "checks": 1'])


# reset test output

def test_reset_result_is_read():
    assert logic.parse_reset("reset checks = 432\nreset_unknowns = 3\nreset test done\n") == 3
    assert logic.parse_reset("reset_unknowns = 0\nreset test done\n") == 0


@pytest.mark.parametrize("text", ["", "reset test done\n", "reset_unknowns = 0\n",
                                  "reset_unknowns = x\nreset test done\n",
                                  "reset_unknowns = 0\nreset_unknowns = 2\nreset test done\n"])
def test_reset_output_without_one_result_raises(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


# the plant

CODES = dict(en_core=1, pre=0, band=3, trim=16, step=0, step_y=0, p=6, s=1)


def run(plant, codes, cycles):
    return sum(len(plant.step(codes)) for _ in range(cycles))


def ratio(step_y, trim=16, tau=0.7e-9, period=4e-9):
    """DIV over REF in lock with one more unit in the Y or X phase."""
    y_units, x_units = (trim + 1, trim) if step_y else (trim, trim + 1)
    return period / (tau + (period - tau) * x_units / y_units)


def settled(codes, **options):
    plant = LogicPlant(**options)
    run(plant, dict(codes, pre=1), 300)
    run(plant, codes, 1000)
    return plant


def test_ring_bands_and_temperature():
    ring = Ring()
    assert ring.centre(0) / ring.centre(1) == pytest.approx(1.15)
    assert ring.centre(3, 125.0) / ring.centre(3, -40.0) == pytest.approx(0.885, abs=0.002)
    assert ring.frequency(2, 0.45) / ring.centre(2) == pytest.approx(1.09)
    assert ring.frequency(2, 0.70) == ring.frequency(2, 0.52)


def test_plant_locks_div_to_ref():
    plant = settled(CODES)
    assert run(plant, CODES, 1024) == pytest.approx(1024, abs=1)
    assert plant.frequency(3, plant.vctrl) == pytest.approx(13 * 250e6, rel=2e-3)


def test_plant_divides_by_p_and_s():
    codes = dict(CODES, p=8, s=0, band=2)
    plant = settled(codes)
    assert plant.frequency(2, plant.vctrl) == pytest.approx(16 * 250e6, rel=2e-3)


@pytest.mark.parametrize("step_y, sign", [(1, 1), (0, -1)])
def test_step_moves_lock_by_one_unit(step_y, sign):
    codes = dict(CODES, step=1, step_y=step_y)
    plant = settled(codes)
    run(plant, codes, 500)
    assert ratio(step_y) - 1 == pytest.approx(sign * (1 - 0.7e-9 / 4e-9) / 17, rel=0.06)
    assert run(plant, codes, 1024) == pytest.approx(1024 * ratio(step_y), abs=1.5)


def test_static_error_moves_lock():
    plant = settled(CODES, error=0.007)
    run(plant, CODES, 500)
    assert run(plant, CODES, 2048) == pytest.approx(2048 * 1.007, abs=2)


def test_loop_gain_at_trim_sixteen_is_the_target():
    plant = LogicPlant()
    assert plant.loop_gain(16) / (2 * math.pi) == pytest.approx(0.75e6, rel=0.01)
    assert plant.loop_gain(8) == pytest.approx(plant.loop_gain(16) / 2)


def test_lag_after_a_step_is_delta_over_gain():
    codes = dict(CODES)
    plant = settled(codes)
    base = run(plant, codes, 512)
    stepped = run(plant, dict(codes, step=1, step_y=1), 1024)
    delta = ratio(1) - 1
    # 1024 cycles at the new rate less the lag
    lag = 2 * base * (1 + delta) - stepped
    assert lag == pytest.approx(delta * 250e6 / plant.loop_gain(16), abs=1.0)


def test_stopped_divider_gives_no_edges_and_pulls_vctrl_up():
    plant = settled(CODES)
    plant.divider = "stopped"
    assert run(plant, CODES, 400) == 0
    assert plant.vctrl > 0.6


def test_fixed_divider_ignores_the_loop():
    plant = settled(CODES)
    plant.divider = "fixed"
    plant.ratio = 0.875
    assert run(plant, CODES, 1024) == pytest.approx(896, abs=1)


def test_dropping_divider_halves_div_above_its_limit():
    plant = settled(CODES)
    plant.divider = "drop"
    plant.drop_above = 0.5 * 13 * 250e6
    assert run(plant, CODES, 64) < 40


def test_core_off_gives_no_edges():
    plant = LogicPlant(Params())
    assert run(plant, dict(CODES, en_core=0), 300) == 0
    assert run(plant, CODES, LogicPlant.BIAS_READY - 1) == 0


# the reset test on the design and on a copy that leaves one output out of reset

def test_reset_test_passes_the_design(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    assert logic.run_reset(tmp_path) == 0


def test_reset_test_finds_an_output_left_out_of_reset(tmp_path):
    text = logic.SOURCES[0].read_text()
    line = "            step_y           <= 1'b0;\n"
    assert line in text
    broken = tmp_path / "fll_ctrl.sv"
    broken.write_text(text.replace(line, "", 1))
    assert logic.run_reset(tmp_path / "run", sources=[broken]) > 0


def test_reset_test_that_cannot_compile_raises(tmp_path):
    broken = tmp_path / "fll_ctrl.sv"
    broken.write_text("module fll_ctrl(\n")
    with pytest.raises(logic.BenchError):
        logic.run_reset(tmp_path / "run", sources=[broken])
