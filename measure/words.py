import numpy as np

from .waveform import check_number, check_trace, crossings


def sample_words(t, signals, vdd, delay, clock=None, edge_times=None, threshold=None, t0=None, t1=None):
    t = np.asarray(t, dtype=float)
    vdd = check_number(vdd, "supply")
    delay = check_number(delay, "sampling delay")
    if vdd <= 0:
        raise ValueError(f"supply must be positive, not {vdd}")
    if signals is None or isinstance(signals, dict) or len(signals) == 0:
        raise ValueError("bus signals must be a non-empty list, earliest bit first")
    bus = [check_trace(t, signal)[1] for signal in signals]
    t = check_trace(t, bus[0])[0]

    if (clock is None) == (edge_times is None):
        raise ValueError("give exactly one of a clock waveform and edge times")
    if clock is not None:
        level = 0.5 * vdd if threshold is None else check_number(threshold, "clock threshold")
        edges = crossings(t, clock, level, "rise")
    else:
        if threshold is not None:
            raise ValueError("a threshold applies only to a clock waveform")
        edges = np.asarray(edge_times, dtype=float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)):
            raise ValueError("edge times must be a list of finite numbers")
    if t0 is not None:
        edges = edges[edges >= check_number(t0, "window start")]
    if t1 is not None:
        edges = edges[edges <= check_number(t1, "window end")]
    if edges.size == 0:
        raise ValueError("no clock edges")

    times = edges + delay
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"a sampling time lies outside the waveform [{t[0]}, {t[-1]}]")

    words = [0] * times.size
    for position, signal in enumerate(bus):
        values = np.interp(times, t, signal)
        unsure = np.flatnonzero((values > 0.3 * vdd) & (values < 0.7 * vdd))
        if unsure.size:
            index = unsure[0]
            raise ValueError(f"bit {position} reads {values[index]:.3f} V at {times[index]:.4e} s, "
                             f"between 0.3 and 0.7 of the supply")
        for index in np.flatnonzero(values >= 0.7 * vdd):
            words[index] |= 1 << position
    return words
