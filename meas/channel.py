import argparse

import numpy as np

from .cli import report, run_directory
from .envelope import carrier_frequency, envelope, settled_window, window_mean
from .wave import read_wrdata

TARGET = 450e6
CODES = 8
UNTRIMMED_CODE = 4
RUNNING_AMPLITUDE = 0.1
RUNNING_BAND = (300e6, 600e6)


def measure_carrier(time, rf_out):
    """Settled amplitude and frequency of the longest burst; (0, nan) when there is none."""
    window = settled_window(time, rf_out)
    if window is None:
        return 0.0, float("nan")
    frequency = carrier_frequency(time, rf_out, *window)
    if not np.isfinite(frequency):
        return 0.0, frequency
    return window_mean(time, envelope(time, rf_out, frequency), *window), frequency


def is_running(amplitude, frequency):
    return bool(amplitude >= RUNNING_AMPLITUDE and RUNNING_BAND[0] <= frequency <= RUNNING_BAND[1])


def error_pct(frequency):
    return abs(frequency - TARGET) / TARGET * 100


def best_code(frequencies, running):
    """Running code closest to the target, or None. Ties go to the lower code."""
    candidates = [code for code in range(len(frequencies)) if running[code]]
    if not candidates:
        return None
    return min(candidates, key=lambda code: error_pct(frequencies[code]))


def largest_step(frequencies):
    return max(abs(frequencies[code + 1] - frequencies[code]) / frequencies[code] * 100
               for code in range(len(frequencies) - 1))


def channel_figures(frequencies, running, repeat=None):
    """Figures in print order from per-code frequencies in Hz.

    repeat is the frequency of the second code 100 record, or None when it is not running.
    """
    figures = [("codes_running", int(sum(running)))]
    best = best_code(frequencies, running)
    if best is not None:
        figures.append(("error_pct", error_pct(frequencies[best])))
    if all(running):
        figures.append(("step_pct", largest_step(frequencies)))
    if running[UNTRIMMED_CODE]:
        figures.append(("f_untrimmed_mhz", frequencies[UNTRIMMED_CODE] / 1e6))
    if best is not None:
        figures.append(("best_code", best))
    for code in range(len(frequencies)):
        if running[code]:
            figures.append((f"f_code{code}_mhz", frequencies[code] / 1e6))
    if repeat is not None and running[UNTRIMMED_CODE]:
        untrimmed = frequencies[UNTRIMMED_CODE]
        figures.append(("repeat_pct", abs(repeat - untrimmed) / untrimmed * 100))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.channel")
    parser.add_argument("--out", default="v(rf_out)")
    parser.add_argument("--on", type=float, default=60e-9,
                        help="carrier-on time, s; a shorter record is taken as truncated")
    options = parser.parse_args(argv)

    def measure_file(name):
        wave = read_wrdata(run_directory() / name)
        if wave.time[-1] - wave.time[0] < options.on:
            raise wave.error(f"record spans {(wave.time[-1] - wave.time[0]) * 1e9:.4g} ns, "
                             f"less than the {options.on * 1e9:.4g} ns carrier-on time")
        amplitude, frequency = measure_carrier(wave.time, wave.column(options.out))
        return frequency, is_running(amplitude, frequency)

    def measure():
        results = [measure_file(f"channel_code{code}.txt") for code in range(CODES)]
        frequencies = [frequency for frequency, _ in results]
        running = [state for _, state in results]
        repeat, repeat_running = measure_file("channel_repeat.txt")
        return channel_figures(frequencies, running, repeat if repeat_running else None)

    report(measure)


if __name__ == "__main__":
    main()
