import numpy as np
import pytest

from measure import clock_edges

PS = 1e-12
VDD = 0.7
PERIOD = 250 * PS
RAMP = 20 * PS
STEP = 0.5 * PS
START, STOP = 1000 * PS, 4000 * PS


def clock(edges, stop=4500 * PS):
    """A clock sampled every STEP from (mid-rail time, level) pairs, with RAMP edges."""
    t = np.arange(0.0, stop, STEP)
    v = np.zeros_like(t)
    level = 0.0
    for moment, target in edges:
        ramp = np.clip((t - (moment - RAMP / 2)) / RAMP, 0.0, 1.0)
        v = np.where(t >= moment - RAMP / 2, level + (target - level) * ramp, v)
        level = target
    return t, v * VDD


def square(first=100 * PS, high=125 * PS, shift_from=None, shift=0.0, stop=4500 * PS):
    edges = []
    index = 0
    while first + index * PERIOD < stop:
        offset = shift if shift_from is not None and first + index * PERIOD >= shift_from else 0.0
        rise = first + index * PERIOD + offset
        edges += [(rise, 1.0), (rise + high, 0.0)]
        index += 1
    return edges


def rising_at(edges, moment):
    return min(range(len(edges)), key=lambda index: abs(edges[index][0] - moment) + (edges[index][1] != 1.0))


def references(**changes):
    old = clock_edges.steady(*clock(square()), VDD, PERIOD, START, STOP)
    new = clock_edges.steady(*clock(square(shift=0.3 * PS, shift_from=0.0)), VDD, PERIOD, START, STOP)
    return [old, new]


def findings(edges, tolerance=0.5 * PS):
    t, v = clock(edges)
    return clock_edges.bad_edges(t, v, VDD, PERIOD, references(), START, STOP, tolerance)


def kinds(found):
    return sorted(kind for _, kind, _, _ in found)


def test_steady_reads_edges_and_widths():
    result = clock_edges.steady(*clock(square(high=120 * PS)), VDD, PERIOD, START, STOP)
    assert (result["rise"] - 100 * PS) % PERIOD == pytest.approx(0.0, abs=0.01 * PS)
    assert (result["fall"] - 220 * PS) % PERIOD == pytest.approx(0.0, abs=0.01 * PS)
    assert result["high"] == pytest.approx(120 * PS, abs=0.01 * PS)
    assert result["low"] == pytest.approx(130 * PS, abs=0.01 * PS)


def test_clean_clock_that_moves_by_less_than_a_code_passes():
    assert findings(square(shift_from=2000 * PS, shift=0.3 * PS)) == []


def test_lost_pulse_is_caught():
    edges = square()
    lost = [edge for edge in edges if not 2090 * PS < edge[0] < 2240 * PS]
    found = findings(lost)
    assert "lost" in kinds(found)
    assert kinds(found).count("lost") == 2


def test_doubled_edge_is_caught():
    edges = square()
    index = rising_at(edges, 2100 * PS)
    edges[index + 1:index + 1] = [(2150 * PS, 0.0), (2170 * PS, 1.0)]
    found = findings(edges)
    assert "doubled" in kinds(found)
    assert "narrow" in kinds(found)


def test_narrow_pulse_is_caught_and_a_wide_enough_one_is_not():
    edges = square()
    index = rising_at(edges, 2100 * PS)
    edges[index + 1] = (2100 * PS + 0.75 * 125 * PS, 0.0)
    found = findings(edges)
    narrow = [item for item in found if item[1] == "narrow"]
    assert len(narrow) == 1 and narrow[0][2] == pytest.approx(0.75 * 125 * PS, abs=0.05 * PS)

    edges[index + 1] = (2100 * PS + 0.85 * 125 * PS, 0.0)
    assert "narrow" not in kinds(findings(edges))


def test_pulse_short_of_full_swing_is_caught():
    t, v = clock(square())
    inside = (t > 2090 * PS) & (t < 2235 * PS)
    v[inside] = np.minimum(v[inside], 0.8 * VDD)
    found = clock_edges.bad_edges(t, v, VDD, PERIOD, references(), START, STOP, 0.5 * PS)
    assert kinds(found) == ["swing"]


def test_runt_inside_a_pulse_is_caught():
    t, v = clock(square())
    dip = (t > 2150 * PS) & (t < 2170 * PS)
    v[dip] = 0.6 * VDD
    found = clock_edges.bad_edges(t, v, VDD, PERIOD, references(), START, STOP, 0.5 * PS)
    assert kinds(found) == ["runt"]


@pytest.mark.parametrize("shift", [2 * PS, -2 * PS])
def test_edge_moved_by_more_than_a_code_either_way_is_caught(shift):
    edges = square()
    index = rising_at(edges, 2100 * PS)
    edges[index] = (2100 * PS + shift, 1.0)
    found = findings(edges)
    moved = [item for item in found if item[1] == "moved"]
    assert len(moved) == 1
    assert moved[0][0] == pytest.approx(2100 * PS + shift, abs=0.05 * PS)
    assert moved[0][2] == pytest.approx(2 * PS - (0.3 * PS if shift > 0 else 0.0), abs=0.05 * PS)


def test_nearer_reference_is_taken_in_either_order():
    t, v = clock(square(shift_from=2000 * PS, shift=0.3 * PS))
    old, new = references()
    for order in ([old, new], [new, old]):
        assert clock_edges.bad_edges(t, v, VDD, PERIOD, order, START, STOP, 0.2 * PS) == []
    assert kinds(clock_edges.bad_edges(t, v, VDD, PERIOD, [old], START, STOP, 0.2 * PS))[0] == "moved"


def test_steady_rejects_a_clock_that_does_not_repeat():
    edges = square()
    index = rising_at(edges, 2100 * PS)
    edges[index] = (2105 * PS, 1.0)
    with pytest.raises(ValueError):
        clock_edges.steady(*clock(edges), VDD, PERIOD, START, STOP)


def test_steady_rejects_a_flat_run():
    t = np.arange(0.0, 4500 * PS, STEP)
    with pytest.raises(ValueError):
        clock_edges.steady(t, np.zeros_like(t), VDD, PERIOD, START, STOP)


def test_missing_or_garbled_input_fails():
    t, v = clock(square())
    good = references()
    with pytest.raises(ValueError):
        clock_edges.bad_edges(None, v, VDD, PERIOD, good, START, STOP, 0.5 * PS)
    with pytest.raises(ValueError):
        clock_edges.bad_edges(t, v[:-1], VDD, PERIOD, good, START, STOP, 0.5 * PS)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        clock_edges.bad_edges(t, broken, VDD, PERIOD, good, START, STOP, 0.5 * PS)
    with pytest.raises(ValueError):
        clock_edges.bad_edges(t[::-1], v, VDD, PERIOD, good, START, STOP, 0.5 * PS)
    with pytest.raises(ValueError):
        clock_edges.bad_edges(t, v, VDD, PERIOD, [], START, STOP, 0.5 * PS)
    with pytest.raises(ValueError):
        clock_edges.bad_edges(t, v, VDD, PERIOD, [{"rise": 0.0, "fall": 0.0, "high": 1e-10}], START, STOP, 0.5 * PS)
    with pytest.raises(ValueError):
        clock_edges.bad_edges(t, v, VDD, PERIOD, good, START, 6000 * PS, 0.5 * PS)
    with pytest.raises(ValueError):
        clock_edges.bad_edges(t, v, VDD, PERIOD, good, START, STOP, 0.0)


def test_references_whose_last_edges_lie_a_period_apart_agree():
    t, v = clock(square(shift_from=2000 * PS, shift=0.3 * PS))
    old, new = references()
    later = dict(new, rise=new["rise"] + PERIOD)
    earlier = dict(old, fall=old["fall"] - 2 * PERIOD)
    assert clock_edges.bad_edges(t, v, VDD, PERIOD, [old, later], START, STOP, 0.5 * PS) == []
    assert clock_edges.bad_edges(t, v, VDD, PERIOD, [earlier, new], START, STOP, 0.5 * PS) == []
