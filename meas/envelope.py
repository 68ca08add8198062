import numpy as np

from .wave import MeasureError

SETTLED_LENGTH = 20e-9
# the settled window ends this far before the carrier stops, so no averaging period reaches the decay
BURST_MARGIN = 2e-9
MINIMUM_PERIODS = 4


def carrier_frequency(time, signal, start, stop):
    """Carrier frequency from rising zero crossings in [start, stop], or nan if too few."""
    inside = (time >= start) & (time <= stop)
    window_time = time[inside]
    window_signal = signal[inside] - signal[inside].mean()
    rising = np.flatnonzero((window_signal[:-1] < 0) & (window_signal[1:] >= 0))
    if rising.size < MINIMUM_PERIODS + 1:
        return float("nan")

    before = window_signal[rising]
    after = window_signal[rising + 1]
    crossings = window_time[rising] - before * (window_time[rising + 1] - window_time[rising]) / (after - before)
    period = np.polyfit(np.arange(crossings.size), crossings, 1)[0]
    return 1.0 / period


def spectral_peak(time, signal, low=100e6, high=2e9):
    step = time[1] - time[0]
    spectrum = np.abs(np.fft.rfft((signal - signal.mean()) * np.hanning(signal.size)))
    frequencies = np.fft.rfftfreq(signal.size, step)
    band = np.flatnonzero((frequencies >= low) & (frequencies <= high))
    if band.size < 3:
        raise MeasureError(f"record of {(time[-1] - time[0]) * 1e9:.3g} ns is too short for a spectrum")
    peak = band[np.argmax(spectrum[band])]
    if peak in (band[0], band[-1]):
        return frequencies[peak]

    # parabolic interpolation on the log magnitude
    left, centre, right = np.log(spectrum[peak - 1:peak + 2] + 1e-300)
    offset = 0.5 * (left - right) / (left - 2 * centre + right)
    return frequencies[peak] + offset * (frequencies[1] - frequencies[0])


def envelope(time, signal, frequency):
    """Twice the magnitude of the complex baseband at frequency, averaged over one period.

    The averaging period is centred on each sample. Within half a period of either end of
    the record the nearest complete average is repeated.
    """
    period = 1.0 / frequency
    if time[-1] - time[0] <= period:
        raise MeasureError(f"record shorter than one carrier period ({period * 1e9:.3g} ns)")
    baseband = signal * np.exp(-2j * np.pi * frequency * time)
    integral = np.concatenate(([0], np.cumsum(0.5 * (baseband[1:] + baseband[:-1]) * np.diff(time))))

    centre = np.clip(time, time[0] + period / 2, time[-1] - period / 2)
    upper = np.interp(centre + period / 2, time, integral)
    lower = np.interp(centre - period / 2, time, integral)
    return 2 * np.abs(upper - lower) / period


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no samples between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return values[inside].mean()


def settled_window(time, signal):
    """Last SETTLED_LENGTH of the longest burst, found without a data column, or None."""
    rough = envelope(time, signal, spectral_peak(time, signal))
    peak = rough.max()
    if peak <= 0:
        return None

    above = np.concatenate(([False], rough > peak / 2, [False])).astype(int)
    change = np.diff(above)
    starts = np.flatnonzero(change == 1)
    stops = np.flatnonzero(change == -1) - 1
    longest = np.argmax(stops - starts)
    stop = time[stops[longest]] - BURST_MARGIN
    start = max(time[starts[longest]], stop - SETTLED_LENGTH)
    if stop <= start:
        return None
    return start, stop


def data_edges(time, data):
    """50% crossings of a logic signal, as (rising, falling) lists of times.

    A 40% to 60% hysteresis keeps ringing near the threshold from adding edges.
    """
    low = data.min()
    swing = data.max() - low
    if swing <= 0:
        raise MeasureError("the data signal never switches")
    middle = low + 0.5 * swing
    state = np.where(data > low + 0.6 * swing, 1, np.where(data < low + 0.4 * swing, -1, 0))
    known = np.flatnonzero(state)
    changes = np.flatnonzero(np.diff(state[known]) != 0)

    rising, falling = [], []
    for change in changes:
        first, last = known[change], known[change + 1]
        segment = data[first:last + 1] - middle
        index = first + np.flatnonzero(np.sign(segment[:-1]) != np.sign(segment[1:]))[0]
        crossing = interpolate_crossing(time, data, index, middle)
        (rising if state[last] > 0 else falling).append(crossing)
    return rising, falling


def interpolate_crossing(time, values, index, level):
    before, after = values[index], values[index + 1]
    if after == before:
        return time[index]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def first_reaching(time, values, level, start, stop):
    """First time in [start, stop] at which values reach level, or None."""
    first = np.searchsorted(time, start)
    last = np.searchsorted(time, stop, side="right")
    reached = np.flatnonzero(values[first:last] >= level)
    if reached.size == 0:
        return None
    if reached[0] == 0:
        return start
    index = first + reached[0]
    return max(start, interpolate_crossing(time, values, index - 1, level))


def last_above(time, values, level, start, stop):
    """Last time in [start, stop] at which values exceed level.

    Returns start when nothing exceeds it, and raises when values are still above
    level at stop.
    """
    first = np.searchsorted(time, start)
    last = np.searchsorted(time, stop, side="right") - 1
    if values[last] > level:
        raise MeasureError(f"envelope still above {level:.4g} V at {time[last] * 1e9:.4g} ns")
    above = np.flatnonzero(values[first:last + 1] > level)
    if above.size == 0:
        return start
    index = first + above[-1]
    return max(start, interpolate_crossing(time, values, index, level))
