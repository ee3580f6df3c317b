import math

import numpy as np
import pytest

from benches import delay_line, line_sweep

PS = 1e-12


# pytest.approx alone allows 1e-12 either way, a whole ps
def near(value):
    return pytest.approx(value, rel=1e-6, abs=1e-18)


def line(step=0.6 * PS, zero=(60 * PS, 63 * PS), codes=range(1024)):
    return {code: (zero[0] + code * step, zero[1] + code * step) for code in codes}


SWEPT = (3, 9, 12)


def figures(delays, segments=SWEPT):
    return delay_line.figures(delays, segments)


def test_steps_and_range_of_a_uniform_line():
    result, reversed_codes = figures(line())
    assert result["fine_step_ps"] == near(0.6)
    assert result["smallest_step_ps"] == near(0.6)
    assert result["reversals"] == 0 and reversed_codes == []
    assert result["range_ps"] == near(1023 * 0.6)
    assert result["zero_rise_ps"] == near(60) and result["zero_fall_ps"] == near(63)
    assert result["coarse_step_max_ps"] == near(32 * 0.6)


def test_largest_step_is_found_on_either_edge():
    delays = line()
    for code in range(301, 1024):
        rise, fall = delays[code]
        delays[code] = (rise, fall + 3 * PS)
    result, _ = figures(delays)
    assert result["fine_step_ps"] == near(3.6)
    swapped = {code: (fall, rise) for code, (rise, fall) in delays.items()}
    assert figures(swapped)[0]["fine_step_ps"] == near(3.6)


def test_a_negative_step_counts_as_a_reversal_and_as_a_step():
    delays = line()
    delays[500] = (delays[500][0], delays[499][1] - 2 * PS)
    result, reversed_codes = figures(delays)
    assert reversed_codes == [500]
    assert result["reversals"] == 1
    assert result["smallest_step_ps"] == near(-2.0)
    # the step back up from code 500 to 501 is 2 ps plus two codes
    assert result["fine_step_ps"] == near(3.2)


def test_reversal_on_the_rising_edge_alone():
    delays = line()
    delays[77] = (delays[76][0] - 0.1 * PS, delays[77][1])
    result, reversed_codes = figures(delays)
    assert reversed_codes == [77]


def test_steps_are_taken_between_adjacent_codes_only():
    # coarse codes 32 apart with 19.2 ps between them are not fine steps
    delays = line(codes=[code * 32 for code in range(32)] + list(range(96, 128)))
    result, _ = figures(delays, [3])
    assert result["fine_step_ps"] == near(0.6)
    assert result["adjacent_pairs"] == 32
    assert result["coarse_step_min_ps"] == near(19.2)


def test_a_coarse_reversal_between_measured_codes_counts():
    delays = line(codes=[code * 32 for code in range(32)] + list(range(96, 128)) + [1023])
    delays[640] = (delays[608][0] - 1 * PS, delays[640][1])
    delays[641] = delays[641 - 1]
    _, reversed_codes = figures(delays, [3])
    assert 640 in reversed_codes


def test_range_takes_the_shorter_edge():
    delays = line()
    delays[1023] = (delays[1023][0], delays[1023][1] - 10 * PS)
    result, _ = figures(delays)
    assert result["range_ps"] == near(1023 * 0.6 - 10)
    assert result["range_rise_ps"] == near(1023 * 0.6)


@pytest.mark.parametrize("bad", [
    {},
    {0: (1 * PS, 1 * PS)},
    {0: (1 * PS, 1 * PS), 1: (math.nan, 2 * PS)},
    {0: (1 * PS, 1 * PS), 1: (2 * PS,)},
    {0: (1 * PS, 1 * PS), 5: (2 * PS, 2 * PS)},
    {1: (1 * PS, 1 * PS), 2: (2 * PS, 2 * PS)},
])
def test_garbled_delays_fail(bad):
    with pytest.raises(ValueError):
        figures(bad)


def parabola(delays, segment, peak, edge):
    """A bow of `peak` at the middle of `segment` on one edge (0 rising, 1 falling)."""
    bent = dict(delays)
    for fine in range(33):
        code = segment * 32 + fine
        pair = list(bent[code])
        pair[edge] += peak * 4 * fine / 32 * (1 - fine / 32)
        bent[code] = tuple(pair)
    return bent


def test_a_known_bow_is_found_on_its_edge_and_segment():
    result, _ = figures(parabola(line(), 9, -0.8 * PS, edge=1))
    assert result["bow_ps"] == near(0.8)
    assert result["bow_fall_ps"] == near(-0.8)
    assert result["bow_rise_ps"] == pytest.approx(0, abs=1e-9)
    assert result["bow_segment"] == 9 and result["bow_code"] == 9 * 32 + 16
    assert result["bow_rising"] == 0 and result["bow_fall_code"] == 9 * 32 + 16


def test_the_larger_bow_of_two_edges_and_segments_wins():
    delays = parabola(parabola(line(), 3, 0.3 * PS, edge=1), 12, 0.45 * PS, edge=0)
    result, per_segment = delay_line.bow(delays, SWEPT)
    assert result["bow_ps"] == near(0.45)
    assert result["bow_rising"] == 1 and result["bow_segment"] == 12
    assert result["bow_fall_ps"] == near(0.3) and result["bow_fall_code"] == 3 * 32 + 16
    assert per_segment[3][1] == near(0.3) and per_segment[9] == (pytest.approx(0, abs=1e-9),) * 2


@pytest.mark.parametrize("peak", [0.8, -0.8])
def test_bow_of_either_sign_is_a_magnitude(peak):
    result, _ = figures(parabola(line(), 12, peak * PS, edge=0))
    assert result["bow_ps"] == near(0.8)
    assert result["bow_rise_ps"] == near(peak)


def test_a_straight_line_has_no_bow():
    # a coarse step that differs between segments is still a straight line in each
    delays = line()
    for code in range(320, 1024):
        delays[code] = tuple(value + 0.2 * PS * (code - 320) for value in delays[code])
    result, _ = figures(delays)
    assert result["bow_ps"] == pytest.approx(0, abs=1e-9)
    assert result["bow_rise_ps"] == pytest.approx(0, abs=1e-9)
    assert result["bow_fall_ps"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("code", [96, 110, 127, 128])
def test_a_missing_code_of_a_swept_segment_fails(code):
    delays = line()
    del delays[code]
    with pytest.raises(ValueError):
        figures(delays)


@pytest.mark.parametrize("pair", [(math.nan, 70 * PS), (70 * PS, math.inf), (70 * PS,), (70 * PS, 71 * PS, 72 * PS)])
def test_a_garbled_code_of_a_swept_segment_fails(pair):
    delays = line()
    delays[300] = pair
    with pytest.raises(ValueError):
        delay_line.bow(delays, SWEPT)
    with pytest.raises(ValueError):
        figures(delays)


@pytest.mark.parametrize("segments", [[], [31], [-1]])
def test_bow_needs_a_segment_with_a_coarse_code_above(segments):
    with pytest.raises(ValueError):
        figures(line(), segments)


def test_whole_segments_need_the_coarse_code_above():
    assert delay_line.whole_segments(range(97)) == [0, 1, 2]
    assert delay_line.whole_segments(range(1024)) == list(range(31))
    assert delay_line.whole_segments([0, 32, 64]) == []


def test_segments_hold_the_target_delays():
    # 20 ps a coarse step above a 70 ps zero-code delay
    estimate = lambda code: 70 * PS + code / 32 * 20 * PS  # noqa: E731
    segments = delay_line.segments_for(estimate)
    assert segments == {"quarter": 3, "three_quarter": 9, "lock": 12}


def test_segments_never_repeat():
    estimate = lambda code: code / 32 * 100 * PS  # noqa: E731
    segments = delay_line.segments_for(estimate)
    assert segments == {"quarter": 0, "three_quarter": 1, "lock": 2}


def test_bench_codes_hold_every_coarse_code_and_whole_segments():
    codes = delay_line.bench_codes([3, 9])
    assert [code for code in codes if code % 32 == 0] == [coarse * 32 for coarse in range(32)]
    assert set(range(96, 128)) <= set(codes) and set(range(288, 320)) <= set(codes)
    assert 31 in codes and 1023 in codes and len(codes) == 32 + 62 + 2


def test_bench_codes_need_no_codes_added_to_run_in_order():
    codes = delay_line.bench_codes([2, 8, 11])
    assert line_sweep.sequence(codes) == codes
    assert len(codes) == 127 and codes[-1] == 1023


def test_lock_code_is_the_first_code_past_the_target():
    delays = line()
    assert delay_line.lock_code(delays) == math.ceil(250 / 0.6)
    assert delay_line.lock_code(line(codes=range(10))) == -1


def test_cut_check_finds_the_largest_difference_in_either_order():
    full = {0: {"rise": 60 * PS, "fall": 62 * PS}, 1: {"rise": 61 * PS, "fall": 63 * PS}}
    cut = {0: {"rise": 60.01 * PS, "fall": 62 * PS}, 1: {"rise": 61 * PS, "fall": 62.97 * PS}}
    worst, where = delay_line.differences(cut, full)
    assert worst == pytest.approx(0.03 * PS, rel=1e-6)
    assert where == (1, "fall")
    assert delay_line.differences(full, cut) == (worst, where)


def test_cut_check_fails_on_missing_or_garbled_codes():
    full = {0: {"rise": 60 * PS, "fall": 62 * PS}, 1: {"rise": 61 * PS, "fall": 63 * PS}}
    with pytest.raises(ValueError):
        delay_line.differences({0: full[0]}, full)
    with pytest.raises(ValueError):
        delay_line.differences({0: full[0], 1: {"rise": float("nan"), "fall": 63 * PS}}, full)
    with pytest.raises(ValueError):
        delay_line.differences({}, {})


def test_line_codes_and_segments_make_the_bench_codes():
    assert set(delay_line.line_codes()) | set(range(96, 128)) == set(delay_line.bench_codes([3]))
    assert len(delay_line.line_codes()) == 34


def test_interpolator_core_keeps_all_but_the_ladder():
    sources = ["areplay %v([reta0 retb0]) replay_chains", ".model replay_chains filesource"]
    core = delay_line.interpolator_core(sources)
    assert "xstage" not in core
    assert core.startswith(".subckt delay_core in out turn0_q")
    assert "xmix reta0 retb0" in core and core.rstrip().endswith(".ends delay_core")
    assert all(row in core for row in sources)


def test_interpolator_core_fails_where_the_rest_reads_the_ladder():
    text = (delay_line.ROOT / "spice" / "delay_line.sp").read_text()
    tapped = text.replace(".ends delay_core", "cprobe fwd3 vss 1f\n.ends delay_core", 1)
    with pytest.raises(ValueError):
        delay_line.interpolator_core([], tapped)


class Arrivals:
    def __init__(self, early=40 * PS, late=52 * PS):
        self.chains = {"a": early, "b": late}

    def arrivals(self, edge, code):
        return dict(self.chains)


def square(times, centres, first_high, edge=10 * PS, vdd=0.7):
    """A wave that toggles at each centre with a linear edge, high before the first when first_high."""
    level = np.full_like(times, vdd if first_high else 0.0)
    for index, centre in enumerate(centres):
        rising = (index % 2 == 0) != first_high
        share = np.clip((times - centre) / edge + 0.5, 0, 1)
        step = share * vdd if rising else (1 - share) * vdd
        level = np.where(times >= centre - edge / 2, step, level)
    return level


def chain_data(half=125 * PS, edges=9, glitch=False):
    times = np.arange(0, (edges + 4) * half, 0.5 * PS)
    inputs = [line_sweep.source_edge(edge, half) + 12 * PS for edge in range(edges)]
    data = {"time": times, "v(in)": square(times, inputs, False)}
    for chain, arrival in (("a", 40 * PS), ("b", 52 * PS)):
        data[f"v(xcore.ret{chain}0)"] = square(times, [moment + arrival for moment in inputs], True)
    if glitch:
        wave = data["v(xcore.retb0)"]
        data["v(xcore.retb0)"] = np.where(np.abs(times - inputs[4] - 100 * PS) < 2 * PS, 0.7 - wave, wave)
    return data, inputs


def test_template_takes_one_settled_period_of_both_chains():
    half = 125 * PS
    data, inputs = chain_data(half)
    start, shapes, offsets = delay_line.template(data, 3, 32, Arrivals(), half, 0.7)
    assert start == pytest.approx(inputs[3] + 40 * PS - 0.4 * half, abs=1e-16)
    assert offsets["fall"] == pytest.approx(12 * PS, abs=1e-16)
    assert offsets["rise"] == pytest.approx(12 * PS, abs=1e-16)
    for times, volts in shapes.values():
        assert times[0] == 0 and times[-1] == pytest.approx(2 * half)
        assert volts[0] == volts[-1]
        assert np.all(np.diff(times) > 0)


def test_template_fails_on_a_chain_that_crosses_more_than_twice():
    half = 125 * PS
    data, _ = chain_data(half, glitch=True)
    with pytest.raises(Exception, match="crosses"):
        delay_line.template(data, 3, 32, Arrivals(), half, 0.7)


def test_template_fails_on_an_input_edge_of_the_wrong_direction():
    data, inputs = chain_data()
    data["v(in)"] = square(data["time"], inputs, True)
    with pytest.raises(Exception, match="is not a"):
        delay_line.template(data, 3, 32, Arrivals(), 125 * PS, 0.7)


def test_replay_source_repeats_the_period():
    row = delay_line.replay_source("a", 1e-9, 250 * PS, [0.0, 125 * PS, 250 * PS], [0.0, 0.7, 0.0])
    assert row.startswith("breplay_a reta0 vss v = pwl(")
    assert "floor((time - 1.000000000e-09) / 2.500000000e-10)" in row
    assert row.endswith("2.500000000e-10, 0.000000)")


def test_template_leaves_out_samples_on_the_strobe_corners():
    half = 125 * PS
    data, _ = chain_data(half)
    start, shapes, _ = delay_line.template(data, 3, 32, Arrivals(), half, 0.7)
    times = shapes["a"][0][1:-1] + start
    late = np.mod(times - line_sweep.FIRST_EDGE, half)
    assert np.min(np.minimum(late, half - late)) > 1e-15
    assert np.min(np.abs(late - line_sweep.SOURCE_EDGE)) > 1e-15
