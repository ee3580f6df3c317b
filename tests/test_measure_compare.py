import pytest

from measure.compare import bits_from_words, compare
from measure.prbs import prbs


def words_from_bits(bits, reverse=False):
    words = []
    for start in range(0, len(bits) - 7, 8):
        chunk = bits[start:start + 8]
        if reverse:
            chunk = chunk[::-1]
        words.append(sum(bit << position for position, bit in enumerate(chunk)))
    return words


def test_finds_shift():
    sent = prbs(7, 400)
    assert compare(sent, sent[17:317], max_shift=40) == (0, 300, 17)


def test_counts_errors_at_shift():
    sent = prbs(7, 400)
    received = list(sent[17:317])
    for index in (3, 150, 299):
        received[index] ^= 1
    assert compare(sent, received, max_shift=40) == (3, 300, 17)


def test_zero_shift():
    sent = prbs(7, 300)
    assert compare(sent, sent, max_shift=0) == (0, 300, 0)


def test_earliest_offset_on_tie():
    sent = prbs(7, 600)
    assert compare(sent, sent[5:305], max_shift=200) == (0, 300, 5)


def test_bits_from_words_order():
    assert bits_from_words([0x01]) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert bits_from_words([0x01], first_bit=7) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert bits_from_words([0xA5, 0x0F]) == [1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0]
    assert bits_from_words([0b110], width=3) == [0, 1, 1]


def test_words_round_trip():
    sent = prbs(7, 520)
    received = bits_from_words(words_from_bits(sent[24:520]))
    assert compare(sent, received, max_shift=64) == (0, 496, 24)


def test_swapped_bit_order_reports_errors():
    sent = prbs(7, 520)
    words = words_from_bits(sent[24:520], reverse=True)
    errors, compared, _ = compare(sent, bits_from_words(words), max_shift=64)
    assert compared >= 400
    assert errors > 0.2 * compared


def test_wrong_first_bit_reports_errors():
    sent = prbs(7, 520)
    words = words_from_bits(sent[24:520])
    errors, compared, _ = compare(sent, bits_from_words(words, first_bit=7), max_shift=64)
    assert errors > 0.2 * compared


@pytest.mark.parametrize("sent, received", [
    ([], [0] * 200), ([0] * 200, []), (None, [0] * 200), ([0] * 200, None),
    ([0, 1, 2] + [0] * 200, [0] * 200), ([0] * 200, [0.0] * 200), ([0] * 200, [-1] + [0] * 199),
    ([0] * 200, [None] * 200),
])
def test_bad_bits(sent, received):
    with pytest.raises(ValueError):
        compare(sent, received, max_shift=0)


def test_short_overlap():
    sent = prbs(7, 200)
    with pytest.raises(ValueError):
        compare(sent, sent[:100], max_shift=0)
    with pytest.raises(ValueError):
        compare(sent, sent, max_shift=80)
    assert compare(sent, sent[:100], max_shift=0, min_overlap=100) == (0, 100, 0)


@pytest.mark.parametrize("max_shift", [-1, 1.5, None, True])
def test_bad_shift(max_shift):
    sent = prbs(7, 300)
    with pytest.raises(ValueError):
        compare(sent, sent, max_shift=max_shift)


@pytest.mark.parametrize("words, width, first_bit", [
    ([256], 8, 0), ([-1], 8, 0), ([1.0], 8, 0), ([None], 8, 0), ([], 8, 0), (None, 8, 0),
    ([1], 8, 3), ([1], 0, 0),
])
def test_bad_words(words, width, first_bit):
    with pytest.raises(ValueError):
        bits_from_words(words, width=width, first_bit=first_bit)
