import numpy as np
import pytest

from benches import code_change, line_sweep, spicerun
from scripts import line_code

PS = 1e-12
NS = 1e-9
PERIOD = code_change.PERIOD
BASE = 1 * NS


def timing(forward=10 * PS, back=8 * PS, turn=16 * PS):
    figure = {"input": 20 * PS, "fwd1": forward, "forward_stage": forward, "turn_a": turn, "turn_b": turn,
              "return_a": back, "return_b": back, "extra_a": 4 * PS, "extra_b": 4 * PS, "mix": 45 * PS}
    return line_sweep.Timing({"rise": dict(figure), "fall": dict(figure)})


# scheduling
def test_each_step_is_the_walk_of_the_code_map():
    steps = code_change.schedule(64, BASE, 4)
    assert [step["lines"] for step in steps[:2]] == line_code.walk(63, 64)[1:]
    assert [step["lines"] for step in steps[2:]] == line_code.walk(64, 63)[1:]
    assert [step["code"] for step in steps] == [None, 64, None, 63]


def test_a_coarse_step_moves_the_last_weight_wire_then_the_idle_chain_turn():
    steps = code_change.schedule(64, BASE, 4)
    assert [(step["direction"], step["kind"]) for step in steps] == [
        ("up", "weight"), ("up", "turn"), ("down", "turn"), ("down", "weight")]
    assert steps[0]["changed"] == ["f0"]
    assert sorted(steps[1]["changed"]) == ["turn1", "turn3"]


def test_a_half_step_moves_the_last_weight_wire_then_fsel():
    steps = code_change.schedule(48, BASE, 4)
    assert [(step["direction"], step["kind"], step["changed"]) for step in steps] == [
        ("up", "weight", ["f15"]), ("up", "fsel", ["fsel"]), ("down", "fsel", ["fsel"]),
        ("down", "weight", ["f15"])]


@pytest.mark.parametrize("boundary, loads", [(64, 16), (96, 16), (48, 8), (16, 8)])
def test_loads_keep_the_logic_spacing(boundary, loads):
    steps = code_change.schedule(boundary, BASE, loads)
    for earlier, later in zip(steps, steps[1:]):
        assert later["request"] - earlier["request"] >= code_change.UPDATE - 1e-15
    for index, step in enumerate(steps):
        if step["kind"] != "weight":
            continue
        selections = [earlier["request"] for earlier in steps[:index] if earlier["kind"] != "weight"]
        if selections:
            assert step["request"] - selections[-1] >= 2 * code_change.UPDATE - 1e-15


@pytest.mark.parametrize("loads", [16, 8])
def test_loads_visit_evenly_spread_phases(loads):
    steps = code_change.schedule(64, BASE, loads)
    phases = [step["phase"] for step in steps]
    assert sorted(phases) == list(range(0, 16, 16 // loads))
    for step in steps:
        offset = (step["request"] - BASE) % PERIOD
        assert min(abs(offset - step["phase"] * PERIOD / 16), PERIOD - offset) < 1e-15


def test_every_kind_of_load_meets_spread_phases():
    steps = code_change.schedule(64, BASE, 16)
    for direction, kind in (("up", "weight"), ("up", "turn"), ("down", "turn"), ("down", "weight")):
        phases = sorted(step["phase"] for step in steps if (step["direction"], step["kind"]) == (direction, kind))
        assert len(phases) == 4
        assert np.diff(phases).tolist() == [4, 4, 4]


def test_loads_that_are_no_round_trip_are_refused():
    with pytest.raises(ValueError):
        code_change.schedule(64, BASE, 6)
    with pytest.raises(ValueError):
        code_change.schedule(65, BASE, 16)


def test_a_load_that_mixes_a_weight_and_a_turn_is_refused():
    with pytest.raises(ValueError):
        code_change.load_kind(line_code.controls(63), line_code.controls(64))


def test_control_sources_follow_the_steps():
    steps = code_change.schedule(64, BASE, 4)
    lines = code_change.control_sources(line_code.controls(63), steps, 0.7)
    text = {row.split()[0]: row for row in lines}
    assert text["vc_turn5"].endswith(" 0.0000")
    assert "pwl(" in text["vc_turn1"] and "pwl(" in text["vc_turn3"] and "pwl(" in text["vc_f0"]
    assert "pwl(" not in text["vc_f1"]
    load = text["vc_load"]
    assert load.count(" 0.7000") == 2 * 4


def test_boundaries_in_use_run_up_to_the_lock_code():
    coarse, half = code_change.boundaries_in_use(280)
    assert coarse == [32 * segment for segment in range(1, 9)]
    assert half == [32 * segment + 16 for segment in range(9)]
    assert code_change.boundaries_in_use(15) == ([], [])


# the landing of each load, from the latch outputs
def square(t, edges, start, vdd):
    """0/vdd levels that toggle at each time of `edges`."""
    toggles = np.searchsorted(np.sort(edges), t, side="right")
    return np.where((toggles + start) % 2, vdd, 0.0)


def test_landings_count_one_crossing_a_moved_latch(monkeypatch):
    monkeypatch.setattr(code_change, "latch_outputs", lambda ports: {port: port for port in ports})
    steps = code_change.schedule(64, BASE, 4)
    t = np.arange(0, 12 * NS, 1 * PS)
    vdd = 0.7
    updates = [step["request"] + 300 * PS for step in steps]
    data = {"time": t,
            "v(f0)": square(t, [updates[0], updates[3]], 1, vdd),
            "v(turn1)": square(t, [updates[1], updates[2]], 1, vdd),
            "v(turn3)": square(t, [updates[1], updates[2]], 0, vdd)}
    result = code_change.landings(data, steps, vdd, 12 * NS)
    assert [landing["landed"] for landing in result] == [True] * 4
    assert [landing["update"] for landing in result] == pytest.approx(updates, abs=2 * PS)

    # a latch that never moved, and one that moved twice
    data["v(turn3)"] = np.zeros_like(t)
    data["v(f0)"] = square(t, [updates[0], updates[0] + 50 * PS, updates[0] + 100 * PS, updates[3]], 1, vdd)
    result = code_change.landings(data, steps, vdd, 12 * NS)
    assert [landing["landed"] for landing in result] == [False, False, False, True]


def test_the_state_between_two_codes_is_held_to_the_upper_code():
    lower = {"rise": 100 * PS, "fall": 225 * PS, "high": 125 * PS, "low": 125 * PS}
    upper = {"rise": 101 * PS, "fall": 226 * PS, "high": 125 * PS, "low": 125 * PS}

    def runs(between):
        return {63: {name: lower for name in code_change.CLOCKS}, 64: {name: upper for name in code_change.CLOCKS},
                "between": {name: between for name in code_change.CLOCKS}}

    # at the upper code's delay, a period later
    found, largest = code_change.between_check(runs(dict(upper, rise=351 * PS, fall=476.2 * PS)), 64, 0.6 * PS)
    assert found == [] and largest == pytest.approx(0.2 * PS, abs=1e-15)

    # at the lower code's delay it fails on every edge, though the lower code is a reference too
    found, largest = code_change.between_check(runs(lower), 64, 0.6 * PS)
    assert len(found) == 2 * 2 and all(item[1] == "between" for item in found)
    assert largest == pytest.approx(1 * PS, abs=1e-15)


def test_findings_are_put_to_the_load_before_them():
    steps = code_change.schedule(64, BASE, 4)
    moments = [{"update": step["request"] + 300 * PS} for step in steps]
    findings = [(BASE - 10 * PS, "moved", 2 * PS, "early"), (moments[1]["update"] + 40 * PS, "moved", 3 * PS, "x")]
    result = code_change.attribute(findings, steps, moments)
    assert result[0]["load"] is None
    assert result[1]["load"] == 1 and result[1]["load_kind"] == "turn" and result[1]["direction"] == "up"
    assert result[1]["after_ps"] == pytest.approx(40)


# where edges are at the update
def test_edge_position_at_the_update_follows_the_line_timing():
    line = timing()
    register = {"rise": 30 * PS, "fall": 30 * PS}
    window = code_change.coarse_window(line, 96)
    edges = code_change.edges_at_update(line, register, 96, window)
    update = line.out("rise", 96) + 30 * PS
    assert [edge["behind"] for edge in edges] == [1, 2, 3, 4, 5]
    for edge in edges:
        age = update - edge["behind"] * code_change.HALF
        begin, end = window(edge["polarity"])
        assert edge["entered"] == pytest.approx(age - begin, abs=1e-15)
        assert edge["left"] == pytest.approx(end - age, abs=1e-15)


def test_coarse_window_runs_from_the_moving_turn_out_and_back_on_the_chain_with_weight():
    line = timing()

    # code 96 turns chain B at stage 3, and chain A moves from stage 2 to 4
    begin, end = code_change.coarse_window(line, 96)("rise")
    assert begin == pytest.approx(line.forward("rise", 2))
    assert end == pytest.approx(line.returned("rise", "b", 3, 2))


def test_the_boundary_nearest_an_edge_is_chosen_when_none_holds_one():
    line = timing()
    register = {"rise": 30 * PS, "fall": 30 * PS}

    def narrow(timing, boundary):
        return lambda polarity: (0.0, 0.1 * PS)

    boundary, edge = code_change.choose(line, register, [32, 64, 96], narrow)
    assert boundary in (32, 64, 96) and code_change.depth(edge) < 0
    depths = [max(code_change.depth(item) for item in code_change.edges_at_update(line, register, other,
                                                                                 narrow(line, other)))
              for other in (32, 64, 96)]
    assert code_change.depth(edge) == pytest.approx(max(depths))


def test_no_boundary_in_use_fails():
    with pytest.raises(spicerun.SimulationError):
        code_change.choose(timing(), {"rise": 30 * PS, "fall": 30 * PS}, [], code_change.coarse_window)


def test_one_code_is_a_coarse_step_over_32():
    line = timing(forward=10 * PS, back=8 * PS)
    assert code_change.one_code(line) == pytest.approx(18 * PS / 32, abs=1e-16)


def test_pieces_start_each_run_in_the_state_before_its_first_load():
    steps = code_change.schedule(64, BASE, 8)
    parts = code_change.pieces(steps, line_code.controls(63), BASE, 1)
    assert [first for first, _, _ in parts] == list(range(8))
    assert parts[0][1] == line_code.controls(63)
    for first, start, part in parts[1:]:
        assert start == steps[first - 1]["lines"]
    for first, _, part in parts:
        assert part[0]["request"] == pytest.approx(BASE + steps[first]["phase"] * PERIOD / 16, abs=1e-15)
        assert part[0]["lines"] == steps[first]["lines"]


def test_one_piece_keeps_the_whole_schedule():
    steps = code_change.schedule(64, BASE, 8)
    ((first, start, part),) = code_change.pieces(steps, line_code.controls(63), BASE, 8)
    assert first == 0 and start == line_code.controls(63)
    assert [step["request"] for step in part] == pytest.approx([step["request"] for step in steps], abs=1e-15)


@pytest.mark.parametrize("loads", [16, 8])
def test_loads_of_one_run_follow_each_other_at_their_phases(loads):
    steps = code_change.schedule(64, BASE, loads)
    span = code_change.LOAD_SPAN
    ((first, start, part),) = code_change.pieces(steps, line_code.controls(63), BASE, loads, span)
    assert first == 0 and start == line_code.controls(63)
    assert part[0]["request"] == pytest.approx(BASE, abs=1e-15)
    for step, moved in zip(steps, part):
        assert moved["lines"] == step["lines"] and moved["phase"] == step["phase"]
        offset = (moved["request"] - BASE) % PERIOD
        assert min(abs(offset - step["phase"] * PERIOD / 16), PERIOD - offset) < 1e-15
    # each load has the span of a run of its own, and waits less than a period more for its phase
    for earlier, later in zip(part, part[1:]):
        gap = later["request"] - earlier["request"]
        assert span - 1e-15 <= gap < span + PERIOD


def test_the_schedule_is_left_as_the_logic_spaces_it():
    steps = code_change.schedule(64, BASE, 16)
    requests = [step["request"] for step in steps]
    code_change.pieces(steps, line_code.controls(63), BASE, 16, code_change.LOAD_SPAN)
    assert [step["request"] for step in steps] == requests


# deck of a run
def test_only_the_latches_that_move_stay_complete():
    text = code_change.slave_line(8, ["f0", "turn5", "turn7"])
    rows = [row.split() for row in text.splitlines() if row.strip()]
    complete = [row[0] for row in rows if row[-1] in code_change.LATCHES]
    held = [row[0] for row in rows if row[-1] == code_change.HELD and row[0].startswith("x")]
    assert sorted(complete) == ["xfine0", "xturn5", "xturn7"]
    assert len(held) == line_code.STAGES + 1 + line_code.LEGS - 3
    definition = text[text.index(f".subckt {code_change.HELD}"):text.index(f".ends {code_change.HELD}")]
    assert sum(row.startswith("N") for row in definition.splitlines()) == 2


def test_the_deserialiser_is_replaced_by_its_clock_pins():
    text = code_change.slave_line(4, ["f15", "fsel"])
    bit = text[text.index(".subckt rx_bit"):]
    assert "des_dff" not in bit and "clk_div2" not in bit
    assert "rx_sampler" in bit
    for clock, farads in code_change.CLOCK_PINS.items():
        assert f" {clock} vss {farads}" in bit


def test_ic_sets_the_complete_latches_and_the_load_gate():
    lines = code_change.register_state(line_code.between(191), 0.7, ["f0", "turn5", "turn7"])
    text = " ".join(lines)
    assert text.count(".qb)=") == 3
    assert f"v({code_change.LINE}.f0_q)=0.0000" in text
    assert f"v({code_change.LINE}.turn5_q)=0.7000" in text
    assert f"v({code_change.LINE}.turn7_q)=0.0000" in text
    assert f"v({code_change.LINE}.xgate.held)=0" in text


def test_distance_is_taken_from_the_nearer_run_without_steps():
    vdd = 0.7
    t = np.arange(0, 3 * NS, 0.5 * PS)
    lower = {"rise": 100 * PS, "fall": 225 * PS, "high": 125 * PS, "low": 125 * PS}
    upper = {"rise": 101 * PS, "fall": 226 * PS, "high": 125 * PS, "low": 125 * PS}
    references = {63: {name: lower for name in code_change.CLOCKS}, 64: {name: upper for name in code_change.CLOCKS}}

    def clock(rise):
        """A clock with 10 ps linear edges that cross mid-rail at rise and half a period later."""
        phase = (t - rise + 5 * PS) % PERIOD
        return vdd * (np.clip(phase / (10 * PS), 0, 1) - np.clip((phase - PERIOD / 2) / (10 * PS), 0, 1))

    data = {"time": t, **{f"v({name})": clock(101.3 * PS) for name in code_change.CLOCKS}}
    assert code_change.distance(data, vdd, references, 0.5 * NS, 2.5 * NS) == pytest.approx(0.3 * PS, abs=0.02 * PS)
    data = {"time": t, **{f"v({name})": clock(99.2 * PS) for name in code_change.CLOCKS}}
    assert code_change.distance(data, vdd, references, 0.5 * NS, 2.5 * NS) == pytest.approx(0.8 * PS, abs=0.02 * PS)


def test_every_boundary_in_use_is_run_with_its_loads(monkeypatch, tmp_path):
    from benches import delay_line

    runs = []

    def boundary_run(corner, folder, boundary, timing, loads, max_step):
        runs.append((boundary, loads))
        return {"boundary": boundary, "bad_edges": 0, "kinds": {}, "loads": loads, "requested": loads,
                "largest_distance_ps": 0.1}

    monkeypatch.setattr(code_change, "ROOT", tmp_path)
    monkeypatch.setattr(delay_line, "corner_files", lambda name, folder, cells: {"corner": name})
    monkeypatch.setattr(code_change, "measure_timing", lambda corner, folder: (timing(), {"rise": 0, "fall": 0}))
    monkeypatch.setattr(code_change, "boundary_run", boundary_run)
    (tmp_path / "build" / "code_change").mkdir(parents=True)
    result = code_change.all_boundaries("tt")
    lock = code_change.lock_code(timing())
    coarse, half = code_change.boundaries_in_use(lock)
    assert sorted(runs) == sorted([(boundary, 16) for boundary in coarse] + [(boundary, 8) for boundary in half])
    assert result["failed_boundaries"] == 0 and result["boundaries"] == len(coarse) + len(half)
    assert (tmp_path / "build" / "code_change" / "code_change_tt.json").exists()
