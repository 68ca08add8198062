import os
import sys

import numpy as np

from .cli import report, run_directory
from .device_voltage import device_peaks, worst_device
from .envelope import carrier_frequency, interpolate_crossing, window_mean
from .wave import MeasureError, read_wrdata

# the settled figures come from the last WINDOW_LENGTH of each record, ending END_MARGIN before
# its end. A skipped or extra edge over the window moves the frequency by several percent.
WINDOW_LENGTH = 38e-9
END_MARGIN = 2e-9

# a tap period counts as settled when it is within PERIOD_TOLERANCE of the carrier's and each of
# its high and low phases lies within the prescaler's duty limits
PERIOD_TOLERANCE = 0.02
PHASE_LIMITS = (0.35, 0.65)

# squarer terminals without the wells, since the oxide and channel ratings judge gate, drain and source
SQUARER = {
    "p_square": {"gate": "gate", "drain": "square", "source": "head"},
    "n_square": {"gate": "gate", "drain": "square", "source": "vss"},
}
SQUARER_PAIRS = (("gate", "source"), ("gate", "drain"), ("drain", "source"))
SQUARER_COLUMNS = {"gate": "v(xdut.xtap.gate)", "square": "v(xdut.xtap.square)", "head": "v(xdut.xtap.head)"}


def logic_crossings(time, signal, level, start, stop):
    """Rising and falling crossings of level in [start, stop]."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    above = signal[inside] > level
    rising = [interpolate_crossing(time, signal, inside[index], level)
              for index in np.flatnonzero(~above[:-1] & above[1:])]
    falling = [interpolate_crossing(time, signal, inside[index], level)
               for index in np.flatnonzero(above[:-1] & ~above[1:])]
    return rising, falling


def square_wave(time, signal, level, start, stop):
    """Frequency, duty cycle in percent and swing of a logic signal over whole periods."""
    rising, falling = logic_crossings(time, signal, level, start, stop)
    if len(rising) < 5:
        raise MeasureError(f"{len(rising)} rising edges between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    period = np.polyfit(np.arange(len(rising)), rising, 1)[0]
    highs = [next(fall for fall in falling if fall > rise) - rise
             for rise in rising[:-1] if any(fall > rise for fall in falling)]
    inside = (time >= start) & (time <= stop)
    return 1 / period, 100 * np.mean(highs) / period, signal[inside].max() - signal[inside].min()


def period_settled(rise, fall, next_rise, period):
    if abs(next_rise - rise - period) > PERIOD_TOLERANCE * period:
        return False
    low, high = PHASE_LIMITS[0] * period, PHASE_LIMITS[1] * period
    return low <= fall - rise <= high and low <= next_rise - fall <= high


def settled_edge(rising, falling, period, latest, stop):
    """First rising edge from which every period up to stop is settled against period.

    Raises MeasureError when that edge comes after latest, or when the signal stops toggling
    before stop.
    """
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.size < 2:
        raise MeasureError(f"{rising.size} rising edges, too few to judge settling")
    if stop - rising[-1] > (1 + PERIOD_TOLERANCE) * period:
        raise MeasureError(f"the last rising edge is at {rising[-1] * 1e9:.4g} ns, "
                           f"{(stop - rising[-1]) * 1e9:.4g} ns before the record ends")

    settled = []
    for rise, next_rise in zip(rising[:-1], rising[1:]):
        falls = falling[(falling > rise) & (falling < next_rise)]
        settled.append(falls.size == 1 and period_settled(rise, falls[0], next_rise, period))
    unsettled = np.flatnonzero(~np.array(settled))
    edge = rising[0] if unsettled.size == 0 else rising[unsettled[-1] + 1]
    if edge > latest:
        raise MeasureError(f"not settled by {latest * 1e9:.4g} ns (last unsettled period "
                           f"ends at {edge * 1e9:.4g} ns)")
    return edge


def squarer_peak(records):
    """Largest squarer device voltage over every record, as (device, peak, pair)."""
    worst = None
    for record in records:
        nets = {net: record.column(column) for net, column in SQUARER_COLUMNS.items()}
        try:
            found = worst_device(device_peaks(nets, SQUARER, SQUARER_PAIRS))
        except MeasureError as error:
            raise record.error(error) from None
        if worst is None or found[1] > worst[1]:
            worst = found
    return worst


def main():
    def measure():
        folder = run_directory()
        supply = os.environ.get("SIGNOFF_VDD")
        if not supply:
            raise MeasureError("SIGNOFF_VDD is not set")
        off = read_wrdata(folder / "tap_off.txt")
        on = read_wrdata(folder / "tap_on.txt")
        level = float(supply) / 2
        stop = on.time[-1]
        window = (stop - END_MARGIN - WINDOW_LENGTH, stop - END_MARGIN)

        # off
        rising, falling = logic_crossings(off.time, off.column("v(tap)"), level, off.time[0], off.time[-1])

        # settled
        carrier = carrier_frequency(on.time, on.column("v(rf_out)"), *window)
        if not np.isfinite(carrier):
            raise on.error("no carrier at rf_out")
        tap = on.column("v(tap)")
        try:
            frequency, duty, swing = square_wave(on.time, tap, level, *window)
        except MeasureError as error:
            raise on.error(error) from None
        current = (window_mean(on.time, -on.column("i(vdd)"), *window)
                   - window_mean(off.time, -off.column("i(vdd)"), *window))

        # start-up from the tap_en edge
        enable, _ = logic_crossings(on.time, on.column("v(tap_en)"), level, on.time[0], stop)
        if not enable:
            raise on.error("tap_en never rises")
        try:
            edge = settled_edge(*logic_crossings(on.time, tap, level, enable[0], stop),
                                1 / carrier, window[0], stop)
        except MeasureError as error:
            raise on.error(error) from None

        device, peak, (first, second) = squarer_peak([off, on])
        print(f"largest squarer voltage: {device}, {first} to {second}, {peak:.4g} V", file=sys.stderr)
        return [("edges_off", len(rising) + len(falling)),
                ("t_start_ns", (edge - enable[0]) * 1e9),
                ("f_error_pct", 100 * abs(frequency / carrier - 1)),
                ("duty_pct", duty),
                ("swing_v", swing),
                ("supply_ua", current * 1e6),
                ("v_device_peak_v", peak)]

    report(measure)


if __name__ == "__main__":
    main()
