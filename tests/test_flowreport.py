import pytest

from celfvc import flowreport
from celfvc.flowreport import ReportError

RULE = "=" * 74
DASHES = "-" * 74


def section(title, body, stage="finish"):
    return f"\n{RULE}\n{stage} {title}\n{DASHES}\n{body}\n"


def path(corner, slack, check="setup"):
    state = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: a_reg\n            (rising edge-triggered flip-flop clocked by ref)\n"
            f"Endpoint: b_reg ({check} check against rising-edge clock ref)\nPath Group: ref\n"
            f"Path Type: max\nCorner: {corner}\n\n"
            f"                                121.16   data required time\n"
            f"-----------------------------------------------------------------------------\n"
            f"                                {slack:8.2f}   slack ({state})\n\n")


def final_report(setup, hold, summary=None):
    summary = min(slack for _, slack in setup) if summary is None else summary
    return ("Report metrics stage 6, finish...\n"
            + section("report_tns", "tns max 0.00")
            + section("report_worst_slack", f"worst slack max {summary:.2f}")
            + section("report_checks -path_delay min", "".join(path(c, s, "hold") for c, s in hold))
            + section("report_checks -path_delay max", "".join(path(c, s) for c, s in setup))
            + section("report_checks -unconstrained", path("slow", -999.0)))


# final report of the flow

def test_final_slacks_in_ns_with_their_corner():
    text = final_report(setup=[("slow", 1852.62), ("slow", 2107.25)], hold=[("fast", 25.56), ("fast", 44.45)])
    slacks = flowreport.final_slacks(text)
    assert slacks["setup"].ns == pytest.approx(1.85262)
    assert slacks["setup"].corner == "slow"
    assert slacks["hold"].ns == pytest.approx(0.02556)
    assert slacks["hold"].corner == "fast"


def test_worst_path_picked_in_either_order():
    forward = final_report(setup=[("slow", 300.0), ("fast", 120.0)], hold=[("fast", 80.0), ("slow", 15.0)])
    backward = final_report(setup=[("fast", 120.0), ("slow", 300.0)], hold=[("slow", 15.0), ("fast", 80.0)])
    for text in (forward, backward):
        slacks = flowreport.final_slacks(text)
        assert (slacks["setup"].ns, slacks["setup"].corner) == (pytest.approx(0.12), "fast")
        assert (slacks["hold"].ns, slacks["hold"].corner) == (pytest.approx(0.015), "slow")


def test_negative_slack_stays_negative():
    text = final_report(setup=[("slow", -42.5), ("fast", 10.0)], hold=[("fast", -3.25)])
    slacks = flowreport.final_slacks(text)
    assert slacks["setup"].ns == pytest.approx(-0.0425)
    assert slacks["hold"].ns == pytest.approx(-0.00325)


def test_unconstrained_listing_is_ignored():
    text = final_report(setup=[("slow", 500.0)], hold=[("fast", 20.0)])
    assert flowreport.final_slacks(text)["setup"].ns == pytest.approx(0.5)


def test_missing_hold_section_fails():
    text = final_report(setup=[("slow", 500.0)], hold=[("fast", 20.0)])
    text = text.replace("report_checks -path_delay min", "report_checks -path_delay mid")
    with pytest.raises(ReportError, match="path_delay min"):
        flowreport.final_slacks(text)


def test_empty_report_fails():
    with pytest.raises(ReportError):
        flowreport.final_slacks("")


def test_path_without_slack_fails():
    text = final_report(setup=[("slow", 500.0)], hold=[("fast", 20.0)]).replace("slack (MET)", "slack", 1)
    with pytest.raises(ReportError, match="one slack"):
        flowreport.final_slacks(text)


def test_path_without_corner_fails():
    text = final_report(setup=[("slow", 500.0)], hold=[("fast", 20.0)]).replace("Corner: fast\n", "")
    with pytest.raises(ReportError, match="corner"):
        flowreport.final_slacks(text)


def test_summary_that_disagrees_with_the_paths_fails():
    text = final_report(setup=[("slow", 500.0)], hold=[("fast", 20.0)], summary=400.0)
    with pytest.raises(ReportError, match="disagrees"):
        flowreport.final_slacks(text)


def test_section_from_another_stage_fails():
    text = final_report(setup=[("slow", 500.0)], hold=[("fast", 20.0)])
    text += section("report_wns", "wns max 0.00", stage="cts")
    with pytest.raises(ReportError, match="stage finish"):
        flowreport.final_slacks(text)


# router log and DRC report

LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 664.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """violation type: Short
    srcs: net:_0123_ net:_0456_
    bbox = ( 10.1, 2.2 ) - ( 10.2, 2.3 ) on Layer M2
"""


def test_clean_route_has_no_violation():
    assert flowreport.route_violations(LOG.format(last=0), "") == 0


def test_violations_counted_from_both():
    assert flowreport.route_violations(LOG.format(last=2), VIOLATION * 2) == 2


def test_router_that_did_not_finish_fails():
    unfinished = LOG.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError, match="end of detail routing"):
        flowreport.route_violations(unfinished, "")


def test_log_and_report_that_disagree_fail():
    with pytest.raises(ReportError, match="disagree|lists"):
        flowreport.route_violations(LOG.format(last=0), VIOLATION)
    with pytest.raises(ReportError, match="lists"):
        flowreport.route_violations(LOG.format(last=3), VIOLATION)


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError, match="lists no violation"):
        flowreport.route_violations(LOG.format(last=0), "bbox garbage\n")


def test_log_without_counts_fails():
    with pytest.raises(ReportError, match="no violation count"):
        flowreport.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# the bench's own STA session

def slack_table(rows):
    lines = ["Group                                  Slack", "-" * 44]
    lines += [f"{name:<30}{value:>14.2f}" for name, value in rows]
    return "\n".join(lines) + "\n"


POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             7.41e-05   3.06e-06   5.92e-08   7.73e-05  29.0%
Clock                  4.99e-05   5.47e-05   1.56e-08   1.05e-04  39.2%
----------------------------------------------------------------
Total                  1.55e-04   1.11e-04   4.57e-07   2.67e-04 100.0%
                          58.3%      41.6%       0.2%
"""

CELLS = """Cell type report:                       Count       Area
  Tap cell                                323       9.42
  Tie cell                                408      17.85
  Sequential cell                         407     154.29
  Fill cell                               900      50.00
  Multi-Input combinational cell         2467     291.13
  Total                                  4505     522.69
"""


def session(slow_setup, slow_hold, fast_setup, fast_hold, power=POWER, cells=CELLS):
    return (f"== slow setup\n{slack_table(slow_setup)}== slow hold\n{slack_table(slow_hold)}"
            f"== fast setup\n{slack_table(fast_setup)}== fast hold\n{slack_table(fast_hold)}"
            f"== cells\n{cells}== core\ncore_area_um2 1220.650\n== typical power\n{power}")


def test_session_figures_known_answer():
    text = session([("ref", 1852.62), ("div", 1893.34)], [("ref", 54.90), ("asynchronous", 101.29)],
                   [("ref", 2335.50), ("div", 2093.50)], [("div", 29.41), ("ref", 25.56)])
    figures = flowreport.session_figures(text)
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.85262)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.0549)
    assert figures["setup_slack_fast_ns"] == pytest.approx(2.0935)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.02556)
    assert figures["power_w"] == pytest.approx(2.67e-4)
    assert figures["cells"] == 4505 - 323 - 900
    assert figures["cell_area_um2"] == pytest.approx(522.69 - 9.42 - 50.0)
    assert figures["core_area_um2"] == pytest.approx(1220.65)


def test_session_worst_group_in_either_order():
    forward = session([("ref", 10.0), ("div", -5.0)], [("ref", 3.0), ("div", 7.0)],
                      [("ref", 10.0)], [("ref", 3.0)])
    backward = session([("div", -5.0), ("ref", 10.0)], [("div", 7.0), ("ref", 3.0)],
                       [("ref", 10.0)], [("ref", 3.0)])
    for text in (forward, backward):
        figures = flowreport.session_figures(text)
        assert figures["setup_slack_slow_ns"] == pytest.approx(-0.005)
        assert figures["hold_slack_slow_ns"] == pytest.approx(0.003)


def test_session_without_a_corner_fails():
    text = session([("ref", 1.0)], [("ref", 1.0)], [("ref", 1.0)], [("ref", 1.0)]).replace("== fast hold", "== fast")
    with pytest.raises(ReportError, match="fast hold"):
        flowreport.session_figures(text)


def test_empty_slack_table_fails():
    text = session([], [("ref", 1.0)], [("ref", 1.0)], [("ref", 1.0)])
    with pytest.raises(ReportError, match="no group"):
        flowreport.session_figures(text)


def test_power_table_that_does_not_add_up_fails():
    garbled = POWER.replace("Total                  1.55e-04", "Total                  9.55e-04")
    text = session([("ref", 1.0)], [("ref", 1.0)], [("ref", 1.0)], [("ref", 1.0)], power=garbled)
    with pytest.raises(ReportError, match="add up"):
        flowreport.session_figures(text)


def test_power_table_without_total_fails():
    garbled = POWER.replace("Total  ", "Sum    ")
    text = session([("ref", 1.0)], [("ref", 1.0)], [("ref", 1.0)], [("ref", 1.0)], power=garbled)
    with pytest.raises(ReportError, match="Total"):
        flowreport.session_figures(text)


def test_cell_usage_without_total_fails():
    text = session([("ref", 1.0)], [("ref", 1.0)], [("ref", 1.0)], [("ref", 1.0)],
                   cells=CELLS.replace("  Total", "  Sum"))
    with pytest.raises(ReportError, match="Total"):
        flowreport.session_figures(text)


def test_repeated_marker_fails():
    text = session([("ref", 1.0)], [("ref", 1.0)], [("ref", 1.0)], [("ref", 1.0)])
    with pytest.raises(ReportError, match="twice"):
        flowreport.session_figures(text + "== cells\n" + CELLS)
