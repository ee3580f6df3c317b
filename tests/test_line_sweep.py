import numpy as np
import pytest

from benches import line_sweep, spicerun
from measure import waveform

PS = 1e-12


# pytest.approx alone allows 1e-12 either way, a whole ps
def near(value):
    return pytest.approx(value, rel=1e-6, abs=1e-18)


def linear_line(zero=60 * PS, coarse_step=20 * PS):
    """Rising delays of a line whose every code adds coarse_step / 32."""
    return {code: zero + code * coarse_step / 32 for code in range(1024)}


# sweep order
def test_sequence_runs_lowest_first_and_fills_coarse_gaps():
    order = line_sweep.sequence([130, 5, 0, 97])
    assert order == [0, 5, 32, 64, 97, 130]


def test_sequence_moves_one_coarse_stage_at_most():
    order = line_sweep.sequence([1023, 0])
    assert order[0] == 0 and order[-1] == 1023
    assert all(abs((a >> 5) - (b >> 5)) <= 1 for a, b in zip(order, order[1:]))


@pytest.mark.parametrize("codes", [[], [1024], [-1], [3.0], [True]])
def test_sequence_rejects_bad_codes(codes):
    with pytest.raises(ValueError):
        line_sweep.sequence(codes)


def test_levels_follow_the_code_map():
    lines = line_sweep.levels(32 * 3 + 16 + 5)
    assert [lines[f"pass{stage}"] for stage in range(5)] == [1, 1, 1, 0, 0]
    assert lines["fsel_q"] == 1
    assert [lines[f"f{leg}_q"] for leg in range(7)] == [1, 1, 1, 1, 1, 0, 0]
    assert "pass31" not in lines


# table from coarse codes and one segment
def test_table_of_a_linear_line_is_linear():
    rise = linear_line()
    table = line_sweep.build_table({code: rise[code] for code in line_sweep.table_codes()})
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
def chain_crossings(start, forward, turn, back, early_extra, late, mix, stages=4):
    """Crossings of the probed nodes for one edge entering at `start`."""
    times = {"in": start}
    for stage in range(1, stages + 1):
        times[f"fwd{stage}"] = start + forward * stage
    times[f"ret{stages}"] = times[f"fwd{stages}"] + turn
    for stage in range(stages - 1, 0, -1):
        times[f"ret{stage}"] = times[f"ret{stage + 1}"] + back
    times["early"] = times["ret1"] + back + early_extra
    times["late"] = times["early"] + late
    times["out"] = times["early"] + mix
    return times


def timing_crossings(rise_start=300 * PS, fall_start=425 * PS, mix=30 * PS):
    rise = chain_crossings(rise_start, 10 * PS, 16 * PS, 8 * PS, 4 * PS, 20 * PS, mix)
    fall = chain_crossings(fall_start, 11 * PS, 18 * PS, 9 * PS, 6 * PS, 21 * PS, mix + 2 * PS)
    return {name: sorted([rise[name], fall[name]]) for name in rise}


def test_timing_reads_stage_delays_and_predicts_other_codes():
    source_rise, source_fall = 280 * PS, 405 * PS
    timing = line_sweep.timing_from_crossings(timing_crossings(), source_rise, source_fall)
    assert timing.source_to_input("rise") == near(20 * PS)
    assert timing.forward("rise", 7) == near(70 * PS)
    assert timing.forward("fall", 7) == near(77 * PS)
    # code 0 turns at the first stage: turn, then the early extra and the interpolator
    assert timing.out("rise", 0) == near(16 * PS + 4 * PS + 30 * PS)
    # each coarse step adds a forward and a return stage
    assert timing.out("rise", 64) - timing.out("rise", 32) == near(18 * PS)
    assert timing.out("rise", 16) - timing.out("rise", 0) == near(10 * PS)
    assert timing.returned("fall", 96, 1) == near(33 * PS + 18 * PS + 2 * 9 * PS)


def test_time_step_follows_the_coarse_step():
    timing = line_sweep.timing_from_crossings(timing_crossings(), 280 * PS, 405 * PS)
    # 10 ps forward and 8 ps back on the rising edge, 11 and 9 on the falling
    assert line_sweep.time_step(timing) == near(1.7 * PS)
    slow = line_sweep.Timing({edge: dict(figure, forward_stage=3 * figure["forward_stage"])
                              for edge, figure in timing.figures.items()})
    assert line_sweep.time_step(slow) == near(line_sweep.LARGEST_STEP)
    fast = line_sweep.Timing({edge: dict(figure, forward_stage=1 * PS, return_stage=1 * PS)
                              for edge, figure in timing.figures.items()})
    assert line_sweep.time_step(fast) == near(line_sweep.MAX_STEP)


def test_lock_segment_holds_the_lock_delay():
    timing = line_sweep.timing_from_crossings(timing_crossings(), 280 * PS, 405 * PS)
    # 18 ps a coarse step on the rising edge
    assert line_sweep.lock_segment(timing, 250 * PS) == 13
    assert line_sweep.lock_segment(timing, 5 * PS) == 0


def test_timing_fails_when_an_edge_does_not_arrive():
    crossings = timing_crossings()
    crossings["ret2"] = crossings["ret2"][:1]
    with pytest.raises(spicerun.SimulationError):
        line_sweep.timing_from_crossings(crossings, 280 * PS, 405 * PS)


def test_timing_fails_on_a_negative_stage_delay():
    crossings = timing_crossings()
    crossings["fwd4"] = [moment - 40 * PS for moment in crossings["fwd4"]]
    with pytest.raises(spicerun.SimulationError):
        line_sweep.timing_from_crossings(crossings, 280 * PS, 405 * PS)


def test_an_edge_never_returns_from_a_stage_it_did_not_reach():
    timing = line_sweep.timing_from_crossings(timing_crossings(), 280 * PS, 405 * PS)
    with pytest.raises(ValueError):
        timing.returned("rise", 64, 3)


# input edges and the codes they see
def test_plan_holds_each_code_and_drops_the_first_edge_after_a_change():
    held, measured = line_sweep.plan([5, 6], 3)
    warmup = line_sweep.WARMUP_EDGES
    assert held == [5] * warmup + [5, 5, 5, 6, 6, 6]
    assert measured == [(warmup + 1, 5), (warmup + 2, 5), (warmup + 4, 6), (warmup + 5, 6)]


def test_plan_can_end_every_code_on_a_rising_edge():
    held, measured = line_sweep.plan([5, 6, 7], 2, last_rise=True)
    assert [line_sweep.polarity(edge) for edge, _ in measured] == ["rise"] * 3
    assert [code for _, code in measured] == [5, 6, 7]
    with pytest.raises(ValueError):
        line_sweep.plan([5], 1)


def test_schedule_places_changes_after_the_old_code_and_before_the_new():
    timing = line_sweep.timing_from_crossings(timing_crossings(), 280 * PS, 405 * PS)
    held, _ = line_sweep.plan([64, 95, 96], 3)
    half = line_sweep.half_time(held, timing)
    changes = line_sweep.schedule(held, timing, half)
    start = line_sweep.WARMUP_EDGES
    kinds = [(edge, kind, stage) for _, edge, kind, stage in changes]
    assert kinds == [(start + 3, "fine", None), (start + 6, "coarse", 2), (start + 6, "fine", None)]
    for moment, edge, kind, stage in changes:
        before, after = line_sweep.polarity(edge - 1), line_sweep.polarity(edge)
        leaving = line_sweep.input_time(edge - 1, half, timing)
        entering = line_sweep.input_time(edge, half, timing)
        if kind == "fine":
            assert moment > leaving + timing.out(before, held[edge - 1])
            assert moment + line_sweep.FINE_SETTLE <= entering + timing.early(after, held[edge]) + 1e-15
        else:
            assert moment > leaving + timing.returned(before, held[edge - 1], stage)
            assert moment + line_sweep.COARSE_SETTLE <= entering + timing.forward(after, stage) + 1e-15


def test_half_period_grows_with_the_interpolator_delay():
    fast = line_sweep.timing_from_crossings(timing_crossings(mix=30 * PS), 280 * PS, 405 * PS)
    slow = line_sweep.timing_from_crossings(timing_crossings(mix=110 * PS), 280 * PS, 405 * PS)
    held, _ = line_sweep.plan([95, 96], 3)
    assert line_sweep.half_time(held, fast) == near(line_sweep.HALF)
    half = line_sweep.half_time(held, slow)
    assert half > line_sweep.HALF
    line_sweep.schedule(held, slow, half)
    with pytest.raises(spicerun.SimulationError):
        line_sweep.schedule(held, slow, line_sweep.HALF)


def test_schedule_refuses_two_coarse_stages_at_once():
    timing = line_sweep.timing_from_crossings(timing_crossings(), 280 * PS, 405 * PS)
    with pytest.raises(ValueError):
        line_sweep.schedule([0, 0, 64, 64], timing, 400 * PS)


def test_control_sources_step_at_the_scheduled_times():
    timing = line_sweep.timing_from_crossings(timing_crossings(), 280 * PS, 405 * PS)
    held, _ = line_sweep.plan([31, 32, 33], 3)
    changes = line_sweep.schedule(held, timing, line_sweep.half_time(held, timing))
    lines = line_sweep.control_sources(held, changes, 0.7)
    pass0 = next(line for line in lines if line.startswith("vc_pass0 "))
    values = [float(word) for word in pass0.split("pwl(")[1].rstrip(")").split()]
    coarse_moment = next(moment for moment, _, kind, _ in changes if kind == "coarse")
    assert values[1::2] == [0, 0, 0, 0.7]
    assert values[4] == pytest.approx(coarse_moment, abs=1e-16)
    f0 = next(line for line in lines if line.startswith("vc_f0_q "))
    values = [float(word) for word in f0.split("pwl(")[1].rstrip(")").split()]
    assert values[1::2] == [0, 0.7, 0.7, 0, 0, 0.7]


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
    timing = line_sweep.timing_from_crossings(timing_crossings(), 280 * PS, 405 * PS)
    held = [160, 160, 199, 199, 200]
    shift = {2: 3 * PS, 1: -2 * PS}
    t, v_in, v_out, vdd = fake_run(held, timing, shift)
    delays = line_sweep.delays_from_crossings(t, v_in, v_out, vdd, held, timing)
    assert len(delays) == len(held)
    for edge, code in enumerate(held):
        expected = timing.out(line_sweep.polarity(edge), code) + shift.get(edge, 0.0)
        assert delays[edge] == pytest.approx(expected, abs=0.05 * PS)


def test_delays_leave_out_the_power_up_ripple():
    timing = line_sweep.timing_from_crossings(timing_crossings(), 280 * PS, 405 * PS)
    held = [160, 160, 199]
    t, v_in, v_out, vdd = fake_run(held, timing)
    v_out = np.where((t > 40 * PS) & (t < 90 * PS), vdd, v_out)
    delays = line_sweep.delays_from_crossings(t, v_in, v_out, vdd, held, timing)
    assert delays[0] == pytest.approx(timing.out("rise", 160), abs=0.05 * PS)


def test_delays_fail_on_a_lost_edge():
    timing = line_sweep.timing_from_crossings(timing_crossings(), 280 * PS, 405 * PS)
    held = [160, 160, 199, 199]
    t, v_in, v_out, vdd = fake_run(held, timing)
    # the output misses the first pulse
    v_out[t < line_sweep.source_edge(2)] = 0
    with pytest.raises(spicerun.SimulationError):
        line_sweep.delays_from_crossings(t, v_in, v_out, vdd, held, timing)


def test_delays_fail_when_the_output_is_far_from_the_expected_delay():
    timing = line_sweep.timing_from_crossings(timing_crossings(), 280 * PS, 405 * PS)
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
    timing = line_sweep.timing_from_crossings(timing_crossings(), 280 * PS, 405 * PS)
    held = [160, 160, 199, 199]
    t, v_in, v_out, vdd = fake_run(held, timing)
    with pytest.raises(spicerun.SimulationError):
        line_sweep.delays_from_crossings(t, v_in, vdd - v_out, vdd, held, timing)


def test_change_check_catches_an_edge_under_a_control_change():
    timing = line_sweep.timing_from_crossings(timing_crossings(), 280 * PS, 405 * PS)
    held = [96, 97]
    half = line_sweep.half_time(held, timing)
    changes = line_sweep.schedule(held, timing, half)
    moment = changes[0][0]
    leaving = line_sweep.input_time(0, half, timing)
    good = {"early": [leaving + timing.early("rise", 96)], "late": [leaving + timing.late("rise", 96)],
            "out": [leaving + timing.out("rise", 96)]}
    line_sweep.check_changes(good, held, changes, timing, half)
    late_edge = dict(good, out=[moment + 2 * PS])
    with pytest.raises(spicerun.SimulationError):
        line_sweep.check_changes(late_edge, held, changes, timing, half)
    missing = dict(good, late=[])
    with pytest.raises(spicerun.SimulationError):
        line_sweep.check_changes(missing, held, changes, timing, half)


# line cut after the reachable stages
def stage_rows(text):
    return [row for row in text.splitlines() if row.startswith("xstage")]


def test_short_core_keeps_the_reachable_stages_and_ties_the_last_return_high():
    rows = stage_rows(line_sweep.short_core(4))
    assert [row.split()[0] for row in rows] == [f"xstage{stage}" for stage in range(5)]
    assert rows[4].split()[1:5] == ["fwd4", "fwd5", "vdd", "ret4"]
    assert rows[3].split()[3] == "ret4"


def test_short_core_keeps_the_ports_and_the_interpolator():
    full = line_sweep.short_core(31)
    short = line_sweep.short_core(1)
    assert short.splitlines()[0] == full.splitlines()[0]
    assert any(row.startswith("xmix ") for row in short.splitlines())
    assert any(row.startswith("xstep ") for row in short.splitlines())
    assert short.rstrip().endswith(".ends delay_core")


def test_full_core_is_the_netlist_as_drawn():
    text = (line_sweep.ROOT / "spice" / "delay_line.sp").read_text()
    drawn = text[text.index(".subckt delay_core"):text.index(".ends delay_core")]
    assert stage_rows(line_sweep.short_core(31)) == stage_rows(drawn)


@pytest.mark.parametrize("last", [0, 32, -1])
def test_short_core_rejects_a_line_without_a_turn(last):
    with pytest.raises(ValueError):
        line_sweep.short_core(last)


def test_last_stage_is_one_past_the_highest_coarse_setting():
    assert line_sweep.last_stage([0, 31]) == 1
    assert line_sweep.last_stage([96, 5]) == 4
    assert line_sweep.last_stage([5, 96]) == 4
    assert line_sweep.last_stage([1023]) == 31


def test_split_keeps_the_order_and_cuts_low_codes_short():
    order = line_sweep.sequence(list(range(32)) + list(range(992, 1024)))
    pieces = line_sweep.split(order, 3)
    assert [code for piece in pieces for code in piece] == order
    assert all(len(piece) <= line_sweep.CODES_PER_RUN for piece in pieces)
    assert line_sweep.last_stage(pieces[0]) == 1
    assert pieces[0][-1] == 31
    assert pieces[-1][-1] == 1023


def test_split_keeps_a_short_order_in_one_run():
    order = line_sweep.sequence(range(0, 40, 4))
    assert line_sweep.split(order, 3) == [order]


def test_split_of_nothing_fails():
    with pytest.raises(ValueError):
        line_sweep.split([], 3)


def test_run_refuses_a_half_period_too_short_for_its_codes(tmp_path):
    timing = line_sweep.timing_from_crossings(timing_crossings(mix=60 * PS), 280 * PS, 405 * PS)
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
    timing = line_sweep.timing_from_crossings(timing_crossings(), 280 * PS, 405 * PS)
    # the timing run predicts 18 ps a coarse step, the line gives 4 ps
    rise = linear_line(zero=60 * PS, coarse_step=4 * PS)
    monkeypatch.setattr(line_sweep, "measure_timing", lambda *arguments: timing)
    monkeypatch.setattr(line_sweep, "measure", lambda corner, folder, codes, *arguments, **options:
                        {code: {"rise": rise[code], "fall": rise[code]} for code in line_sweep.sequence(codes)})
    with pytest.raises(spicerun.SimulationError):
        line_sweep.code_table({"vdd": 0.7}, tmp_path)


def test_code_table_measures_up_to_two_segments_past_the_lock(monkeypatch, tmp_path):
    timing = line_sweep.timing_from_crossings(timing_crossings(), 280 * PS, 405 * PS)
    rise = linear_line(zero=60 * PS, coarse_step=18 * PS)
    asked = []

    def measure(corner, folder, codes, *arguments, **options):
        asked.extend(codes)
        return {code: {"rise": rise[code], "fall": rise[code]} for code in line_sweep.sequence(codes)}

    monkeypatch.setattr(line_sweep, "measure_timing", lambda *arguments: timing)
    monkeypatch.setattr(line_sweep, "measure", measure)
    table, measured = line_sweep.code_table({"vdd": 0.7}, tmp_path)
    assert max(asked) == 15 * 32
    assert table[1023] == near(rise[1023] - rise[0])
