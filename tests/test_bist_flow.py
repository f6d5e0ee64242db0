import re
from pathlib import Path

import pytest

import bist_flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def paths(text):
    return [part for part in re.split(r"(?m)^(?=Startpoint:)", text) if part.startswith("Startpoint:")]


# SLACK

def test_known_slacks_in_report_order():
    assert bist_flow.path_slacks(case("bist_flow_setup.rpt")) == [7.8936, 5.1592, 5.1674]


def test_worst_slack_in_both_orders():
    blocks = paths(case("bist_flow_setup.rpt"))
    assert len(blocks) == 3
    assert bist_flow.worst_slack("".join(blocks)) == 5.1592
    assert bist_flow.worst_slack("".join(reversed(blocks))) == 5.1592


def test_setup_violation_stays_negative_in_both_orders():
    blocks = paths(case("bist_flow_setup_violated.rpt"))
    assert bist_flow.worst_slack("".join(blocks)) == -0.1176
    assert bist_flow.worst_slack("".join(reversed(blocks))) == -0.1176


def test_hold_violation_stays_negative():
    assert bist_flow.worst_slack(case("bist_flow_hold_violated.rpt")) == -0.1557


def test_violation_rounding_to_zero_stays_negative():
    text = case("bist_flow_setup_violated.rpt").replace("-0.1176   slack", "-0.0000   slack")
    worst = bist_flow.worst_slack(text)
    assert -0.001 < worst < 0


def test_no_paths_fails():
    with pytest.raises(bist_flow.FlowError):
        bist_flow.worst_slack(case("bist_flow_no_paths.rpt"))


def test_empty_report_fails():
    with pytest.raises(bist_flow.FlowError):
        bist_flow.worst_slack("")


def test_truncated_report_fails():
    text = case("bist_flow_setup.rpt")
    cut = text.rindex("slack (MET)")
    with pytest.raises(bist_flow.FlowError):
        bist_flow.worst_slack(text[:cut - 20])


def test_verdict_against_sign_fails():
    text = case("bist_flow_setup.rpt").replace("5.1592   slack (MET)", "5.1592   slack (VIOLATED)")
    with pytest.raises(bist_flow.FlowError):
        bist_flow.worst_slack(text)
    text = case("bist_flow_setup_violated.rpt").replace("-0.1176   slack (VIOLATED)", "-0.1176   slack (MET)")
    with pytest.raises(bist_flow.FlowError):
        bist_flow.worst_slack(text)


def test_garbled_slack_line_fails():
    text = case("bist_flow_setup.rpt").replace("5.1592   slack (MET)", "5.15x2   slack (MET)")
    with pytest.raises(bist_flow.FlowError):
        bist_flow.worst_slack(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(bist_flow.FlowError):
        bist_flow.read(tmp_path / "setup.rpt")


# UNITS

def test_time_unit():
    log = " time 1ns\n capacitance 1pF\n resistance 1kohm\n"
    assert bist_flow.time_unit(log) == "1ns"
    assert bist_flow.time_unit(log.replace("1ns", "1ps")) == "1ps"


def test_missing_time_unit_fails():
    with pytest.raises(bist_flow.FlowError):
        bist_flow.time_unit(" capacitance 1pF\n")


# ROUTING

def test_known_markers():
    assert bist_flow.drc_markers(case("bist_flow_drc.rpt")) == 4


def test_clean_route():
    assert bist_flow.route_violations("", {"detailedroute__route__drc_errors": 0}) == 0


def test_markers_agree_with_metrics():
    report = case("bist_flow_drc.rpt")
    assert bist_flow.route_violations(report, {"detailedroute__route__drc_errors": 4}) == 4
    with pytest.raises(bist_flow.FlowError):
        bist_flow.route_violations(report, {"detailedroute__route__drc_errors": 0})
    with pytest.raises(bist_flow.FlowError):
        bist_flow.route_violations("", {"detailedroute__route__drc_errors": 4})


def test_missing_route_metric_fails():
    with pytest.raises(bist_flow.FlowError):
        bist_flow.route_violations("", {})


def test_garbled_drc_report_fails():
    text = case("bist_flow_drc.rpt").replace("bbox = ", "box ")
    with pytest.raises(bist_flow.FlowError):
        bist_flow.drc_markers(text)


# RUNS

def test_failed_command_fails(tmp_path):
    with pytest.raises(bist_flow.FlowError):
        bist_flow.run(["false"], tmp_path / "false.log")


def test_missing_flow_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(bist_flow.FlowError):
        bist_flow.main()


def test_signoff_sdc_is_found_beside_the_command(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    command = tmp_path / "bin" / "signoff"
    command.write_text("#!/bin/sh\n")
    command.chmod(0o755)
    (tmp_path / "sdc.tcl").write_text("proc at_mean_arrival {clock} {}\n")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    assert bist_flow.signoff_sdc() == tmp_path / "sdc.tcl"


def test_missing_signoff_sdc_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    command = tmp_path / "bin" / "signoff"
    command.write_text("#!/bin/sh\n")
    command.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(bist_flow.FlowError):
        bist_flow.signoff_sdc()
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(bist_flow.FlowError):
        bist_flow.signoff_sdc()
