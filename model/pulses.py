import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Pulses:
    """Responses at the sampler input to one bit of 1 on the victim and on each neighbour.

    Each array holds v(t) - v(low) on a grid of `step` seconds that starts `start` seconds after the
    bit's launch (the mid-swing crossing at the transmit pad, or the neighbour source's edge). The
    neighbours' bits are launched on the victim's bit boundaries.
    """

    victim: np.ndarray
    neighbours: tuple
    low: float
    step: float
    start: float
    ui: float

    def __post_init__(self):
        for name in ("low", "step", "start", "ui"):
            value = getattr(self, name)
            if value is None or isinstance(value, bool) or not math.isfinite(float(value)):
                raise ValueError(f"pulse {name} is missing or not finite")
        if self.step <= 0 or self.ui <= 0:
            raise ValueError("pulse step and unit interval must be positive")
        ratio = self.ui / self.step
        if abs(ratio - round(ratio)) > 1e-6:
            raise ValueError("the unit interval must be a whole number of pulse steps")
        arrays = [self.victim] + list(self.neighbours)
        for array in arrays:
            array = np.asarray(array)
            if array.ndim != 1 or array.size < 2 * round(ratio):
                raise ValueError("a pulse is shorter than two unit intervals")
            if not np.all(np.isfinite(array)):
                raise ValueError("a pulse holds a value that is not finite")
        if any(np.asarray(array).size != np.asarray(self.victim).size for array in self.neighbours):
            raise ValueError("the neighbour pulses differ in length from the victim's")
        if np.asarray(self.victim).max() <= 0:
            raise ValueError("the victim pulse never rises")
        object.__setattr__(self, "victim", np.asarray(self.victim, dtype=float))
        object.__setattr__(self, "neighbours", tuple(np.asarray(a, dtype=float) for a in self.neighbours))

    @property
    def samples_per_ui(self):
        return int(round(self.ui / self.step))

    @property
    def times(self):
        return self.start + self.step * np.arange(self.victim.size)

    def lines(self):
        return (self.victim,) + self.neighbours

    def at(self, pulse, moments):
        """Pulse value at times after launch, zero outside the recorded span."""
        return np.interp(moments, self.times, pulse, left=0.0, right=0.0)

    @classmethod
    def from_block(cls, record, ui):
        """From a block simulation's record (victim, neighbour_a, neighbour_b, low, step, start)."""
        missing = [key for key in ("victim", "neighbour_a", "neighbour_b", "low", "step", "start")
                   if key not in record]
        if missing:
            raise ValueError(f"pulse record lacks {', '.join(missing)}")
        return cls(victim=record["victim"], neighbours=(record["neighbour_a"], record["neighbour_b"]),
                   low=record["low"], step=record["step"], start=record["start"], ui=ui)
