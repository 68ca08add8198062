import argparse
import sys

import numpy as np

from .cli import report, run_directory
from .envelope import (SETTLED_LENGTH, carrier_frequency, data_edges, envelope, first_reaching,
                       last_above, window_mean)
from .wave import MeasureError, read_wrdata

ON_FRACTION = 0.9
OFF_RATIO = 10 ** (30 / 20)
LOAD_OHMS = 50.0
# below this the oscillator has not started, and t_on would be timed on numerical noise
MINIMUM_AMPLITUDE = 0.01
PULSES = 4


def data_pulses(time, data):
    rising, falling = data_edges(time, data)
    if not rising:
        raise MeasureError("no rising data edge")
    if falling and falling[0] < rising[0]:
        raise MeasureError(f"data starts high (falls at {falling[0] * 1e9:.4g} ns)")
    if len(falling) < len(rising):
        raise MeasureError(f"record ends at {time[-1] * 1e9:.4g} ns with data high")
    return list(zip(rising, falling))


def measure_keying(time, rf_out, data, tanks=None, output=None):
    """Start-up and decay of each data pulse.

    Returns the carrier frequency, one dictionary per pulse (rise, fall, amplitude, t_on,
    t_off, window) and the tank amplitudes over the first pulse's settled window. An
    envelope given as output is used as it is, in place of the one measured from rf_out.
    """
    pulses = data_pulses(time, data)

    # carrier from the first pulse
    first_fall = pulses[0][1]
    frequency = carrier_frequency(time, rf_out, first_fall - SETTLED_LENGTH, first_fall)
    if not np.isfinite(frequency):
        raise MeasureError(f"no carrier before the data edge at {first_fall * 1e9:.4g} ns")
    half_period = 0.5 / frequency
    if output is None:
        output = envelope(time, rf_out, frequency)

    bursts = []
    for index, (rise, fall) in enumerate(pulses):
        if fall - rise < SETTLED_LENGTH + 2 * half_period:
            raise MeasureError(f"the one at {rise * 1e9:.4g} ns lasts only {(fall - rise) * 1e9:.3g} ns")

        # settled amplitude
        window = (fall - SETTLED_LENGTH, fall - half_period)
        amplitude = window_mean(time, output, *window)
        if amplitude < MINIMUM_AMPLITUDE:
            raise MeasureError(f"no carrier: settled amplitude {amplitude * 1e3:.3g} mV "
                               f"before {fall * 1e9:.4g} ns")

        # start-up
        reached = first_reaching(time, output, ON_FRACTION * amplitude, rise, fall)
        if reached is None:
            raise MeasureError(f"envelope never reaches 90% after the edge at {rise * 1e9:.4g} ns")

        # decay, stopping short of the next burst
        if index + 1 < len(pulses):
            limit = pulses[index + 1][0] - half_period
        else:
            limit = time[-1]
        gone = last_above(time, output, amplitude / OFF_RATIO, fall, limit)

        bursts.append({"rise": rise, "fall": fall, "amplitude": amplitude,
                       "t_on": reached - rise, "t_off": gone - fall, "window": window})

    tank_amplitudes = {}
    for name, signal in (tanks or {}).items():
        tank_amplitudes[name] = window_mean(time, envelope(time, signal, frequency), *bursts[0]["window"])
    return frequency, bursts, tank_amplitudes


def power_dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / (2 * LOAD_OHMS) / 1e-3)


def keying_figures(bursts, tanks):
    figures = [
        ("t_on_ns", max(burst["t_on"] for burst in bursts) * 1e9),
        ("t_off_ns", max(burst["t_off"] for burst in bursts) * 1e9),
        ("pout_dbm", power_dbm(bursts[0]["amplitude"])),
        ("amp_tank_p_v", tanks["p"]),
        ("amp_tank_n_v", tanks["n"]),
    ]
    for number, burst in enumerate(bursts, start=1):
        figures.append((f"t_on_{number}_ns", burst["t_on"] * 1e9))
    for number, burst in enumerate(bursts, start=1):
        figures.append((f"t_off_{number}_ns", burst["t_off"] * 1e9))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.keying")
    parser.add_argument("--out", default="v(rf_out)")
    parser.add_argument("--data", default="v(data)")
    parser.add_argument("--tank-p", default="v(xdut.tank_p)")
    parser.add_argument("--tank-n", default="v(xdut.tank_n)")
    options = parser.parse_args(argv)

    def measure():
        wave = read_wrdata(run_directory() / "keying.txt")
        columns = [wave.column(name) for name in (options.out, options.data, options.tank_p, options.tank_n)]
        rf_out, data, tank_p, tank_n = columns
        try:
            _, bursts, tanks = measure_keying(wave.time, rf_out, data, {"p": tank_p, "n": tank_n})
        except MeasureError as error:
            raise wave.error(error) from None
        if len(bursts) != PULSES:
            raise wave.error(f"{len(bursts)} data pulses where the keying stimulus has {PULSES}")
        return keying_figures(bursts, tanks)

    report(measure)


if __name__ == "__main__":
    main()
