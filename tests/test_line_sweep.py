import numpy as np
import pytest

from benches import line_sweep, spicerun
from measure import waveform
from scripts import line_code

PS = 1e-12


# pytest.approx alone allows 1e-12 either way, a whole ps
def near(value):
    return pytest.approx(value, rel=1e-6, abs=1e-18)


def linear_line(zero=60 * PS, coarse_step=20 * PS):
    """Rising delays of a line whose every code adds coarse_step / 32."""
    return {code: zero + code * coarse_step / 32 for code in range(1024)}


# sweep order and line states
def test_sequence_runs_lowest_first_and_enters_each_segment_at_its_coarse_code():
    order = line_sweep.sequence([130, 5, 0, 97])
    assert order == [0, 5, 32, 64, 96, 97, 128, 130]


def test_sequence_moves_one_segment_at_a_time():
    order = line_sweep.sequence([1023, 0, 40])
    assert order[:3] == [0, 32, 40] and order[-1] == 1023
    for old, new in zip(order, order[1:]):
        assert (new >> 5) - (old >> 5) in (0, 1)
        if new >> 5 != old >> 5:
            assert new % 32 == 0


@pytest.mark.parametrize("codes", [[], [1024], [-1], [3.0], [True]])
def test_sequence_rejects_bad_codes(codes):
    with pytest.raises(ValueError):
        line_sweep.sequence(codes)


def test_levels_follow_the_code_map():
    lines = line_sweep.levels(32 * 3 + 16 + 5)
    # segment 3: chain B turns at 3 and chain A at 4, the upper half has chain A outside
    assert [stage for stage in range(33) if lines[f"turn{stage}_q"]] == [3, 4]
    assert lines["fsel_q"] == 0
    assert sum(lines[f"f{leg}_q"] for leg in range(16)) == 11
    assert set(lines) == set(line_sweep.core_ports())
    assert len(line_sweep.core_ports()) == 33 + 1 + 16


def test_weight_sits_on_the_outer_chain_or_on_both():
    assert line_sweep.weighted_chains(0) == {"a"}
    assert line_sweep.weighted_chains(32) == {"b"}
    assert line_sweep.weighted_chains(33) == {"a", "b"}
    assert line_sweep.weighted_chains(16) == {"a", "b"}


def test_a_step_moves_weights_and_the_turn_of_a_chain_left_without_weight():
    assert line_sweep.changes_between(5, 6) == [("weight", None)]
    assert line_sweep.changes_between(15, 16) == [("weight", None)]
    assert line_sweep.changes_between(5, 5) == []
    assert line_sweep.changes_between(31, 32) == [("weight", None), ("turn", 0)]
    assert line_sweep.changes_between(32, 64) == [("weight", None), ("turn", 1)]


def test_the_code_map_crosses_every_segment_as_the_sweep_does():
    # at a coarse code the weight sits on the chain that keeps its turn, as in the state between the
    # two loads of the code map
    for segment in range(31):
        code = 32 * segment + 31
        between = line_code.between(code)
        assert {f"{port}_q": level for port, level in between.items() if not port.startswith("turn")} \
            == line_sweep._weights(code + 1)
        line_sweep.changes_between(code, code + 1)
        line_sweep.changes_between(32 * segment, code + 1)


@pytest.mark.parametrize("old, new", [
    (0, 40),      # chain A moves onto a weight
    (0, 64),      # both chains move
    (64, 32),     # chain A moves down onto its weight
])
def test_a_step_that_breaks_zero_weight_switching_is_refused(old, new):
    with pytest.raises(ValueError):
        line_sweep.changes_between(old, new)


# table from coarse codes and one segment
def test_table_of_a_linear_line_is_linear():
    rise = linear_line()
    table = line_sweep.build_table({code: rise[code] for code in line_sweep.table_codes()})
    assert line_sweep.table_codes()[-1] == 992
    assert table.shape == (1024,)
    assert table[0] == 0
    assert table[1023] == near(1023 * 20 * PS / 32)
    assert np.allclose(np.diff(table), 20 * PS / 32, atol=1e-18)


def test_table_scales_the_segment_shape_to_each_coarse_step():
    # coarse steps of 20 ps, then 30 ps from code 64; the measured segment has all of its
    # step in the upper half
    rise = {coarse * 32: coarse * 20 * PS for coarse in range(3)}
    rise.update({coarse * 32: 40 * PS + (coarse - 2) * 30 * PS for coarse in range(3, 32)})
    base = line_sweep.TABLE_SEGMENT * 32
    for fine in range(1, 32):
        rise[base + fine] = rise[base] + (0 if fine < 16 else 30 * PS * (fine - 15) / 17)
    table = line_sweep.build_table(rise)
    assert table[16] == pytest.approx(20 * PS / 17, rel=1e-9)
    assert table[64 + 16] == pytest.approx(40 * PS + 30 * PS / 17, rel=1e-9)
    assert table[15] == near(0)
    # last segment takes the step below it
    assert table[992 + 31] == pytest.approx(rise[992] + 30 * PS * 16 / 17, rel=1e-9)


def test_table_carries_the_alternating_coarse_steps_above_the_measured_ones():
    rise = {coarse * 32: coarse * 20 * PS + (coarse % 2) * PS for coarse in range(9)}
    base = line_sweep.TABLE_SEGMENT * 32
    rise.update({base + fine: rise[base] + fine * 19 * PS / 32 for fine in range(32)})
    table = line_sweep.build_table(rise)
    steps = np.diff(table[::32])
    assert steps[7] == pytest.approx(19 * PS, rel=1e-9)
    assert steps[8] == pytest.approx(21 * PS, rel=1e-9)
    assert steps[9] == pytest.approx(19 * PS, rel=1e-9)
    assert np.all(np.diff(table) > 0)


def test_table_needs_the_coarse_code_above_its_segment():
    rise = linear_line()
    codes = line_sweep.table_codes(top=line_sweep.TABLE_SEGMENT)
    with pytest.raises(ValueError):
        line_sweep.build_table({code: rise[code] for code in codes})


def test_table_is_relative_to_code_zero():
    rise = linear_line(zero=100 * PS)
    table = line_sweep.build_table({code: rise[code] for code in line_sweep.table_codes()})
    assert table[32] == pytest.approx(20 * PS, rel=1e-9)


def test_table_fails_on_a_missing_or_garbled_code():
    rise = linear_line()
    partial = {code: rise[code] for code in line_sweep.table_codes() if code != 64}
    with pytest.raises(ValueError):
        line_sweep.build_table(partial)
    garbled = {code: rise[code] for code in line_sweep.table_codes()}
    garbled[line_sweep.TABLE_SEGMENT * 32 + line_sweep.TABLE_FINE[3]] = float("nan")
    with pytest.raises(ValueError):
        line_sweep.build_table(garbled)


def test_table_fails_on_a_segment_without_a_coarse_step():
    rise = linear_line()
    base = line_sweep.TABLE_SEGMENT * 32
    rise[base + 32] = rise[base]
    with pytest.raises(ValueError):
        line_sweep.build_table({code: rise[code] for code in line_sweep.table_codes()})


# timing run
RISE = {"forward": 10, "turn_a": 16, "turn_b": 17, "back_a": 8, "back_b": 9, "extra_a": 4, "extra_b": 5}
FALL = {"forward": 11, "turn_a": 18, "turn_b": 19, "back_a": 9, "back_b": 10, "extra_a": 6, "extra_b": 7}


def chain_crossings(start, figure, mix):
    """Crossings of the probed nodes for one edge entering at `start`, with chain A turning at stage 4
    and chain B at stage 5 (figure in ps)."""
    times = {"in": start}
    for stage in range(1, 6):
        times[f"fwd{stage}"] = start + figure["forward"] * stage * PS
    for chain, turn in (("a", 4), ("b", 5)):
        times[f"ret{chain}{turn}"] = times[f"fwd{turn}"] + figure[f"turn_{chain}"] * PS
        for stage in range(turn - 1, 0, -1):
            times[f"ret{chain}{stage}"] = times[f"ret{chain}{stage + 1}"] + figure[f"back_{chain}"] * PS
        times[f"ret{chain}0"] = times[f"ret{chain}1"] + (figure[f"back_{chain}"] + figure[f"extra_{chain}"]) * PS
    times["out"] = times["reta0"] + mix
    return times


def timing_crossings(rise_start=300 * PS, fall_start=425 * PS, mix=30 * PS):
    rise = chain_crossings(rise_start, RISE, mix)
    fall = chain_crossings(fall_start, FALL, mix + 2 * PS)
    return {name: sorted([rise[name], fall[name]]) for name in rise}


def made_timing(**options):
    return line_sweep.timing_from_crossings(timing_crossings(**options), 280 * PS, 405 * PS)


def arrival(figure, chain, turn):
    """Arrival of a chain at the interpolator in ps, from the figures of chain_crossings."""
    forward = figure["forward"] * turn
    return forward + figure[f"turn_{chain}"] + turn * figure[f"back_{chain}"] + figure[f"extra_{chain}"]


def test_timing_probes_follow_both_chains():
    probes = line_sweep.timing_probes()
    assert set(probes) == set(timing_crossings())


def test_timing_reads_stage_delays_of_both_chains():
    timing = made_timing()
    assert timing.source_to_input("rise") == near(20 * PS)
    assert timing.forward("rise", 7) == near(70 * PS)
    assert timing.forward("fall", 7) == near(77 * PS)
    for name, value in (("turn_a", 16), ("turn_b", 17), ("return_a", 8), ("return_b", 9), ("extra_a", 4),
                        ("extra_b", 5), ("mix", 30)):
        assert timing.figures["rise"][name] == near(value * PS)
    assert timing.figures["fall"]["return_b"] == near(10 * PS)


def test_timing_predicts_the_chains_of_other_codes():
    timing = made_timing()
    # code 0: chain A turns at stage 0 and has all the weight
    assert timing.out("rise", 0) == near((arrival(RISE, "a", 0) + 30) * PS)
    assert timing.early("rise", 0) == near(arrival(RISE, "a", 0) * PS)
    assert timing.late("rise", 0) == near(arrival(RISE, "b", 1) * PS)
    # code 32: chain B turns at stage 1 and is early, chain A at stage 2
    assert timing.out("fall", 32) == near((arrival(FALL, "b", 1) + 32) * PS)
    # halfway through segment 3 the output sits halfway between B at 3 and A at 4
    middle = (arrival(RISE, "b", 3) + arrival(RISE, "a", 4)) / 2 + 30
    assert timing.out("rise", 96 + 16) == near(middle * PS)
    assert timing.returned("fall", "a", 6, 2) == near((6 * 11 + 18 + 4 * 9) * PS)
    assert timing.leaves("rise", 96, 3) == near((4 * 10 + 16 + 8) * PS)


def test_time_step_follows_the_coarse_step():
    timing = made_timing()
    coarse = min(arrival(figure, "a", 2) - arrival(figure, "b", 1) for figure in (RISE, FALL))
    # a ninth of 15 ps
    assert coarse == 15
    assert line_sweep.time_step(timing) == near(1.6 * PS)
    slow = line_sweep.Timing({edge: dict(figure, forward_stage=3 * figure["forward_stage"])
                              for edge, figure in timing.figures.items()})
    assert line_sweep.time_step(slow) == near(line_sweep.LARGEST_STEP)
    fast = line_sweep.Timing({edge: dict(figure, forward_stage=1 * PS, return_a=1 * PS, return_b=1 * PS)
                              for edge, figure in timing.figures.items()})
    assert line_sweep.time_step(fast) == near(line_sweep.MAX_STEP)


def test_lock_segment_holds_the_lock_delay():
    timing = made_timing()
    zero = timing.out("rise", 0)
    segment = line_sweep.lock_segment(timing, 250 * PS)
    assert timing.out("rise", segment * 32) - zero <= 250 * PS < timing.out("rise", (segment + 1) * 32) - zero
    assert line_sweep.lock_segment(timing, 5 * PS) == 0


def test_timing_fails_when_an_edge_does_not_arrive():
    crossings = timing_crossings()
    crossings["retb2"] = crossings["retb2"][:1]
    with pytest.raises(spicerun.SimulationError):
        line_sweep.timing_from_crossings(crossings, 280 * PS, 405 * PS)


def test_timing_fails_on_a_negative_stage_delay():
    crossings = timing_crossings()
    crossings["fwd5"] = [moment - 60 * PS for moment in crossings["fwd5"]]
    with pytest.raises(spicerun.SimulationError):
        line_sweep.timing_from_crossings(crossings, 280 * PS, 405 * PS)


def test_an_edge_never_returns_from_a_stage_it_did_not_reach():
    timing = made_timing()
    with pytest.raises(ValueError):
        timing.returned("rise", "a", 2, 3)


# input edges and the states they see
def test_plan_holds_each_code_and_drops_the_first_edge_after_a_change():
    held, measured = line_sweep.plan([5, 6], 3)
    warmup = line_sweep.WARMUP_EDGES
    assert held == [5] * (warmup + 3) + [6] * 3
    assert measured == [(warmup + 1, 5), (warmup + 2, 5), (warmup + 4, 6), (warmup + 5, 6)]


def test_plan_measures_both_edges_of_every_code():
    _, measured = line_sweep.plan([5, 6, 32, 33, 64], 3)
    for code in (5, 6, 32, 33, 64):
        assert sorted(line_sweep.polarity(edge) for edge, held in measured if held == code) == ["fall", "rise"]
    with pytest.raises(ValueError):
        line_sweep.plan([5], 1)


def test_plan_holds_a_code_one_edge_more_before_a_turn_moves_after_the_wrong_edge():
    held, measured = line_sweep.plan([31, 32], 3)
    start = line_sweep.WARMUP_EDGES + 3
    # chain A leaves stage 0 after a falling edge, which leaves the forward input of stage 0 low
    assert line_sweep.polarity(start - 1) == "rise"
    assert held[start:] == [31] + [32] * 3
    assert [edge for edge, code in measured if code == 31] == [start - 2, start - 1]
    held, _ = line_sweep.plan([0, 31, 32], 3)
    assert line_sweep.polarity(start + 2) == "fall"
    assert held[start + 2:start + 4] == [31, 32]


def test_every_turn_moves_after_an_edge_that_leaves_its_stage_at_rest():
    held, _ = line_sweep.plan(line_sweep.sequence(range(0, 1024, 32)) + [1023], 3)
    moves = [(edge, step[1]) for edge in range(1, len(held))
             for step in line_sweep.changes_between(held[edge - 1], held[edge]) if step[0] == "turn"]
    assert len(moves) == 31
    for edge, stage in moves:
        assert line_sweep.polarity(edge - 1) == line_sweep.quiet_polarity(stage)


def test_schedule_places_changes_after_the_old_code_and_before_the_new():
    timing = made_timing()
    held, _ = line_sweep.plan([64, 95, 96], 3)
    half = line_sweep.half_time(held, timing)
    changes = line_sweep.schedule(held, timing, half)
    start = line_sweep.WARMUP_EDGES
    kinds = [(edge, kind, stage) for _, edge, kind, stage in changes]
    # chain A moves from stage 2 to 4 after a falling edge, the last of code 95
    assert kinds == [(start + 3, "weight", None), (start + 6, "weight", None), (start + 6, "turn", 2)]
    for moment, edge, kind, stage in changes:
        before, after = line_sweep.polarity(edge - 1), line_sweep.polarity(edge)
        leaving = line_sweep.input_time(edge - 1, half, timing)
        entering = line_sweep.input_time(edge, half, timing)
        if kind == "weight":
            assert moment > leaving + timing.out(before, held[edge - 1])
            assert moment > leaving + timing.late(before, held[edge - 1])
            assert moment + line_sweep.WEIGHT_SETTLE <= entering + timing.early(after, held[edge]) + 1e-15
        else:
            assert moment > leaving + timing.returned(before, "b", 3, stage)
            assert moment > leaving + timing.returned(before, "a", 2, stage)
            assert moment + line_sweep.TURN_SETTLE <= entering + timing.forward(after, stage) + 1e-15


def test_half_period_grows_with_the_interpolator_delay():
    fast = made_timing(mix=30 * PS)
    slow = made_timing(mix=110 * PS)
    held, _ = line_sweep.plan([95, 96], 3)
    assert line_sweep.half_time(held, fast) == near(line_sweep.HALF)
    half = line_sweep.half_time(held, slow)
    assert half > line_sweep.HALF
    line_sweep.schedule(held, slow, half)
    with pytest.raises(spicerun.SimulationError):
        line_sweep.schedule(held, slow, line_sweep.HALF)


def test_half_period_does_not_hang_on_the_warm_up():
    timing = made_timing(mix=80 * PS)
    order = line_sweep.sequence(list(range(0, 1024, 32)) + list(range(96, 128)) + [1023])
    halves = {line_sweep.half_time(line_sweep.plan(order, 3, warmup)[0], timing) for warmup in (2, 3, 4, 7)}
    assert len(halves) == 1


def test_half_period_covers_the_return_past_a_moving_turn():
    timing = line_sweep.Timing({edge: dict(figure, return_b=3 * figure["return_b"], turn_b=3 * figure["turn_b"])
                                for edge, figure in made_timing().figures.items()})
    held, _ = line_sweep.plan([640, 672], 3)
    half = line_sweep.half_time(held, timing)
    assert half > line_sweep.HALF
    line_sweep.schedule(held, timing, half)
    with pytest.raises(spicerun.SimulationError):
        line_sweep.schedule(held, timing, half - 10 * PS)


def test_schedule_refuses_a_turn_after_an_edge_that_leaves_its_stage_high():
    timing = made_timing()
    with pytest.raises(ValueError):
        line_sweep.schedule([0, 0, 0, 32, 32], timing, 400 * PS)
    line_sweep.schedule([0, 0, 32, 32], timing, 400 * PS)


def test_control_sources_step_at_the_scheduled_times():
    timing = made_timing()
    held, _ = line_sweep.plan([31, 32, 33], 3)
    changes = line_sweep.schedule(held, timing, line_sweep.half_time(held, timing))
    lines = line_sweep.control_sources(held, changes, 0.7)

    def points(port):
        line = next(line for line in lines if line.startswith(f"vc_{port} "))
        return [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]

    turn_moment = next(moment for moment, _, kind, _ in changes if kind == "turn")
    weight_moment = next(moment for moment, edge, kind, _ in changes if kind == "weight")
    assert turn_moment < weight_moment
    for port, levels in (("turn0_q", [0, 0.7, 0.7, 0]), ("turn2_q", [0, 0, 0, 0.7])):
        values = points(port)
        assert values[1::2] == levels
        assert values[4] == pytest.approx(turn_moment, abs=1e-14)
    assert points("turn1_q")[1::2] == [0, 0.7]
    f0 = points("f0_q")
    assert f0[1::2] == [0, 0.7, 0.7, 0, 0, 0.7]
    assert f0[4] == pytest.approx(weight_moment, abs=1e-14)
    assert points("fsel_q")[1::2] == [0, 0.7]


# delays from the waveforms
def square(t, edges, vdd, slope=10 * PS):
    """A waveform that starts low and toggles at each of `edges` with a linear ramp."""
    v = np.zeros_like(t)
    level = 0
    for moment in edges:
        target = vdd - level
        ramp = np.clip((t - moment) / slope + 0.5, 0, 1)
        v = np.where(t >= moment - slope / 2, level + (target - level) * ramp, v)
        level = target
    return v


def fake_run(held, timing, shift=None):
    vdd = 0.7
    t = np.arange(0, line_sweep.source_edge(len(held) + 3), 0.25 * PS)
    ins, outs = [], []
    for edge, code in enumerate(held):
        direction = line_sweep.polarity(edge)
        entered = line_sweep.input_time(edge, line_sweep.HALF, timing)
        ins.append(entered)
        outs.append(entered + timing.out(direction, code) + (shift or {}).get(edge, 0.0))
    return t, square(t, ins, vdd), square(t, sorted(outs), vdd), vdd


def test_delays_pair_each_output_edge_with_its_input_edge():
    timing = made_timing()
    held = [160, 160, 199, 199, 200]
    shift = {2: 3 * PS, 1: -2 * PS}
    t, v_in, v_out, vdd = fake_run(held, timing, shift)
    delays = line_sweep.delays_from_crossings(t, v_in, v_out, vdd, held, timing)
    assert len(delays) == len(held)
    for edge, code in enumerate(held):
        expected = timing.out(line_sweep.polarity(edge), code) + shift.get(edge, 0.0)
        assert delays[edge] == pytest.approx(expected, abs=0.05 * PS)


def test_delays_leave_out_the_power_up_ripple():
    timing = made_timing()
    held = [160, 160, 199]
    t, v_in, v_out, vdd = fake_run(held, timing)
    v_out = np.where((t > 40 * PS) & (t < 90 * PS), vdd, v_out)
    delays = line_sweep.delays_from_crossings(t, v_in, v_out, vdd, held, timing)
    assert delays[0] == pytest.approx(timing.out("rise", 160), abs=0.05 * PS)


def test_delays_fail_on_a_lost_edge():
    timing = made_timing()
    held = [160, 160, 199, 199]
    t, v_in, v_out, vdd = fake_run(held, timing)
    # the output misses the first pulse
    v_out[t < line_sweep.source_edge(2)] = 0
    with pytest.raises(spicerun.SimulationError):
        line_sweep.delays_from_crossings(t, v_in, v_out, vdd, held, timing)


def test_delays_fail_when_the_output_is_far_from_the_expected_delay():
    timing = made_timing()
    held = [160, 160, 199, 199]
    t, v_in, v_out, vdd = fake_run(held, timing, {2: 80 * PS})
    with pytest.raises(spicerun.SimulationError):
        line_sweep.delays_from_crossings(t, v_in, v_out, vdd, held, timing)


def test_crossings_on_a_cubic_are_closer_than_a_straight_line():
    # an uneven edge sampled every 2 ps, which crosses mid-rail at `centre`
    t = np.arange(0, 100 * PS, 2 * PS)
    centre = 51.3 * PS
    shape = np.tanh((t - centre) / (6 * PS))
    v = 0.35 * (1 + shape + 0.3 * shape ** 2)
    (moment, direction), = line_sweep._directed(t, v, 0.7)
    linear = waveform.crossings(t, v, 0.35)[0]
    assert direction == "rise"
    assert abs(moment - centre) < 0.025 * PS
    assert abs(moment - centre) < abs(linear - centre) / 2


def test_delays_fail_on_an_inverted_output():
    timing = made_timing()
    held = [160, 160, 199, 199]
    t, v_in, v_out, vdd = fake_run(held, timing)
    with pytest.raises(spicerun.SimulationError):
        line_sweep.delays_from_crossings(t, v_in, vdd - v_out, vdd, held, timing)


def test_change_check_catches_an_edge_under_a_weight_change():
    timing = made_timing()
    held = [96, 97]
    half = line_sweep.half_time(held, timing)
    changes = line_sweep.schedule(held, timing, half)
    moment = changes[0][0]
    leaving = line_sweep.input_time(0, half, timing)
    arrivals = timing.arrivals("rise", 96)
    good = {"reta0": [leaving + arrivals["a"]], "retb0": [leaving + arrivals["b"]],
            "out": [leaving + timing.out("rise", 96)]}
    line_sweep.check_changes(good, held, changes, timing, half)
    late_edge = dict(good, out=[moment + 2 * PS])
    with pytest.raises(spicerun.SimulationError):
        line_sweep.check_changes(late_edge, held, changes, timing, half)
    missing = dict(good, retb0=[])
    with pytest.raises(spicerun.SimulationError):
        line_sweep.check_changes(missing, held, changes, timing, half)


def test_change_check_reads_both_chains_at_a_turn():
    timing = made_timing()
    held = [95, 95, 96]
    half = line_sweep.half_time(held, timing)
    changes = line_sweep.schedule(held, timing, half)
    (moment, _, kind, stage), = [change for change in changes if change[2] == "turn"]
    assert stage == 2
    assert set(line_sweep.change_probes(changes)) >= {"fwd2", "reta2", "retb2", "reta0", "retb0", "out"}

    # one crossing of each node for each edge of code 95
    good = {name: [] for name in ("fwd2", "reta2", "retb2", "reta0", "retb0", "out")}
    for edge in (0, 1):
        leaving = line_sweep.input_time(edge, half, timing)
        direction = line_sweep.polarity(edge)
        arrivals = timing.arrivals(direction, 95)
        good["fwd2"].append(leaving + timing.forward(direction, 2))
        good["reta2"].append(leaving + timing.returned(direction, "a", 2, 2))
        good["retb2"].append(leaving + timing.returned(direction, "b", 3, 2))
        good["reta0"].append(leaving + arrivals["a"])
        good["retb0"].append(leaving + arrivals["b"])
        good["out"].append(leaving + timing.out(direction, 95))
    line_sweep.check_changes(good, held, changes, timing, half)
    # a pulse on the chain that moves, as a turn moved after the wrong edge would send
    with pytest.raises(spicerun.SimulationError):
        line_sweep.check_changes(dict(good, reta2=good["reta2"] + [moment + 3 * PS, moment + 20 * PS]),
                                 held, changes, timing, half)


# line cut after the reachable stages
def drawn_core(stages=33):
    """delay_core rows in the form of the line: odd stages with chains A and B swapped."""
    ports = " ".join([f"turn{stage}_q" for stage in range(stages)] + ["fsel_q"] + [f"f{leg}_q" for leg in range(16)])
    rows = [f".subckt delay_core in out {ports} vdd vss"]
    for stage in range(stages):
        forward = "in" if stage == 0 else f"fwd{stage}"
        a_in, a_out = (f"reta{stage + 1}" if stage < stages - 1 else "vdd"), f"reta{stage}"
        b_in, b_out = (f"retb{stage + 1}" if stage < stages - 1 else "vss"), f"retb{stage}"
        chains = (a_in, a_out, b_in, b_out) if stage % 2 == 0 else (b_in, b_out, a_in, a_out)
        rows.append(f"xstage{stage} {forward} fwd{stage + 1} {' '.join(chains)} turn{stage}_q vdd vss dl_coarse_cell")
    rows += ["xmix reta0 retb0 fsel_q f0_q out vdd vss dl_interp", ".ends delay_core"]
    return "\n".join(rows) + "\n"


@pytest.fixture
def drawn(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "delay_line.sp").write_text(drawn_core())
    monkeypatch.setattr(line_sweep, "ROOT", tmp_path)


def stage_rows(text):
    return [row for row in text.splitlines() if row.startswith("xstage")]


def test_short_core_keeps_the_reachable_stages_and_ties_the_last_returns_idle(drawn):
    rows = stage_rows(line_sweep.short_core(4))
    assert [row.split()[0] for row in rows] == [f"xstage{stage}" for stage in range(5)]
    # beyond stage 4 chain A rests high at odd stages and chain B low
    assert rows[4].split()[1:8] == ["fwd4", "fwd5", "vdd", "reta4", "vss", "retb4", "turn4_q"]
    assert rows[3].split()[3:7] == ["retb4", "retb3", "reta4", "reta3"]
    rows = stage_rows(line_sweep.short_core(5))
    assert rows[5].split()[3:7] == ["vdd", "retb5", "vss", "reta5"]


def test_idle_levels_meet_the_ends_of_the_drawn_line():
    assert line_sweep.idle_level("a", 33) == "vdd" and line_sweep.idle_level("b", 33) == "vss"
    for stage in range(33):
        turning = "a" if stage % 2 == 0 else "b"
        assert line_sweep.idle_level(turning, stage + 1) == "vdd"


def test_short_core_keeps_the_ports_and_the_interpolator(drawn):
    full = line_sweep.short_core(32)
    short = line_sweep.short_core(2)
    assert short.splitlines()[0] == full.splitlines()[0]
    assert any(row.startswith("xmix ") for row in short.splitlines())
    assert short.rstrip().endswith(".ends delay_core")
    assert stage_rows(full) == stage_rows(drawn_core())


def test_full_core_is_the_netlist_as_drawn():
    text = (line_sweep.ROOT / "spice" / "delay_line.sp").read_text()
    drawn = text[text.index(".subckt delay_core"):text.index(".ends delay_core")]
    assert stage_rows(line_sweep.short_core(32)) == stage_rows(drawn)
    assert len(stage_rows(drawn)) == 33


@pytest.mark.parametrize("last", [0, 33, -1])
def test_short_core_rejects_a_line_without_a_turn(last, drawn):
    with pytest.raises(ValueError):
        line_sweep.short_core(last)


def test_last_stage_is_one_past_the_later_turn():
    assert line_sweep.last_stage([0, 31]) == 2
    assert line_sweep.last_stage([96, 5]) == 5
    assert line_sweep.last_stage([1023]) == 32


def test_split_keeps_the_order_and_cuts_low_codes_short():
    order = line_sweep.sequence(list(range(32)) + list(range(992, 1024)))
    pieces = line_sweep.split(order, 3)
    assert [code for piece in pieces for code in piece] == order
    assert all(len(piece) <= line_sweep.CODES_PER_RUN for piece in pieces)
    assert line_sweep.last_stage(pieces[0]) == 2
    assert pieces[0][-1] == 31
    assert pieces[-1][-1] == 1023


def test_split_keeps_a_short_order_in_one_run():
    order = line_sweep.sequence(range(0, 40, 4))
    assert line_sweep.split(order, 3) == [order]


def test_split_of_nothing_fails():
    with pytest.raises(ValueError):
        line_sweep.split([], 3)


def test_run_refuses_a_half_period_too_short_for_its_codes(tmp_path):
    timing = made_timing(mix=60 * PS)
    with pytest.raises(ValueError):
        line_sweep.run_codes({"vdd": 0.7}, tmp_path, [0, 1, 2], timing, "short", half=line_sweep.HALF)
    assert not (tmp_path / "short").exists()


# code table
def test_segment_shape_is_exact_for_a_cubic_in_each_half():
    def curve(fine):
        x = fine % 16
        return (0.2 * x + 0.01 * x ** 2 - 0.0004 * x ** 3 + (3 if fine >= 16 else 0)) * PS
    shape = line_sweep.segment_shape({fine: curve(fine) for fine in line_sweep.TABLE_FINE})
    assert np.allclose(shape, [curve(fine) for fine in range(32)], rtol=0, atol=1e-20)


def test_code_table_fails_when_the_lock_code_lies_past_the_measured_codes(monkeypatch, tmp_path):
    timing = made_timing()
    # the timing run predicts 18 ps a coarse step, the line gives 4 ps
    rise = linear_line(zero=60 * PS, coarse_step=4 * PS)
    monkeypatch.setattr(line_sweep, "measure_timing", lambda *arguments: timing)
    monkeypatch.setattr(line_sweep, "measure", lambda corner, folder, codes, *arguments, **options:
                        {code: {"rise": rise[code], "fall": rise[code]} for code in line_sweep.sequence(codes)})
    with pytest.raises(spicerun.SimulationError):
        line_sweep.code_table({"vdd": 0.7}, tmp_path)


def test_code_table_measures_up_to_two_segments_past_the_lock_on_both_edges(monkeypatch, tmp_path):
    timing = made_timing()
    rise = linear_line(zero=60 * PS, coarse_step=18 * PS)
    fall = linear_line(zero=63 * PS, coarse_step=19 * PS)
    asked = []

    def measure(corner, folder, codes, *arguments, **options):
        asked.extend(codes)
        return {code: {"rise": rise[code], "fall": fall[code]} for code in line_sweep.sequence(codes)}

    monkeypatch.setattr(line_sweep, "measure_timing", lambda *arguments: timing)
    monkeypatch.setattr(line_sweep, "measure", measure)
    table = line_sweep.code_table({"vdd": 0.7}, tmp_path)
    assert set(table) == {"table", "table_fall", "measured", "measured_fall"}
    assert max(asked) == (line_sweep.lock_segment(timing) + 2) * 32
    assert table["table"][1023] == near(rise[1023] - rise[0])
    assert table["table_fall"][1023] == near(fall[1023] - fall[0])
    assert table["measured"][96] == rise[96] and table["measured_fall"][96] == fall[96]
    assert set(table["measured"]) == set(table["measured_fall"]) == set(line_sweep.sequence(asked))


def test_every_run_toggles_at_the_half_period_of_the_whole_order(monkeypatch, tmp_path):
    timing = made_timing(mix=80 * PS)
    halves = []

    def run_codes(corner, folder, order, timing, name, edges_per_code, max_step, half):
        halves.append(half)
        return {code: {"rise": 1e-10, "fall": 1e-10} for code in order}

    monkeypatch.setattr(line_sweep, "run_codes", run_codes)
    codes = list(range(0, 1024, 32)) + list(range(96, 128))
    line_sweep.measure({"vdd": 0.7}, tmp_path, codes, "sweep", timing=timing)
    order = line_sweep.sequence(codes)
    assert len(halves) > 1
    assert set(halves) == {line_sweep.half_time(line_sweep.plan(order, 3)[0], timing)}


def test_edges_during_the_power_up_ripple_of_a_long_line_are_left_out():
    timing = made_timing()
    assert line_sweep.ripple_edges(0, 2, timing, line_sweep.HALF) == 0
    assert line_sweep.ripple_edges(576, 32, timing, line_sweep.HALF) == 0
    skip = line_sweep.ripple_edges(0, 32, timing, line_sweep.HALF)
    ripple = line_sweep.SUPPLY_RAMP + 33 * 10 * PS + 32 * PS
    assert line_sweep.input_time(skip, line_sweep.HALF, timing) + timing.early("rise", 0) - line_sweep.SETTLED \
        >= ripple > line_sweep.input_time(skip - 1, line_sweep.HALF, timing) + timing.early("fall", 0) \
        - line_sweep.SETTLED


def test_delays_pair_edges_from_the_first_one_after_the_ripple():
    timing = made_timing()
    held = [160] * 4 + [199] * 2
    t, v_in, _, vdd = fake_run(held, timing)
    # the first two edges are lost in the ripple, which toggles the output once, up and down
    outs = [line_sweep.input_time(edge, line_sweep.HALF, timing) + timing.out(line_sweep.polarity(edge), code)
            for edge, code in enumerate(held)][2:]
    pulse = outs[0] - line_sweep.SETTLED - 40 * PS
    v_out = square(t, [pulse, pulse + 20 * PS] + outs, vdd)
    with pytest.raises(spicerun.SimulationError):
        line_sweep.delays_from_crossings(t, v_in, v_out, vdd, held, timing)
    delays = line_sweep.delays_from_crossings(t, v_in, v_out, vdd, held, timing, skip=2)
    assert delays[:2] == [None, None]
    assert delays[5] == pytest.approx(timing.out("fall", 199), abs=0.05 * PS)
