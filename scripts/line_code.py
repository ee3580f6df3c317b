"""Control lines of delay_line for a 10-bit code."""

CODES = 1024
STAGES = 32
LEGS = 16


def controls(code):
    """Return {port: 0 or 1} for csel0..csel31, fsel and f0..f15.

    Bits 9..5 give the number of coarse stages that pass the edge on before one turns it
    back, and csel is high for exactly those stages (csel31 stays low). Bit 4 selects the
    late half of the coarse step, and bits 3..0 give the number of fine legs moved to the
    later phase, one f wire each.
    """
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"code must be an integer from 0 to {CODES - 1}, got {code!r}")
    coarse, half, fine = code >> 5, (code >> 4) & 1, code & 15
    lines = {f"csel{stage}": int(stage < coarse) for stage in range(STAGES)}
    lines["fsel"] = half
    lines.update({f"f{leg}": int(leg < fine) for leg in range(LEGS)})
    return lines
