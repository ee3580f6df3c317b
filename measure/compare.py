import numpy as np


def _bits(values, name):
    if values is None:
        raise ValueError(f"{name} bits are missing")
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} bits must be a non-empty list")
    if array.dtype.kind not in "biu":
        raise ValueError(f"{name} bits must be integers 0 or 1, not {array.dtype}")
    bad = np.flatnonzero((array != 0) & (array != 1))
    if bad.size:
        raise ValueError(f"{name} bit {bad[0]} is {array[bad[0]]}, not 0 or 1")
    return array.astype(np.int8)


def bits_from_words(words, width=8, first_bit=0):
    if words is None:
        raise ValueError("words are missing")
    if isinstance(width, bool) or not isinstance(width, int) or width < 1:
        raise ValueError(f"word width must be a positive integer, not {width!r}")
    if first_bit not in (0, width - 1):
        raise ValueError(f"first bit must be 0 or {width - 1}, not {first_bit!r}")
    words = list(words)
    if not words:
        raise ValueError("no words")

    order = range(width) if first_bit == 0 else range(width - 1, -1, -1)
    bits = []
    for index, word in enumerate(words):
        if isinstance(word, bool) or not isinstance(word, (int, np.integer)) or not 0 <= word < (1 << width):
            raise ValueError(f"word {index} is {word!r}, not a {width}-bit integer")
        bits.extend((int(word) >> position) & 1 for position in order)
    return bits


def compare(sent, received, max_shift, min_overlap=127):
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if isinstance(max_shift, bool) or not isinstance(max_shift, int) or max_shift < 0:
        raise ValueError(f"max shift must be a non-negative integer, not {max_shift!r}")
    if isinstance(min_overlap, bool) or not isinstance(min_overlap, int) or min_overlap < 1:
        raise ValueError(f"minimum overlap must be a positive integer, not {min_overlap!r}")

    # every candidate offset must compare at least the minimum, so a short tail cannot win
    shortest = min(sent.size - max_shift, received.size)
    if shortest < min_overlap:
        raise ValueError(f"overlap at offset {max_shift} is {max(shortest, 0)} bits, "
                         f"fewer than {min_overlap}")

    best = None
    for offset in range(max_shift + 1):
        overlap = min(sent.size - offset, received.size)
        errors = int(np.count_nonzero(sent[offset:offset + overlap] != received[:overlap]))
        if best is None or errors * best[1] < best[0] * overlap:
            best = (errors, overlap, offset)
    return best
