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
Total wire length = 61250 um.
Total wire length on LAYER M2 = 14000 um.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 212.
Total wire length = 60920 um.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
Total wire length = 60874 um.
Total wire length on LAYER M2 = 13900 um.
Elapsed time: 4:03.83[h:]min:sec. CPU time: user 755.46 sys 28.43 (321%). Peak memory: 2309072KB.
"""


def test_route_violations_are_those_of_the_last_pass():
    assert flow.route_violations(ROUTE_LOG) == 0
    assert flow.route_violations(ROUTE_LOG.rsplit("[INFO DRT-0195] Start 2nd", 1)[0]) == 212


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError, match="violations"):
        flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations("")


# as the top's log words it: a count of pin access before the first iteration, the router's own iterations with
# their counts, the kinds of iteration after the third, and a second run after the repair of antennas
ROUTE_PASSES_LOG = """[INFO DRT-0165] Start pin access.
[INFO DRT-0199]   Number of violations = 31.
[INFO DRT-0166] Complete pin access.
[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 10% with 0 violations.
    elapsed time = 00:00:06, memory = 1156.57 (MB).
    Completing 100% with 554 violations.
[INFO DRT-0199]   Number of violations = 883.
Viol/Layer          M1     M2
Short                0     78
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 78 violations.
[INFO DRT-0199]   Number of violations = 95.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 35.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 21st stubborn tiles iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 1 net violations.
[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def test_route_iterations_and_their_counts():
    assert flow.route_iterations(ROUTE_LOG) == [(0, 14534), (1, 212), (2, 0)]
    assert flow.route_iterations(ROUTE_PASSES_LOG) == [(0, 883), (1, 95), (2, 35), (3, 12), (21, 0), (0, 4),
                                                       (1, 0)]


def test_first_violations_are_those_of_iteration_0_not_of_pin_access():
    assert flow.route_first_violations(ROUTE_LOG) == 14534
    assert flow.route_first_violations(ROUTE_PASSES_LOG) == 883
    # the last pass stays the last count of the log
    assert flow.route_violations(ROUTE_PASSES_LOG) == 0


def test_route_log_without_its_iterations_fails():
    with pytest.raises(flow.FlowError, match="no iteration"):
        flow.route_iterations("[INFO DRT-0199]   Number of violations = 31.\n")
    with pytest.raises(flow.FlowError, match="no iteration"):
        flow.route_first_violations("")
    with pytest.raises(flow.FlowError, match="after iteration 0"):
        flow.route_first_violations("[INFO DRT-0195] Start 0th optimization iteration.\n"
                                    "[INFO DRT-0198] Complete detail routing.\n"
                                    "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError, match="iteration 4"):
        flow.route_first_violations("[INFO DRT-0195] Start 4th optimization iteration.\n"
                                    "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError, match="unread start"):
        flow.route_iterations(ROUTE_LOG.replace("Start 1st", "Start first"))
    with pytest.raises(flow.FlowError, match="unread count"):
        flow.route_iterations(ROUTE_LOG.replace("violations = 212", "violations = many"))


def test_wire_length_is_that_of_the_last_pass():
    assert flow.wire_length_um(ROUTE_LOG) == pytest.approx(60874.0)


def test_route_log_without_a_wire_length_fails():
    with pytest.raises(flow.FlowError, match="wire length"):
        flow.wire_length_um(ROUTE_LOG.replace("Total wire length = ", "Total wire = "))


STAT = """=== slice_top ===

     6556        - wires
     5684 9.51E+03 cells
     1330  504.176   DFFASRHQNx1_ASAP7_75t_L
       18 8.59E+03   pin_lane

   Chip area for module '\\slice_top': 9510.042240
"""


def test_cells_after_synthesis_leave_the_lanes_out():
    assert flow.synthesised_cells(STAT) == 5684
    assert flow.synthesised_cells(STAT, "pin_lane") == 5666


def test_synthesis_report_faults_fail():
    with pytest.raises(flow.FlowError, match="cell count"):
        flow.synthesised_cells(STAT.replace(" cells", " cell"))
    with pytest.raises(flow.FlowError, match="pin_lane"):
        flow.synthesised_cells(STAT.replace("pin_lane", "other"), "pin_lane")


def stage_logs():
    line = "Elapsed time: 0:05.09[h:]min:sec. CPU time: user {} sys {} (99%). Peak memory: 296824KB.\n"
    return {"1_2_yosys": "yosys\n" + line.format(7.33, 0.55), "1_synth": line.format(4.68, 0.40),
            "3_3_place_gp": line.format(9.15, 0.43), "5_2_route": ROUTE_LOG, "6_1_merge": line.format(3.34, 0.45),
            "6_report": line.format(20.83, 1.26), "generate_abstract": line.format(16.25, 3.46)}


def test_stage_cpu_adds_user_and_system_time_of_each_log():
    cpu = flow.stage_cpu(stage_logs())
    assert cpu["synth"] == pytest.approx(12.96)
    assert cpu["place"] == pytest.approx(9.58)
    assert cpu["route"] == pytest.approx(783.89)
    assert cpu["finish"] == pytest.approx(25.88)
    assert cpu["abstract"] == pytest.approx(19.71)
    assert "cts" not in cpu


def test_elapsed_time_in_both_forms():
    assert flow.elapsed_s("0:05.09") == pytest.approx(5.09)
    assert flow.elapsed_s("4:03.83") == pytest.approx(243.83)
    assert flow.elapsed_s("59:59.99") == pytest.approx(3599.99)
    # from an hour on, GNU time gives hours and whole seconds
    assert flow.elapsed_s("1:02:03") == pytest.approx(3723.0)
    assert flow.elapsed_s("12:00:59") == pytest.approx(43259.0)
    for garbled in ("4:3.83", "4.03", "1:02:3", "1:60:00", "0:61.00", "", "a:03.00", "1:02:03:04"):
        with pytest.raises(flow.FlowError, match="elapsed"):
            flow.elapsed_s(garbled)


def test_stage_wall_adds_the_elapsed_time_of_each_log():
    logs = stage_logs()
    logs["6_report"] = logs["6_report"].replace("0:05.09", "1:02:03")
    wall = flow.stage_wall(logs)
    assert wall["synth"] == pytest.approx(10.18)
    assert wall["route"] == pytest.approx(243.83)
    assert wall["finish"] == pytest.approx(3728.09)
    assert wall["abstract"] == pytest.approx(5.09)
    assert "cts" not in wall
    assert flow.stage_cpu(logs) == flow.stage_cpu(stage_logs())


def test_stage_log_without_its_wall_time_fails():
    logs = stage_logs()
    logs["3_3_place_gp"] = logs["3_3_place_gp"].replace("0:05.09", "0:5.09")
    with pytest.raises(flow.FlowError, match="3_3_place_gp.*elapsed"):
        flow.stage_wall(logs)
    logs = stage_logs()
    logs["3_3_place_gp"] = logs["3_3_place_gp"].replace("[h:]min:sec.", "")
    with pytest.raises(flow.FlowError, match="3_3_place_gp"):
        flow.stage_wall(logs)
    with pytest.raises(flow.FlowError, match="did not end"):
        flow.stage_wall(dict(stage_logs(), **{"3_3_place_gp.tmp": ROUTE_LOG}))
    with pytest.raises(flow.FlowError, match="no stage log"):
        flow.stage_wall({"flow": "Elapsed time: 0:05.09[h:]min:sec. CPU time: user 1 sys 1 (99%).\n"})


def test_stage_log_without_its_time_fails():
    logs = stage_logs()
    logs["4_1_cts"] = "[INFO CTS-0001] no time line\n"
    with pytest.raises(flow.FlowError, match="4_1_cts"):
        flow.stage_cpu(logs)
    logs = stage_logs()
    logs["5_2_route"] = ROUTE_LOG.replace("user 755.46", "user many")
    with pytest.raises(flow.FlowError, match="5_2_route"):
        flow.stage_cpu(logs)
    with pytest.raises(flow.FlowError, match="did not end"):
        flow.stage_cpu(dict(stage_logs(), **{"5_2_route.tmp": ROUTE_LOG}))
    with pytest.raises(flow.FlowError, match="no stage log"):
        flow.stage_cpu({})


def test_instances_are_read_beside_the_slack():
    assert flow.instance_count("instances 63120\n" + REPORT) == 63120
    assert flow.corner_slacks("instances 63120\n" + REPORT)[("slow", "setup")] == pytest.approx(0.0125, abs=1e-9)
    with pytest.raises(flow.FlowError, match="instance"):
        flow.instance_count(REPORT)


def write_design(work, nickname, report, sdc, route_log, def_text=None, stat=STAT):
    for kind in ("results", "reports", "logs"):
        Path(work, kind, "asap7", nickname, "base").mkdir(parents=True, exist_ok=True)
    Path(work, "reports", "asap7", nickname, "base", "6_corner_slack.rpt").write_text(report)
    Path(work, "reports", "asap7", nickname, "base", "synth_stat.txt").write_text(stat)
    Path(work, "results", "asap7", nickname, "base", "6_final.sdc").write_text(sdc)
    for name, text in stage_logs().items():
        Path(work, "logs", "asap7", nickname, "base", f"{name}.log").write_text(text)
    Path(work, "logs", "asap7", nickname, "base", "5_2_route.log").write_text(route_log)
    if def_text is not None:
        Path(work, "results", "asap7", nickname, "base", "6_final.def").write_text(def_text)


TOP_DEF = """VERSION 5.8 ;
DESIGN slice_top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 180000 100000 ) ;
COMPONENTS 3 ;
    - lane0 pin_lane + FIXED ( 0 0 ) N ;
    - lane1 pin_lane + FIXED ( 10000 0 ) N ;
    - split BUFx2_ASAP7_75t_L + PLACED ( 5000 20000 ) N ;
END COMPONENTS
PINS 1 ;
    - rx_word[7] + NET rx_word[7] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER M5 ( -12 0 ) ( 12 96 )
        + PLACED ( 5000 0 ) N ;
END PINS
NETS 4 ;
    - rx_word[7] ( PIN rx_word[7] ) ( lane0 rx_word[7] ) + USE SIGNAL
      + ROUTED M2 ( 5000 0 ) ( * 1000 ) ;
    - u3 ( split Y ) ( lane0 u[3] ) ( lane1 u[3] ) + USE SIGNAL
      + ROUTED M3 ( 0 2000 ) ( 12000 * ) ;
    - u3_root ( split A ) + USE SIGNAL
      + ROUTED M2 ( 5000 20000 ) ( * 19000 ) ;
    - read3 ( lane0 read_out[3] ) ( lane1 read_in[3] ) + USE SIGNAL
      + ROUTED M4 ( 0 3000 ) ( 10000 * ) ;
END NETS
END DESIGN
"""
SDC = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def test_lane_and_top_give_the_worse_slack_and_their_violations_together(tmp_path):
    write_design(tmp_path, flow.TOP, "instances 9000\n" + REPORT, SDC, ROUTE_LOG, TOP_DEF)
    lane_report = "instances 1600\n" + REPORT.replace("slow hold 3.00", "slow hold 1.00").replace(
        "slow setup 12.50", "slow setup 40.00")
    write_design(tmp_path, flow.LANE, lane_report, SDC, ROUTE_LOG.replace("= 0.", "= 2."),
                 stat=STAT.replace("5684", "3135"))
    figures = flow.figures_from(tmp_path)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.0125)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.001)
    assert figures["route_violations"] == 2
    assert figures["instances"] == 9000 and figures["lane_instances"] == 1600
    assert figures["cells"] == 5666 and figures["lane_cells"] == 3135
    assert figures["wire_mm"] == pytest.approx(60.87)
    assert figures["top_route_cpu_s"] == pytest.approx(783.9) and figures["lane_abstract_cpu_s"] == pytest.approx(19.7)
    assert figures["top_route_wall_s"] == pytest.approx(243.8) and figures["lane_synth_wall_s"] == pytest.approx(10.2)
    assert figures["top_route_first_violations"] == 14534 and figures["lane_route_first_violations"] == 14534
    assert figures["top_route_iterations"] == 3 and figures["lane_route_iterations"] == 3
    assert figures["wire_def_mm"] == pytest.approx(0.024)
    assert figures["wire_broadcasts_mm"] == pytest.approx(0.013) and figures["wire_chains_mm"] == pytest.approx(0.01)
    assert figures["wire_other_mm"] == pytest.approx(0.001) and figures["wire_words_mm"] == 0.0
    assert figures["wire_clocks_mm"] == 0.0
    assert figures["pins_misplaced"] == 0


def test_a_top_def_without_nets_fails(tmp_path):
    write_design(tmp_path, flow.TOP, "instances 9000\n" + REPORT, SDC, ROUTE_LOG,
                 TOP_DEF.replace("NETS 4 ;", "NETS 5 ;"))
    write_design(tmp_path, flow.LANE, "instances 1600\n" + REPORT, SDC, ROUTE_LOG)
    with pytest.raises(flow.def_wire.DefError, match="NETS"):
        flow.figures_from(tmp_path)


def test_the_bench_prints_the_figures_of_a_finished_run(tmp_path, capsys):
    write_design(tmp_path, flow.TOP, "instances 9000\n" + REPORT, SDC, ROUTE_LOG, TOP_DEF)
    write_design(tmp_path, flow.LANE, "instances 1600\n" + REPORT, SDC, ROUTE_LOG)
    flow.main(["flow.py", "--read", str(tmp_path)])
    out = capsys.readouterr().out
    for line in ("top_route_first_violations = 14534", "lane_route_iterations = 3", "top_finish_wall_s = 10.2",
                 "wire_def_mm = 0.024", "wire_broadcasts_mm = 0.013", "wire_mm = 60.87"):
        assert f"\n{line}\n" in out
    # a stage that is running again, and one whose log is gone
    logs = Path(tmp_path, "logs", "asap7", flow.LANE, "base")
    Path(logs, "5_2_route.tmp.log").write_text(ROUTE_LOG)
    with pytest.raises(SystemExit, match="flow: log 5_2_route.tmp belongs to a stage that did not end"):
        flow.main(["flow.py", "--read", str(tmp_path)])
    Path(logs, "5_2_route.log").unlink()
    with pytest.raises(SystemExit, match="flow: missing"):
        flow.main(["flow.py", "--read", str(tmp_path)])


def test_a_missing_lane_run_fails(tmp_path):
    write_design(tmp_path, flow.TOP, "instances 9000\n" + REPORT, SDC, ROUTE_LOG, TOP_DEF)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures_from(tmp_path)
