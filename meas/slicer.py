import numpy as np

from .wave import MeasureError

PHASES = 40
# phases run from a quarter bit after each bit's data edge to a quarter bit past its end,
# because the envelope lags the data by up to the start-up time
EARLIEST_PHASE = 0.25


def split_classes(samples):
    """Threshold between two classes, iterated to the midpoint of the class means."""
    threshold = 0.5 * (samples.min() + samples.max())
    for _ in range(100):
        high = samples > threshold
        if high.all() or not high.any():
            break
        updated = 0.5 * (samples[high].mean() + samples[~high].mean())
        if updated == threshold:
            break
        threshold = updated
    return threshold


def eye(samples):
    """Decisions, decision threshold and opening for one sampling phase."""
    threshold = split_classes(samples)
    ones = samples > threshold
    if ones.all() or not ones.any():
        return ones, threshold, -np.inf
    highest_zero = samples[~ones].max()
    lowest_one = samples[ones].min()
    return ones, 0.5 * (highest_zero + lowest_one), lowest_one - highest_zero


def slice_envelope(time, envelope, start, rate, count, end=None):
    """Decide count bits from the envelope at the phase of the widest eye.

    The transmitted bits play no part here. Returns the decisions, the phase in bits,
    the threshold, the opening and the mean of the ones. The envelope must be valid up to
    end (default: the last sample) at every phase.
    """
    end = time[-1] if end is None else end
    phases = EARLIEST_PHASE + np.arange(PHASES) / PHASES
    last_sample = start + (count - 1 + phases[-1]) / rate
    if last_sample > end:
        held = int(np.floor((end - start) * rate - phases[-1])) + 1
        raise MeasureError(f"record ends at {time[-1] * 1e9:.4g} ns and holds {max(held, 0)} "
                           f"of {count} bits")

    best = None
    for phase in phases:
        samples = np.interp(start + (np.arange(count) + phase) / rate, time, envelope)
        ones, threshold, opening = eye(samples)
        if best is None or opening > best["opening"]:
            mean_one = samples[ones].mean() if ones.any() else 0.0
            best = {"decisions": ones.astype(np.int8), "phase": phase, "threshold": threshold,
                    "opening": opening, "mean_one": mean_one}
    return best


def count_errors(decisions, bits):
    if len(decisions) < len(bits):
        raise MeasureError(f"{len(decisions)} decisions for {len(bits)} bits sent")
    return int(np.count_nonzero(np.asarray(decisions[:len(bits)]) != np.asarray(bits)))
