"""Figures read from the reports of the stock OpenROAD flow and of the bench's own STA session."""
import re
from dataclasses import dataclass

# asap7 Liberty gives times in ps, and the flow reports them so
NS_PER_UNIT = 1e-3

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class Slack:
    ns: float
    corner: str


def sections(text, stage):
    """Bodies of the flow's report_metrics sections, keyed by title without the stage name."""
    found = {}
    parts = re.split(r"^={20,}\s*$", text, flags=re.M)
    for part in parts[1:]:
        lines = part.strip("\n").split("\n")
        if len(lines) < 2 or not re.fullmatch(r"-{20,}", lines[1].strip()):
            raise ReportError(f"section without a title rule: {lines[0]!r}")
        title = lines[0].strip()
        if not title.startswith(stage + " "):
            raise ReportError(f"section {title!r} is not from stage {stage}")
        found[title[len(stage) + 1:]] = "\n".join(lines[2:])
    return found


def path_slacks(body):
    """Slack and corner of each path in a report_checks listing."""
    blocks = re.split(r"^Startpoint:", body, flags=re.M)[1:]
    if not blocks:
        raise ReportError("the listing holds no path")
    slacks = []
    for block in blocks:
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.M)
        slack = re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", block, re.M)
        if corner is None or len(slack) != 1:
            raise ReportError(f"path without one corner and one slack: {block.splitlines()[0].strip()!r}")
        slacks.append(Slack(float(slack[0]) * NS_PER_UNIT, corner.group(1)))
    return slacks


def worst(slacks):
    if not slacks:
        raise ReportError("no slack to compare")
    return min(slacks, key=lambda slack: slack.ns)


def final_slacks(text, stage="finish"):
    """Worst setup and hold slack over every corner, from the flow's final report."""
    found = sections(text, stage)
    for title in ("report_worst_slack", "report_checks -path_delay max", "report_checks -path_delay min"):
        if title not in found:
            raise ReportError(f"no section {stage} {title}")

    setup = worst(path_slacks(found["report_checks -path_delay max"]))
    hold = worst(path_slacks(found["report_checks -path_delay min"]))

    # the summary line must agree with the worst listed setup path
    summary = re.findall(rf"^worst slack max ({NUMBER})\s*$", found["report_worst_slack"], re.M)
    if len(summary) != 1:
        raise ReportError("report_worst_slack holds no single 'worst slack max' line")
    if abs(float(summary[0]) * NS_PER_UNIT - setup.ns) > 0.5e-3:
        raise ReportError(f"worst slack max {summary[0]} disagrees with the worst setup path ({setup.ns} ns)")
    return {"setup": setup, "hold": hold}


def route_violations(log_text, drc_text):
    """Violations left by the detailed router, from its log and its DRC report, which must agree."""
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log_text, re.M):
        raise ReportError("the router log does not reach the end of detail routing")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text, re.M)
    if not counts:
        raise ReportError("the router log gives no violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if drc_text.strip() and listed == 0:
        raise ReportError("the DRC report is not empty but lists no violation")
    if listed != int(counts[-1]):
        raise ReportError(f"the router log ends with {counts[-1]} violations and the DRC report lists {listed}")
    return listed


def marked(text):
    """Bodies of the STA session's output, keyed by the text of each '== ' marker line."""
    parts = re.split(r"^== (.+?)\s*$", text, flags=re.M)
    found = {}
    for key, body in zip(parts[1::2], parts[2::2]):
        if key in found:
            raise ReportError(f"marker {key!r} appears twice")
        found[key] = body
    return found


def group_slacks(body):
    """Least slack of a report_checks -format slack_only table."""
    rows = re.findall(rf"^(\S.*?)\s+({NUMBER})\s*$", body.split("---", 1)[-1], re.M)
    if "Group" not in body or not rows:
        raise ReportError("a slack table with no group")
    return min(float(value) for _, value in rows) * NS_PER_UNIT


def total_power_w(body):
    """Total of a report_power table, in watts."""
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$", body, re.M)
    if len(rows) != 1:
        raise ReportError("a power table without a single Total row")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if abs(internal + switching + leakage - total) > 0.02 * abs(total) + 1e-12:
        raise ReportError("the power table's Total row does not add up")
    return total


def cell_usage(body):
    """Counts and areas by cell type from report_cell_usage."""
    rows = re.findall(rf"^\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*$", body, re.M)
    usage = {name: (int(count), float(area)) for name, count, area in rows}
    if "Total" not in usage:
        raise ReportError("a cell usage report without its Total row")
    return usage


def session_figures(text, corners=("slow", "fast"), power_corner="typical"):
    """Per-corner slack, power, cells and area from the bench's STA session."""
    found = marked(text)
    figures = {}
    for corner in corners:
        for check in ("setup", "hold"):
            key = f"{corner} {check}"
            if key not in found:
                raise ReportError(f"no {key} table")
            figures[f"{check}_slack_{corner}_ns"] = group_slacks(found[key])

    key = f"{power_corner} power"
    if key not in found:
        raise ReportError(f"no {key} table")
    figures["power_w"] = total_power_w(found[key])

    if "cells" not in found:
        raise ReportError("no cell usage")
    usage = cell_usage(found["cells"])
    physical = ("Tap cell", "Fill cell", "Endcap cell")
    figures["cells"] = usage["Total"][0] - sum(usage.get(name, (0, 0.0))[0] for name in physical)
    figures["cell_area_um2"] = usage["Total"][1] - sum(usage.get(name, (0, 0.0))[1] for name in physical)

    if "core" not in found:
        raise ReportError("no core area")
    core = re.findall(rf"^core_area_um2 ({NUMBER})\s*$", found["core"], re.M)
    if len(core) != 1:
        raise ReportError("no single core_area_um2 line")
    figures["core_area_um2"] = float(core[0])
    return figures
