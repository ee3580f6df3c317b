import pytest

from measure.prbs import period, prbs

# x^7 + x^6 + 1 from the all-ones register
PRBS7_FIRST_16 = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def recurrence(order, tap, count):
    bits = [1] * order
    for _ in range(count):
        bits.append(bits[-order] ^ bits[-tap])
    return bits[order:]


def test_prbs7_prefix():
    assert prbs(7, 16) == PRBS7_FIRST_16
    assert recurrence(7, 6, 16) == PRBS7_FIRST_16


@pytest.mark.parametrize("order, tap", [(7, 6), (9, 5), (15, 14), (31, 28)])
def test_matches_recurrence(order, tap):
    assert prbs(order, 300) == recurrence(order, tap, 300)


@pytest.mark.parametrize("order, divisors", [(7, [1]), (9, [1, 7, 73]), (15, [1, 7, 31, 151, 217, 1057, 4681])])
def test_period(order, divisors):
    length = period(order)
    bits = prbs(order, 2 * length)
    assert length == 2 ** order - 1
    assert bits[:length] == bits[length:]
    assert sum(bits[:length]) == 2 ** (order - 1)
    for divisor in divisors:
        assert bits[:length - divisor] != bits[divisor:length]


def test_prbs7_period_is_127():
    assert period(7) == 127
    bits = prbs(7, 254)
    assert bits[:127] == bits[127:]
    assert all(bits[:127] != bits[shift:shift + 127] for shift in range(1, 127))


def test_seed_rotates_sequence():
    reference = prbs(7, 254)
    other = prbs(7, 127, seed=0b1010011)
    assert other != reference[:127]
    assert any(other == reference[shift:shift + 127] for shift in range(127))


def test_count_zero():
    assert prbs(7, 0) == []


@pytest.mark.parametrize("order, count, seed", [
    (8, 10, None), (7, -1, None), (7, 2.5, None), (7, None, None),
    (7, 10, 0), (7, 10, 128), (7, 10, -3), (7, 10, 1.0),
])
def test_bad_arguments(order, count, seed):
    with pytest.raises(ValueError):
        prbs(order, count, seed=seed)
