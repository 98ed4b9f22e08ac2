"""Figures of the OpenROAD flow"""

import argparse
import re
import sys
from pathlib import Path

STAGES = Path("ihp-sg13g2") / "cal_sar" / "base"
NUMBER = r"-?\d+(?:\.\d+)?"


class ReportError(Exception):
    pass


def sections(text):
    """Each titled section of an ORFS metrics report, as (title, body)"""
    parts = re.split(r"^={20,}\n", text, flags=re.M)
    found = []
    for part in parts[1:]:
        title, _, rest = part.partition("\n")
        rule, _, body = rest.partition("\n")
        if not re.fullmatch(r"-{20,}", rule):
            raise ReportError(f"section {title!r} has no rule under its title")
        found.append((title.strip(), body))
    return found


def section(text, title):
    bodies = [body for name, body in sections(text) if name == title]
    if len(bodies) != 1:
        raise ReportError(f"{len(bodies)} sections {title!r} in the report, expected one")
    return bodies[0]


def slack(text, tag=None):
    """A printed slack, refused where rounding hides its sign"""
    value = float(text)
    if value == 0 and (text.startswith("-") or tag == "VIOLATED"):
        raise ReportError(f"slack {text} ({tag or 'no tag'}) is negative but rounds to zero")
    if tag == "VIOLATED" and value > 0 or tag == "MET" and value < 0:
        raise ReportError(f"slack {text} is marked {tag}")
    return value


def path_slacks(body):
    """The slack of every path in a report_checks section"""
    starts = len(re.findall(r"^Startpoint: ", body, re.M))
    found = re.findall(rf"^\s+({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", body, re.M)
    if starts == 0 or len(found) != starts:
        raise ReportError(f"{starts} paths but {len(found)} slacks in a report_checks section")
    return [slack(value, tag) for value, tag in found]


def setup_slack(report):
    """Worst setup slack over every corner of the final report"""
    lines = re.findall(rf"^worst slack max ({NUMBER})\s*$", section(report, "finish report_worst_slack"), re.M)
    if len(lines) != 1:
        raise ReportError("no single 'worst slack max' line under finish report_worst_slack")
    worst = slack(lines[0])

    # Check it against the worst path of each group
    paths = min(path_slacks(section(report, "finish report_checks -path_delay max")))
    if paths != worst:
        raise ReportError(f"worst slack max {worst} but the worst setup path has {paths}")
    return worst


def hold_slack(report):
    """Worst hold or removal slack over every corner of the final report"""
    return min(path_slacks(section(report, "finish report_checks -path_delay min")))


def route_violations(route_log, drc_report, antenna_report):
    """Violations left by detailed routing, plus nets that break the antenna rule"""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", route_log, re.M)
    if not counts:
        raise ReportError("the detailed route log gives no number of violations")
    drc = int(counts[-1])
    listed = len(re.findall(r"^violation type: ", drc_report, re.M))
    if listed != drc:
        raise ReportError(f"the detailed route log ends with {drc} violations but its report lists {listed}")

    # Take the last check_antennas, which comes after the last detailed route
    tail = route_log[route_log.rfind("Number of violations = "):]
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", tail, re.M)
    if not nets:
        raise ReportError("no antenna check after the last detailed route")
    antenna = int(nets[-1])
    if antenna > 0 and not antenna_report.strip():
        raise ReportError(f"{antenna} antenna violations but the antenna report is empty")
    return drc + antenna


def read(work):
    """The three figures of a finished flow in its work folder"""
    reports = Path(work) / "reports" / STAGES
    logs = Path(work) / "logs" / STAGES
    try:
        final = (reports / "6_finish.rpt").read_text()
        route_log = (logs / "5_2_route.log").read_text()
        drc = (reports / "5_route_drc.rpt").read_text()
        antenna = (reports / "drt_antennas.log").read_text()
    except OSError as error:
        raise ReportError(f"cannot read {error.filename}: {error.strerror}") from None
    return {
        "setup_slack_ns": setup_slack(final),
        "hold_slack_ns": hold_slack(final),
        "route_violations": route_violations(route_log, drc, antenna),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vband.flow", description="Print the flow's slacks and route violations.")
    parser.add_argument("work", help="the flow's work folder (WORK_HOME)")
    args = parser.parse_args(argv)
    try:
        figures = read(args.work)
    except ReportError as error:
        print(f"vband flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
