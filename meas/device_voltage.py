import itertools

import numpy as np

from .wave import MeasureError

TERMINALS = ("gate", "drain", "source", "body")
GROUND = "vss"

# terminal nets of the oscillator pair, the damping switch and the supply switches
DEVICES = {
    "m1": {"gate": "tank_n", "drain": "tank_p", "source": "vtop", "body": "vdd"},
    "m2": {"gate": "tank_p", "drain": "tank_n", "source": "vbot", "body": "vss"},
    "damp": {"gate": "damp", "drain": "tank_p", "source": "tank_n", "body": "vss"},
    "header": {"gate": "on_b", "drain": "vtop", "source": "vdd", "body": "vdd"},
    "footer": {"gate": "on", "drain": "vbot", "source": "vss", "body": "vss"},
}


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


def device_peaks(nets, devices=DEVICES, terminals=TERMINALS):
    """Largest voltage between any two of the given terminals of each device, over the whole record.

    nets maps net names to waveforms on one time grid; vss is ground unless it is given.
    Returns {device: (peak, (terminal, terminal))}, the pair ordered as in terminals.
    """
    lengths = {np.size(voltage) for voltage in nets.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise MeasureError("the net waveforms are empty or of unequal length")
    length = lengths.pop()

    peaks = {}
    for device, connected in devices.items():
        missing = [terminal for terminal in terminals if terminal not in connected]
        if missing:
            raise MeasureError(f"{device} has no {' or '.join(missing)} net")
        worst = None
        for first, second in itertools.combinations(terminals, 2):
            across = (net_voltage(nets, connected[first], length)
                      - net_voltage(nets, connected[second], length))
            peak = float(np.max(np.abs(across)))
            if worst is None or peak > worst[0]:
                worst = (peak, (first, second))
        peaks[device] = worst
    return peaks


def worst_device(peaks):
    """The device with the largest peak, as (device, peak, pair)."""
    if not peaks:
        raise MeasureError("no device to judge")
    device = max(peaks, key=lambda name: peaks[name][0])
    peak, pair = peaks[device]
    return device, peak, pair
