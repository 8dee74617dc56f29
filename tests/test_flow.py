import shutil
from pathlib import Path

import pytest

from benches.flow import DESIGN, FlowError, parse_route_violations, parse_run, parse_size, parse_slack

CASES = Path(__file__).parent / "cases" / "flow"


# SLACK
def test_slack_of_every_corner_and_check():
    slack = parse_slack(CASES / "corner_slack.rpt")
    assert slack == {("slow", "setup"): 2.4309, ("slow", "hold"): 0.1776,
                     ("fast", "setup"): 4.4683, ("fast", "hold"): 0.0911}


def test_slack_report_missing():
    with pytest.raises(FlowError, match="no report"):
        parse_slack(CASES / "absent.rpt")


def test_slack_section_missing():
    with pytest.raises(FlowError, match="no slack section"):
        parse_slack(CASES / "corner_slack_paths_only.rpt")


def test_slack_line_garbled():
    with pytest.raises(FlowError, match="unparsed line"):
        parse_slack(CASES / "corner_slack_garbled.rpt")


def test_slack_corner_missing():
    with pytest.raises(FlowError, match="no slack for fast hold"):
        parse_slack(CASES / "corner_slack_no_fast_hold.rpt")


def test_slack_with_no_timed_path():
    with pytest.raises(FlowError, match="no timed path for fast hold"):
        parse_slack(CASES / "corner_slack_untimed.rpt")


# ROUTING
def test_route_violations_clean():
    assert parse_route_violations(CASES / "route.log", CASES / "route_drc_clean.rpt") == 0


def test_route_violations_left():
    assert parse_route_violations(CASES / "route_two_left.log", CASES / "route_drc_two.rpt") == 2


def test_route_log_missing():
    with pytest.raises(FlowError, match="no report"):
        parse_route_violations(CASES / "absent.log", CASES / "route_drc_clean.rpt")


def test_route_report_missing():
    with pytest.raises(FlowError, match="no report"):
        parse_route_violations(CASES / "route.log", CASES / "absent.rpt")


def test_route_count_missing():
    with pytest.raises(FlowError, match="no violation count"):
        parse_route_violations(CASES / "route_cut_off.log", CASES / "route_drc_clean.rpt")


def test_route_count_garbled():
    with pytest.raises(FlowError, match="unparsed violation count"):
        parse_route_violations(CASES / "route_garbled.log", CASES / "route_drc_clean.rpt")


def test_route_report_garbled():
    with pytest.raises(FlowError, match="no violation entries"):
        parse_route_violations(CASES / "route.log", CASES / "route_drc_garbled.rpt")


def test_route_log_and_report_disagree():
    with pytest.raises(FlowError, match="2 violations listed, 0"):
        parse_route_violations(CASES / "route.log", CASES / "route_drc_two.rpt")


# SIZE
def test_size_without_taps():
    size = parse_size(CASES / "metrics.json")
    assert size["cells"] == 1070
    assert size["cell_area_um2"] == pytest.approx(11095.654)
    assert size["die_area_um2"] == pytest.approx(30586.5)


def test_size_figure_missing():
    with pytest.raises(FlowError, match="finish__design__die__area"):
        parse_size(CASES / "metrics_no_die_area.json")


def test_size_file_cut_off():
    with pytest.raises(FlowError, match="metrics_cut_off.json"):
        parse_size(CASES / "metrics_cut_off.json")


# WHOLE RUN FOLDER
def run_folder(tmp_path, slack="corner_slack.rpt"):
    reports = tmp_path / "reports" / DESIGN
    logs = tmp_path / "logs" / DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "route_drc_clean.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "metrics.json", logs / "6_report.json")
    return tmp_path


def test_run_takes_the_worst_corner(tmp_path):
    figures = parse_run(run_folder(tmp_path))
    assert figures["setup_slack_ns"] == 2.4309
    assert figures["hold_slack_ns"] == 0.0911
    assert figures["route_violations"] == 0
    assert figures["hold_slack_slow_ns"] == 0.1776
    assert figures["cells"] == 1070


def test_run_with_a_garbled_report_fails(tmp_path):
    with pytest.raises(FlowError):
        parse_run(run_folder(tmp_path, slack="corner_slack_garbled.rpt"))


def test_run_that_never_routed_fails(tmp_path):
    (run_folder(tmp_path) / "logs" / DESIGN / "5_2_route.log").unlink()
    with pytest.raises(FlowError, match="no report"):
        parse_run(tmp_path)
