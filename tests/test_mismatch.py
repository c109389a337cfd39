import re

import numpy as np
import pytest

from celfvc import mismatch
from celfvc.measure import MeasurementError

KIT = """
.subckt inv vss vdd a y
NM0 y a vss vss nmos_lvt L=2e-08 nfin=2
NM1 y a vdd vdd pmos_lvt L=2e-08 nfin=3
c1 a vss 1e-17
.ends inv
"""

NETLIST = """** sch_path: amp.sch
.subckt amp VDD VSS IN OUT
*.PININFO VDD:B VSS:B IN:I OUT:O
NA mid IN VSS VSS nmos_lvt l=20n
+ nfin=2
NB OUT mid VDD VDD pmos_lvt l=20n nfin=8
X1 VSS VDD IN n1 inv
X2 VSS VDD n1 n2 inv
C1 mid VSS {1f *cscale}
R1 n2 OUT {10k *rscale}
.ends
.subckt other A B
NQ A B 0 0 nmos_lvt l=20n nfin=4
.ends
* the netlist's own, later copy of the kit cell, which ngspice ignores
.subckt inv vss vdd a y
NM0 y a vss vss nmos_lvt L=2e-08 nfin=7
NM1 y a vdd vdd pmos_lvt L=2e-08 nfin=7
.ends inv
"""


def apply(netlist=NETLIST, seed=1, cells=("amp",), vt_sigma=0.015):
    return mismatch.apply(netlist, [KIT], cells, vt_sigma, seed)


def by_path(draws):
    return {draw.path: draw for draw in draws}


def delvtrand_lines(text):
    return [line for line in text.splitlines() if "delvtrand=" in line]


def test_sigma_follows_the_fin_count():
    assert mismatch.sigma(2, 0.015) == pytest.approx(0.015)
    assert mismatch.sigma(8, 0.015) == pytest.approx(0.0075)
    assert mismatch.sigma(1, 0.015) == pytest.approx(0.015)
    assert mismatch.sigma(512, 0.015) == pytest.approx(0.015 / 16)


def test_two_and_eight_fin_devices_get_their_spread():
    first, second = [], []
    for seed in range(2000):
        draws = by_path(apply(seed=seed)[1])
        first.append(draws["amp/NA"].value)
        second.append(draws["amp/NB"].value)
        assert draws["amp/NA"].sigma == pytest.approx(0.015)
        assert draws["amp/NB"].sigma == pytest.approx(0.0075)
    assert np.std(first) == pytest.approx(0.015, rel=0.06)
    assert np.std(second) == pytest.approx(0.0075, rel=0.06)
    assert abs(np.mean(first)) < 0.002


def test_every_device_of_the_cell_is_covered():
    text, draws = apply()
    definitions = mismatch.library([KIT, NETLIST])
    assert len(draws) == mismatch.expanded_devices(definitions, "amp") == 6
    assert len(delvtrand_lines(text)) == 6
    assert sorted(draw.path for draw in draws) == [
        "amp/NA", "amp/NB", "amp/X1/NM0", "amp/X1/NM1", "amp/X2/NM0", "amp/X2/NM1"]
    # a cell that was not asked for is left as it stands
    assert "NQ A B 0 0 nmos_lvt l=20n nfin=4\n" in text


def test_the_first_definition_of_a_kit_cell_is_used():
    draws = by_path(apply()[1])
    assert draws["amp/X1/NM0"].nfin == 2
    assert draws["amp/X1/NM1"].nfin == 3


def test_instances_of_one_subcircuit_differ():
    text, draws = apply()
    draws = by_path(draws)
    assert draws["amp/X1/NM0"].value != draws["amp/X2/NM0"].value
    assert re.search(r"^X1 VSS VDD IN n1 inv_mm\d+$", text, re.M)
    copies = re.findall(r"^\.subckt (inv_mm\d+)", text, re.M)
    assert len(set(copies)) == 2
    for name, draw in (("X1", draws["amp/X1/NM0"]), ("X2", draws["amp/X2/NM0"])):
        copy = re.search(rf"^{name} \S+ \S+ \S+ \S+ (\S+)$", text, re.M).group(1)
        body = text.split(f".subckt {copy}")[1].split(".ends")[0]
        assert f"delvtrand={draw.value:.6e}" in body


def test_seeds_repeat_and_differ():
    assert apply(seed=7)[0] == apply(seed=7)[0]
    first, second = by_path(apply(seed=7)[1]), by_path(apply(seed=8)[1])
    assert all(first[path].value != second[path].value for path in first)


def test_a_device_with_delvtrand_fails():
    netlist = NETLIST.replace("nfin=8", "nfin=8 delvtrand=0.01")
    with pytest.raises(mismatch.MismatchError, match="already"):
        apply(netlist)


@pytest.mark.parametrize("line", ["M5 a b c d nmos_lvt l=20n nfin=2", "V5 a 0 0.7",
                                  "E5 a 0 b 0 10", "N5 a b c d nmos_lvt l=20n",
                                  "N5 a b c nmos_lvt nfin=2", "N5 a b c d bsim4n nfin=2",
                                  "X5 a b inv m=2", ".param foo=1"])
def test_an_unknown_line_fails(line):
    netlist = NETLIST.replace("C1 mid VSS", f"{line}\nC1 mid VSS")
    with pytest.raises(mismatch.MismatchError):
        apply(netlist)


def test_a_missing_cell_or_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError):
        apply(cells=("amp", "absent"))
    with pytest.raises(mismatch.MismatchError):
        apply(NETLIST.replace("n2 inv", "n2 nowhere"))


def test_frequency_error_signs():
    # VY high at equal periods reads as a long DIV period, so the loop runs the oscillator fast
    assert mismatch.frequency_error_pct(1e-3, 0.0, 0.44) == pytest.approx(0.22727, rel=1e-4)
    assert mismatch.frequency_error_pct(0.0, -2e-3, 0.5) == pytest.approx(-0.4)
    assert mismatch.frequency_error_pct(1e-3, -1e-3, 0.44) == pytest.approx(0.0)
    with pytest.raises(mismatch.MismatchError):
        mismatch.frequency_error_pct(1e-3, 0.0, -0.44)


def test_worst_is_the_largest_magnitude_in_either_order():
    assert mismatch.worst({1: 0.3, 2: -0.5}) == (2, -0.5)
    assert mismatch.worst({2: -0.5, 1: 0.3}) == (2, -0.5)
    assert mismatch.worst({1: 0.6, 2: -0.5}) == (1, 0.6)
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst({})


def square(t, edges, high=0.7):
    v = np.zeros_like(t)
    for rise, fall in edges:
        v += np.clip((t - rise) / 10e-12, 0, 1) - np.clip((t - fall) / 10e-12, 0, 1)
    return high * v


def test_holds_are_read_before_and_after_each_pulse():
    t = np.arange(0, 20e-9, 1e-12)
    edges = [(4e-9, 4.3e-9), (8e-9, 8.3e-9), (12e-9, 12.3e-9)]
    pulse = square(t, edges)
    levels = [0.30, 0.35, 0.38, 0.39]
    hold = np.full_like(t, levels[0])
    for (start, end), level in zip(edges, levels[1:]):
        hold[t >= end] = level
    assert mismatch.hold_steps(t, pulse, hold, 0.35) == pytest.approx(levels)
    # the inverted pulse has its ends at the rising edges, before each step
    assert mismatch.hold_steps(t, 0.7 - pulse, hold, 0.35) != pytest.approx(levels)


def test_holds_without_a_pulse_fail():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises((mismatch.MismatchError, MeasurementError)):
        mismatch.hold_steps(t, np.zeros_like(t), np.zeros_like(t), 0.35)


SOLUTION = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xseq.exm1                              0.69999
n.xbias.nb1#di                        0.0257355
vx                                     0.389
vip#branch                        -2.5e-05

No. of Data Rows : 10
"""


def test_operating_point_is_read_from_the_log():
    values = mismatch.initial_solution("Circuit: test\n" + SOLUTION)
    assert values == {"vdd": 0.7, "xseq.exm1": 0.69999, "vx": 0.389}


@pytest.mark.parametrize("log", ["Circuit: test\nNo. of Data Rows : 10\n",
                                 SOLUTION.replace("0.389", "nan"),
                                 SOLUTION.replace("0.389", "0.3x9")])
def test_a_missing_or_garbled_operating_point_fails(log):
    with pytest.raises(mismatch.MismatchError):
        mismatch.initial_solution(log)


def test_spread():
    assert mismatch.spread([0.1, -0.05, 0.02]) == pytest.approx(0.15)
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread([0.1])


def test_a_change_in_one_cell_leaves_the_other_cells_values():
    cells = ("other", "amp")
    first = by_path(apply(cells=cells)[1])
    grown = NETLIST.replace("NQ A B 0 0 nmos_lvt l=20n nfin=4",
                            "NQ A B 0 0 nmos_lvt l=20n nfin=4\nNR A B 0 0 nmos_lvt l=20n nfin=4")
    second = by_path(apply(grown, cells=cells)[1])
    assert all(first[path].value == second[path].value for path in first if path.startswith("amp/"))
    assert "other/NR" in second


def step(before, balance=0.3895, share=0.447):
    return before, before + share * (balance - before)


def test_balance_and_share_from_either_side_in_both_orders():
    low, high = step(0.3865), step(0.3925)
    for first, second in ((low, high), (high, low)):
        balance, share = mismatch.balance_and_share(first, second)
        assert balance == pytest.approx(0.3895, abs=1e-9)
        assert share == pytest.approx(0.447, rel=1e-9)
    # both runs from below the balance give the same answer
    assert mismatch.balance_and_share(step(0.380), step(0.385))[0] == pytest.approx(0.3895)


@pytest.mark.parametrize("first, second", [((0.3865, 0.3865), (0.3925, 0.3925)),
                                           ((0.3865, 0.392), (0.3865, 0.392)),
                                           ((0.3865, 0.3880), (0.3925, 0.3940)),
                                           ((0.3865, float("nan")), (0.3925, 0.391))])
def test_balance_without_a_settling_step_fails(first, second):
    with pytest.raises(mismatch.MismatchError):
        mismatch.balance_and_share(first, second)


def test_one_step_balance():
    assert mismatch.one_step(*step(0.380), 0.447) == pytest.approx(0.3895)
    assert mismatch.one_step(*step(0.400), 0.447) == pytest.approx(0.3895)
    # a share taken twice as large halves the step that is read
    assert mismatch.one_step(*step(0.380), 0.894) != pytest.approx(0.3895, abs=1e-3)
    with pytest.raises(mismatch.MismatchError):
        mismatch.one_step(0.38, 0.385, 1.2)


def test_settled_current_reads_the_last_two_windows():
    period = 4e-9
    t = np.linspace(0, 40 * period + 0.3 * period, 40001)
    tau = 40e-9
    current = 10e-6 * (1 + 0.2 * np.exp(-t / tau))
    periods, last, drift = mismatch.settled_current(t, current, period)
    assert periods == 40

    def mean(start, stop):
        return 10e-6 * (1 + 0.2 * tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start))

    expected_last = mean(36 * period, 40 * period)
    assert last == pytest.approx(expected_last, rel=1e-6)
    assert drift == pytest.approx((expected_last - mean(32 * period, 36 * period)) / expected_last, rel=1e-3)
    assert drift < 0
    # a rising current drifts the other way
    assert mismatch.settled_current(t, 2 * current[-1] - current, period)[2] > 0
    # a window of two periods compares periods 36 to 38 with 38 to 40
    short = mean(38 * period, 40 * period)
    assert mismatch.settled_current(t, current, period, window=2)[2] == pytest.approx(
        (short - mean(36 * period, 38 * period)) / short, rel=1e-3)


def test_settled_current_of_a_steady_ripple_has_no_drift():
    period = 4e-9
    t = np.linspace(0, 12 * period, 24001)
    current = 13e-6 * (1 + 0.01 * np.sin(2 * np.pi * t / period))
    periods, last, drift = mismatch.settled_current(t, current, period)
    assert periods == 12
    assert last == pytest.approx(13e-6, rel=1e-6)
    assert abs(drift) < 1e-6


@pytest.mark.parametrize("stop, scale", [(7.5, 1.0), (12.0, 0.0)])
def test_settled_current_without_two_windows_or_current_fails(stop, scale):
    period = 4e-9
    t = np.linspace(0, stop * period, 1001)
    with pytest.raises((mismatch.MismatchError, MeasurementError)):
        mismatch.settled_current(t, scale * np.ones_like(t), period)


def test_settled_current_at_an_earlier_period():
    period = 4e-9
    t = np.linspace(0, 20 * period, 20001)
    current = 10e-6 * (1 + 0.2 * np.exp(-t / 40e-9))
    whole = mismatch.settled_current(t[t <= 12 * period + 1e-15], current[t <= 12 * period + 1e-15], period)
    assert mismatch.settled_current(t, current, period, periods=12) == pytest.approx(whole)
    with pytest.raises(mismatch.MismatchError):
        mismatch.settled_current(t, current, period, periods=21)


def test_periods_to_settle_follows_the_decay():
    # halving every four periods, 8e-3 needs four halvings to reach 5e-4
    assert mismatch.periods_to_settle(16e-3, 8e-3, 5e-4) == 16
    assert mismatch.periods_to_settle(-16e-3, -8e-3, 5e-4) == 16
    # a decay twice as slow takes twice as long
    assert mismatch.periods_to_settle(8e-3 * 2 ** 0.5, 8e-3, 5e-4) == 32
    # a drift inside the target waits a window for the one before it
    assert mismatch.periods_to_settle(1e-3, 4e-4, 5e-4) == 4
    # a drift that grows or turns over has no decay to follow yet
    assert mismatch.periods_to_settle(4e-3, 8e-3, 5e-4) == 8
    assert mismatch.periods_to_settle(-4e-3, 2e-3, 5e-4) == 8
    with pytest.raises(mismatch.MismatchError):
        mismatch.periods_to_settle(4e-3, float("nan"), 5e-4)


def test_settled_needs_the_window_before_as_well():
    assert mismatch.settled(1.4e-3, 9e-4, 1e-3)
    assert mismatch.settled(-1.4e-3, -9e-4, 1e-3)
    # where Ic turns the drift passes through zero after a large one
    assert not mismatch.settled(7e-3, 1e-4, 1e-3)
    assert not mismatch.settled(9e-4, 1.1e-3, 1e-3)
    # a bound half as large rejects what the full bound takes
    assert not mismatch.settled(1.4e-3, 9e-4, 5e-4)
    with pytest.raises(mismatch.MismatchError):
        mismatch.settled(float("nan"), 1e-4, 1e-3)


def test_current_error_is_a_magnitude_either_way():
    assert mismatch.current_error_pct(13.65e-6, 13.0e-6) == pytest.approx(5.0)
    assert mismatch.current_error_pct(12.35e-6, 13.0e-6) == pytest.approx(5.0)
    # the nominal is the divisor, so swapping the two reads differently
    assert mismatch.current_error_pct(13.0e-6, 6.5e-6) == pytest.approx(100.0)
    assert mismatch.current_error_pct(6.5e-6, 13.0e-6) == pytest.approx(50.0)
    assert mismatch.worst({seed: mismatch.current_error_pct(value, 13e-6)
                           for seed, value in ((1, 12.0e-6), (2, 14.3e-6))}) == (2, pytest.approx(10.0))
    assert mismatch.worst({seed: mismatch.current_error_pct(value, 13e-6)
                           for seed, value in ((2, 14.3e-6), (1, 11.0e-6))})[0] == 1


@pytest.mark.parametrize("current, nominal", [(float("nan"), 13e-6), (0.0, 13e-6), (13e-6, -1e-6)])
def test_a_missing_current_gives_no_error(current, nominal):
    with pytest.raises(mismatch.MismatchError):
        mismatch.current_error_pct(current, nominal)


def test_trimmed_code_scales_against_the_current():
    assert mismatch.trimmed_code(13e-6, 13e-6, 16) == 16
    # a part 10 % weak gets more units and one 10 % strong fewer
    assert mismatch.trimmed_code(11.7e-6, 13e-6, 16) == 18
    assert mismatch.trimmed_code(14.3e-6, 13e-6, 16) == 15
    # half the current needs twice the code
    assert mismatch.trimmed_code(6.5e-6, 13e-6, 15) == 30
    with pytest.raises(mismatch.MismatchError):
        mismatch.trimmed_code(6.5e-6, 13e-6, 16)
    with pytest.raises(mismatch.MismatchError):
        mismatch.trimmed_code(float("nan"), 13e-6, 16)
