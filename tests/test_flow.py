"""Flow report figures"""

import pytest

from conftest import CASES
from vband import flow


def finish_report():
    return (CASES / "flow_finish.rpt").read_text()


def test_slacks_keep_their_sign():
    report = finish_report()
    print("reading the final report of a run that misses setup")
    assert flow.setup_slack(report) == pytest.approx(-1.47)
    assert flow.hold_slack(report) == pytest.approx(0.05)


def test_clean_route_counts_zero():
    log = (CASES / "flow_route.log").read_text()
    assert flow.route_violations(log, "", "") == 0


def test_route_adds_drc_and_antenna():
    log = (CASES / "flow_route_unclean.log").read_text()
    drc = (CASES / "flow_route_drc.rpt").read_text()
    antenna = (CASES / "flow_antennas.log").read_text()
    assert flow.route_violations(log, drc, antenna) == 3


def test_drc_report_that_disagrees_fails():
    log = (CASES / "flow_route_unclean.log").read_text()
    drc = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(flow.ReportError):
        flow.route_violations(log, drc.split("violation type: Metal")[0], "Net: net23\n")


def test_route_log_without_counts_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations("[INFO DRT-0180] Post processing.\n", "", "")


@pytest.mark.parametrize("cut, reader", [
    ("worst slack max -1.47\n", flow.setup_slack),
    ("                                  0.05   slack (MET)\n", flow.hold_slack),
    ("                                 -1.47   slack (VIOLATED)\n", flow.setup_slack),
])
def test_garbled_report_fails(cut, reader):
    report = finish_report()
    assert cut in report
    with pytest.raises(flow.ReportError):
        reader(report.replace(cut, "", 1))


def test_missing_section_fails():
    report = finish_report().replace("finish report_checks -path_delay min", "finish report_checks", 1)
    with pytest.raises(flow.ReportError):
        flow.hold_slack(report)


def test_violation_rounded_to_zero_fails():
    report = finish_report().replace("-1.47   slack (VIOLATED)", "-0.00   slack (VIOLATED)").replace("max -1.47", "max -0.00")
    with pytest.raises(flow.ReportError):
        flow.setup_slack(report)


def work_folder(root):
    reports = root / "reports" / flow.STAGES
    logs = root / "logs" / flow.STAGES
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(finish_report())
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text("")
    (logs / "5_2_route.log").write_text((CASES / "flow_route.log").read_text())
    return reports


def test_main_prints_three_figures(tmp_path, capsys):
    work_folder(tmp_path)
    assert flow.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = -1.47", "hold_slack_ns = 0.05", "route_violations = 0"]


def test_missing_report_fails(tmp_path, capsys):
    reports = work_folder(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    assert flow.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
