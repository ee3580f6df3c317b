import numpy as np
import pytest

from measure.eye import eye_height, eye_width, sampling_margin, sampling_margins
from measure.prbs import prbs

UI = 125e-12
VDD = 0.7
VREF = 0.35
RISE = 20e-12
PS = 1e-12


def trapezoid(bits, high=None, low=None, jitter=None, dip=None, seed=3):
    # bit boundaries sit at whole unit intervals plus jitter, ramps are linear and centred on them
    count = len(bits)
    high = np.full(count, VDD) if high is None else np.asarray(high)
    low = np.zeros(count) if low is None else np.asarray(low)
    jitter = np.zeros(count) if jitter is None else np.asarray(jitter)
    levels = np.where(np.asarray(bits) == 1, high, low)

    times, values = [0.0], [levels[0]]
    for index in range(1, count):
        if levels[index] == levels[index - 1]:
            continue
        centre = index * UI + jitter[index]
        times += [centre - RISE / 2, centre + RISE / 2]
        values += [levels[index - 1], levels[index]]
        if dip is not None and levels[index] > levels[index - 1]:
            times += [centre + 15 * PS, centre + 40 * PS, centre + 50 * PS]
            values += [dip, dip, levels[index]]
    times.append(count * UI)
    values.append(levels[-1])

    # uneven steps, as a simulator writes them
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.1 * PS, 1.0 * PS, size=int(count * UI / (0.1 * PS)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < count * UI]
    return t, np.interp(t, times, values)


def transitions(bits):
    return [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]


def test_width_with_jitter():
    bits = prbs(7, 130)
    jitter = np.random.default_rng(7).uniform(-5 * PS, 3 * PS, size=len(bits))
    rising = [index for index in transitions(bits) if bits[index] == 1]
    falling = [index for index in transitions(bits) if bits[index] == 0]
    jitter[rising[4]] = 4 * PS
    jitter[falling[9]] = -6 * PS
    t, v = trapezoid(bits, jitter=jitter)
    assert eye_width(t, v, UI, VREF, 0.0) == pytest.approx(115 * PS, abs=0.01 * PS)

    # the eye straddles the fold
    assert eye_width(t, v, UI, VREF, UI / 2) == pytest.approx(115 * PS, abs=0.01 * PS)
    assert eye_width(t, v, UI, VREF, 0.3 * UI) == pytest.approx(115 * PS, abs=0.01 * PS)


def test_width_sees_both_edges():
    bits = prbs(7, 130)
    jitter = np.zeros(len(bits))
    rising = [index for index in transitions(bits) if bits[index] == 1]
    falling = [index for index in transitions(bits) if bits[index] == 0]
    jitter[rising[3]] = 9 * PS
    jitter[falling[5]] = -2 * PS
    t, v = trapezoid(bits, jitter=jitter)
    assert eye_width(t, v, UI, VREF, 0.0) == pytest.approx(114 * PS, abs=0.01 * PS)


def test_width_uses_window():
    bits = prbs(7, 130)
    jitter = np.zeros(len(bits))
    early = transitions(bits)[0]
    late = transitions(bits)[-1]
    jitter[early] = -20 * PS
    jitter[late] = 7 * PS
    t, v = trapezoid(bits, jitter=jitter)
    assert early * UI < 20 * UI
    assert eye_width(t, v, UI, VREF, 0.0) == pytest.approx(98 * PS, abs=0.01 * PS)
    assert eye_width(t, v, UI, VREF, 0.0, t0=20 * UI) == pytest.approx(118 * PS, abs=0.01 * PS)
    assert eye_width(t, v, UI, VREF, 0.0, t0=20 * UI, t1=(late - 1) * UI) == pytest.approx(UI, abs=0.01 * PS)


def test_height_known_opening():
    bits = prbs(7, 130)
    high = np.full(len(bits), VDD)
    low = np.zeros(len(bits))
    high[40:60] = 0.62
    low[70:90] = 0.05
    jitter = np.random.default_rng(5).uniform(-4 * PS, 4 * PS, size=len(bits))
    t, v = trapezoid(bits, high=high, low=low, jitter=jitter)
    assert sum(bits[40:60]) > 0 and sum(bits[70:90]) < 20

    height, phase = eye_height(t, v, UI, VREF, 0.0, phase=UI / 2)
    assert height == pytest.approx(0.57, abs=1e-9)
    assert phase == pytest.approx(UI / 2, abs=1e-16)

    height, phase = eye_height(t, v, UI, VREF, 0.0)
    assert height == pytest.approx(0.57, abs=1e-9)
    assert 10 * PS <= phase <= 115 * PS


def test_height_inside_ramp():
    bits = prbs(7, 130)
    t, v = trapezoid(bits)

    # a quarter into the ramp rising edges stand at 3/4 and falling at 1/4 of the swing
    height, _ = eye_height(t, v, UI, VREF, 0.0, phase=RISE / 4)
    assert height == pytest.approx(VDD / 2, abs=1e-6)
    height, _ = eye_height(t, v, UI, VREF, 0.0, phase=RISE / 4 + UI)
    assert height == pytest.approx(VDD / 2, abs=1e-6)


def test_height_phase_direction():
    bits = prbs(7, 130)
    t, v = trapezoid(bits, dip=0.6)
    height, _ = eye_height(t, v, UI, VREF, 0.0, phase=30 * PS)
    assert height == pytest.approx(0.6, abs=1e-9)
    height, _ = eye_height(t, v, UI, VREF, 0.0, phase=UI - 30 * PS)
    assert height == pytest.approx(0.7, abs=1e-9)

    height, phase = eye_height(t, v, UI, VREF, 0.0)
    assert height == pytest.approx(0.7, abs=1e-9)
    assert 50 * PS <= phase <= 115 * PS

    # the origin moves the phase, not the eye
    height, phase = eye_height(t, v, UI, VREF, 40 * PS)
    assert height == pytest.approx(0.7, abs=1e-9)
    assert 10 * PS <= phase <= 75 * PS


def test_margin_nearer_crossing():
    bits = prbs(7, 130)
    t, v = trapezoid(bits)
    starts = [index for index in transitions(bits) if 5 < index < 120]

    after_crossing = [index * UI + 40 * PS for index in starts]
    assert sampling_margin(t, v, VREF, after_crossing) == pytest.approx(40 * PS, abs=1e-3 * PS)
    before_crossing = [index * UI - 30 * PS for index in starts]
    assert sampling_margin(t, v, VREF, before_crossing) == pytest.approx(30 * PS, abs=1e-3 * PS)


def test_margin_least_in_both_orders():
    bits = prbs(7, 130)
    t, v = trapezoid(bits)
    starts = [index for index in transitions(bits) if 5 < index < 120]
    edges = [starts[0] * UI + 45 * PS, starts[3] * UI - 38 * PS, starts[6] * UI + 52 * PS]
    assert sampling_margin(t, v, VREF, edges) == pytest.approx(38 * PS, abs=1e-3 * PS)
    assert sampling_margin(t, v, VREF, edges[::-1]) == pytest.approx(38 * PS, abs=1e-3 * PS)
    margins = sampling_margins(t, v, VREF, edges)
    assert margins == pytest.approx([45 * PS, 38 * PS, 52 * PS], abs=1e-3 * PS)


def test_margin_first_crossing_only_ahead():
    t = np.linspace(0.0, 1e-9, 1001)
    v = np.where(t < 0.6e-9, 0.0, VDD)
    assert sampling_margin(t, v, VREF, [0.1e-9, 0.5e-9]) == pytest.approx(0.1e-9 - 0.5e-12, abs=1e-15)


def test_garbled_input():
    bits = prbs(7, 130)
    t, v = trapezoid(bits)
    flat = np.zeros_like(t)
    with pytest.raises(ValueError):
        eye_width([], [], UI, VREF, 0.0)
    with pytest.raises(ValueError):
        eye_width(t, v[:-1], UI, VREF, 0.0)
    with pytest.raises(ValueError):
        eye_width(t, flat, UI, VREF, 0.0)
    with pytest.raises(ValueError):
        eye_width(t[::-1], v, UI, VREF, 0.0)
    with pytest.raises(ValueError):
        eye_width(t, np.where(t > 5e-9, np.nan, v), UI, VREF, 0.0)
    with pytest.raises(ValueError):
        eye_width(t, v, 0.0, VREF, 0.0)
    with pytest.raises(ValueError):
        eye_width(t, v, UI, None, 0.0)
    with pytest.raises(ValueError):
        eye_width(t, v, UI, VREF, 0.0, t0=-1e-9)
    with pytest.raises(ValueError):
        eye_width(t, v, UI, VREF, 0.0, t0=3e-9, t1=2e-9)

    with pytest.raises(ValueError):
        eye_height(t, flat, UI, VREF, 0.0)
    with pytest.raises(ValueError):
        eye_height(t, flat, UI, VREF, 0.0, phase=UI / 2)
    with pytest.raises(ValueError):
        eye_height(None, v, UI, VREF, 0.0)
    with pytest.raises(ValueError):
        eye_height(t, v[:10], UI, VREF, 0.0)

    with pytest.raises(ValueError):
        sampling_margin(t, flat, VREF, [1e-9])
    with pytest.raises(ValueError):
        sampling_margin(t, v, VREF, [])
    with pytest.raises(ValueError):
        sampling_margin(t, v, VREF, None)
    with pytest.raises(ValueError):
        sampling_margin(t, v, VREF, [t[-1] + 1e-12])
    with pytest.raises(ValueError):
        sampling_margin(t, v, VREF, [np.nan])


def test_single_crossing_is_no_eye():
    t = np.linspace(0.0, 1e-9, 1001)
    v = np.where(t < 0.6e-9, 0.0, VDD)
    with pytest.raises(ValueError):
        eye_width(t, v, UI, VREF, 0.0)
