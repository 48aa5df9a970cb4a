"""Tests of flow/run.py's report readers (seq_flow): worst slacks from OpenSTA, the detailed router's
violation count against its DRC report, antenna pins, and the route figure's worst over corners; missing
or garbled reports must fail."""

import importlib.util
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
# loaded under its own name: flow/run.py and crossings/run.py are both "run"
_spec = importlib.util.spec_from_file_location("flow_run", os.path.join(HERE, "..", "flow", "run.py"))
fl = importlib.util.module_from_spec(_spec)
sys.modules["flow_run"] = fl
_spec.loader.exec_module(fl)

STA = """corner slow
           29.729   slack (MET)
worst slack max 29.294
worst slack min 0.429
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 33 violations.
[INFO DRT-0199]   Number of violations = 33.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""

DRC_RPT = """violation type: Short
	srcs: net12 net13
	bbox = ( 12.1, 30.2 ) - ( 12.3, 30.4 ) on Layer met2
violation type: Metal Spacing
	srcs: net7 PIN/VPWR
	bbox = ( 40.0, 10.1 ) - ( 40.2, 10.2 ) on Layer met1
"""


def test_worst_slacks_read_as_printed():
    assert fl.worst_slack(STA, "max") == pytest.approx(29.294, abs=1e-9)
    assert fl.worst_slack(STA, "min") == pytest.approx(0.429, abs=1e-9)


def test_negative_slack_keeps_its_sign():
    assert fl.worst_slack("worst slack min -0.125\n", "min") == pytest.approx(-0.125, abs=1e-9)


@pytest.mark.parametrize("text", ["", "worst slack max 1.0\n", "worst slack min 1.0\nworst slack min 2.0\n",
                                  "worst slack min 0.4ns\n", "worst slack min INF\n", "worst slack min nan\n"])
def test_missing_twice_or_garbled_slack_fails(text):
    with pytest.raises(fl.FlowError):
        fl.worst_slack(text, "min")


def test_antenna_pins_not_nets():
    assert fl.antenna_pins(STA) == 3


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found 0 net violations.\n",
                                  "[INFO ANT-0001] Found some pin violations.\n"])
def test_missing_or_garbled_antenna_count_fails(text):
    with pytest.raises(fl.FlowError):
        fl.antenna_pins(text)


def test_drc_count_is_the_last_iterations_and_agrees_with_the_report():
    assert fl.drc_count(ROUTE_LOG, DRC_RPT) == 2


def test_drc_zero_with_an_empty_report():
    log = ROUTE_LOG.replace("= 2.", "= 0.")
    assert fl.drc_count(log, "") == 0


def test_drc_count_takes_the_last_line_not_the_largest():
    # 5 then 0 and 0 then 5: the router's last iteration counts, in both orders
    a = "[INFO DRT-0199]   Number of violations = 5.\n[INFO DRT-0199]   Number of violations = 0.\n"
    b = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 5.\n"
    assert fl.drc_count(a, "") == 0
    with pytest.raises(fl.FlowError):          # 5 in the log, none in the report
        fl.drc_count(b, "")
    five = "violation type: Short\n" * 5
    assert fl.drc_count(b, five) == 5


@pytest.mark.parametrize("log, rpt", [("", ""), (ROUTE_LOG, ""), (ROUTE_LOG, "garbled text\n"),
                                      (ROUTE_LOG.replace("= 2.", "= 0."), "garbled text\n")])
def test_missing_disagreeing_or_garbled_drc_fails(log, rpt):
    with pytest.raises(fl.FlowError):
        fl.drc_count(log, rpt)


def test_route_violations_take_the_worst_corner_in_both_orders():
    assert fl.route_violations(2, [0, 3]) == 5
    assert fl.route_violations(2, [3, 0]) == 5
    with pytest.raises(fl.FlowError):
        fl.route_violations(0, [])


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(fl.FlowError):
        fl.read(str(tmp_path / "5_2_route.log"))


def test_flow_without_orfs_fails_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_orfs"))
    assert fl.main(["--out", str(tmp_path / "out")]) == 1
    out = capsys.readouterr().out
    assert "seq_flow error" in out and "slack" not in out and "route_violations" not in out
