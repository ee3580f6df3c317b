from dataclasses import dataclass

import numpy as np

from .pulses import Pulses


def cursors(pulses: Pulses, moment):
    """Contribution of each bit to a sample taken `moment` after bit 0's launch.

    Returns one array per line (victim first) indexed by n, for the bit launched n UI after bit 0,
    with n running from -count+1 to +count-1 and index count-1 holding n = 0.
    """
    count = pulses.victim.size // pulses.samples_per_ui + 2
    offsets = np.arange(-count + 1, count) * pulses.ui
    return [pulses.at(pulse, moment - offsets) for pulse in pulses.lines()], count - 1


@dataclass
class Sample:
    worst_one: float
    worst_zero: float
    one_pattern: list
    zero_pattern: list


def worst_sample(pulses: Pulses, moment):
    """Lowest level of a 1 and highest level of a 0 at one sampling moment, with the bit patterns on
    every line that give them: each other bit is set exactly where its contribution hurts."""
    lines, centre = cursors(pulses, moment)
    one_pattern, zero_pattern = [], []
    worst_one = worst_zero = pulses.low
    for index, values in enumerate(lines):
        pulls_down = (values < 0).astype(int)
        pushes_up = (values > 0).astype(int)
        if index == 0:
            pulls_down[centre], pushes_up[centre] = 1, 0
        one_pattern.append(pulls_down)
        zero_pattern.append(pushes_up)
        worst_one += float(np.dot(pulls_down, values))
        worst_zero += float(np.dot(pushes_up, values))
    return Sample(worst_one, worst_zero, one_pattern, zero_pattern)


@dataclass
class Eye:
    moments: np.ndarray
    upper: np.ndarray
    lower: np.ndarray
    width: float
    centre: float
    height: float
    height_about_reference: float

    @property
    def opening(self):
        return np.minimum(self.upper, self.lower)


def peak_distortion_eye(pulses: Pulses, reference, step=None):
    """Worst-case eye of the victim against `reference` over the moments after launch.

    upper is the worst 1 above the reference and lower the worst 0 below it. The width is the longest
    run of moments with both positive, the centre its middle, and the heights are taken there.
    """
    step = pulses.step if step is None else step
    moments = np.arange(pulses.start, pulses.times[-1], step)
    upper = np.empty(moments.size)
    lower = np.empty(moments.size)
    for index, moment in enumerate(moments):
        sample = worst_sample(pulses, moment)
        upper[index] = sample.worst_one - reference
        lower[index] = reference - sample.worst_zero
    open_ = (upper > 0) & (lower > 0)
    if not open_.any():
        return Eye(moments, upper, lower, 0.0, float("nan"), 0.0, 0.0)

    # longest run of open moments
    edges = np.diff(np.concatenate(([0], open_.astype(int), [0])))
    begins, ends = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)
    longest = int(np.argmax(ends - begins))
    first, last = begins[longest], ends[longest] - 1
    width = _crossing(moments, upper, lower, first, last)
    centre = float(moments[first] + moments[last]) / 2
    centre_upper = float(np.interp(centre, moments, upper))
    centre_lower = float(np.interp(centre, moments, lower))
    return Eye(moments, upper, lower, width, centre, centre_upper + centre_lower,
               2 * min(centre_upper, centre_lower))


def _crossing(moments, upper, lower, first, last):
    """Width of an open run with its ends placed where the opening crosses zero."""
    opening = np.minimum(upper, lower)
    begin = moments[first]
    if first > 0:
        a, b = opening[first - 1], opening[first]
        begin = moments[first - 1] + (moments[first] - moments[first - 1]) * (-a) / (b - a)
    end = moments[last]
    if last < moments.size - 1:
        a, b = opening[last], opening[last + 1]
        end = moments[last] + (moments[last + 1] - moments[last]) * a / (a - b)
    return float(end - begin)
