import numpy as np

from .waveform import check_number, check_trace


def energy(t, current, voltage, t0=None, t1=None):
    t, current = check_trace(t, current)
    if voltage is None:
        raise ValueError("voltage is missing")
    if np.ndim(voltage) == 0:
        voltage = np.full(t.size, check_number(voltage, "voltage"))
    else:
        _, voltage = check_trace(t, voltage)
    start = t[0] if t0 is None else check_number(t0, "window start")
    stop = t[-1] if t1 is None else check_number(t1, "window end")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise ValueError(f"window [{start}, {stop}] is empty or outside the waveform [{t[0]}, {t[-1]}]")

    # ngspice counts source current into the positive node, so a supplying source reads negative
    power = -voltage * current

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inside], [np.interp(stop, t, power)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def energy_per_bit(t, current, voltage, bit_count, t0=None, t1=None):
    if isinstance(bit_count, bool) or not isinstance(bit_count, int) or bit_count < 1:
        raise ValueError(f"bit count must be a positive integer, not {bit_count!r}")
    return energy(t, current, voltage, t0, t1) / bit_count
