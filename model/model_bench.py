import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from meas.channel import CODES, best_code, is_running, measure_carrier
from meas.cli import report, run_directory
from meas.envelope import data_edges, envelope, window_mean
from meas.keying import PULSES, measure_keying
from meas.prbs import prbs
from meas.spectrum import harmonic_dbc, record_bandwidth
from meas.stream import measure_stream
from meas.wave import MeasureError, read_wrdata

from .model_fit import (edge_charge, fit_decay, fit_growth, fit_lag, period_mean, recovery_time,
                        settled_amplitude, switch_times)

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/model_run.sv", "model/tx_model.sv"]

# the driver's outputs are replayed sample by sample over each edge and then follow their mean
# over the next carrier period, which leaves out the carrier that the kick units couple back
# onto on and on_b but keeps a switch gate that is still settling
REPLAY_WINDOW = (-0.2e-9, 0.8e-9)
REPLAY_SETTLE = 1.5e-9
REPLAY_PERIOD = 1 / 450e6
REPLAY_STEP = 0.25e-9

# model steps, fine for keying and coarse for PRBS15
KEYING_STEP = 10e-12
PRBS_STEP = 50e-12
PRBS_DECIMATE = 8
PRBS_RATE = 50e6
PRBS_LEAD = 100e-9
PRBS_TAIL = 60e-9
SPECTRUM_SEGMENT = 65536
# the occupied bandwidth is taken below one and a half carriers, which leaves the harmonics
# to the spurious emissions
SPECTRUM_SPAN = 1.5 * 450e6

# the tank's common mode is read once the switches' own transient has passed, and a recovery
# slower than the ceiling is taken as none
COMMON_SETTLE = 5e-9
COMMON_TAU_CEILING = 1e-3

# icarus warns and goes on with a default where a plusarg does not parse
ICARUS_FAILING = ("error", "fatal", "warning")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def write_deck(template, path, extra=None):
    values = {"SIGNOFF_HEADER": environment("SIGNOFF_HEADER"),
              "SIGNOFF_NETLIST": environment("SIGNOFF_NETLIST"),
              "SIGNOFF_DIR": str(path.parent), "ROOT": str(ROOT)}
    values.update(extra or {})
    path.write_text(Template((ROOT / template).read_text()).safe_substitute(values))


def run_tool(command, folder, log_name, failing=("error", "fatal")):
    """Run a simulator with its output in a log; a non-zero exit or a failing line fails."""
    log = folder / log_name
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} is not installed") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode}, see {log}")
    pattern = re.compile(r"\s*(" + "|".join(failing) + r")\b", re.IGNORECASE)
    bad = [line for line in text.splitlines() if pattern.match(line)]
    if bad:
        raise MeasureError(f"{log}: {bad[0].strip()}")
    return text


def ngspice(folder, deck):
    return run_tool(["ngspice", "-b", deck.name], folder, deck.stem + ".log")


# driver bench

def measure_driver(folder, supply):
    wave = read_wrdata(folder / "driver.txt")
    time = wave.time
    on, on_b, damp = (wave.column(name) for name in ("v(on)", "v(on_b)", "v(damp)"))
    current = -wave.column("i(vdriver)")
    try:
        rising, falling = data_edges(time, wave.column("v(data)"))
        if len(rising) != 2 or len(falling) != 2:
            raise MeasureError(f"{len(rising)} rising and {len(falling)} falling data edges where "
                               "the driver bench has two each")
        closed, opened = switch_times(time, on, on_b, supply, rising[0])
        leakage = window_mean(time, current, rising[0] - 3e-9, rising[0] - 0.5e-9)
        charge = edge_charge(time, current, sorted(rising + falling), leakage)
    except MeasureError as error:
        raise wave.error(error) from None
    replay = replay_sources(time, {"on": on, "on_b": on_b, "damp": damp}, sorted(rising + falling))
    return {"delay_on": closed - rising[0], "delay_off": opened - falling[0], "leakage": leakage,
            "edge_charge": charge, "replay": replay}


def replay_sources(time, signals, edges):
    """PWL sources that replay the driver's outputs over each edge, then follow their period mean."""
    starts = [edge + REPLAY_WINDOW[0] for edge in edges] + [time[-1]]
    lines = []
    for name, values in signals.items():
        points = [(0.0, values[0]), (starts[0] - time[1], values[0])]
        for number, edge in enumerate(edges):
            inside = (time >= starts[number]) & (time <= edge + REPLAY_WINDOW[1])
            points += list(zip(time[inside], values[inside]))
            last = max(edge + REPLAY_SETTLE, starts[number + 1] - REPLAY_PERIOD)
            for moment in np.arange(edge + REPLAY_SETTLE, last + REPLAY_STEP / 2, REPLAY_STEP):
                stop = min(moment + REPLAY_PERIOD, starts[number + 1])
                points.append((moment, window_mean(time, values, moment, stop)))
            points.append((starts[number + 1] - time[1], points[-1][1]))
        text = [f"{t:.6e} {v:.6e}" for t, v in points]
        lines.append(f"v{name} {name}_source 0 pwl(")
        lines.extend("+ " + " ".join(text[first:first + 4]) for first in range(0, len(text), 4))
        lines.append("+ )")
    return "\n".join(lines) + "\n"


# core bench

def measure_core(folder, supply):
    frequencies, running, records = [], [], []
    for code in range(CODES):
        wave = read_wrdata(folder / f"core{code}.txt")
        amplitude, frequency = measure_carrier(wave.time, wave.column("v(rf_out)"))
        frequencies.append(frequency)
        running.append(is_running(amplitude, frequency))
        records.append(wave)
    if not all(running):
        stopped = [code for code in range(CODES) if not running[code]]
        raise MeasureError(f"the carrier does not run at codes {stopped}, so f(code) is incomplete")
    code = best_code(frequencies, running)

    # the loop acts on the difference of the tank nodes, and the common mode holds the state
    # that the next burst starts from
    wave = records[code]
    time, frequency = wave.time, frequencies[code]
    on, on_b = wave.column("v(on)"), wave.column("v(on_b)")
    tank_p, tank_n = wave.column("v(tank_p)"), wave.column("v(tank_n)")
    tank = envelope(time, (tank_p - tank_n) / 2, frequency)
    common = period_mean(time, (tank_p + tank_n) / 2, frequency)
    rf_out = wave.column("v(rf_out)")
    output = envelope(time, rf_out, frequency)
    current = -wave.column("i(vdd)")
    try:
        closed, opened = switch_times(time, on, on_b, supply, time[0])
        closed_again, opened_again = switch_times(time, on, on_b, supply, opened)
        stop = opened - 0.5 / frequency
        settled_tank = settled_amplitude(time, tank, stop)
        settled_output = settled_amplitude(time, output, stop)
        kick_idle, growth_idle = fit_growth(time, tank, settled_tank, closed)
        decay, onset = fit_decay(time, tank, settled_tank, opened)
        gain = settled_output / settled_tank
        lag = fit_lag(time, tank, output, gain, closed, stop)
        kick_zero, growth_zero = fit_growth(time, tank, settled_tank, closed_again)

        common_idle = window_mean(time, common, closed - 3e-9, closed - 0.5e-9)
        common_open = window_mean(time, common, opened + COMMON_SETTLE, opened + COMMON_SETTLE + 1e-9)
        common_before = window_mean(time, common, closed_again - 1.5e-9, closed_again - 0.5e-9)
        tau = recovery_time(common_open, common_before, common_idle,
                            closed_again - 1e-9 - (opened + COMMON_SETTLE + 0.5e-9))
        tau = min(tau, COMMON_TAU_CEILING)
        common_zero = common_idle + (common_open - common_idle) * np.exp(-(closed_again - opened) / tau)

        supply_on = settled_amplitude(time, current, stop)
        leakage = window_mean(time, current, closed - 3e-9, closed - 0.5e-9)
        harmonic = harmonic_dbc(time, rf_out, frequency, stop - 20e-9, stop)
    except MeasureError as error:
        raise wave.error(error) from None
    return {"code": code, "frequencies": frequencies, "kick_idle": kick_idle,
            "growth_idle": growth_idle, "kick_zero": kick_zero, "growth_zero": growth_zero,
            "common_idle": common_idle, "common_open": common_open, "common_zero": common_zero,
            "common_tau": tau, "settled": settled_tank, "decay": decay, "onset": onset,
            "gain": gain, "lag": lag, "supply_on": supply_on, "leakage": leakage,
            "harmonic": harmonic}


def model_parameters(driver, core):
    parameters = {
        "delay_on_s": driver["delay_on"],
        # a decay that starts before the switches open starts no earlier than the data edge
        "delay_off_s": max(0.0, driver["delay_off"] + core["onset"]),
        "kick_idle_v": core["kick_idle"],
        "growth_idle_per_s": core["growth_idle"],
        "kick_zero_v": core["kick_zero"],
        "growth_zero_per_s": core["growth_zero"],
        "common_idle_v": core["common_idle"],
        "common_open_v": core["common_open"],
        "common_zero_v": core["common_zero"],
        "common_tau_s": core["common_tau"],
        "settled_v": core["settled"],
        "decay_s": core["decay"],
        "match_gain": core["gain"],
        "match_lag_s": core["lag"],
        "supply_on_a": core["supply_on"] + driver["leakage"],
        "supply_off_a": core["leakage"] + driver["leakage"],
        "edge_charge_c": driver["edge_charge"],
    }
    for code, frequency in enumerate(core["frequencies"]):
        parameters[f"f_code{code}_hz"] = frequency
    return parameters


# model runs

def run_model(folder, name, edges, stop, code, parameters, step, decimate):
    """Run tx_model in Icarus on data edges [(time, level)]; returns the record's columns."""
    stimulus = folder / f"{name}_stimulus.txt"
    stimulus.write_text("".join(f"{time:.9e} {level}\n" for time, level in edges))
    binary = folder / f"{name}.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(binary), "-P", f"model_run.STEP_S={step:.6e}",
              "-P", f"model_run.DECIMATE={decimate}"] + [str(ROOT / source) for source in MODEL_SOURCES],
             folder, f"{name}_compile.log", ICARUS_FAILING)
    plusargs = [f"+{key}={float(value):.9e}" for key, value in parameters.items()]
    record = folder / f"{name}.txt"
    run_tool(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+record={record}",
              f"+stop_s={float(stop):.9e}", f"+code={code}"] + plusargs, folder, f"{name}.log", ICARUS_FAILING)
    return read_model_record(record)


def read_model_record(path):
    try:
        with open(path) as stream:
            header = stream.readline().split()
            values = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    if header != ["time", "data", "envelope", "rf", "supply"] or values.shape[1] != 5 or len(values) < 2:
        raise MeasureError(f"{path}: not a model record")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: holds nan or inf")
    return dict(zip(header, values.T))


def keying_edges(time, data):
    rising, falling = data_edges(time, data)
    return sorted([(edge, 1) for edge in rising] + [(edge, 0) for edge in falling])


def prbs_edges(bits):
    edges, level = [], 0
    for index, bit in enumerate(list(bits) + [0]):
        if bit != level:
            edges.append((PRBS_LEAD + index / PRBS_RATE, int(bit)))
            level = bit
    return edges


def compose_keying(folder):
    """The keying deck with the configured netlist in place of the schematic fixture."""
    text = (ROOT / "benches/keying.sp").read_text()
    fixture = ".include benches/macro_fixture.spice"
    if fixture not in text:
        raise MeasureError(f"benches/keying.sp no longer includes {fixture}")
    lines = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}",
             f".include {ROOT}/spice/ook_tx.spice", f".include {ROOT}/benches/macro_pins.spice"]
    text = text.replace(fixture, "\n".join(lines))
    text = text.replace("source benches/", f"source {ROOT}/benches/")
    deck = folder / "keying.sp"
    deck.write_text(text)
    return deck


def main():
    def measure():
        folder = run_directory()
        supply = float(environment("SIGNOFF_VDD"))

        # block benches
        write_deck("benches/model_driver.sp", folder / "model_driver.sp")
        ngspice(folder, folder / "model_driver.sp")
        driver = measure_driver(folder, supply)
        (folder / "replay.spice").write_text(driver["replay"])
        write_deck("benches/model_core.sp", folder / "model_core.sp")
        ngspice(folder, folder / "model_core.sp")
        core = measure_core(folder, supply)
        parameters = model_parameters(driver, core)

        # transistors and model on the keying stimulus
        log = ngspice(folder, compose_keying(folder))
        keyed = read_wrdata(folder / "keying.txt")
        data = keyed.column("v(data)")
        try:
            _, transistor, _ = measure_keying(keyed.time, keyed.column("v(rf_out)"), data)
        except MeasureError as error:
            raise keyed.error(error) from None
        found = re.search(r"^code = (\d+)", log, re.MULTILINE)
        if not found:
            raise MeasureError("the keying deck printed no trim code")

        # the model's envelope already stands for the one-period average that its parameters
        # were fitted on, so it is measured as it is
        model = run_model(folder, "model_keying", keying_edges(keyed.time, data), keyed.time[-1],
                          core["code"], parameters, KEYING_STEP, 1)
        _, modelled, _ = measure_keying(model["time"], model["rf"], model["data"],
                                        output=model["envelope"])
        if len(transistor) != PULSES or len(modelled) != PULSES:
            raise MeasureError(f"{len(transistor)} pulses on transistors and {len(modelled)} on the "
                               f"model where the keying stimulus has {PULSES}")
        errors = [abs(m["t_on"] - t["t_on"]) for m, t in zip(modelled, transistor)]

        # PRBS15 on the model
        bits = prbs("prbs15")
        stop = PRBS_LEAD + len(bits) / PRBS_RATE + PRBS_TAIL
        stream = run_model(folder, "model_prbs15", prbs_edges(bits), stop, core["code"], parameters,
                           PRBS_STEP, PRBS_DECIMATE)
        bit_errors, opening, _ = measure_stream(stream["time"], stream["rf"], bits, PRBS_LEAD, PRBS_RATE)
        bandwidth, lower, upper = record_bandwidth(stream["time"], stream["rf"], 0.99, SPECTRUM_SEGMENT,
                                                   SPECTRUM_SPAN)
        print(f"99% band {lower / 1e6:.2f} to {upper / 1e6:.2f} MHz", file=sys.stderr)
        busy = (stream["time"] >= PRBS_LEAD) & (stream["time"] <= PRBS_LEAD + len(bits) / PRBS_RATE)
        power = supply * stream["supply"][busy].mean()

        figures = [
            ("t_on_error_ns", max(errors) * 1e9),
            ("t_on_ns", max(burst["t_on"] for burst in modelled) * 1e9),
            ("t_off_ns", max(burst["t_off"] for burst in modelled) * 1e9),
            ("t_on_transistor_ns", max(burst["t_on"] for burst in transistor) * 1e9),
            ("prbs15_errors", bit_errors),
            ("prbs15_eye_opening_pct", opening),
            ("obw_mhz", bandwidth / 1e6),
            ("pavg_mw", power * 1e3),
            ("code", core["code"]),
            ("transistor_code", int(found.group(1))),
            ("delay_on_ns", parameters["delay_on_s"] * 1e9),
            ("delay_off_ns", parameters["delay_off_s"] * 1e9),
            ("kick_idle_mv", parameters["kick_idle_v"] * 1e3),
            ("growth_idle_per_ns", parameters["growth_idle_per_s"] * 1e-9),
            ("kick_zero_mv", parameters["kick_zero_v"] * 1e3),
            ("growth_zero_per_ns", parameters["growth_zero_per_s"] * 1e-9),
            ("common_idle_v", parameters["common_idle_v"]),
            ("common_open_v", parameters["common_open_v"]),
            ("common_tau_us", parameters["common_tau_s"] * 1e6),
            ("settled_tank_v", parameters["settled_v"]),
            ("decay_ns", parameters["decay_s"] * 1e9),
            ("match_gain", parameters["match_gain"]),
            ("match_lag_ns", parameters["match_lag_s"] * 1e9),
            ("supply_on_ma", parameters["supply_on_a"] * 1e3),
            ("edge_charge_pc", parameters["edge_charge_c"] * 1e12),
            ("harmonic2_dbc", core["harmonic"]),
        ]
        figures += [(f"f_code{code}_mhz", parameters[f"f_code{code}_hz"] / 1e6) for code in range(CODES)]
        return figures

    report(measure)


if __name__ == "__main__":
    main()
