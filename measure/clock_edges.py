import numpy as np

from .waveform import check_number, check_trace, crossings

# a pulse narrower than this share of its width in the run without steps is cut short
NARROW = 0.8
# a high pulse must reach this share of the supply, and a low one fall below the rest
FULL_SWING = 0.9
# an excursion past this share of the swing towards the other rail that does not cross mid-rail
RUNT = 0.25
# the run without steps must repeat every period within this
STEADY_SPREAD = 0.5e-12


def _window(t, start, stop):
    start = check_number(start, "window start")
    stop = check_number(stop, "window end")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window [{start}, {stop}] is empty or outside the waveform [{t[0]}, {t[-1]}]")
    return start, stop


def _edges(t, v, vdd, start, stop):
    """Mid-rail crossings inside the window, as a time-ordered list of (time, "rise" or "fall")."""
    result = [(float(moment), "rise") for moment in crossings(t, v, vdd / 2, "rise")]
    result += [(float(moment), "fall") for moment in crossings(t, v, vdd / 2, "fall")]
    return sorted(edge for edge in result if start <= edge[0] <= stop)


def steady(t, v, vdd, period, start, stop):
    """Edge times and pulse widths of a clock in a run without steps.

    Returns {"rise": s, "fall": s, "high": s, "low": s}, where rise and fall are the times of one rising
    and one falling crossing (every other one lies a whole number of periods away) and high and low are
    the mean widths of the pulses. Raises if the clock does not repeat every period.
    """
    t, v = check_trace(t, v)
    vdd = check_number(vdd, "supply")
    period = check_number(period, "period")
    if vdd <= 0 or period <= 0:
        raise ValueError("supply and period must be positive")
    start, stop = _window(t, start, stop)
    edges = _edges(t, v, vdd, start, stop)
    result = {}
    for direction in ("rise", "fall"):
        times = np.array([moment for moment, kind in edges if kind == direction])
        if times.size < 2:
            raise ValueError(f"the run without steps has {times.size} {direction} edge(s) in its window")
        spacing = np.diff(times)
        if np.max(np.abs(spacing - period)) > STEADY_SPREAD:
            raise ValueError(f"{direction} edges of the run without steps are not one period apart: "
                             f"{spacing.min() * 1e12:.2f} to {spacing.max() * 1e12:.2f} ps")
        result[direction] = float(times[-1])
    widths = {"high": [], "low": []}
    for (begin, kind), (end, _) in zip(edges, edges[1:]):
        widths["high" if kind == "rise" else "low"].append(end - begin)
    for level, values in widths.items():
        if not values:
            raise ValueError(f"no whole {level} pulse in the run without steps")
        result[level] = float(np.mean(values))
    return result


def _reference(reference, period):
    for name in ("rise", "fall", "high", "low"):
        if name not in reference:
            raise ValueError(f"reference lacks {name}")
        check_number(reference[name], f"reference {name}")
    if not 0 < reference["high"] < period or not 0 < reference["low"] < period:
        raise ValueError("reference widths must lie between zero and one period")
    return reference


def bad_edges(t, v, vdd, period, references, start, stop, tolerance):
    """Edges of a clock that a code change lost, doubled, moved or cut short.

    references holds steady() of the run without steps at each code that the clock may show (old and
    new). Every period of the window must hold one rising and one falling crossing, each within
    `tolerance` of where one of the references puts it. Each pulse must be at least NARROW of the
    narrowest reference width of its level, reach FULL_SWING of its rail, and hold there without a runt
    (a swing back of more than RUNT that does not cross mid-rail). Returns a time-ordered list of
    (time, kind, size, text). kind is lost, doubled, moved (size: distance in s to the nearer reference),
    narrow (size: width in s), swing (size: share of the supply reached) or runt (size: share of the
    supply swung back to).
    """
    t, v = check_trace(t, v)
    vdd = check_number(vdd, "supply")
    period = check_number(period, "period")
    tolerance = check_number(tolerance, "tolerance")
    if vdd <= 0 or period <= 0 or tolerance <= 0:
        raise ValueError("supply, period and tolerance must be positive")
    if not references:
        raise ValueError("no reference run")
    references = [_reference(reference, period) for reference in references]
    start, stop = _window(t, start, stop)
    edges = _edges(t, v, vdd, start, stop)
    found = []

    # one crossing of each direction in every period, near a reference edge
    claimed = set()
    for direction in ("rise", "fall"):
        # each run without steps gives its own last edge, so the anchors are brought into one period
        anchors = [reference[direction] for reference in references]
        anchors = [anchors[0]] + [anchor - period * round((anchor - anchors[0]) / period) for anchor in anchors[1:]]
        first = int(np.floor((start - min(anchors)) / period)) - 1
        last = int(np.ceil((stop - max(anchors)) / period)) + 1
        for index in range(first, last + 1):
            expected = [anchor + index * period for anchor in anchors]
            low, high = min(expected) - period / 4, max(expected) + period / 4
            if low < start or high > stop:
                continue
            inside = [(moment, kind) for moment, kind in edges if low <= moment <= high]
            claimed.update(inside)
            mine = [moment for moment, kind in inside if kind == direction]
            centre = float(np.mean(expected))
            if not mine:
                found.append((centre, "lost", period / 2, f"no {direction} edge near {centre * 1e12:.1f} ps"))
                continue
            for moment, kind in inside:
                if moment != mine[0]:
                    found.append((moment, "doubled", 0.0, f"extra {kind} edge at {moment * 1e12:.1f} ps"))
            error = min(abs(mine[0] - moment) for moment in expected)
            if error > tolerance:
                found.append((mine[0], "moved", error, f"{direction} edge at {mine[0] * 1e12:.1f} ps is "
                                               f"{error * 1e12:.2f} ps from the nearest code"))

    # crossings that no period's window took
    for moment, kind in edges:
        if (moment, kind) not in claimed and start + period / 2 < moment < stop - period / 2:
            found.append((moment, "doubled", 0.0, f"stray {kind} edge at {moment * 1e12:.1f} ps"))

    # pulse widths, swing and runts between adjacent crossings
    narrowest = {level: min(reference[level] for reference in references) for level in ("high", "low")}
    for (begin, kind), (end, _) in zip(edges, edges[1:]):
        level = "high" if kind == "rise" else "low"
        width = end - begin
        if width < NARROW * narrowest[level]:
            found.append((begin, "narrow", width, f"{level} pulse of {width * 1e12:.1f} ps at {begin * 1e12:.1f} ps"))
            continue
        inside = (t > begin) & (t < end)
        values = v[inside]
        if values.size == 0:
            continue
        rail = values if level == "high" else vdd - values
        if rail.max() < FULL_SWING * vdd:
            found.append((begin, "swing", rail.max() / vdd, f"{level} pulse at {begin * 1e12:.1f} ps reaches only "
                                          f"{rail.max() / vdd * 100:.0f}% of the swing"))
            continue
        full = np.flatnonzero(rail >= FULL_SWING * vdd)
        held = rail[full[0]:full[-1] + 1]
        if held.min() < (1 - RUNT) * vdd:
            found.append((begin, "runt", held.min() / vdd, f"{level} pulse at {begin * 1e12:.1f} ps swings back to "
                                         f"{held.min() / vdd * 100:.0f}% of the swing"))
    return sorted(found, key=lambda item: (item[0], item[1]))
