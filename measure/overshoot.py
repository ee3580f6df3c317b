import numpy as np

from .waveform import check_number, check_trace


def overshoot_pct(t, v, v_low, v_high, t0=None, t1=None):
    t, v = check_trace(t, v)
    v_low = check_number(v_low, "low level")
    v_high = check_number(v_high, "high level")
    if v_high <= v_low:
        raise ValueError(f"high level {v_high} is not above low level {v_low}")
    start = t[0] if t0 is None else check_number(t0, "window start")
    stop = t[-1] if t1 is None else check_number(t1, "window end")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise ValueError(f"window [{start}, {stop}] is empty or outside the waveform [{t[0]}, {t[-1]}]")
    inside = v[(t >= start) & (t <= stop)]

    # a pad that never switches has no overshoot to report
    middle = 0.5 * (v_low + v_high)
    if inside.size == 0 or inside.max() <= middle or inside.min() >= middle:
        raise ValueError(f"the waveform does not cross the middle level {middle} in the window")

    over = max(inside.max() - v_high, 0.0)
    under = max(v_low - inside.min(), 0.0)
    return float(100.0 * max(over, under) / (v_high - v_low))
