import os

import numpy as np

from .cli import report, run_directory
from .envelope import carrier_frequency, interpolate_crossing, window_mean
from .wave import MeasureError, read_wrdata

# the tap is judged once the carrier has settled, and off over the whole burst; a skipped or
# extra edge over the window moves the frequency by several percent
WINDOW = (25e-9, 63e-9)
BURST = (5e-9, 65e-9)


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


def main():
    def measure():
        folder = run_directory()
        supply = os.environ.get("SIGNOFF_VDD")
        if not supply:
            raise MeasureError("SIGNOFF_VDD is not set")
        off = read_wrdata(folder / "tap_off.txt")
        on = read_wrdata(folder / "tap_on.txt")
        level = float(supply) / 2

        rising, falling = logic_crossings(off.time, off.column("v(tap)"), level, *BURST)
        carrier = carrier_frequency(on.time, on.column("v(rf_out)"), *WINDOW)
        if not np.isfinite(carrier):
            raise on.error("no carrier at rf_out")
        try:
            frequency, duty, swing = square_wave(on.time, on.column("v(tap)"), level, *WINDOW)
        except MeasureError as error:
            raise on.error(error) from None
        current = (window_mean(on.time, -on.column("i(vdd)"), *WINDOW)
                   - window_mean(off.time, -off.column("i(vdd)"), *WINDOW))
        return [("edges_off", len(rising) + len(falling)),
                ("f_error_pct", 100 * abs(frequency / carrier - 1)),
                ("duty_pct", duty),
                ("swing_v", swing),
                ("supply_ua", current * 1e6)]

    report(measure)


if __name__ == "__main__":
    main()
