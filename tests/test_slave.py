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
    short = t < slave.DECISION_FIRST_EDGE + 2 * slave.PERIOD + 150e-12
    with pytest.raises(spicerun.SimulationError):
        slave.decision_from(t[short], dqs[short], ref[short], fb[short], early[short], late[short], VDD)


def test_decision_gives_the_deciding_fall():
    t, dqs, ref, fb, early, late = detector_waves(1e-12, 0, 1)
    entry = slave.decision_from(t, dqs, ref, fb, early, late, VDD)
    assert entry["reference_fall"] == pytest.approx(entry["compared"] + slave.HALF, abs=1e-15)


def test_decision_refuses_a_strobe_edge_before_the_source():
    t, dqs, ref, fb, early, late = detector_waves(1e-12, 0, 1)
    glitch = np.where((t > 20e-12) & (t < 40e-12), VDD, dqs)
    with pytest.raises(spicerun.SimulationError):
        slave.decision_from(t, glitch, ref, fb, early, late, VDD)


def master_runs(tmp_path, falls, shared=True):
    """MasterRuns without its netlists, whose runs give the deciding reference falls in `falls` in turn
    and fail when they stop before it. Returns the object and the stops that it ran with."""
    runs = slave.MasterRuns.__new__(slave.MasterRuns)
    runs.falls = []
    runs.shared = tmp_path / slave.STOP_FILE if shared else None
    stops = []
    moments = iter(falls)

    def run(code, stop):
        stops.append(stop)
        moment = next(moments)
        if stop < moment:
            raise spicerun.SimulationError("the deciding reference edge does not fall inside the run")
        return {"upw": 0, "dnw": 0, "reference_fall": moment}

    runs.run = run
    return runs, stops


def test_detector_runs_stop_after_the_latest_fall(tmp_path):
    runs, stops = master_runs(tmp_path, [700e-12, 701e-12, 699e-12])
    first, second, third = (runs.decide(code) for code in (10, 11, 12))
    margin = slave.STOP_MARGIN
    assert stops == pytest.approx([slave.DECISION_STOP, 700e-12 + margin, 701e-12 + margin], abs=1e-18)
    assert not any(entry["repeated"] for entry in (first, second, third))

    # the next lock of the corner starts from the fall that this one saw
    other, stops = master_runs(tmp_path, [695e-12])
    other.decide(10)
    assert stops == pytest.approx([701e-12 + margin], abs=1e-18)


def test_a_detector_run_that_stops_short_is_repeated(tmp_path):
    runs, stops = master_runs(tmp_path, [700e-12, 760e-12, 760e-12])
    runs.decide(10)
    entry = runs.decide(11)
    assert entry["repeated"]
    assert stops == pytest.approx([slave.DECISION_STOP, 700e-12 + slave.STOP_MARGIN, slave.DECISION_STOP], abs=1e-18)
    assert entry["reference_fall"] == pytest.approx(760e-12, abs=1e-18)

    # a run that fails at the full stop fails the lock
    runs, stops = master_runs(tmp_path, [slave.DECISION_STOP + 1e-12], shared=False)
    with pytest.raises(spicerun.SimulationError):
        runs.decide(10)
    assert stops == [slave.DECISION_STOP]


def seed_records(rise, fall):
    records = [{"label": f"seed{seed}", "seed": seed, "slave": {"rise": r * 1e-12, "fall": f * 1e-12}}
               for seed, (r, f) in enumerate(zip(rise, fall), start=1)]
    return records


def test_seed_spread_of_both_edges():
    records = seed_records([60.0, 62.0, 55.5, 64.5], [62.5, 69.0, 61.0, 63.5])
    # a failed lock and the nominal run are left out
    records += [{"label": "seed5", "seed": 5, "failure": "no lock"},
                {"label": "nominal", "seed": None, "slave": {"rise": 40e-12, "fall": 40e-12}}]
    figures = slave.seed_spread(records)
    assert figures["rise_mean_ps"] == pytest.approx(60.5, abs=1e-9)
    assert figures["rise_sd_ps"] == pytest.approx(np.sqrt((0.25 + 2.25 + 25 + 16) / 3), abs=1e-9)
    assert figures["fall_mean_ps"] == pytest.approx(64.0, abs=1e-9)
    assert figures["fall_sd_ps"] == pytest.approx(np.sqrt((2.25 + 25 + 9 + 0.25) / 3), abs=1e-9)
    # seed 3 is 7 ps short on its rising edge, seed 2 6.5 ps long on its falling edge
    assert (figures["rise_worst_seed"], figures["rise_worst_error_ps"]) == (3, pytest.approx(-7.0, abs=1e-9))
    assert (figures["fall_worst_seed"], figures["fall_worst_error_ps"]) == (2, pytest.approx(6.5, abs=1e-9))
    assert figures["rise_seeds_past_limit"] == 1 and figures["fall_seeds_past_limit"] == 1
    assert figures["seeds_past_limit"] == 2 and figures["spread_limit_ps"] == pytest.approx(6.0)


def test_seed_spread_counts_a_seed_once_and_only_past_the_limit():
    # seed 1 is out on both edges, seed 2 is 5.9 ps short and inside the limit
    records = seed_records([55.0, 56.6, 62.5], [70.0, 62.5, 62.5])
    figures = slave.seed_spread(records)
    assert figures["rise_seeds_past_limit"] == 1 and figures["fall_seeds_past_limit"] == 1
    assert figures["seeds_past_limit"] == 1
    assert figures["rise_worst_seed"] == 1 and figures["fall_worst_seed"] == 1


def test_seed_spread_fails_without_two_locked_seeds():
    with pytest.raises(ValueError):
        slave.seed_spread(seed_records([60.0], [61.0]) + [{"label": "seed2", "seed": 2, "failure": "no lock"}])
    with pytest.raises(ValueError):
        slave.seed_spread(seed_records([60.0, float("nan")], [61.0, 62.0]))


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


def test_seeds_part_prints_the_spread(monkeypatch, tmp_path, capsys):
    delays = {1: (60.0, 62.0), 2: (55.0, 63.0), 3: (61.0, 69.5)}

    def lock_and_slave(corner, folder, build, label, seed, start, table_code, max_step, table, shifts, limit):
        rise, fall = delays[seed]
        return {"label": label, "seed": seed, "start_code": table_code, "cycles": 30, "decision_runs": 3,
                "detector_cpu_max_s": 12.0, "master": 285, "master_delay": 250e-12, "slave_code": 71,
                "slave": {"rise": rise * 1e-12, "fall": fall * 1e-12}}

    monkeypatch.setattr(slave, "ROOT", tmp_path)
    monkeypatch.setattr(slave, "corner_files", lambda name, folder, wire_scale: {"corner": name})
    monkeypatch.setattr(slave, "prepare", lambda corner, folder: (None, 285, 3e-12, folder / "controller"))
    monkeypatch.setattr(slave, "load_library", lambda corner: ({}, {}))
    monkeypatch.setattr(slave, "lock_and_slave", lock_and_slave)
    (tmp_path / "build" / "slave_full").mkdir(parents=True)
    assert slave.full("ss", "seeds", range(1, 4)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rise_mean_ps"]) == pytest.approx(58.6667, abs=1e-3)
    assert printed["rise_worst_seed"] == "2" and float(printed["rise_worst_error_ps"]) == pytest.approx(-7.5)
    assert printed["fall_worst_seed"] == "3" and printed["seeds_past_limit"] == "2"
    # the figures that the part printed before stay
    for name in ("locks_failed", "seeds", "error_ps", "worst_seed", "error_rise_ps", "error_fall_ps",
                 "decision_runs", "lock_cycles_max"):
        assert name in printed
    assert (tmp_path / "build" / "slave_full" / "ss_seeds_1-3.json").exists()
