import math

import pytest

from benches import delay_line, line_sweep

PS = 1e-12


# pytest.approx alone allows 1e-12 either way, a whole ps
def near(value):
    return pytest.approx(value, rel=1e-6, abs=1e-18)


def line(step=0.6 * PS, zero=(60 * PS, 63 * PS), codes=range(1024)):
    return {code: (zero[0] + code * step, zero[1] + code * step) for code in codes}


def test_steps_and_range_of_a_uniform_line():
    result, reversed_codes = delay_line.figures(line())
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
    result, _ = delay_line.figures(delays)
    assert result["fine_step_ps"] == near(3.6)
    swapped = {code: (fall, rise) for code, (rise, fall) in delays.items()}
    assert delay_line.figures(swapped)[0]["fine_step_ps"] == near(3.6)


def test_a_negative_step_counts_as_a_reversal_and_as_a_step():
    delays = line()
    delays[500] = (delays[500][0], delays[499][1] - 2 * PS)
    result, reversed_codes = delay_line.figures(delays)
    assert reversed_codes == [500]
    assert result["reversals"] == 1
    assert result["smallest_step_ps"] == near(-2.0)
    # the step back up from code 500 to 501 is 2 ps plus two codes
    assert result["fine_step_ps"] == near(3.2)


def test_reversal_on_the_rising_edge_alone():
    delays = line()
    delays[77] = (delays[76][0] - 0.1 * PS, delays[77][1])
    result, reversed_codes = delay_line.figures(delays)
    assert reversed_codes == [77]


def test_steps_are_taken_between_adjacent_codes_only():
    # coarse codes 32 apart with 19.2 ps between them are not fine steps
    delays = line(codes=[code * 32 for code in range(32)] + [100, 101, 102])
    result, _ = delay_line.figures(delays)
    assert result["fine_step_ps"] == near(0.6)
    assert result["adjacent_pairs"] == 2
    assert result["coarse_step_min_ps"] == near(19.2)


def test_a_coarse_reversal_between_measured_codes_counts():
    delays = line(codes=[code * 32 for code in range(32)] + [1023])
    delays[640] = (delays[608][0] - 1 * PS, delays[640][1])
    delays[641] = delays[641 - 1]
    _, reversed_codes = delay_line.figures(delays)
    assert 640 in reversed_codes


def test_range_takes_the_shorter_edge():
    delays = line()
    delays[1023] = (delays[1023][0], delays[1023][1] - 10 * PS)
    result, _ = delay_line.figures(delays)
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
        delay_line.figures(bad)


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
