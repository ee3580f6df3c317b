import numpy as np

from measure import eye as measured_eye

from .pulses import Pulses


def _bits(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{name} must be a non-empty sequence of 0 and 1")
    return bits.astype(float)


def _streams(pulses, victim_bits, neighbour_bits):
    victim = _bits(victim_bits, "victim bits")
    if neighbour_bits is None or len(neighbour_bits) != len(pulses.neighbours):
        raise ValueError(f"{len(pulses.neighbours)} neighbour bit streams are needed")
    streams = [victim] + [_bits(bits, "neighbour bits") for bits in neighbour_bits]
    if any(stream.size != victim.size for stream in streams):
        raise ValueError("every line needs as many bits as the victim")
    return streams


def waveform(pulses: Pulses, victim_bits, neighbour_bits, launch):
    """Sampler input by superposition: bit n of every line is launched at launch + n UI.

    Returns (t, v) on the pulse grid, from the first launch to the end of the last pulse.
    """
    streams = _streams(pulses, victim_bits, neighbour_bits)
    per_ui = pulses.samples_per_ui
    count = streams[0].size
    train_length = (count - 1) * per_ui + 1
    v = np.full(train_length + pulses.victim.size - 1, float(pulses.low))
    for bits, pulse in zip(streams, pulses.lines()):
        train = np.zeros(train_length)
        train[::per_ui] = bits
        v += _convolve(train, pulse)
    t = launch + pulses.start + pulses.step * np.arange(v.size)
    return t, v


def _convolve(a, b):
    size = a.size + b.size - 1
    length = 1 << (size - 1).bit_length()
    return np.fft.irfft(np.fft.rfft(a, length) * np.fft.rfft(b, length), length)[:size]


def sampling_margin(pulses: Pulses, victim_bits, neighbour_bits, launch, clock_edges, reference):
    """Least time from a sampler clock edge to the nearer crossing of the reference at the sampler input,
    on the superposed waveform of the very bits sent, as the lane measures it on transistors."""
    t, v = waveform(pulses, victim_bits, neighbour_bits, launch)
    return measured_eye.sampling_margin(t, v, reference, clock_edges)


def _cursor_sum(bits, weights, first):
    """sum over m of weights[m - first] * bits[n - m] for every n, bits outside the stream being 0."""
    full = np.convolve(bits, weights)
    index = np.arange(bits.size) - first
    valid = (index >= 0) & (index < full.size)
    result = np.zeros(bits.size)
    result[valid] = full[index[valid]]
    return result


def sample_levels(pulses: Pulses, streams, phase, jitter):
    """Sampler input for every bit n, sampled at launch + n UI + phase + jitter[n]: the cursor sums at
    the phase, and their slope times the jitter."""
    first = int(np.ceil((pulses.start - phase) / pulses.ui))
    last = int(np.floor((pulses.times[-1] - phase) / pulses.ui))
    offsets = phase + pulses.ui * np.arange(first, last + 1)
    levels = np.full(streams[0].size, float(pulses.low))
    for bits, pulse in zip(streams, pulses.lines()):
        levels += _cursor_sum(bits, pulses.at(pulse, offsets), first)
        slope = np.gradient(pulse, pulses.step)
        levels += _cursor_sum(bits, pulses.at(slope, offsets), first) * jitter
    return levels


def error_count(pulses: Pulses, victim_bits, neighbour_bits, phase, reference, offsets=(0.0, 0.0),
                duty_error=0.0, jitter_rms=0.0, noise_rms=0.0, seed=1):
    """Errors of the two samplers on a long pattern. Even bits go to the rising-edge sampler and odd bits
    to the falling-edge one, which samples duty_error later and has the second offset. Jitter and noise
    are Gaussian from a fixed seed."""
    streams = _streams(pulses, victim_bits, neighbour_bits)
    count = streams[0].size
    rng = np.random.default_rng(seed)
    odd = np.arange(count) % 2 == 1
    jitter = rng.normal(0.0, jitter_rms, count)
    levels = np.where(odd, sample_levels(pulses, streams, phase + duty_error, jitter),
                      sample_levels(pulses, streams, phase, jitter))
    levels += rng.normal(0.0, noise_rms, count)
    thresholds = reference + np.where(odd, offsets[1], offsets[0])
    decided = (levels > thresholds).astype(float)
    return int(np.count_nonzero(decided != streams[0])), count
