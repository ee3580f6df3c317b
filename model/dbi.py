import numpy as np

BYTE_LINES = 8


def encode(data, previous=None):
    """Byte-wise inversion that minimises transitions against the previous UI.

    data holds one row a UI and eight columns. Returns (lines, inversion), where lines is what the eight
    data lines carry and inversion the ninth line. A byte is inverted when sending it as it is would
    toggle more than half of the nine lines, counting the inversion line itself.
    """
    data = np.asarray(data)
    if data.ndim != 2 or data.shape[1] != BYTE_LINES or not np.isin(data, (0, 1)).all():
        raise ValueError("data must be rows of eight bits")
    lines = np.zeros_like(data)
    inversion = np.zeros(data.shape[0], dtype=int)
    last = np.zeros(BYTE_LINES + 1, dtype=int) if previous is None else np.asarray(previous, dtype=int)
    for index, row in enumerate(data):
        plain = np.append(row, 0)
        inverted = np.append(1 - row, 1)
        choice = inverted if np.count_nonzero(inverted != last) < np.count_nonzero(plain != last) else plain
        lines[index], inversion[index] = choice[:BYTE_LINES], choice[BYTE_LINES]
        last = choice
    return lines, inversion


def transitions_allowed(lines_in_model, dbi):
    """Most transitions that the model's lines can make together in one UI.

    With inversion, at most four of the nine lines of a byte toggle in a UI. The other lines of the byte
    can always hold still, so any pattern of up to four model lines remains possible.
    """
    if dbi:
        return min(lines_in_model, (BYTE_LINES + 1) // 2)
    return lines_in_model
