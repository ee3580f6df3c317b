import numpy as np

CODES = 1024


def check_table(table):
    """A code table: the rising-edge delay of every code above code 0, in seconds."""
    if table is None:
        raise ValueError("the code table is missing")
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or table.size != CODES:
        raise ValueError(f"a code table holds {CODES} delays, not {table.size}")
    if not np.all(np.isfinite(table)):
        raise ValueError("the code table holds a value that is not finite")
    if abs(table[0]) > 1e-15:
        raise ValueError("code 0 of the table must read zero delay above itself")
    return table


def nearest_code(table, delay):
    """Code whose delay above code 0 is nearest to the given delay."""
    table = check_table(table)
    if not 0 <= delay <= table.max():
        raise ValueError(f"{delay * 1e12:.1f} ps lies outside the line's range of {table.max() * 1e12:.1f} ps")
    return int(np.argmin(np.abs(table - delay)))


def lock_code(table, period):
    """Code at which the master line adds one strobe period."""
    return nearest_code(table, period)


def untracked_codes(table, untracked):
    """The untracked strobe path in line codes, the reset value of the register u."""
    return nearest_code(table, untracked)


def largest_step(table, first, last):
    """Largest delay step between adjacent codes from first to last."""
    table = check_table(table)
    return float(np.diff(table[first:last + 1]).max())
