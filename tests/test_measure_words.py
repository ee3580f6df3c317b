import numpy as np
import pytest

from measure.words import sample_words

VDD = 0.7
NS = 1e-9
WORDS = [0x01, 0x80, 0xA5, 0x5A, 0xFF, 0x00, 0x3C, 0x96]
EDGE = 20e-12


def bus(words, levels=None):
    # word k holds from k - 0.1 ns to k + 0.9 ns, the clock rises at k + 0.25 ns
    t = np.arange(0.0, (len(words) + 0.2) * NS, 1e-12)
    signals = []
    for position in range(8):
        times, values = [0.0], [(words[0] >> position) & 1]
        for index in range(1, len(words)):
            change = (index - 0.1) * NS
            times += [change - EDGE / 2, change + EDGE / 2]
            values += [(words[index - 1] >> position) & 1, (words[index] >> position) & 1]
        times.append(t[-1])
        values.append(values[-1])
        signals.append(VDD * np.interp(t, times, values))
    centre = np.mod(t, NS) - 0.5 * NS
    clock = VDD * np.clip((0.25 * NS - np.abs(centre)) / EDGE + 0.5, 0.0, 1.0)
    return t, signals, clock


def test_words_from_clock():
    t, signals, clock = bus(WORDS)
    assert sample_words(t, signals, VDD, 0.3 * NS, clock=clock) == WORDS


def test_words_from_edges():
    t, signals, _ = bus(WORDS)
    edges = [(index + 0.25) * NS for index in range(len(WORDS))]
    assert sample_words(t, signals, VDD, 0.3 * NS, edge_times=edges) == WORDS
    assert sample_words(t, signals, VDD, 0.0, edge_times=[(index + 0.55) * NS for index in range(3)]) == WORDS[:3]


def test_rising_edge_only():
    t, signals, clock = bus(WORDS)

    # after the falling edge the bus already holds the next word
    assert sample_words(t, signals, VDD, 0.3 * NS, clock=VDD - clock) == WORDS[1:] + WORDS[-1:]


def test_edge_window():
    t, signals, clock = bus(WORDS + [0x42])
    with pytest.raises(ValueError):
        sample_words(t, signals, VDD, 0.3 * NS, clock=np.append(clock[:-150], np.full(150, VDD)))
    assert sample_words(t, signals, VDD, 0.3 * NS, clock=clock, t0=2 * NS, t1=t[-1] - 0.3 * NS) == WORDS[2:] + [0x42]
    assert sample_words(t, signals, VDD, 0.3 * NS, clock=clock, t1=3 * NS) == WORDS[:3]


def test_thresholds():
    t, signals, clock = bus(WORDS)
    edges = [2.25 * NS]
    low = [signal.copy() for signal in signals]
    low[0][:] = 0.29 * VDD
    low[7][:] = 0.71 * VDD
    assert sample_words(t, low, VDD, 0.3 * NS, edge_times=edges) == [0xA4 | 0x80]
    for level in (0.31, 0.5, 0.69):
        unsure = [signal.copy() for signal in signals]
        unsure[3][:] = level * VDD
        with pytest.raises(ValueError):
            sample_words(t, unsure, VDD, 0.3 * NS, edge_times=edges)


def test_metastable_bit_at_one_edge():
    t, signals, clock = bus(WORDS)
    sample = np.searchsorted(t, 4.55 * NS)
    signals[5][sample - 20:sample + 20] = 0.45 * VDD
    with pytest.raises(ValueError):
        sample_words(t, signals, VDD, 0.3 * NS, clock=clock)


def test_bad_input():
    t, signals, clock = bus(WORDS)
    with pytest.raises(ValueError):
        sample_words(t, [], VDD, 0.3 * NS, clock=clock)
    with pytest.raises(ValueError):
        sample_words(t, None, VDD, 0.3 * NS, clock=clock)
    with pytest.raises(ValueError):
        sample_words(t, dict(enumerate(signals)), VDD, 0.3 * NS, clock=clock)
    with pytest.raises(ValueError):
        sample_words(t, [signals[0][:-1]] + signals[1:], VDD, 0.3 * NS, clock=clock)
    with pytest.raises(ValueError):
        sample_words(t, signals, VDD, 0.3 * NS)
    with pytest.raises(ValueError):
        sample_words(t, signals, VDD, 0.3 * NS, clock=clock, edge_times=[1e-9])
    with pytest.raises(ValueError):
        sample_words(t, signals, VDD, 0.3 * NS, clock=np.zeros_like(t))
    with pytest.raises(ValueError):
        sample_words(t, signals, VDD, 0.3 * NS, edge_times=[])
    with pytest.raises(ValueError):
        sample_words(t, signals, VDD, 0.3 * NS, edge_times=[t[-1]])
    with pytest.raises(ValueError):
        sample_words(t, signals, VDD, -1 * NS, clock=clock)
    with pytest.raises(ValueError):
        sample_words(t, signals, VDD, None, clock=clock)
    with pytest.raises(ValueError):
        sample_words(t, signals, 0.0, 0.3 * NS, clock=clock)
    with pytest.raises(ValueError):
        sample_words(t, signals, VDD, 0.3 * NS, edge_times=[np.nan])
