# ----------------------------------------------------------------------------
# test_flow.py  known answers for the flow figures
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

# loaded under its own name, because "run" is too common a module name
spec = importlib.util.spec_from_file_location(
    "flow_run", Path(__file__).resolve().parents[1] / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

cases = Path(__file__).resolve().parent / "cases"


def case(name):
    return (cases / name).read_text()


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_drc_entries_counted():
    assert run.drc_count(case("flow_drc.rpt")) == 3


def test_clean_route_has_empty_drc_report():
    assert run.drc_count("") == 0


def test_slow_corner_worse():
    values = run.figures(case("flow_drc.rpt"), case("flow_sta_slow_worse.log"))
    # DRC 3, antenna pins 2, slew 1, fanout 4
    assert values["violations"] == 10
    assert values["setup_slack_ns"] == pytest.approx(7.250)
    assert values["hold_slack_ns"] == pytest.approx(0.120)


def test_fast_corner_worse():
    values = run.figures("", case("flow_sta_fast_worse.log"))
    assert values["violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(-0.310)
    assert values["hold_slack_ns"] == pytest.approx(-0.042)


def test_group_slacks_keep_their_sign():
    found = run.sections(case("flow_sta_fast_worse.log"))
    slacks = run.corner_slacks(found)
    assert slacks["fast", "max"] == {"asynchronous": 48.453, "clk": -0.310, "path delay": 9.519}
    assert slacks["fast", "min"] == {"clk": 0.215, "asynchronous": -0.042}


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

def test_garbled_drc_report_fails():
    with pytest.raises(run.FlowError, match="not a violation"):
        run.drc_count(case("flow_drc_garbled.rpt"))


def test_truncated_log_fails():
    text = case("flow_sta_slow_worse.log")
    with pytest.raises(run.FlowError, match="ends early"):
        run.figures("", text[:text.index("== antenna")])


def test_missing_corner_fails():
    text = case("flow_sta_slow_worse.log").replace("== slack fast min", "== slack typical min")
    with pytest.raises(run.FlowError, match="no 'slack fast min' section"):
        run.figures("", text)


def test_missing_removal_check_fails():
    text = case("flow_sta_slow_worse.log").replace("asynchronous                            0.480\n", "")
    with pytest.raises(run.FlowError, match="no recovery or removal check"):
        run.figures("", text)


def test_unread_slack_row_fails():
    text = case("flow_sta_slow_worse.log").replace("7.250", "INF")
    with pytest.raises(run.FlowError, match="unread line"):
        run.figures("", text)


def test_missing_electrical_count_fails():
    text = case("flow_sta_slow_worse.log").replace("max_fanout 4\n", "")
    with pytest.raises(run.FlowError, match="max_fanout"):
        run.figures("", text)


def test_antenna_without_pin_count_fails():
    text = case("flow_sta_slow_worse.log").replace("[INFO ANT-0001] Found 2 pin violations.\n", "")
    with pytest.raises(run.FlowError, match="antenna pin count"):
        run.figures("", text)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_prints_three_figures(capsys):
    status = run.main(["--read", str(cases / "flow_drc.rpt"), str(cases / "flow_sta_fast_worse.log")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 3", "setup_slack_ns = -0.310", "hold_slack_ns = -0.042"]


@pytest.mark.parametrize("drc, sta", [
    ("flow_drc.rpt", "no_such_report.log"),
    ("no_such_report.rpt", "flow_sta_slow_worse.log"),
    ("flow_drc_garbled.rpt", "flow_sta_slow_worse.log"),
    ("flow_drc.rpt", "flow_drc.rpt"),
])
def test_command_fails_without_figures(capsys, drc, sta):
    status = run.main(["--read", str(cases / drc), str(cases / sta)])
    assert status != 0
    assert capsys.readouterr().out == ""


def test_failed_step_fails(tmp_path):
    with pytest.raises(run.FlowError, match="exited with"):
        run.run_logged(["false"], tmp_path / "step.log")
