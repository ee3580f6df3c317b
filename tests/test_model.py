import math

import numpy as np
import pytest

import model
from measure import eye as measured_eye
from model import ber, budget, dbi, line, pattern

UI = 125e-12
STEP = 1e-12


def rectangle(height, begin, end, size=12 * 125):
    pulse = np.zeros(size)
    pulse[int(round(begin / STEP)):int(round(end / STEP))] = height
    return pulse


def make(victim, a=None, b=None, low=0.0):
    zeros = np.zeros_like(victim)
    return model.Pulses(victim=victim, neighbours=(zeros if a is None else a, zeros if b is None else b),
                        low=low, step=STEP, start=0.0, ui=UI)


def test_eye_of_a_known_pulse():
    # main cursor 0.4 V, one postcursor of 0.05 V, neighbour a pulls the main sample down by 0.02 V
    victim = rectangle(0.4, 50e-12, 175e-12) + rectangle(0.05, 175e-12, 300e-12)
    pulses = make(victim, a=rectangle(-0.02, 50e-12, 175e-12))
    eye = model.peak_distortion_eye(pulses, 0.2)
    assert eye.width == pytest.approx(UI, abs=2e-12)
    assert eye.centre == pytest.approx(112e-12, abs=2e-12)
    assert eye.height == pytest.approx(0.38 - 0.05, abs=1e-6)
    # worst 1 is 0.18 V above the reference, worst 0 is 0.15 V below it
    assert eye.height_about_reference == pytest.approx(0.30, abs=1e-6)


def test_eye_closes_when_crosstalk_exceeds_the_pulse():
    victim = rectangle(0.4, 50e-12, 175e-12)
    pulses = make(victim, a=rectangle(0.25, 50e-12, 175e-12), b=rectangle(-0.1, 50e-12, 175e-12))
    eye = model.peak_distortion_eye(pulses, 0.2)
    assert eye.width == 0.0 and eye.height == 0.0


@pytest.mark.parametrize("first, second", [(-0.03, 0.01), (0.01, -0.03)])
def test_worst_pattern_for_unequal_aggressors_in_both_orders(first, second):
    victim = rectangle(0.4, 50e-12, 175e-12)
    pulses = make(victim, a=rectangle(first, 50e-12, 175e-12), b=rectangle(second, 50e-12, 175e-12))
    sample = model.worst_sample(pulses, 100e-12)
    _, centre = model.cursors(pulses, 100e-12)
    ones = {side: sample.one_pattern[line][centre] for side, line in (("a", 1), ("b", 2))}
    zeros = {side: sample.zero_pattern[line][centre] for side, line in (("a", 1), ("b", 2))}
    negative = "a" if first < 0 else "b"
    positive = "b" if negative == "a" else "a"
    assert ones == {negative: 1, positive: 0}
    assert zeros == {negative: 0, positive: 1}
    assert sample.worst_one == pytest.approx(0.4 - 0.03)
    assert sample.worst_zero == pytest.approx(0.01)


def test_sampling_margin_matches_the_lane_measurement_on_the_same_waveform():
    rng = np.random.default_rng(3)
    victim = np.convolve(rectangle(0.5, 40e-12, 165e-12), np.ones(25) / 25)[:12 * 125]
    a = np.convolve(rectangle(0.03, 30e-12, 60e-12) - rectangle(0.03, 60e-12, 90e-12), np.ones(5) / 5)[:12 * 125]
    pulses = make(victim, a=a, b=0.5 * a)
    bits = [rng.integers(0, 2, 40) for _ in range(3)]
    launch = 1e-9
    edges = launch + 110e-12 + UI * np.arange(4, 36)
    t = launch + STEP * np.arange(50 * 125)
    v = np.zeros_like(t)
    for stream, pulse in zip(bits, pulses.lines()):
        for n, bit in enumerate(stream):
            v += bit * np.interp(t - launch - n * UI, pulses.times, pulse, left=0, right=0)
    expected = measured_eye.sampling_margin(t, v, 0.25, edges)
    assert model.sampling_margin(pulses, bits[0], bits[1:], launch, edges, 0.25) == pytest.approx(expected,
                                                                                                    abs=0.05e-12)


def test_sampling_margin_known_answer_and_sign():
    # crossings 50 ps after each launch, clock 62.5 ps after the crossing, then 20 ps later
    pulses = make(rectangle(0.4, 50e-12, 175e-12))
    bits = [0, 1, 0, 0, 1, 1, 0, 1, 0]
    zeros = [[0] * len(bits)] * 2
    centred = 50e-12 + 62.5e-12 + UI * np.arange(1, 8)
    assert pattern.sampling_margin(pulses, bits, zeros, 0.0, centred, 0.2) == pytest.approx(62.5e-12, abs=1e-12)
    assert pattern.sampling_margin(pulses, bits, zeros, 0.0, centred + 20e-12, 0.2) == pytest.approx(42.5e-12,
                                                                                                      abs=1e-12)


def test_sample_levels_agree_with_the_waveform():
    victim = np.convolve(rectangle(0.5, 40e-12, 165e-12), np.ones(25) / 25)[:12 * 125]
    pulses = make(victim, a=rectangle(0.02, 30e-12, 200e-12), b=rectangle(-0.01, 60e-12, 100e-12))
    rng = np.random.default_rng(5)
    streams = [rng.integers(0, 2, 30).astype(float) for _ in range(3)]
    levels = pattern.sample_levels(pulses, streams, 100e-12, np.zeros(30))
    t, v = pattern.waveform(pulses, streams[0], streams[1:], 0.0)
    assert levels == pytest.approx(np.interp(100e-12 + UI * np.arange(30), t, v), abs=1e-9)


def test_error_count_is_zero_on_an_open_eye_and_counts_a_threshold_beyond_it():
    pulses = make(rectangle(0.4, 50e-12, 175e-12))
    bits = [1, 0] * 500
    zeros = [[0] * 1000] * 2
    assert pattern.error_count(pulses, bits, zeros, 112e-12, 0.2, jitter_rms=0.5e-12, noise_rms=1e-3) == (0, 1000)
    # a rising-edge sampler whose threshold sits above every 1 misses the 500 ones on even bits
    errors, _ = pattern.error_count(pulses, bits, zeros, 112e-12, 0.2, offsets=(0.25, 0.0))
    assert errors == 500


def test_error_count_moves_the_falling_edge_sampler_by_the_duty_error():
    pulses = make(rectangle(0.4, 50e-12, 175e-12))
    bits = [1, 0] * 500
    zeros = [[0] * 1000] * 2
    # odd bits sampled 20 ps late still sit inside their bit; 80 ps late they read the next bit, except the
    # last one, which reads the zeros after the stream
    assert pattern.error_count(pulses, bits, zeros, 112e-12, 0.2, duty_error=20e-12)[0] == 0
    assert pattern.error_count(pulses, bits, zeros, 112e-12, 0.2, duty_error=80e-12)[0] == 499
    assert pattern.error_count(pulses, bits, zeros, 112e-12, 0.2, duty_error=-80e-12)[0] == 500


def test_budgets_add_up():
    items = budget.timing_items(aperture=8e-12, duty_error=-4e-12, supply_jitter=8e-12)
    assert sum(items.values()) == pytest.approx(42e-12, abs=1e-16)
    assert budget.timing_margin(80e-12, items, UI) == pytest.approx(38e-12 / UI)
    volts = budget.voltage_items(offset_mean=-2e-3, offset_sigma=6e-3, sensitivity=5e-3)
    assert volts["offset"] == pytest.approx(2 * (2e-3 + 18e-3))
    assert budget.voltage_margin(0.2, volts) == pytest.approx(0.2 - 0.040 - 0.014 - 0.010 - 0.030 - 0.014)


def test_offset_spread_is_sample_sigma():
    mean, sigma = budget.offset_spread([1e-3, -1e-3, 3e-3, -3e-3])
    assert mean == pytest.approx(0.0) and sigma == pytest.approx(math.sqrt(20e-6 / 3))


def test_inversion_minimises_transitions():
    data = np.array([[1] * 8, [1, 1, 1, 1, 0, 0, 0, 0], [0, 0, 0, 0, 1, 1, 1, 1]])
    lines, inversion = dbi.encode(data)
    assert inversion.tolist() == [1, 1, 0]
    assert lines[0].tolist() == [0] * 8
    assert dbi.transitions_allowed(3, True) == 3 and dbi.transitions_allowed(9, True) == 4


def test_ber_estimate_tail():
    assert ber.log10_q(0.0) == pytest.approx(math.log10(0.5))
    assert ber.log10_q(30.0) == pytest.approx(math.log10(0.5 * math.erfc(30.0 / math.sqrt(2))), abs=1e-6)
    # a margin of 7 sigma either way from jitter alone
    assert ber.estimate_log10(0.0, 1.0) == pytest.approx(ber.log10_q(7.0), abs=1e-6)


def test_lock_code_from_a_table():
    table = 0.6e-12 * np.arange(1024)
    assert line.lock_code(table, 250e-12) == 417
    assert line.untracked_codes(table, 116e-12) == 193


@pytest.mark.parametrize("bad", [None, np.zeros(100), np.full(1024, np.nan)])
def test_garbled_table_fails(bad):
    with pytest.raises(ValueError):
        line.lock_code(bad, 250e-12)


def test_garbled_pulses_fail():
    good = rectangle(0.4, 50e-12, 175e-12)
    with pytest.raises(ValueError):
        make(np.where(np.arange(good.size) == 9, np.nan, good))
    with pytest.raises(ValueError):
        model.Pulses.from_block({"victim": good, "neighbour_a": good, "low": 0.0, "step": STEP, "start": 0.0}, UI)
    with pytest.raises(ValueError):
        model.Pulses(victim=good, neighbours=(good, good), low=0.0, step=0.7e-12, start=0.0, ui=UI)


def test_garbled_bits_fail():
    pulses = make(rectangle(0.4, 50e-12, 175e-12))
    with pytest.raises(ValueError):
        pattern.waveform(pulses, [0, 1, 2], [[0] * 3] * 2, 0.0)
    with pytest.raises(ValueError):
        pattern.waveform(pulses, [0, 1, 1], [[0] * 3], 0.0)
    with pytest.raises(ValueError):
        pattern.sampling_margin(pulses, [0, 1, 1, 0], [[0] * 4] * 2, 0.0, [], 0.2)
