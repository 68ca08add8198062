import argparse
import sys

import numpy as np

from .cli import report, run_directory
from .device_voltage import CORE, DEVICES, DRIVER, TRIM, device_peaks, junction_forward, worst_device
from .envelope import SETTLED_LENGTH, carrier_frequency, data_edges, envelope, window_mean
from .wave import MeasureError, read_wrdata

LOAD_OHMS = 50.0
PULSES = 9
# turn-off read over the longest decay allowed
FALL_WINDOW = 6e-9
MINIMUM_AMPLITUDE = 0.01

# record columns of each net that the devices name
COLUMNS = {
    "vdd": "v(vdd)", "tank_p": "v(xdut.tank_p)", "tank_n": "v(xdut.tank_n)",
    "vtop": "v(xdut.xcore.vtop)", "vbot": "v(xdut.xcore.vbot)", "on": "v(xdut.on)",
    "on_b": "v(xdut.on_b)", "damp": "v(xdut.damp)",
    "trim0": "v(trim0)", "trim1": "v(trim1)", "trim2": "v(trim2)",
    "on3": "v(xdut.xdriver.on3)", "onb2": "v(xdut.xdriver.onb2)", "damp2": "v(xdut.xdriver.damp2)",
}
for bit in range(3):
    COLUMNS[f"en{bit}"] = f"v(xdut.xcore.en{bit})"
    for side in "pn":
        COLUMNS[f"sw{bit}{side}"] = f"v(xdut.xcore.sw{bit}{side})"

GROUPS = {"core": CORE, "trim": TRIM, "driver": DRIVER}


def pulses(time, data):
    rising, falling = data_edges(time, data)
    if not rising or len(falling) != len(rising) or falling[0] < rising[0]:
        raise MeasureError(f"{len(rising)} rising and {len(falling)} falling data edges do not pair up")
    return list(zip(rising, falling))


def window_peak(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no samples between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return float(values[inside].max())


def fall_phases(time, difference, falls, frequency):
    """Carrier phase of the tank difference at each falling data edge, in degrees.

    The phase runs from the last rising zero crossing before the edge.
    """
    period = 1.0 / frequency
    centred = difference - np.mean(difference)
    rising = np.flatnonzero((centred[:-1] < 0) & (centred[1:] >= 0))
    crossings = time[rising] - centred[rising] * (time[rising + 1] - time[rising]) / (
        centred[rising + 1] - centred[rising])
    phases = []
    for fall in falls:
        before = crossings[(crossings <= fall) & (crossings > fall - 1.5 * period)]
        if before.size == 0:
            raise MeasureError(f"no carrier crossing within a period before the edge at {fall * 1e9:.4g} ns")
        phases.append(360.0 * ((fall - before[-1]) / period % 1.0))
    return phases


def largest_gap(phases):
    """Largest gap in degrees between neighbouring phases around the circle."""
    ordered = np.sort(np.asarray(phases) % 360.0)
    gaps = np.diff(np.concatenate((ordered, [ordered[0] + 360.0])))
    return float(gaps.max())


def measure_stress(time, rf_out, data, nets, supply):
    """Tank swing at each phase of the keying, the falling edges' carrier phases, and the current
    and efficiency while a long one is settled."""
    bursts = pulses(time, data)
    first_rise, first_fall = bursts[0]
    frequency = carrier_frequency(time, rf_out, first_fall - SETTLED_LENGTH, first_fall)
    if not np.isfinite(frequency):
        raise MeasureError(f"no carrier before the data edge at {first_fall * 1e9:.4g} ns")
    half_period = 0.5 / frequency
    settled = (first_fall - SETTLED_LENGTH, first_fall - half_period)
    if settled[0] <= first_rise:
        raise MeasureError(f"the first one lasts only {(first_fall - first_rise) * 1e9:.3g} ns")

    amplitude = window_mean(time, envelope(time, rf_out, frequency), *settled)
    if amplitude < MINIMUM_AMPLITUDE:
        raise MeasureError(f"no carrier: settled amplitude {amplitude * 1e3:.3g} mV")
    output_mw = amplitude ** 2 / (2 * LOAD_OHMS) * 1e3
    supply_mw = window_mean(time, nets["vdd"] * supply, *settled) * 1e3
    if supply_mw <= 0:
        raise MeasureError(f"supply power {supply_mw:.4g} mW while on")

    difference = nets["tank_p"] - nets["tank_n"]
    swing = np.abs(difference)
    falls = [fall for _, fall in bursts]
    phases = fall_phases(time, difference, falls, frequency)

    figures = {
        "v_tank_settled_v": window_peak(time, swing, *settled),
        "v_tank_first_v": window_peak(time, swing, first_rise, settled[0]),
        "v_tank_rise_v": max(window_peak(time, swing, rise, fall) for rise, fall in bursts[1:]),
        "v_tank_fall_v": max(window_peak(time, swing, fall, fall + FALL_WINDOW) for fall in falls),
        "falls": len(falls),
        "fall_phase_gap_deg": largest_gap(phases),
        "i_on_ma": window_mean(time, supply, *settled) * 1e3,
        "eff_on_pct": 100 * output_mw / supply_mw,
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.stress")
    parser.add_argument("--record", default="stress.txt")
    options = parser.parse_args(argv)

    def measure():
        wave = read_wrdata(run_directory() / options.record)
        rf_out, data, supply = (wave.column(name) for name in ("v(rf_out)", "v(data)", "supply"))
        nets = {net: wave.column(column) for net, column in COLUMNS.items()}
        try:
            figures = measure_stress(wave.time, rf_out, data, nets, supply)
            peaks = device_peaks(nets, DEVICES)
            biases = junction_forward(nets, DEVICES)
        except MeasureError as error:
            raise wave.error(error) from None
        if figures["falls"] != PULSES:
            raise wave.error(f"{figures['falls']} data pulses where the stress stimulus has {PULSES}")

        device, peak, (first, second) = worst_device(peaks)
        print(f"largest device voltage: {device}, {first} to {second}, {peak:.4g} V", file=sys.stderr)
        junction, bias, terminal = worst_device(biases)
        print(f"largest junction forward bias: {junction}, {terminal} to body, {bias:.4g} V", file=sys.stderr)

        printed = [("v_device_peak_v", peak)]
        for group, devices in GROUPS.items():
            printed.append((f"v_{group}_peak_v", max(peaks[name][0] for name in devices)))
        printed.append(("v_junction_forward_v", bias))
        printed += list(figures.items())
        return printed

    report(measure)


if __name__ == "__main__":
    main()
