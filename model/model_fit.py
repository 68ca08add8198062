import numpy as np

from meas.envelope import first_reaching, interpolate_crossing, window_mean
from meas.wave import MeasureError

# growth is fitted between these fractions of the settled amplitude, above the kick's own
# transient and up to the 90% that start-up is timed at
GROWTH_BAND = (0.25, 0.9)
# decay is fitted from half the amplitude down to 30 dB below it
DECAY_BAND = (0.5, 0.0316)
# the match lag is searched over this range, in seconds
LAG_RANGE = (10e-12, 5e-9)


def crossing(time, values, level, start, rising):
    """First crossing of level in the given direction after start."""
    first = np.searchsorted(time, start)
    segment = values[first:] - level
    if rising:
        found = np.flatnonzero((segment[:-1] < 0) & (segment[1:] >= 0))
    else:
        found = np.flatnonzero((segment[:-1] > 0) & (segment[1:] <= 0))
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.4g} after {start * 1e9:.4g} ns")
    return interpolate_crossing(time, values, first + found[0], level)


def switch_times(time, on, on_b, supply, after):
    """Times at which the switches close and open after a given time.

    Each is the mean of the on and on_b mid-supply crossings, since the header and
    the footer turn together.
    """
    middle = supply / 2
    closed = 0.5 * (crossing(time, on, middle, after, True) + crossing(time, on_b, middle, after, False))
    opened = 0.5 * (crossing(time, on, middle, closed, False) + crossing(time, on_b, middle, closed, True))
    return closed, opened


def edge_charge(time, current, edges, leakage, length=3e-9):
    """Mean charge drawn per edge above leakage, over length after each edge."""
    charges = []
    for edge in edges:
        inside = (time >= edge - 0.1e-9) & (time <= edge + length)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no supply record after the edge at {edge * 1e9:.4g} ns")
        charges.append(np.trapezoid(current[inside] - leakage, time[inside]))
    return float(np.mean(charges))


def fit_growth(time, amplitude_envelope, settled, closed):
    """Kick a0 and growth rate sigma of the saturating law after the switches close.

    With a(t)^2 = A^2 / (1 + (A^2 / a0^2 - 1) exp(-2 sigma (t - closed))), the quantity
    ln(a^2 / (A^2 - a^2)) is a straight line of slope 2 sigma, whose value at closed gives a0.
    """
    low, high = (fraction * settled for fraction in GROWTH_BAND)
    top = first_reaching(time, amplitude_envelope, high, closed, time[-1])
    if top is None:
        raise MeasureError(f"the envelope never reaches {GROWTH_BAND[1]:.0%} of {settled:.4g} V")
    inside = (time >= closed) & (time <= top) & (amplitude_envelope >= low)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"too few samples between {GROWTH_BAND[0]:.0%} and {GROWTH_BAND[1]:.0%} "
                           "of the settled amplitude to fit the growth")
    squared = amplitude_envelope[inside] ** 2
    line = np.log(squared / (settled ** 2 - squared))
    slope, intercept = np.polyfit(time[inside] - closed, line, 1)
    if slope <= 0:
        raise MeasureError("the envelope does not grow after the switches close")
    kick = settled / np.sqrt(1 + np.exp(-intercept))
    return kick, slope / 2


def fit_decay(time, amplitude_envelope, settled, opened):
    """Time constant of the decay after the switches open, and the delay of its start.

    The delay runs from opened to where the fitted exponential equals the settled amplitude.
    """
    high, low = (fraction * settled for fraction in DECAY_BAND)
    first = np.searchsorted(time, opened)
    below_high = np.flatnonzero(amplitude_envelope[first:] <= high)
    below_low = np.flatnonzero(amplitude_envelope[first:] <= low)
    if below_high.size == 0 or below_low.size == 0:
        raise MeasureError(f"the envelope does not fall 30 dB after {opened * 1e9:.4g} ns")
    start, stop = first + below_high[0], first + below_low[0]
    if stop - start < 3:
        raise MeasureError("too few samples to fit the decay")
    slope, intercept = np.polyfit(time[start:stop + 1], np.log(amplitude_envelope[start:stop + 1]), 1)
    if slope >= 0:
        raise MeasureError("the envelope does not decay after the switches open")
    onset = (np.log(settled) - intercept) / slope
    return -1 / slope, onset - opened


def first_order_lag(time, drive, lag):
    """y' = (drive - y) / lag, exact for a drive held over each step."""
    response = np.empty_like(drive)
    response[0] = drive[0]
    factors = 1 - np.exp(-np.diff(time) / lag)
    for index, factor in enumerate(factors, start=1):
        response[index] = response[index - 1] + (drive[index - 1] - response[index - 1]) * factor
    return response


def fit_lag(time, tank_envelope, output_envelope, gain, start, stop):
    """Time constant of the first-order lag from gain times the tank envelope to the output."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise MeasureError("too few samples to fit the match lag")

    def misfit(lag):
        response = first_order_lag(time, gain * tank_envelope, lag)
        return np.sqrt(np.mean((response[inside] - output_envelope[inside]) ** 2))

    candidates = np.geomspace(*LAG_RANGE, 60)
    errors = [misfit(lag) for lag in candidates]
    best = int(np.argmin(errors))
    # a best fit at the floor is a lag shorter than the record resolves, and the floor stands
    # for it, while one at the ceiling means that the output does not follow the tank
    if best == 0:
        return candidates[0]
    if best == len(candidates) - 1:
        raise MeasureError(f"the match lag lies at the end of the searched range "
                           f"({candidates[best] * 1e9:.3g} ns)")
    low, high = candidates[best - 1], candidates[best + 1]
    for _ in range(40):
        left, right = low + (high - low) * 0.382, low + (high - low) * 0.618
        if misfit(left) < misfit(right):
            high = right
        else:
            low = left
    return 0.5 * (low + high)


def settled_amplitude(time, amplitude_envelope, stop, length=20e-9):
    return window_mean(time, amplitude_envelope, stop - length, stop)


def period_mean(time, values, frequency):
    """Mean over one carrier period centred on each sample, which removes the carrier."""
    width = max(1, int(round(1 / (frequency * (time[1] - time[0])))))
    kernel = np.ones(width) / width
    padded = np.concatenate((np.full(width, values[0]), values, np.full(width, values[-1])))
    return np.convolve(padded, kernel, mode="same")[width:-width]


def recovery_time(first, second, idle, interval):
    """Time constant of an exponential approach to idle that moves first to second in interval.

    A level that does not move toward idle has no finite time constant, and gives inf.
    """
    ratio = (second - idle) / (first - idle)
    if not 0 < ratio < 1:
        return float("inf")
    return -interval / np.log(ratio)
