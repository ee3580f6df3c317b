import numpy as np

from .waveform import check_number, check_trace, crossings


def _window(t, t0, t1):
    start = t[0] if t0 is None else check_number(t0, "window start")
    stop = t[-1] if t1 is None else check_number(t1, "window end")
    if stop <= start:
        raise ValueError(f"window [{start}, {stop}] is empty")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window [{start}, {stop}] reaches outside the waveform [{t[0]}, {t[-1]}]")
    return start, stop


def _unit_interval(ui):
    ui = check_number(ui, "unit interval")
    if ui <= 0:
        raise ValueError(f"unit interval must be positive, not {ui}")
    return ui


def crossing_phases(t, v, ui, vref, t_origin, t0=None, t1=None):
    t, v = check_trace(t, v)
    ui = _unit_interval(ui)
    t_origin = check_number(t_origin, "time origin")
    start, stop = _window(t, t0, t1)
    times = crossings(t, v, vref)
    times = times[(times >= start) & (times <= stop)]
    return np.mod(times - t_origin, ui)


def eye_width(t, v, ui, vref, t_origin, t0=None, t1=None):
    phases = np.sort(crossing_phases(t, v, ui, vref, t_origin, t0, t1))

    # one crossing would read as a whole unit interval
    if phases.size < 2:
        raise ValueError(f"{phases.size} crossings of {vref} in the window, at least 2 are needed")

    ui = float(ui)
    gaps = np.append(np.diff(phases), phases[0] + ui - phases[-1])
    return float(gaps.max())


def _height_at(t, v, ui, vref, t_origin, phase, start, stop):
    first = int(np.ceil((start - t_origin - phase) / ui))
    last = int(np.floor((stop - t_origin - phase) / ui))
    if last < first:
        return None
    samples = np.interp(t_origin + phase + ui * np.arange(first, last + 1), t, v)
    above = samples[samples > vref]
    below = samples[samples <= vref]
    if above.size == 0 or below.size == 0:
        return None
    return float(above.min() - below.max())


def eye_height(t, v, ui, vref, t_origin, phase=None, t0=None, t1=None, steps=500):
    t, v = check_trace(t, v)
    ui = _unit_interval(ui)
    vref = check_number(vref, "reference")
    t_origin = check_number(t_origin, "time origin")
    start, stop = _window(t, t0, t1)

    if phase is not None:
        phase = check_number(phase, "phase") % ui
        height = _height_at(t, v, ui, vref, t_origin, phase, start, stop)
        if height is None:
            raise ValueError(f"no samples on both sides of {vref} at phase {phase}")
        return height, phase

    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise ValueError(f"phase steps must be a positive integer, not {steps!r}")
    best = None
    for step in range(steps):
        candidate = ui * step / steps
        height = _height_at(t, v, ui, vref, t_origin, candidate, start, stop)
        if height is not None and (best is None or height > best[0]):
            best = (height, candidate)
    if best is None:
        raise ValueError(f"no phase has samples on both sides of {vref}")
    return best


def sampling_margins(t, v, vref, clock_edges):
    t, v = check_trace(t, v)
    vref = check_number(vref, "reference")
    if clock_edges is None:
        raise ValueError("clock edges are missing")
    edges = np.asarray(clock_edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError("no clock edges")
    if not np.all(np.isfinite(edges)):
        raise ValueError("a clock edge is not finite")
    if edges.min() < t[0] or edges.max() > t[-1]:
        raise ValueError(f"clock edges reach outside the waveform [{t[0]}, {t[-1]}]")

    times = crossings(t, v, vref)
    if times.size == 0:
        raise ValueError(f"the data never crosses {vref}")

    # nearer of the crossings just before and just after each edge
    after = np.searchsorted(times, edges)
    later = np.where(after < times.size, times[np.minimum(after, times.size - 1)] - edges, np.inf)
    earlier = np.where(after > 0, edges - times[np.maximum(after - 1, 0)], np.inf)
    return np.minimum(later, earlier)


def sampling_margin(t, v, vref, clock_edges):
    return float(sampling_margins(t, v, vref, clock_edges).min())
