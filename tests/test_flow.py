# ----------------------------------------------------------------
# test_flow.py  router count, slack parser and routed inputs
# ----------------------------------------------------------------
import os
from pathlib import Path

import pytest

from tools import flow

CASES = Path(__file__).parent / "cases"
ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 16 violations.
[INFO DRT-0199]   Number of violations = 16.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
"""
ROUTE_REPORT = """violation type: Short
\tsrcs: net5 net14
\tbbox = ( 21.6, 30.24 ) - ( 21.84, 30.48 ) on Layer Metal2
violation type: Cut Spacing
\tsrcs: net6 _021_
\tbbox = ( 30.0, 12.1 ) - ( 30.2, 12.3 ) on Layer Via1
violation type: Metal Spacing
\tsrcs: clk _007_
\tbbox = ( 8.4, 9.0 ) - ( 8.6, 9.2 ) on Layer Metal3
"""


# ---------------------------------------------------------------- routing violations
def test_last_router_count_is_taken_and_matches_the_report():
    assert flow.route_violations(ROUTE_LOG, ROUTE_REPORT) == 3
    clean = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations(clean, "") == 0


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(flow.FlowError, match="counts 3 violations and its report lists 2"):
        flow.route_violations(ROUTE_LOG, ROUTE_REPORT.split("violation type: Metal")[0])
    with pytest.raises(flow.FlowError, match="counts 0 violations and its report lists 3"):
        flow.route_violations(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n", ROUTE_REPORT)


def test_log_without_a_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(ROUTE_LOG.replace("= 16.", "= l6.").replace("= 3.", "= three."), "")


# ---------------------------------------------------------------- slack
def slack_report(setup, hold):
    return f"worst slack max {setup}\nworst slack min {hold}\n"


def test_worst_of_setup_and_hold_in_both_orders():
    assert flow.worst_slack(slack_report("9.15", "0.37")) == pytest.approx(0.37)
    assert flow.worst_slack(slack_report("0.21", "4.50")) == pytest.approx(0.21)
    assert flow.worst_slack(slack_report("-0.52", "0.16")) == pytest.approx(-0.52)
    assert flow.worst_slack(slack_report("3.00", "-1.25")) == pytest.approx(-1.25)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="no worst min slack"):
        flow.worst_slack("worst slack max 9.15\n")
    with pytest.raises(flow.FlowError, match="no worst max slack"):
        flow.worst_slack("worst slack min 0.37\n")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.worst_slack(slack_report("9.l5", "0.37"))
    with pytest.raises(flow.FlowError, match="no path was timed"):
        flow.worst_slack(slack_report("INF", "0.37"))


def test_check_setup_warning_fails():
    clean = "---- check_setup\n---- end check_setup\n"
    flow.check_constraints(clean)
    warned = "---- check_setup\nWarning: There are 3 unclocked register/latch pins.\n---- end check_setup\n"
    with pytest.raises(flow.FlowError, match="unclocked register"):
        flow.check_constraints(warned)
    with pytest.raises(flow.FlowError, match="no check_setup section"):
        flow.check_constraints("worst slack max 9.15\n")


# ---------------------------------------------------------------- timing run
def test_corner_slack_of_a_small_netlist(tmp_path):
    slow = flow.corner_slack("slow", tmp_path, CASES / "clock_pins.v", CASES / "clock_pins.spef",
                             CASES / "clock_pins.sdc")
    fast = flow.corner_slack("fast", tmp_path, CASES / "clock_pins.v", CASES / "clock_pins.spef",
                             CASES / "clock_pins.sdc")
    # The hold paths from the ports are bound by their 2 ns input delay.
    assert 1.5 < slow < 2.0
    assert 1.5 < fast < 2.0
    assert (tmp_path / "timing_slow.log").is_file()


def test_unclocked_register_fails(tmp_path):
    unclocked = tmp_path / "unclocked.sdc"
    unclocked.write_text("set_input_delay 2.0 [all_inputs]\n")
    with pytest.raises(flow.FlowError, match="untimed"):
        flow.corner_slack("slow", tmp_path, CASES / "clock_pins.v", CASES / "clock_pins.spef", unclocked)


def test_missing_spef_fails_in_sta(tmp_path):
    with pytest.raises(flow.FlowError, match="sta failed"):
        flow.corner_slack("slow", tmp_path, CASES / "clock_pins.v", tmp_path / "controller.spef",
                          CASES / "clock_pins.sdc")


# ---------------------------------------------------------------- routed files
def point_at(monkeypatch, folder):
    monkeypatch.setattr(flow, "NETLIST", folder / "controller.v")
    monkeypatch.setattr(flow, "SPEF", folder / "controller.spef")
    monkeypatch.setattr(flow, "ROUTE_LOG", folder / "logs" / "5_2_route.log")
    monkeypatch.setattr(flow, "ROUTE_REPORT", folder / "route_drc.rpt")
    monkeypatch.setattr(flow, "ROOT", folder.parent)


def test_unbuilt_flow_fails(tmp_path, monkeypatch):
    folder = tmp_path / "flow"
    (folder / "logs").mkdir(parents=True)
    point_at(monkeypatch, folder)
    monkeypatch.setattr(flow, "SOURCES", [])
    with pytest.raises(flow.FlowError, match="controller.v does not exist"):
        flow.routed_files()
    for name in ("controller.v", "controller.spef", "route_drc.rpt"):
        (folder / name).write_text("")
    with pytest.raises(flow.FlowError, match="5_2_route.log does not exist"):
        flow.routed_files()


def test_flow_older_than_its_sources_fails(tmp_path, monkeypatch):
    folder = tmp_path / "flow"
    (folder / "logs").mkdir(parents=True)
    point_at(monkeypatch, folder)
    for name in ("controller.v", "controller.spef", "route_drc.rpt", "logs/5_2_route.log"):
        (folder / name).write_text("")
        os.utime(folder / name, (1000, 1000))
    source = tmp_path / "controller.sv"
    source.write_text("")
    monkeypatch.setattr(flow, "SOURCES", [source])
    with pytest.raises(flow.FlowError, match="older than controller.sv"):
        flow.routed_files()
    os.utime(source, (500, 500))
    assert len(flow.routed_files()) == 4
