import numpy as np

from .wave import MeasureError

MINIMUM_SEGMENTS = 4


def power_spectrum(time, signal, segment):
    """One-sided power spectral density by Welch's method, Hann window, half overlap.

    The record must be uniformly sampled and hold at least MINIMUM_SEGMENTS segments of
    the given number of samples.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("time and signal differ in shape")
    if time.size < 2:
        raise MeasureError(f"record of {time.size} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("record holds nan or inf")
    steps = np.diff(time)
    step = np.median(steps)
    if step <= 0 or steps.max() - steps.min() > 1e-6 * step:
        raise MeasureError("record is not uniformly sampled")

    hop = segment // 2
    count = (signal.size - segment) // hop + 1 if signal.size >= segment else 0
    if count < MINIMUM_SEGMENTS:
        raise MeasureError(f"record of {signal.size} samples holds {count} segments of {segment}, "
                           f"fewer than {MINIMUM_SEGMENTS}")

    window = np.hanning(segment)
    scale = 1 / (np.sum(window ** 2) / step)
    density = np.zeros(segment // 2 + 1)
    for index in range(count):
        piece = signal[index * hop:index * hop + segment]
        density += np.abs(np.fft.rfft(piece * window)) ** 2
    density *= scale / count
    density[1:-1] *= 2
    return np.fft.rfftfreq(segment, step), density


def occupied_bandwidth(frequencies, density, fraction=0.99):
    """Band that holds fraction of the power, with equal shares left out below and above.

    Returns (bandwidth, lower edge, upper edge) in the unit of frequencies.
    """
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction {fraction} outside 0 to 1")
    cumulative = np.cumsum(density)
    total = cumulative[-1]
    if not total > 0:
        raise MeasureError("the record holds no power")
    share = cumulative / total
    tail = (1 - fraction) / 2
    lower = frequencies[np.searchsorted(share, tail)]
    upper = frequencies[min(np.searchsorted(share, 1 - tail), frequencies.size - 1)]
    return upper - lower, lower, upper


def record_bandwidth(time, signal, fraction=0.99, segment=65536, highest=None):
    """Occupied bandwidth of a record, over the spectrum below highest where it is given."""
    frequencies, density = power_spectrum(time, signal, segment)
    if highest is not None:
        inside = frequencies <= highest
        frequencies, density = frequencies[inside], density[inside]
    return occupied_bandwidth(frequencies, density, fraction)


def harmonic_dbc(time, signal, frequency, start, stop, order=2):
    """Level of a harmonic against the fundamental, over whole periods in [start, stop]."""
    periods = np.floor((stop - start) * frequency)
    if periods < 4:
        raise MeasureError(f"{periods:.0f} carrier periods between {start * 1e9:.4g} and "
                           f"{stop * 1e9:.4g} ns")
    inside = (time >= start) & (time < start + periods / frequency)
    piece = signal[inside] - signal[inside].mean()
    moment = time[inside]

    def tone(harmonic):
        return np.abs(np.sum(piece * np.exp(-2j * np.pi * harmonic * frequency * moment)))

    return 20 * np.log10(tone(order) / tone(1))
