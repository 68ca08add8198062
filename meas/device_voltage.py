import numpy as np

from .wave import MeasureError

# pairs held to the 1.98 V rating. Drain and source to body are junctions, read for forward bias.
PAIRS = (("gate", "source"), ("gate", "drain"), ("gate", "body"), ("drain", "source"))
TERMINALS = ("gate", "drain", "source", "body")
GROUND = "vss"


def mos(kind, gate, drain, source, body):
    return {"kind": kind, "gate": gate, "drain": drain, "source": source, "body": body}


# oscillator pair, supply switches and damping switch
CORE = {
    "m1": mos("p", "tank_n", "tank_p", "vtop", "vdd"),
    "m2": mos("n", "tank_p", "tank_n", "vbot", "vss"),
    "damp_p": mos("n", "damp", "tank_p", "vss", "vss"),
    "damp_n": mos("n", "damp", "tank_n", "vss", "vss"),
    "header": mos("p", "on_b", "vtop", "vdd", "vdd"),
    "footer": mos("n", "on", "vbot", "vss", "vss"),
}

# trim bank, each bit's inverter, switches and bias devices
TRIM = {}
for bit in range(3):
    TRIM[f"inv{bit}n"] = mos("n", f"trim{bit}", f"en{bit}", "vss", "vss")
    TRIM[f"inv{bit}p"] = mos("p", f"trim{bit}", f"en{bit}", "vdd", "vdd")
    for side in "pn":
        TRIM[f"sw{bit}{side}"] = mos("n", f"en{bit}", f"sw{bit}{side}", "vss", "vss")
        TRIM[f"bias{bit}{side}"] = mos("n", f"trim{bit}", f"tank_{side}", f"sw{bit}{side}", "vss")

# output stages of the driver
DRIVER = {
    "n_on4": mos("n", "on3", "on", "vss", "vss"),
    "p_on4": mos("p", "on3", "on", "vdd", "vdd"),
    "n_onb3": mos("n", "onb2", "on_b", "vss", "vss"),
    "p_onb3": mos("p", "onb2", "on_b", "vdd", "vdd"),
    "n_damp3": mos("n", "damp2", "damp", "vss", "vss"),
    "p_damp3": mos("p", "damp2", "damp", "vdd", "vdd"),
}

DEVICES = {**CORE, **TRIM, **DRIVER}


def net_voltage(nets, name, length):
    if name == GROUND and name not in nets:
        return np.zeros(length)
    if name not in nets:
        raise MeasureError(f"no waveform for net {name}")
    voltage = np.asarray(nets[name], dtype=float)
    if voltage.shape != (length,):
        raise MeasureError(f"net {name} has {voltage.size} samples where the others have {length}")
    if not np.all(np.isfinite(voltage)):
        raise MeasureError(f"net {name} holds nan or inf")
    return voltage


def record_length(nets):
    lengths = {np.size(voltage) for voltage in nets.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise MeasureError("the net waveforms are empty or of unequal length")
    return lengths.pop()


def terminals(nets, device, connected, length, needed=TERMINALS):
    missing = [terminal for terminal in needed if terminal not in connected]
    if missing:
        raise MeasureError(f"{device} has no {' or '.join(missing)} net")
    return {terminal: net_voltage(nets, connected[terminal], length) for terminal in needed}


def device_peaks(nets, devices=DEVICES, pairs=PAIRS):
    """Largest voltage across each of the given terminal pairs of each device, over the whole record.

    nets maps net names to waveforms on one time grid; vss is ground unless it is given.
    Returns {device: (peak, (terminal, terminal))}, the pair as listed in pairs.
    """
    length = record_length(nets)
    needed = tuple(dict.fromkeys(terminal for pair in pairs for terminal in pair))
    peaks = {}
    for device, connected in devices.items():
        voltage = terminals(nets, device, connected, length, needed)
        worst = None
        for first, second in pairs:
            peak = float(np.max(np.abs(voltage[first] - voltage[second])))
            if worst is None or peak > worst[0]:
                worst = (peak, (first, second))
        peaks[device] = worst
    return peaks


def junction_forward(nets, devices=DEVICES):
    """Largest forward bias of each device's drain and source junctions to its body.

    An nfet's junction conducts when its drain or source falls below the body, a pfet's when
    either rises above it. Returns {device: (bias, terminal)}; a bias below zero is a reverse one.
    """
    length = record_length(nets)
    biases = {}
    for device, connected in devices.items():
        voltage = terminals(nets, device, connected, length)
        kind = connected.get("kind")
        if kind not in ("n", "p"):
            raise MeasureError(f"{device} is neither an nfet nor a pfet")
        sign = 1.0 if kind == "p" else -1.0
        worst = None
        for terminal in ("drain", "source"):
            bias = float(np.max(sign * (voltage[terminal] - voltage["body"])))
            if worst is None or bias > worst[0]:
                worst = (bias, terminal)
        biases[device] = worst
    return biases


def worst_device(peaks):
    """The device with the largest value, as (device, value, pair or terminal)."""
    if not peaks:
        raise MeasureError("no device to judge")
    device = max(peaks, key=lambda name: peaks[name][0])
    value, where = peaks[device]
    return device, value, where
