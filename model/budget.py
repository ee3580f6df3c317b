import math

import numpy as np

# assumed items of the budgets, in seconds and volts
TRAINING_RESIDUAL = 12e-12
DRIFT = 3e-12
RANDOM_JITTER_RMS = 0.5e-12
REFERENCE_ERROR = 14e-3
SUPPLY_NOISE = 30e-3
RANDOM_NOISE_RMS = 1e-3
# random jitter and noise enter the budgets at 14 times their rms
RANDOM_SPAN = 14
OFFSET_SIGMAS = 3


def _finite(value, name):
    if value is None or isinstance(value, bool):
        raise ValueError(f"{name} is missing")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def offset_spread(offsets):
    """Systematic part and sigma of the sampler offsets from the mismatch loop."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise ValueError("at least three finite sampler offsets are needed")
    return float(values.mean()), float(values.std(ddof=1))


def timing_items(aperture, duty_error, supply_jitter):
    """Timing budget, each item the eye width that it takes, in seconds."""
    return {
        "aperture": abs(_finite(aperture, "aperture")),
        "duty_cycle": abs(_finite(duty_error, "duty-cycle error")),
        "training_residual": TRAINING_RESIDUAL,
        "drift": DRIFT,
        "supply_jitter": abs(_finite(supply_jitter, "supply jitter")),
        "random_jitter": RANDOM_SPAN * RANDOM_JITTER_RMS,
    }


def voltage_items(offset_mean, offset_sigma, sensitivity):
    """Voltage budget, each item the eye height that it takes, in volts. The sampler threshold moves by
    the offset's mean plus three sigma either way, and must be exceeded by the sensitivity either way."""
    mean = abs(_finite(offset_mean, "offset mean"))
    sigma = _finite(offset_sigma, "offset sigma")
    if sigma < 0:
        raise ValueError("offset sigma is negative")
    return {
        "offset": 2 * (mean + OFFSET_SIGMAS * sigma),
        "reference": REFERENCE_ERROR,
        "sensitivity": 2 * abs(_finite(sensitivity, "sensitivity")),
        "supply_noise": SUPPLY_NOISE,
        "random_noise": RANDOM_SPAN * RANDOM_NOISE_RMS,
    }


def timing_margin(eye_width, items, ui):
    """Margin in UI: the peak-distortion eye width less every timing item."""
    return (_finite(eye_width, "eye width") - sum(items.values())) / _finite(ui, "unit interval")


def voltage_margin(eye_height, items):
    """Margin in volts: the eye height about the reference at the sampling point less every item."""
    return _finite(eye_height, "eye height") - sum(items.values())
