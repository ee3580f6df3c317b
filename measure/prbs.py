# feedback taps of x^order + x^tap + 1
TAPS = {7: 6, 9: 5, 15: 14, 23: 18, 31: 28}


def prbs(order, count, seed=None):
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}; known orders are {sorted(TAPS)}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {count!r}")
    mask = (1 << order) - 1
    state = mask if seed is None else seed
    if isinstance(state, bool) or not isinstance(state, int) or not 0 < state <= mask:
        raise ValueError(f"seed must be a non-zero {order}-bit integer, not {seed!r}")

    # the register holds the last `order` bits, newest in bit 0
    tap = TAPS[order]
    bits = []
    for _ in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def period(order):
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}")
    return (1 << order) - 1
