"""Control lines of delay_line for a 10-bit code.

Leg i of the interpolator is on the middle phase when f[i] is high and on the outer input, chain A or B
as fsel selects, when low. The fine code is reflected in the upper half of each segment and fsel in odd
segments, so that a step across a half or coarse boundary is two loads: the last weight wire, then fsel
or the turn of the chain with no weight.
"""

CODES = 1024
STAGES = 33
LEGS = 16
SEGMENT = 32
HALF = 16


def _check(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"code must be an integer from 0 to {CODES - 1}, got {code!r}")
    return code


def turns(code):
    """(stage where chain A turns, stage where chain B turns) for a code."""
    segment = _check(code) >> 5
    return (segment, segment + 1) if segment % 2 == 0 else (segment + 1, segment)


def fsel(code):
    """1 when the interpolator's outer input is chain B: the early chain in the lower half of a segment,
    the late one in the upper half."""
    segment, fine = _check(code) >> 5, code & 31
    early_is_b = segment % 2
    return early_is_b ^ int(fine >= HALF)


def middle_legs(code):
    """Legs on the middle phase: the fine code in the lower half, reflected in the upper half."""
    fine = _check(code) & 31
    return fine if fine < HALF else SEGMENT - fine


def controls(code):
    """Return {port: 0 or 1} for turn0..turn32, fsel and f0..f15 of one code."""
    a, b = turns(code)
    lines = {f"turn{stage}": int(stage in (a, b)) for stage in range(STAGES)}
    lines["fsel"] = fsel(code)
    legs = middle_legs(code)
    lines.update({f"f{leg}": int(leg < legs) for leg in range(LEGS)})
    return lines


def two_loads(code):
    """True when the step from code to code + 1 crosses a half or coarse boundary, which takes two
    loads."""
    return _check(code) < CODES - 1 and code % HALF == HALF - 1


def between(code):
    """Controls of the state between code and code + 1 at a boundary: the turns and fsel of code with
    the weight wires of code + 1."""
    if not two_loads(code):
        raise ValueError(f"no boundary between codes {code} and {code + 1}")
    lines = controls(code)
    upper = controls(code + 1)
    lines.update({f"f{leg}": upper[f"f{leg}"] for leg in range(LEGS)})
    return lines


def walk(start, stop):
    """Control states, one a load, that step the line from code start to code stop one code at a time,
    with the state between two codes at every boundary. The first entry is start's own controls."""
    _check(start)
    _check(stop)
    states = [controls(start)]
    code = start
    while code != stop:
        if stop > code:
            if two_loads(code):
                states.append(between(code))
            code += 1
        else:
            if two_loads(code - 1):
                states.append(between(code - 1))
            code -= 1
        states.append(controls(code))
    return states


def value(lines):
    """The code whose controls are `lines`; a state between two codes raises ValueError."""
    for code in range(CODES):
        if controls(code) == {port: lines[port] for port in controls(0)}:
            return code
    raise ValueError("controls of no code")
