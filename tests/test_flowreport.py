import json
import shutil
from pathlib import Path

import pytest

from sasir import flowreport

CASES = Path(__file__).parent / "cases"


def work_home(tmp_path, corners=None, route=None, finish=None):
    """A flow's WORK_HOME holding the report excerpts of tests/cases."""
    reports = tmp_path / "reports" / flowreport.DESIGN
    logs = tmp_path / "logs" / flowreport.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text(corners or (CASES / "flow_corners.rpt").read_text())
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_drc.lyrdb", reports / "6_drc.lyrdb")
    route_metrics = json.loads((CASES / "flow_route.json").read_text())
    finish_metrics = json.loads((CASES / "flow_finish.json").read_text())
    route_metrics.update(route or {})
    finish_metrics.update(finish or {})
    (logs / "5_2_route.json").write_text(json.dumps(route_metrics))
    (logs / "6_report.json").write_text(json.dumps(finish_metrics))
    return tmp_path


# CORNER REPORT
def test_worst_of_each_check_in_both_orders():
    slacks = flowreport.corner_slacks((CASES / "flow_corners.rpt").read_text())
    assert slacks["slow", "setup"] == 3.6944 and slacks["fast", "hold"] == 0.0928
    swapped = "fast setup 3.6944\nfast hold 0.3744\nslow setup 4.4110\nslow hold 0.0928\n"
    slacks = flowreport.corner_slacks(swapped)
    assert slacks["fast", "setup"] == 3.6944 and slacks["slow", "hold"] == 0.0928


def test_negative_slack_keeps_its_sign():
    text = "slow setup -0.2500\nslow hold 0.3744\nfast setup 4.4110\nfast hold 0.0928\n"
    assert flowreport.corner_slacks(text)["slow", "setup"] == -0.25


@pytest.mark.parametrize("text", [
    "slow setup 3.6944\nslow hold 0.3744\nfast setup 4.4110\n",
    "slow setup 3.69\nslow hold n/a\nfast setup 4.4110\nfast hold 0.0928\n",
    "slow setup 1000000000000000019884624838656.0000\nslow hold 0.3744\nfast setup 4.4\nfast hold 0.09\n",
    "slow setup 3.6944\nslow setup 3.6944\nslow hold 0.3744\nfast setup 4.4110\nfast hold 0.0928\n",
    "",
])
def test_incomplete_or_garbled_corner_report_fails(text):
    with pytest.raises(flowreport.ReportError):
        flowreport.corner_slacks(text)


# FINISH REPORT AND METRICS
def test_finish_report_worst_setup():
    assert flowreport.finish_setup_slack((CASES / "flow_finish.rpt").read_text()) == 3.69


def test_finish_report_without_its_section_fails():
    text = (CASES / "flow_finish.rpt").read_text().replace("worst slack max", "worst slack")
    with pytest.raises(flowreport.ReportError):
        flowreport.finish_setup_slack(text)


def test_metric_missing_or_not_a_number_fails():
    with pytest.raises(flowreport.ReportError):
        flowreport.metrics('{"finish__timing__drv__max_cap": "N/A"}', ["finish__timing__drv__max_cap"])
    with pytest.raises(flowreport.ReportError):
        flowreport.metrics('{"finish__timing__drv__max_cap": 0', ["finish__timing__drv__max_cap"])
    with pytest.raises(flowreport.ReportError):
        flowreport.metrics("{}", ["finish__timing__drv__max_cap"])


# KLAYOUT DRC
def test_drc_items_set_density_rules_apart():
    counted, density = flowreport.drc_items((CASES / "flow_drc.lyrdb").read_text())
    assert counted == ["M2.b", "M2.b"]
    assert density == ["AFil.g/g1", "M1.j/k"]


def test_garbled_drc_database_fails():
    text = (CASES / "flow_drc.lyrdb").read_text()
    with pytest.raises(flowreport.ReportError):
        flowreport.drc_items(text[: len(text) // 2])
    with pytest.raises(flowreport.ReportError):
        flowreport.drc_items("<report-database></report-database>")


# WHOLE RUN
def test_figures_of_a_run(tmp_path):
    result, density = flowreport.figures(work_home(tmp_path))
    assert result["setup_slack_ns"] == 3.6944
    assert result["hold_slack_ns"] == 0.0928
    assert result["violations"] == 2
    assert result["klayout_drc_items"] == 2
    assert density == ["AFil.g/g1", "M1.j/k"]


def test_violations_add_every_kind(tmp_path):
    folder = work_home(tmp_path, route={"detailedroute__route__drc_errors": 3,
                                        "detailedroute__antenna__violating__nets": 1},
                       finish={"finish__timing__drv__max_slew": 4, "finish__timing__drv__max_fanout": 2})
    result, _ = flowreport.figures(folder)
    assert result["violations"] == 3 + 1 + 4 + 2 + 2
    assert result["route_drc_errors"] == 3 and result["drv_violations"] == 6


def test_worst_corner_taken_in_both_orders(tmp_path):
    corners = "slow setup 4.4110\nslow hold 0.0928\nfast setup 3.6944\nfast hold 0.3744\n"
    result, _ = flowreport.figures(work_home(tmp_path, corners=corners))
    assert result["setup_slack_ns"] == 3.6944 and result["setup_slack_fast_ns"] == 3.6944
    assert result["hold_slack_ns"] == 0.0928 and result["hold_slack_slow_ns"] == 0.0928


def test_corner_report_that_disagrees_with_the_flow_fails(tmp_path):
    corners = "slow setup 3.6944\nslow hold 0.1928\nfast setup 4.4110\nfast hold 0.3744\n"
    with pytest.raises(flowreport.ReportError):
        flowreport.figures(work_home(tmp_path, corners=corners))


def test_missing_report_fails(tmp_path):
    folder = work_home(tmp_path)
    (folder / "reports" / flowreport.DESIGN / "6_drc.lyrdb").unlink()
    with pytest.raises(flowreport.ReportError):
        flowreport.figures(folder)


def test_command_prints_figures_and_fails_without_reports(tmp_path, capsys):
    assert flowreport.main([str(work_home(tmp_path / "run"))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 2" in lines and "setup_slack_ns = 3.6944" in lines and "hold_slack_ns = 0.0928" in lines
    assert flowreport.main([str(tmp_path / "empty")]) == 1
    assert "violations" not in capsys.readouterr().out
