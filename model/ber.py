import math

from .budget import RANDOM_JITTER_RMS, RANDOM_NOISE_RMS, RANDOM_SPAN


def log10_q(x):
    """log10 of the Gaussian tail Q(x), accurate far into the tail."""
    if x < 30:
        return math.log10(0.5 * math.erfc(x / math.sqrt(2)))
    series = 1 - 1 / x ** 2 + 3 / x ** 4 - 15 / x ** 6
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def estimate_log10(timing_margin_s, voltage_margin_v):
    """Bit error rate estimate, as log10, from Gaussian jitter and noise of the assumed rms.

    The random items are given back to the margins, and half of each margin is the distance from the
    sampling point to the nearer edge of the budgeted eye. Each of the two tails is counted once.
    """
    jitter_room = (timing_margin_s + RANDOM_SPAN * RANDOM_JITTER_RMS) / 2
    noise_room = (voltage_margin_v + RANDOM_SPAN * RANDOM_NOISE_RMS) / 2
    if jitter_room <= 0 or noise_room <= 0:
        return 0.0
    terms = [log10_q(jitter_room / RANDOM_JITTER_RMS), log10_q(noise_room / RANDOM_NOISE_RMS)]
    top = max(terms)
    return top + math.log10(sum(10 ** (term - top) for term in terms))
