from .pulses import Pulses
from .eye import peak_distortion_eye, worst_sample, cursors
from .budget import timing_items, voltage_items, timing_margin, voltage_margin, offset_spread
from .pattern import waveform, sampling_margin, error_count
from . import ber, dbi, line

__all__ = ["Pulses", "peak_distortion_eye", "worst_sample", "cursors", "timing_items", "voltage_items",
           "timing_margin", "voltage_margin", "offset_spread", "waveform", "sampling_margin", "error_count",
           "ber", "dbi", "line"]
