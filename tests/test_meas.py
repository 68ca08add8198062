import math
import os
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
# the package is imported from this checkout, wherever pytest is started
sys.path.insert(0, str(ROOT))

from meas.channel import best_code, channel_figures, largest_step  # noqa: E402
from meas.device_voltage import CORE, DEVICES, device_peaks, junction_forward, mos, worst_device  # noqa: E402
from meas.envelope import carrier_frequency, envelope  # noqa: E402
from meas.keying import keying_figures, measure_keying, power_dbm  # noqa: E402
from meas.prbs import prbs7, prbs15  # noqa: E402
from meas.slicer import slice_envelope  # noqa: E402
from meas.stress import COLUMNS as STRESS_COLUMNS, measure_stress  # noqa: E402
from meas.stream import measure_stream  # noqa: E402
from meas.wave import MeasureError, read_wrdata  # noqa: E402

STEP = 10e-12
CARRIER = 450e6
AMPLITUDE = 0.3
VDD = 1.8
DELAY = 0.3e-9


# synthetic records

def grid(stop):
    return np.arange(int(round(stop / STEP)) + 1) * STEP


def data_ramp(time, pulses, edge=100e-12):
    """Logic signal whose 50% crossings fall exactly on each pulse's rise and fall."""
    level = np.zeros_like(time)
    for rise, fall in pulses:
        level += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
    return VDD * level


def keyed_amplitude(time, segments):
    """First-order amplitude through (start, target, time constant) segments."""
    amplitude = np.zeros_like(time)
    level = 0.0
    for index, (start, target, tau) in enumerate(segments):
        stop = segments[index + 1][0] if index + 1 < len(segments) else np.inf
        inside = (time >= start) & (time < stop)
        amplitude[inside] = target + (level - target) * np.exp(-(time[inside] - start) / tau)
        level = target + (level - target) * math.exp(-(stop - start) / tau) if stop < np.inf else level
    return amplitude


def carrier(time, amplitude, frequency=CARRIER, phase=0.4):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


KEYING_PULSES = [(20e-9, 80e-9), (100e-9, 161.1e-9), (181.1e-9, 220.6e-9), (240.6e-9, 281.7e-9)]


def keying_record(rise_taus=(3e-9,) * 4, fall_taus=(1.2e-9,) * 4, stop=345e-9):
    pulses = KEYING_PULSES
    time = grid(stop)
    segments = []
    for (rise, fall), rise_tau, fall_tau in zip(pulses, rise_taus, fall_taus):
        segments += [(rise + DELAY, AMPLITUDE, rise_tau), (fall + DELAY, 0.0, fall_tau)]
    rf_out = carrier(time, keyed_amplitude(time, segments))
    return time, rf_out, data_ramp(time, pulses)


def smoothing(tau):
    """Gain of the one-period average on an exponential of time constant tau."""
    half = 0.5 / CARRIER / tau
    return math.sinh(half) / half


def expected_t_on(tau):
    return DELAY + tau * math.log(10 * smoothing(tau))


def expected_t_off(tau):
    return DELAY + tau * math.log(10 ** 1.5 * smoothing(tau))


def write_record(path, time, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + list(columns.values()))
    header = " ".join(f"{name:<14}" for name in names)
    np.savetxt(path, data, fmt="%.7e", header=header, comments="")


def run_cli(module, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# carrier and envelope

@pytest.mark.parametrize("frequency", [450e6, 437.3e6])
def test_frequency_of_clean_tone(frequency):
    time = grid(100e-9)
    measured = carrier_frequency(time, carrier(time, 0.2, frequency, phase=1.1), 0, 100e-9)
    assert abs(measured / frequency - 1) < 2e-4


def test_envelope_rejects_supply_step_and_harmonic():
    time = grid(100e-9)
    signal = carrier(time, AMPLITUDE) + 0.05 * np.cos(4 * np.pi * CARRIER * time) + 0.2 * (time > 50e-9)
    measured = envelope(time, signal, CARRIER)
    settled = (time > 10e-9) & (time < 90e-9) & (np.abs(time - 50e-9) > 1.2e-9)
    assert np.allclose(measured[settled], AMPLITUDE, rtol=0.01)


# keying

def test_keying_known_answers():
    time, rf_out, data = keying_record()
    frequency, bursts, tanks = measure_keying(time, rf_out, data, {"p": 0.5 * rf_out + 0.9})
    assert abs(frequency / CARRIER - 1) < 2e-4
    assert len(bursts) == 4
    for burst in bursts:
        assert burst["amplitude"] == pytest.approx(AMPLITUDE, rel=0.01)
        assert burst["t_on"] == pytest.approx(expected_t_on(3e-9), abs=0.25e-9)
        assert burst["t_off"] == pytest.approx(expected_t_off(1.2e-9), abs=0.3e-9)
    assert tanks["p"] == pytest.approx(0.5 * AMPLITUDE, rel=0.01)
    assert power_dbm(AMPLITUDE) == pytest.approx(10 * math.log10(0.3 ** 2 / 100 / 1e-3))


def test_burst_after_single_zero_bit_is_not_counted_into_t_off():
    time, rf_out, data = keying_record()
    _, bursts, _ = measure_keying(time, rf_out, data)
    assert bursts[0]["t_off"] < 6e-9
    assert bursts[0]["t_off"] == pytest.approx(expected_t_off(1.2e-9), abs=0.3e-9)


def test_envelope_above_level_at_next_edge_fails():
    time, rf_out, data = keying_record(fall_taus=(8e-9, 1.2e-9, 1.2e-9, 1.2e-9))
    with pytest.raises(MeasureError, match="still above"):
        measure_keying(time, rf_out, data)


def test_record_ending_during_decay_fails():
    time, rf_out, data = keying_record(fall_taus=(1.2e-9, 1.2e-9, 1.2e-9, 8e-9), stop=286e-9)
    with pytest.raises(MeasureError, match="still above"):
        measure_keying(time, rf_out, data)


@pytest.mark.parametrize("slow", [0, 3])
def test_keying_reports_worse_edge_in_either_order(slow):
    rise_taus = [2e-9] * 4
    fall_taus = [1.0e-9] * 4
    rise_taus[slow] = 3.5e-9
    fall_taus[3 - slow] = 1.5e-9
    time, rf_out, data = keying_record(tuple(rise_taus), tuple(fall_taus))
    _, bursts, _ = measure_keying(time, rf_out, data)
    for burst, rise_tau, fall_tau in zip(bursts, rise_taus, fall_taus):
        assert burst["t_on"] == pytest.approx(expected_t_on(rise_tau), abs=0.25e-9)
        assert burst["t_off"] == pytest.approx(expected_t_off(fall_tau), abs=0.3e-9)

    printed = dict(keying_figures(bursts, {"p": 0.1, "n": 0.2}))
    assert printed["t_on_ns"] == pytest.approx(expected_t_on(3.5e-9) * 1e9, abs=0.25)
    assert printed["t_off_ns"] == pytest.approx(expected_t_off(1.5e-9) * 1e9, abs=0.3)
    assert printed["t_on_ns"] == max(printed[f"t_on_{number}_ns"] for number in range(1, 5))
    assert printed["t_off_ns"] == max(printed[f"t_off_{number}_ns"] for number in range(1, 5))


def test_keying_cli(tmp_path):
    time, rf_out, data = keying_record()
    write_record(tmp_path / "keying.txt", time,
                 {"v(rf_out)": rf_out, "v(data)": data, "v(xdut.tank_p)": 0.9 + 0.4 * rf_out,
                  "v(xdut.tank_n)": 0.9 - 1.2 * rf_out})
    result = run_cli("meas.keying", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["t_on_ns", "t_off_ns", "pout_dbm", "amp_tank_p_v", "amp_tank_n_v",
                             "t_on_1_ns", "t_on_2_ns", "t_on_3_ns", "t_on_4_ns",
                             "t_off_1_ns", "t_off_2_ns", "t_off_3_ns", "t_off_4_ns"]
    assert printed["pout_dbm"] == pytest.approx(power_dbm(AMPLITUDE), abs=0.1)
    assert printed["amp_tank_p_v"] == pytest.approx(0.4 * AMPLITUDE, rel=0.01)
    assert printed["amp_tank_n_v"] == pytest.approx(1.2 * AMPLITUDE, rel=0.01)


# device voltage

def tank_nets(swing=1.2, samples=2001):
    phase = np.linspace(0, 4 * np.pi, samples)
    return {"tank_p": 0.9 + swing * np.sin(phase), "tank_n": 0.9 - swing * np.sin(phase),
            "vtop": np.full(samples, 1.75), "vbot": np.full(samples, 0.05), "on": np.full(samples, VDD),
            "on_b": np.zeros(samples), "damp": np.zeros(samples), "vdd": np.full(samples, VDD)}


def test_device_peaks_known_answer():
    peaks = device_peaks(tank_nets(), CORE)
    assert peaks["m1"][0] == pytest.approx(2.4, abs=1e-3)
    assert peaks["m1"][1] == ("gate", "drain")
    assert peaks["m2"][0] == pytest.approx(2.4, abs=1e-3)
    # each damping switch holds its tank node's own swing to vss, 0.9 + 1.2 V, with its gate at 0 V
    assert peaks["damp_p"][0] == pytest.approx(2.1, abs=1e-3)
    assert peaks["damp_n"][0] == pytest.approx(2.1, abs=1e-3)
    assert peaks["header"][0] == pytest.approx(VDD, abs=1e-9)
    assert peaks["footer"][0] == pytest.approx(VDD, abs=1e-9)


def test_drain_and_source_to_body_are_not_rated_pairs():
    samples = 100
    nets = {"g": np.full(samples, 1.0), "d": np.full(samples, 3.0), "s": np.full(samples, 3.0),
            "b": np.full(samples, -1.0)}
    device = {"x": mos("n", "g", "d", "s", "b")}
    # 4 V from drain and source to body, 2 V across each rated pair
    assert device_peaks(nets, device)["x"] == (pytest.approx(2.0), ("gate", "source"))


@pytest.mark.parametrize("sign", [1, -1])
def test_device_peak_takes_either_polarity(sign):
    samples = 1000
    drain = np.where(np.arange(samples) < samples // 2, 1.0, -2.5) * sign
    nets = {"g": np.zeros(samples), "d": drain, "s": np.zeros(samples), "b": np.zeros(samples)}
    device = {"x": mos("n", "g", "d", "s", "b")}
    peak, pair = device_peaks(nets, device)["x"]
    assert peak == pytest.approx(2.5)
    assert pair == ("gate", "drain")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_and_pair_in_either_order(order):
    samples = 1000
    nets = {"low": np.zeros(samples), "one": np.full(samples, 1.5), "two": np.full(samples, 2.2)}
    devices = {"small": mos("n", "one", "low", "low", "low"),
               "large": mos("n", "low", "low", "low", "two")}
    devices = dict(list(devices.items())[::order])
    peaks = device_peaks(nets, devices)
    assert peaks["small"] == (pytest.approx(1.5), ("gate", "source"))
    assert peaks["large"] == (pytest.approx(2.2), ("gate", "body"))
    device, peak, pair = worst_device(peaks)
    assert (device, pair) == ("large", ("gate", "body"))
    assert peak == pytest.approx(2.2)


def test_ground_is_vss_unless_given():
    nets = tank_nets()
    assert device_peaks(nets, CORE)["footer"][0] == pytest.approx(VDD)
    nets["vss"] = np.full(2001, -0.5)
    assert device_peaks(nets, CORE)["footer"][0] == pytest.approx(VDD + 0.5)


@pytest.mark.parametrize("defect", ["missing", "short", "nan", "empty"])
def test_device_peaks_bad_input_fails(defect):
    nets = tank_nets()
    if defect == "missing":
        del nets["vbot"]
    elif defect == "short":
        nets["damp"] = nets["damp"][:-1]
    elif defect == "nan":
        nets["on"][10] = np.nan
    else:
        nets = {name: voltage[:0] for name, voltage in nets.items()}
    with pytest.raises(MeasureError):
        device_peaks(nets, CORE)


def test_every_device_needs_its_nets():
    with pytest.raises(MeasureError, match="en0|on3|sw0p|trim0"):
        device_peaks(tank_nets(), DEVICES)


def test_device_without_terminal_fails():
    devices = dict(CORE, extra={"kind": "n", "gate": "on", "drain": "vtop", "source": "vdd"})
    with pytest.raises(MeasureError, match="body"):
        device_peaks(tank_nets(), devices)


@pytest.mark.parametrize("kind, body, drain, source, expected",
                         [("n", 0.0, -0.3, 1.0, 0.3), ("n", 0.0, 0.4, 1.0, -0.4),
                          ("p", VDD, 2.1, 0.5, 0.3), ("p", VDD, 1.5, 0.5, -0.3)])
def test_junction_forward_bias_by_kind(kind, body, drain, source, expected):
    samples = 50
    nets = {"g": np.zeros(samples), "d": np.full(samples, drain), "s": np.full(samples, source),
            "b": np.full(samples, body)}
    bias, terminal = junction_forward(nets, {"x": mos(kind, "g", "d", "s", "b")})["x"]
    assert bias == pytest.approx(expected)
    assert terminal == "drain"


@pytest.mark.parametrize("order", [1, -1])
def test_junction_worst_in_either_order(order):
    samples = 50
    nets = {"g": np.zeros(samples), "low": np.full(samples, -0.45), "dip": np.full(samples, -0.2),
            "zero": np.zeros(samples)}
    devices = {"deep": mos("n", "g", "zero", "low", "zero"), "shallow": mos("n", "g", "dip", "zero", "zero")}
    devices = dict(list(devices.items())[::order])
    device, bias, terminal = worst_device(junction_forward(nets, devices))
    assert (device, terminal) == ("deep", "source")
    assert bias == pytest.approx(0.45)


def test_junction_without_kind_fails():
    samples = 10
    nets = {name: np.zeros(samples) for name in ("g", "d", "s", "b")}
    with pytest.raises(MeasureError, match="neither"):
        junction_forward(nets, {"x": {"gate": "g", "drain": "d", "source": "s", "body": "b"}})


# stress record

STRESS_LENGTHS = [60e-9] + [20e-9 + index * 2.2222e-9 / 8 for index in range(8)]


def stress_record(swing=1.2, stop=None):
    """A keyed tank whose difference swings by swing while data is high, with all the stress nets."""
    pulses, start = [], 20e-9
    for length in STRESS_LENGTHS:
        pulses.append((start, start + length))
        start += length + 20e-9
    time = grid(stop or start + 20e-9)
    data = data_ramp(time, pulses)
    amplitude = keyed_amplitude(time, [segment for rise, fall in pulses
                                       for segment in ((rise, 1.0, 1e-9), (fall, 0.0, 0.5e-9))])
    wave = amplitude * np.sin(2 * np.pi * CARRIER * time)
    nets = {column: np.zeros_like(time) for column in STRESS_COLUMNS.values()}
    nets.update({"v(rf_out)": AMPLITUDE * wave, "v(data)": data, "v(vdd)": np.full_like(time, VDD),
                 "supply": np.full_like(time, 5e-3) * (data > VDD / 2),
                 "v(xdut.tank_p)": 0.9 + 0.5 * swing * wave, "v(xdut.tank_n)": 0.9 - 0.5 * swing * wave,
                 "v(xdut.on)": data, "v(xdut.on_b)": VDD - data, "v(xdut.damp)": VDD - data,
                 "v(xdut.xcore.vtop)": np.full_like(time, VDD), "v(trim2)": np.full_like(time, VDD)})
    return time, nets


def test_stress_known_answer():
    time, nets = stress_record(swing=1.2)
    rf_out, data, supply = nets["v(rf_out)"], nets["v(data)"], nets["supply"]
    figures_found = measure_stress(time, rf_out, data, {net: nets[column] for net, column in STRESS_COLUMNS.items()},
                                   supply)
    assert figures_found["falls"] == 9
    assert figures_found["v_tank_settled_v"] == pytest.approx(1.2, rel=0.01)
    assert figures_found["v_tank_first_v"] == pytest.approx(1.2, rel=0.01)
    assert figures_found["fall_phase_gap_deg"] == pytest.approx(45, abs=8)
    # 0.3 V into 50 ohms against 1.8 V and 5 mA
    assert figures_found["eff_on_pct"] == pytest.approx(100 * 0.3 ** 2 / 100 / 9e-3, rel=0.02)
    assert figures_found["i_on_ma"] == pytest.approx(5.0, rel=1e-3)


def test_stress_cli(tmp_path):
    time, nets = stress_record(swing=2.4)
    write_record(tmp_path / "stress.txt", time, nets)
    result = run_cli("meas.stress", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    # m1's gate to drain is the tank difference
    assert printed["v_device_peak_v"] == pytest.approx(2.4, rel=0.01)
    assert printed["v_core_peak_v"] == printed["v_device_peak_v"]
    assert printed["v_tank_settled_v"] == pytest.approx(2.4, rel=0.01)
    assert printed["falls"] == 9
    assert "largest device voltage: m1, gate to drain" in result.stderr


def test_stress_cli_without_trim_net_fails(tmp_path):
    time, nets = stress_record()
    del nets["v(xdut.xcore.sw1n)"]
    write_record(tmp_path / "stress.txt", time, nets)
    result = run_cli("meas.stress", tmp_path)
    assert result.returncode == 2 and result.stdout == ""
    assert "v(xdut.xcore.sw1n)" in result.stderr


def test_stress_with_a_missing_pulse_fails(tmp_path):
    time, nets = stress_record(stop=300e-9)
    write_record(tmp_path / "stress.txt", time, nets)
    result = run_cli("meas.stress", tmp_path)
    assert result.returncode == 2 and result.stdout == ""


# slicer and stream

def stream_record(bits, rate=50e6, start=100e-9, tail=60e-9):
    time = grid(start + len(bits) / rate + tail)
    segments = [(start + index / rate + DELAY, AMPLITUDE if bit else 0.0, 3e-9 if bit else 1.2e-9)
                for index, bit in enumerate(bits)]
    segments.append((start + len(bits) / rate + DELAY, 0.0, 1.2e-9))
    return time, carrier(time, keyed_amplitude(time, segments))


def test_clean_prbs7_has_no_errors():
    bits = prbs7()
    time, rf_out = stream_record(bits)
    errors, opening, sliced = measure_stream(time, rf_out, bits, 100e-9, 50e6)
    assert errors == 0
    assert 50 < opening < 100


@pytest.mark.parametrize("flipped", [3, 60])
def test_one_flipped_bit_is_one_error(flipped):
    bits = prbs7()
    sent = bits.copy()
    sent[flipped] ^= 1
    time, rf_out = stream_record(sent)
    errors, _, _ = measure_stream(time, rf_out, bits, 100e-9, 50e6)
    assert errors == 1


def test_record_with_fewer_bits_fails():
    bits = prbs7()
    time, rf_out = stream_record(bits[:120], tail=0)
    with pytest.raises(MeasureError, match="of 127 bits"):
        measure_stream(time, rf_out, bits, 100e-9, 50e6)


def test_slicer_does_not_use_sent_bits():
    bits = prbs7()
    time, rf_out = stream_record(bits)
    output = envelope(time, rf_out, CARRIER)
    sliced = slice_envelope(time, output, 100e-9, 50e6, bits.size)
    assert np.array_equal(sliced["decisions"], bits)
    assert AMPLITUDE * 0.1 < sliced["threshold"] < AMPLITUDE * 0.9


def test_stream_cli_at_100_mbps(tmp_path):
    bits = prbs7()
    time, rf_out = stream_record(bits, rate=100e6)
    write_record(tmp_path / "stream100.txt", time, {"v(rf_out)": rf_out})
    result = run_cli("meas.stream", tmp_path, "--rate", "100e6", "--bits", "127", "--start", "100e-9",
                     "--record", "stream100.txt")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["errors", "eye_opening_pct"]
    assert printed["errors"] == 0


# channel

def channel_folder(folder, frequencies, amplitudes, repeat):
    time = grid(70e-9)
    envelope_shape = keyed_amplitude(time, [(10e-9 + DELAY, 1.0, 3e-9)])
    records = {f"channel_code{code}.txt": (frequency, amplitude)
               for code, (frequency, amplitude) in enumerate(zip(frequencies, amplitudes))}
    records["channel_repeat.txt"] = (repeat, amplitudes[4])
    for name, (frequency, amplitude) in records.items():
        write_record(folder / name, time, {"v(rf_out)": carrier(time, amplitude * envelope_shape, frequency)})


def test_channel_cli(tmp_path):
    frequencies = [400e6 * 1.016 ** code for code in range(8)]
    channel_folder(tmp_path, frequencies, [0.25] * 8, frequencies[4] * 1.001)
    result = run_cli("meas.channel", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    closest = min(range(8), key=lambda code: abs(frequencies[code] - 450e6))
    assert printed["codes_running"] == 8
    assert printed["best_code"] == closest
    assert printed["error_pct"] == pytest.approx(abs(frequencies[closest] / 450e6 - 1) * 100, abs=0.01)
    assert printed["step_pct"] == pytest.approx(1.6, abs=0.01)
    assert printed["f_untrimmed_mhz"] == pytest.approx(frequencies[4] / 1e6, rel=1e-4)
    assert printed["f_code7_mhz"] == pytest.approx(frequencies[7] / 1e6, rel=1e-4)
    assert printed["repeat_pct"] == pytest.approx(0.1, abs=0.01)


def test_channel_dead_code_drops_step(tmp_path):
    frequencies = [400e6 * 1.016 ** code for code in range(8)]
    amplitudes = [0.25] * 8
    amplitudes[2] = 0.05
    channel_folder(tmp_path, frequencies, amplitudes, frequencies[4])
    result = run_cli("meas.channel", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["codes_running"] == 7
    assert "step_pct" not in printed
    assert "f_code2_mhz" not in printed


@pytest.mark.parametrize("order", [1, -1])
def test_best_code_either_order(order):
    frequencies = [449e6, 452e6, 460e6][::order]
    best = best_code(frequencies, [True] * 3)
    assert frequencies[best] == 449e6
    assert best_code(frequencies, [code != best for code in range(3)]) == frequencies.index(452e6)


def test_largest_step_either_position():
    assert largest_step([400e6, 410e6, 412e6]) == pytest.approx(2.5)
    assert largest_step([400e6, 402e6, 412e6]) == pytest.approx(10 / 402 * 100)
    assert largest_step([412e6, 410e6, 400e6]) == pytest.approx(10 / 410 * 100)


def test_channel_figures_without_running_code():
    printed = dict(channel_figures([float("nan")] * 8, [False] * 8))
    assert printed == {"codes_running": 0}


# prbs

def test_prbs7_sequence():
    bits = prbs7()
    assert "".join(map(str, bits[:31])) == "0000001000001100001010001111001"
    assert bits.size == 127 and bits.sum() == 64
    assert np.array_equal(prbs7(254)[127:], bits)
    text = "".join(map(str, np.concatenate([bits, bits])))
    assert "1111111" in text and "11111111" not in text and "0000000" not in text


def test_prbs15_balance():
    bits = prbs15()
    assert bits.size == 32767 and bits.sum() == 16384
    assert np.array_equal(prbs15(32767 + 15)[-15:], bits[:15])


@pytest.mark.parametrize("case", ["prbs7_50mbps.spice", "prbs7_100mbps.spice"])
def test_generated_case_is_current(case):
    committed = (ROOT / "tests" / "cases" / case).read_text()
    command = committed.splitlines()[0].removeprefix("* generated by ").removesuffix(", do not edit")
    arguments = shlex.split(command)
    assert arguments[:3] == ["python3", "-m", "meas.prbs"] and "--output" not in arguments
    result = subprocess.run([sys.executable] + arguments[1:], cwd=ROOT, check=True, capture_output=True, text=True)
    assert result.stdout == committed


@pytest.mark.parametrize("rate", [50e6, 100e6])
def test_generated_source_in_ngspice(rate, tmp_path):
    case = ROOT / "tests" / "cases" / f"prbs7_{int(rate / 1e6)}mbps.spice"
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "source.sp"
    deck.write_text(f"prbs source check\n.param vdd=1.8\n.include {case}\nrdata data_src 0 1k\n"
                    ".control\ntran 1n 2800n\nlinearize v(data_src)\nset wr_singlescale\nset wr_vecnames\n"
                    f"wrdata {tmp_path / 'source.txt'} v(data_src)\n.endc\n.end\n")
    subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    wave = read_wrdata(tmp_path / "source.txt")
    middles = 100e-9 + (np.arange(127) + 0.5) / rate
    levels = np.interp(middles, wave.time, wave.column("v(data_src)"))
    assert np.array_equal((levels > 0.9).astype(int), prbs7())
    assert np.allclose(levels, 1.8 * prbs7(), atol=1e-6)


# defective files

GOOD_HEAD = " time           v(rf_out)      v(data)\n"


def defective_files(folder):
    rows = "".join(f" {index * 1e-11:.7e}  {0.1 * math.sin(index):.7e}  0.0000000e+00\n" for index in range(20))
    (folder / "empty").mkdir()
    (folder / "empty" / "keying.txt").write_text("")
    (folder / "ragged").mkdir()
    (folder / "ragged" / "keying.txt").write_text(GOOD_HEAD + rows + " 2.0000000e-10  1.2\n")
    (folder / "text").mkdir()
    (folder / "text" / "keying.txt").write_text(GOOD_HEAD + rows + " 2.0000000e-10  abc  0.0\n")
    (folder / "nan").mkdir()
    (folder / "nan" / "keying.txt").write_text(GOOD_HEAD + rows.replace("0.0000000e+00\n", "nan\n", 1))
    (folder / "headless").mkdir()
    (folder / "headless" / "keying.txt").write_text(rows)
    (folder / "missing").mkdir()
    return ["empty", "ragged", "text", "nan", "headless", "missing"]


def test_defective_files_fail_naming_the_file(tmp_path):
    for case in defective_files(tmp_path):
        path = tmp_path / case / "keying.txt"
        with pytest.raises(MeasureError) as caught:
            read_wrdata(path)
        assert str(path) in str(caught.value), case


def test_defective_files_fail_the_cli(tmp_path):
    for case in defective_files(tmp_path):
        result = run_cli("meas.keying", tmp_path / case)
        assert result.returncode == 2, case
        assert result.stdout == "", case
        assert result.stderr.startswith("error: ") and "keying.txt" in result.stderr, case


def test_missing_column_fails(tmp_path):
    time, rf_out, data = keying_record()
    write_record(tmp_path / "keying.txt", time, {"v(rf_out)": rf_out, "v(data)": data})
    result = run_cli("meas.keying", tmp_path)
    assert result.returncode == 2
    assert "keying.txt" in result.stderr and "v(xdut.tank_p)" in result.stderr


def test_short_keying_record_fails(tmp_path):
    time, rf_out, data = keying_record()
    keep = time < 250e-9
    write_record(tmp_path / "keying.txt", time[keep], {"v(rf_out)": rf_out[keep], "v(data)": data[keep],
                                                       "v(xdut.tank_p)": rf_out[keep], "v(xdut.tank_n)": rf_out[keep]})
    result = run_cli("meas.keying", tmp_path)
    assert result.returncode == 2 and result.stdout == ""
    assert "keying.txt" in result.stderr and "data high" in result.stderr


def test_short_channel_record_fails(tmp_path):
    frequencies = [400e6 * 1.016 ** code for code in range(8)]
    channel_folder(tmp_path, frequencies, [0.25] * 8, frequencies[4])
    lines = (tmp_path / "channel_code5.txt").read_text().splitlines(keepends=True)
    (tmp_path / "channel_code5.txt").write_text("".join(lines[:4001]))
    result = run_cli("meas.channel", tmp_path)
    assert result.returncode == 2 and result.stdout == ""
    assert "channel_code5.txt" in result.stderr


def test_stream_cli_missing_file(tmp_path):
    result = run_cli("meas.stream", tmp_path)
    assert result.returncode == 2 and result.stdout == ""
    assert str(tmp_path / "stream.txt") in result.stderr
