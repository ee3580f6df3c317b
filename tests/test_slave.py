import json
import shutil

import numpy as np
import pytest

from benches import slave, spicerun
from scripts import line_code

VDD = 0.7


def square(edges, delay, step=1e-12, stop=2e-9, rise=20e-12):
    """Input and output waveforms: the input switches at `edges` (rising first), the output follows
    each edge `delay` later, with a linear ramp of `rise`."""
    t = np.arange(0.0, stop, step)

    def wave(times):
        v = np.zeros_like(t)
        level = 0.0
        for index, moment in enumerate(times):
            target = VDD if index % 2 == 0 else 0.0
            ramp = np.clip((t - moment + rise / 2) / rise, 0.0, 1.0)
            v = np.where(t >= moment - rise / 2, level + (target - level) * ramp, v)
            level = target
        return v

    return t, wave(edges), wave([moment + delay for moment in edges])


EDGES = [250e-12 + index * 125e-12 for index in range(6)]


def test_line_delay_reads_both_edges():
    t, v_in, v_out = square(EDGES, 83e-12)
    delays = slave.line_delays(t, v_in, v_out, VDD)
    assert delays["rise"] == pytest.approx(83e-12, abs=1e-15)
    assert delays["fall"] == pytest.approx(83e-12, abs=1e-15)


def test_line_delay_takes_the_last_edges_of_the_window():
    t, v_in, v_out = square(EDGES, 70e-12)
    # the first rising output edge comes 10 ps later than the rest
    shifted = np.interp(t, t + np.where(t < EDGES[1], 10e-12, 0.0), v_out)
    delays = slave.line_delays(t, v_in, shifted, VDD)
    assert delays["rise"] == pytest.approx(70e-12, abs=1e-15)


def test_line_delay_fails_on_a_missing_or_inverted_output():
    t, v_in, v_out = square(EDGES, 83e-12)
    with pytest.raises(spicerun.SimulationError):
        slave.line_delays(t, v_in, np.zeros_like(t), VDD)
    with pytest.raises(spicerun.SimulationError):
        slave.line_delays(t, v_in, VDD - v_out, VDD)
    with pytest.raises(spicerun.SimulationError):
        slave.line_delays(t, v_in[:len(t) // 3], v_out[:len(t) // 3], VDD)


def test_slave_delay_is_quarter_minus_zero():
    quarter = {"rise": 140.0e-12, "fall": 137.0e-12}
    zero = {"rise": 80.0e-12, "fall": 72.0e-12}
    delays = slave.slave_delay(quarter, zero)
    assert delays["rise"] == pytest.approx(60.0e-12, abs=1e-15)
    assert delays["fall"] == pytest.approx(65.0e-12, abs=1e-15)
    # swapped lines give a negative delay, which is no slave delay at all
    with pytest.raises(spicerun.SimulationError):
        slave.slave_delay(zero, quarter)
    with pytest.raises(spicerun.SimulationError):
        slave.slave_delay({"rise": float("nan"), "fall": 137e-12}, zero)
    with pytest.raises(spicerun.SimulationError):
        slave.slave_delay({"rise": 140e-12 + 125e-12, "fall": 137e-12}, zero)


def test_worst_error_in_both_orders():
    runs = {"nominal": {"rise": 62.0e-12, "fall": 63.5e-12}, "seed 3": {"rise": 58.4e-12, "fall": 61.0e-12}}
    worst, label = slave.worst_error(runs)
    assert worst == pytest.approx(4.1e-12, abs=1e-15) and label == "seed 3"
    worst, label = slave.worst_error(dict(reversed(list(runs.items()))))
    assert worst == pytest.approx(4.1e-12, abs=1e-15) and label == "seed 3"
    # a late slave counts as much as an early one
    worst, label = slave.worst_error({"a": {"rise": 62.5e-12, "fall": 67.0e-12}, "b": {"rise": 59e-12, "fall": 62.5e-12}})
    assert worst == pytest.approx(4.5e-12, abs=1e-15) and label == "a"


def test_worst_error_of_one_edge():
    runs = {"a": {"rise": 62.0e-12, "fall": 57.5e-12}, "b": {"rise": 64.5e-12, "fall": 62.0e-12}}
    assert slave.worst_error(runs, ("rise",)) == (pytest.approx(2.0e-12, abs=1e-15), "b")
    assert slave.worst_error(runs, ("fall",)) == (pytest.approx(5.0e-12, abs=1e-15), "a")
    assert slave.worst_error(runs)[0] == pytest.approx(5.0e-12, abs=1e-15)


def test_worst_error_fails_on_missing_or_garbled_runs():
    with pytest.raises(ValueError):
        slave.worst_error({})
    with pytest.raises(ValueError):
        slave.worst_error({"a": {"rise": 62e-12}})
    with pytest.raises(ValueError):
        slave.worst_error({"a": {"rise": 62e-12, "fall": float("inf")}})


def test_cache_measures_each_code_once(tmp_path):
    calls = []

    def measure(code):
        calls.append(code)
        return {"upw": int(code < 10), "dnw": int(code > 12), "master_delay": code * 1e-12}

    cache = slave.DecisionCache(tmp_path / "cache.json")
    assert cache.get(8, measure) == (1, 0)
    assert cache.get(14, measure) == (0, 1)
    assert cache.get(8, measure) == (1, 0)
    assert cache.get(11, measure) == (0, 0)
    assert calls == [8, 14, 11] and cache.runs == 3

    # a second reader of the same file runs nothing again
    again = slave.DecisionCache(tmp_path / "cache.json")
    assert again.get(14, measure) == (0, 1) and calls == [8, 14, 11] and again.runs == 0
    assert json.loads((tmp_path / "cache.json").read_text())["8"]["master_delay"] == pytest.approx(8e-12, abs=1e-18)


def test_cache_refuses_a_garbled_decision(tmp_path):
    cache = slave.DecisionCache(tmp_path / "cache.json")
    with pytest.raises(spicerun.SimulationError):
        cache.get(3, lambda code: {"upw": 1})
    with pytest.raises(spicerun.SimulationError):
        cache.get(3, lambda code: {"upw": 0.5, "dnw": 0})
    assert not (tmp_path / "cache.json").exists()


def test_table_decision_wraps_at_half_a_period():
    delays = np.array([0.5e-12, 100e-12, 130e-12, 249.4e-12, 250.6e-12, 252e-12, 380e-12])
    decisions = [slave.table_decision(delays, 1.5e-12, code) for code in range(len(delays))]
    assert [(entry["upw"], entry["dnw"]) for entry in decisions] == [
        (0, 0), (0, 1), (1, 0), (0, 0), (0, 0), (0, 1), (1, 0)]


def test_code_of_inverts_the_line_controls():
    for code in (0, 1, 15, 16, 31, 32, 415, 623, 1023):
        assert slave.code_of(dict(line_code.controls(code), load=1)) == code
    levels = dict(line_code.controls(100), load=1)
    levels["turn7"] = 1
    with pytest.raises(ValueError):
        slave.code_of(levels)
    # the state between two codes at a boundary is no code that a static line can hold
    with pytest.raises(ValueError):
        slave.code_of(dict(line_code.between(15), load=1))
    with pytest.raises(ValueError):
        slave.code_of(dict(line_code.controls(100), load=1, fsel=None))


def test_a_line_that_never_loads_holds_code_zero():
    assert slave.code_of(dict(line_code.controls(415), load=0)) == 0
    assert slave.code_of(dict({port: 0 for port in line_code.controls(0)}, load=0)) == 0
    with pytest.raises(ValueError):
        slave.code_of(dict({port: 0 for port in line_code.controls(0)}, load=None))


LIBRARY = """.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=2 m=1
Nn y a vss vss nmos_rvt l=20n nfin=1 m=1
.ends
.subckt pair a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss inv
.ends
"""


def test_draws_follow_the_path_not_the_deck():
    library = slave.definitions(LIBRARY)
    leaves = {"inv": library["inv"]}
    draws = slave.draw_table(np.random.default_rng(5), [("top", "pair")], library)
    assert set(draws) == {"top.x1.Np", "top.x1.Nn", "top.x2.Np", "top.x2.Nn"}
    assert draws == slave.draw_table(np.random.default_rng(5), [("top", "pair")], library)
    assert draws != slave.draw_table(np.random.default_rng(6), [("top", "pair")], library)

    flat = slave.Flattened(library, leaves, draws, shifts={"top.x2": 0.01})
    top = flat.add("top", "pair", {})
    text = "\n".join(flat.text)
    assert top.startswith("pair_u")
    # each inverter is its own copy with its own draws, and the shift adds to the second one only
    assert text.count(".subckt inv_u") == 2
    assert f"delvtrand={draws['top.x1.Nn']:.6e}" in text
    assert f"delvtrand={draws['top.x2.Nn'] + 0.01:.6e}" in text
    assert flat.cells["top.x1"] != flat.cells["top.x2"]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_controller_locks_from_the_lock_code_and_holds(tmp_path):
    slave.build_controller(tmp_path / "build")
    delays = [code * 0.6e-12 for code in range(1024)]
    context = {"kind": "table", "delays": delays, "window": 0.9e-12, "cache": str(tmp_path / "cache.json")}
    result = slave.run_lock(tmp_path / "build", tmp_path, "lock", context, slave.lock_start(424), slave.CYCLE_LIMIT)
    assert slave.lock_verdict(result) == 416
    assert result["cycles"][0]["code"] == 424
    # one decision a distinct code
    assert sorted(int(code) for code in json.loads((tmp_path / "cache.json").read_text())) == [416, 420, 424]

    # a detector that reads early everywhere never locks, and the run says so
    context = {"kind": "table", "delays": [code * 0.1e-12 for code in range(1024)], "window": 0.9e-12,
               "cache": str(tmp_path / "short.json")}
    result = slave.run_lock(tmp_path / "build", tmp_path, "short", context, slave.lock_start(424), 60)
    with pytest.raises(slave.LockError):
        slave.lock_verdict(result)


def detector_waves(phase, early_level, late_level, stop=0.95e-9, step=1e-12):
    """Strobe, ref 60 ps behind it, fb one period and `phase` behind ref, and latch levels that hold
    from the first reference edge on."""
    first = [slave.DECISION_FIRST_EDGE + slave.SOURCE_EDGE / 2 + index * slave.HALF for index in range(8)]
    t, dqs, ref = square(first, 60e-12, step=step, stop=stop)
    _, _, fb = square(first, 60e-12 + slave.PERIOD + phase, step=step, stop=stop)
    early = np.where(t > first[0] + 80e-12, early_level * VDD, 0.0)
    late = np.where(t > first[0] + 80e-12, late_level * VDD, 0.0)
    return t, dqs, ref, fb, early, late


def test_decision_reads_the_latches_and_the_phase():
    for phase in (1.7e-12, -2.4e-12):
        t, dqs, ref, fb, early, late = detector_waves(phase, 0, 1)
        entry = slave.decision_from(t, dqs, ref, fb, early, late, VDD)
        assert (entry["upw"], entry["dnw"]) == (0, 1)
        assert entry["phase"] == pytest.approx(phase, abs=1e-15)
        assert entry["master_delay"] == pytest.approx(slave.PERIOD + phase, abs=1e-15)
        # reference edge 2, the third after the first strobe edge
        assert entry["compared"] == pytest.approx(slave.DECISION_FIRST_EDGE + slave.SOURCE_EDGE / 2
                                                  + 2 * slave.PERIOD + 60e-12, abs=1e-15)
    t, dqs, ref, fb, early, late = detector_waves(0.0, 1, 0)
    assert slave.decision_from(t, dqs, ref, fb, early, late, VDD)["upw"] == 1
    t, dqs, ref, fb, early, late = detector_waves(0.0, 0, 0)
    entry = slave.decision_from(t, dqs, ref, fb, early, late, VDD)
    assert (entry["upw"], entry["dnw"]) == (0, 0)


def test_decision_fails_on_missing_or_garbled_waves():
    t, dqs, ref, fb, early, late = detector_waves(1e-12, 0, 1)
    with pytest.raises(spicerun.SimulationError):
        slave.decision_from(t, dqs, np.zeros_like(t), fb, early, late, VDD)
    with pytest.raises(spicerun.SimulationError):
        slave.decision_from(t, dqs, ref, np.zeros_like(t), early, late, VDD)
    with pytest.raises(spicerun.SimulationError):
        slave.decision_from(t, dqs, ref, fb, early, np.full_like(t, VDD / 2), VDD)
    # a run that stops before the deciding reference edge falls
    short = t < 0.8e-9
    with pytest.raises(spicerun.SimulationError):
        slave.decision_from(t[short], dqs[short], ref[short], fb[short], early[short], late[short], VDD)


def test_lock_verdict_refuses_the_opposite_edge():
    table = np.arange(1024) * 0.6e-12
    cycles = [{"code": 208, "next": 208, "locked": 1}] * slave.STEADY_CYCLES
    result = {"outcome": "locked", "code": 208, "cycles": cycles}
    assert slave.lock_verdict(result) == 208
    with pytest.raises(slave.LockError):
        slave.lock_verdict(result, table)
    result = {"outcome": "locked", "code": 417, "cycles": [dict(cycle, code=417, next=417) for cycle in cycles]}
    assert slave.lock_verdict(result, table) == 417
    result["cycles"][-1] = dict(result["cycles"][-1], next=416)
    with pytest.raises(slave.LockError):
        slave.lock_verdict(result, table)


def test_lock_code_and_time_step_from_the_table():
    table = np.arange(1024) * 0.6e-12
    assert slave.lock_code(table) == 417
    assert slave.lock_code(table * 1.5) == 278
    # 19.2 ps a coarse step, a ninth of it rounded down to 0.1 ps
    assert slave.time_step(table) == pytest.approx(2.1e-12, abs=1e-18)
    with pytest.raises(ValueError):
        slave.lock_code(table[:500])
    bad = table.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        slave.lock_code(bad)


def test_line_delay_longer_than_half_a_period():
    t, v_in, v_out = square(EDGES, 161e-12)
    delays = slave.line_delays(t, v_in, v_out, VDD)
    assert delays["rise"] == pytest.approx(161e-12, abs=1e-15)
    assert delays["fall"] == pytest.approx(161e-12, abs=1e-15)


def test_line_delay_leaves_out_the_power_up_ripple():
    t, v_in, v_out = square(EDGES, 90e-12)
    rippled = np.where((t > 40e-12) & (t < 70e-12), VDD, v_out)
    delays = slave.line_delays(t, v_in, rippled, VDD)
    assert delays["rise"] == pytest.approx(90e-12, abs=1e-15)
