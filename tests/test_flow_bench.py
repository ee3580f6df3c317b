from pathlib import Path

import pytest

from benches import flow

REPORT = "time_unit ps\nslow setup 12.50\nslow hold 3.00\nfast setup 410.00\nfast hold 0.25\n"


def test_corner_slacks_in_ns():
    slacks = flow.corner_slacks(REPORT)
    assert slacks[("slow", "setup")] == pytest.approx(0.0125, abs=1e-9)
    assert slacks[("fast", "hold")] == pytest.approx(0.00025, abs=1e-9)
    assert slacks[("fast", "setup")] == pytest.approx(0.41, abs=1e-9)


def test_negative_slack_keeps_its_sign():
    slacks = flow.corner_slacks(REPORT.replace("slow hold 3.00", "slow hold -7.00"))
    assert slacks[("slow", "hold")] == pytest.approx(-0.007, abs=1e-9)


def test_corner_report_faults_fail():
    with pytest.raises(flow.FlowError, match="fast hold"):
        flow.corner_slacks(REPORT.replace("fast hold 0.25\n", ""))
    with pytest.raises(flow.FlowError, match="time unit"):
        flow.corner_slacks(REPORT.replace("time_unit ps\n", ""))
    with pytest.raises(flow.FlowError, match="unknown time unit"):
        flow.corner_slacks(REPORT.replace("time_unit ps", "time_unit fs"))
    with pytest.raises(flow.FlowError, match="unread"):
        flow.corner_slacks(REPORT.replace("410.00", "INF"))
    with pytest.raises(flow.FlowError, match="unread"):
        flow.corner_slacks(REPORT + "typical setup 1.0\n")


def test_derate_is_the_smaller_side():
    both = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0700\n"
    assert flow.derate_pct(both) == pytest.approx(5.0, abs=1e-9)
    other = "set_timing_derate -early 0.9300\nset_timing_derate -late 1.0500\n"
    assert flow.derate_pct(other) == pytest.approx(5.0, abs=1e-9)
    split = ("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -early -net_delay 0.9800\n"
             "set_timing_derate -late 1.0500\n")
    assert flow.derate_pct(split) == pytest.approx(2.0, abs=1e-9)


def test_missing_derate_fails():
    with pytest.raises(flow.FlowError, match="-late"):
        flow.derate_pct("set_timing_derate -early 0.9500\n")
    with pytest.raises(flow.FlowError):
        flow.derate_pct("")
    with pytest.raises(flow.FlowError, match="unread"):
        flow.derate_pct("set_timing_derate -early\n")


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 14534.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 212.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
"""


def test_route_violations_are_those_of_the_last_pass():
    assert flow.route_violations(ROUTE_LOG) == 0
    assert flow.route_violations(ROUTE_LOG.rsplit("[INFO DRT-0195] Start 2nd", 1)[0]) == 212


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError, match="violations"):
        flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations("")


def test_instances_are_read_beside_the_slack():
    assert flow.instance_count("instances 63120\n" + REPORT) == 63120
    assert flow.corner_slacks("instances 63120\n" + REPORT)[("slow", "setup")] == pytest.approx(0.0125, abs=1e-9)
    with pytest.raises(flow.FlowError, match="instance"):
        flow.instance_count(REPORT)


def write_design(work, nickname, report, sdc, route_log, def_text=None):
    for kind in ("results", "reports", "logs"):
        Path(work, kind, "asap7", nickname, "base").mkdir(parents=True, exist_ok=True)
    Path(work, "reports", "asap7", nickname, "base", "6_corner_slack.rpt").write_text(report)
    Path(work, "results", "asap7", nickname, "base", "6_final.sdc").write_text(sdc)
    Path(work, "logs", "asap7", nickname, "base", "5_2_route.log").write_text(route_log)
    if def_text is not None:
        Path(work, "results", "asap7", nickname, "base", "6_final.def").write_text(def_text)


TOP_DEF = """VERSION 5.8 ;
DESIGN slice_top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 180000 100000 ) ;
PINS 1 ;
    - rx_word[7] + NET rx_word[7] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER M5 ( -12 0 ) ( 12 96 )
        + PLACED ( 5000 0 ) N ;
END PINS
END DESIGN
"""
SDC = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def test_lane_and_top_give_the_worse_slack_and_their_violations_together(tmp_path):
    write_design(tmp_path, flow.TOP, "instances 9000\n" + REPORT, SDC, ROUTE_LOG, TOP_DEF)
    lane_report = "instances 1600\n" + REPORT.replace("slow hold 3.00", "slow hold 1.00").replace(
        "slow setup 12.50", "slow setup 40.00")
    write_design(tmp_path, flow.LANE, lane_report, SDC, ROUTE_LOG.replace("= 0.", "= 2."))
    figures = flow.figures_from(tmp_path)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.0125)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.001)
    assert figures["route_violations"] == 2
    assert figures["instances"] == 9000 and figures["lane_instances"] == 1600
    assert figures["pins_misplaced"] == 0


def test_a_missing_lane_run_fails(tmp_path):
    write_design(tmp_path, flow.TOP, "instances 9000\n" + REPORT, SDC, ROUTE_LOG, TOP_DEF)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures_from(tmp_path)
