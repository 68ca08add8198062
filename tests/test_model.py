import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.model_bench import prbs_edges, read_model_record, replay_sources, run_model  # noqa: E402
from model.model_fit import fit_decay, fit_growth, fit_lag, first_order_lag  # noqa: E402
from model.model_fit import recovery_time  # noqa: E402
from meas.spectrum import harmonic_dbc, occupied_bandwidth, power_spectrum, record_bandwidth  # noqa: E402
from meas.wave import MeasureError  # noqa: E402

SAMPLE_RATE = 2.5e9
CARRIER = 450e6


# occupied bandwidth

def comb(width, count=201, samples=2 ** 19, seed=3):
    """Equal tones spread evenly over width around the carrier, with random phases."""
    time = np.arange(samples) / SAMPLE_RATE
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, count)
    signal = np.zeros(samples)
    for frequency, phase in zip(np.linspace(CARRIER - width / 2, CARRIER + width / 2, count), phases):
        signal += np.cos(2 * np.pi * frequency * time + phase)
    return time, signal


def test_bandwidth_of_a_flat_comb():
    # a flat spectrum over 20 MHz holds 99% of its power in 19.8 MHz
    time, signal = comb(20e6)
    bandwidth, lower, upper = record_bandwidth(time, signal, segment=32768)
    assert bandwidth == pytest.approx(19.8e6, abs=0.3e6)
    assert 0.5 * (lower + upper) == pytest.approx(CARRIER, abs=0.3e6)


def test_bandwidth_doubles_with_the_comb():
    narrow = record_bandwidth(*comb(10e6), segment=32768)[0]
    wide = record_bandwidth(*comb(20e6), segment=32768)[0]
    assert wide / narrow == pytest.approx(2, rel=0.05)


def test_bandwidth_of_a_lone_tone_is_a_few_bins():
    time = np.arange(2 ** 18) / SAMPLE_RATE
    bandwidth = record_bandwidth(time, np.cos(2 * np.pi * CARRIER * time), segment=32768)[0]
    assert bandwidth < 5 * SAMPLE_RATE / 32768


def test_bandwidth_span_leaves_out_a_harmonic():
    time, signal = comb(20e6)
    signal = signal + 3 * np.cos(2 * np.pi * 2 * CARRIER * time)
    assert record_bandwidth(time, signal, segment=32768)[0] > 400e6
    bandwidth = record_bandwidth(time, signal, segment=32768, highest=1.5 * CARRIER)[0]
    assert bandwidth == pytest.approx(19.8e6, abs=0.3e6)


def test_harmonic_level():
    time = np.arange(0, 40e-9, 10e-12)
    for level in (-20.0, -35.0):
        signal = np.cos(2 * np.pi * CARRIER * time) + 10 ** (level / 20) * np.cos(4 * np.pi * CARRIER * time + 1)
        assert harmonic_dbc(time, signal, CARRIER, 5e-9, 35e-9) == pytest.approx(level, abs=0.1)
    with pytest.raises(MeasureError, match="periods"):
        harmonic_dbc(time, np.cos(2 * np.pi * CARRIER * time), CARRIER, 5e-9, 10e-9)


def test_spectrum_keeps_parseval():
    time, signal = comb(20e6)
    frequencies, density = power_spectrum(time, signal, 32768)
    power = np.sum(density) * (frequencies[1] - frequencies[0])
    assert power == pytest.approx(np.mean(signal ** 2), rel=0.05)


def test_spectrum_refuses_a_short_record():
    time = np.arange(1000) / SAMPLE_RATE
    with pytest.raises(MeasureError, match="segments"):
        record_bandwidth(time, np.cos(2 * np.pi * CARRIER * time), segment=32768)


def test_spectrum_refuses_a_missing_record():
    with pytest.raises(MeasureError):
        record_bandwidth(np.array([]), np.array([]), segment=32768)


def test_spectrum_refuses_a_garbled_record():
    time, signal = comb(20e6, samples=2 ** 17)
    signal[500] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        record_bandwidth(time, signal, segment=16384)
    time, signal = comb(20e6, samples=2 ** 17)
    time[1000:] += 1e-12
    with pytest.raises(MeasureError, match="uniformly"):
        record_bandwidth(time, signal, segment=16384)


def test_bandwidth_refuses_a_silent_record():
    with pytest.raises(MeasureError, match="no power"):
        occupied_bandwidth(np.arange(10.0), np.zeros(10))


# fits

STEP = 10e-12
SETTLED = 0.6


def logistic(time, kick, growth, closed):
    after = np.clip(time - closed, 0, None)
    return SETTLED / np.sqrt(1 + (SETTLED ** 2 / kick ** 2 - 1) * np.exp(-2 * growth * after))


def test_growth_fit_returns_kick_and_rate():
    time = np.arange(0, 30e-9, STEP)
    for kick, growth in ((0.05, 1.2e9), (0.15, 2.4e9)):
        found_kick, found_growth = fit_growth(time, logistic(time, kick, growth, 5e-9), SETTLED, 5e-9)
        assert found_kick == pytest.approx(kick, rel=0.02)
        assert found_growth == pytest.approx(growth, rel=0.02)


def test_growth_fit_refuses_a_flat_envelope():
    time = np.arange(0, 30e-9, STEP)
    with pytest.raises(MeasureError):
        fit_growth(time, np.full(time.size, 0.1), SETTLED, 5e-9)


def test_decay_fit_returns_time_constant_and_onset():
    time = np.arange(0, 30e-9, STEP)
    for decay, onset in ((0.5e-9, 0.2e-9), (1.0e-9, 0.6e-9)):
        start = 10e-9 + onset
        amplitude = np.where(time < start, SETTLED, SETTLED * np.exp(-(time - start) / decay))
        found_decay, found_onset = fit_decay(time, amplitude, SETTLED, 10e-9)
        assert found_decay == pytest.approx(decay, rel=0.02)
        assert found_onset == pytest.approx(onset, abs=0.02e-9)


def test_decay_fit_refuses_an_envelope_that_stays_up():
    time = np.arange(0, 30e-9, STEP)
    with pytest.raises(MeasureError, match="30 dB"):
        fit_decay(time, np.full(time.size, SETTLED), SETTLED, 10e-9)


def test_recovery_time():
    assert recovery_time(0.8, 1.6 - 0.8 * np.exp(-2), 1.6, 20e-9) == pytest.approx(10e-9)
    assert recovery_time(0.8, 0.8, 1.6, 20e-9) == float("inf")
    assert recovery_time(0.8, 0.7, 1.6, 20e-9) == float("inf")


def test_lag_fit_returns_time_constant():
    time = np.arange(0, 30e-9, STEP)
    tank = logistic(time, 0.1, 1.5e9, 5e-9)
    for lag in (0.3e-9, 0.6e-9):
        output = first_order_lag(time, 0.7 * tank, lag)
        assert fit_lag(time, tank, output, 0.7, 5e-9, 25e-9) == pytest.approx(lag, rel=0.02)


def test_lag_fit_floor_and_ceiling():
    time = np.arange(0, 30e-9, STEP)
    tank = logistic(time, 0.1, 1.5e9, 5e-9)
    assert fit_lag(time, tank, 0.7 * tank, 0.7, 5e-9, 25e-9) == pytest.approx(10e-12)
    with pytest.raises(MeasureError, match="end of the searched range"):
        fit_lag(time, tank, first_order_lag(time, 0.7 * tank, 50e-9), 0.7, 5e-9, 25e-9)


# model record

def test_model_record_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time data envelope rf supply\n0 0 0 0 0\n1e-12 0 0 x 0\n")
    with pytest.raises(MeasureError):
        read_model_record(path)
    path.write_text("time data envelope\n0 0 0\n1e-12 0 0\n")
    with pytest.raises(MeasureError, match="not a model record"):
        read_model_record(path)
    with pytest.raises(MeasureError):
        read_model_record(tmp_path / "missing.txt")


def test_prbs_edges_follow_the_bits():
    edges = prbs_edges([0, 1, 1, 0, 1])
    assert [level for _, level in edges] == [1, 0, 1, 0]
    assert [round(time * 1e9, 3) for time, _ in edges] == [120.0, 160.0, 180.0, 200.0]


# the model's own equations, in icarus

PARAMETERS = {"delay_on_s": 0.4e-9, "delay_off_s": 0.3e-9, "kick_idle_v": 0.06,
              "growth_idle_per_s": 1.5e9, "kick_zero_v": 0.02, "growth_zero_per_s": 1.0e9,
              "common_idle_v": 1.6, "common_open_v": 0.8, "common_zero_v": 0.8,
              "common_tau_s": 1e-3, "settled_v": SETTLED, "decay_s": 0.5e-9, "match_gain": 0.5,
              "match_lag_s": 1e-12, "supply_on_a": 5e-3, "supply_off_a": 1e-9, "edge_charge_c": 0.0}


def reaching(kick, growth):
    """90% of the settled output after the switches close: ln((A^2/a0^2 - 1) / (1/0.81 - 1)) / (2 sigma)."""
    return math.log((SETTLED ** 2 / kick ** 2 - 1) / (1 / 0.81 - 1)) / (2 * growth)


def test_model_start_up_and_decay_follow_the_equations(tmp_path):
    parameters = dict(PARAMETERS, **{f"f_code{code}_hz": 440e6 + 5e6 * code for code in range(8)})
    edges = [(10e-9, 1), (40e-9, 0), (60e-9, 1), (90e-9, 0)]
    record = run_model(tmp_path, "model", edges, 110e-9, 2, parameters, 10e-12, 1)
    time, envelope = record["time"], record["envelope"]

    # from idle, then one zero bit after a burst, when the common mode has not recovered
    for rise, kick, growth in ((10e-9, 0.06, 1.5e9), (60e-9, 0.02, 1.0e9)):
        after = time > rise
        reached = time[after][np.argmax(envelope[after] >= 0.9 * 0.5 * SETTLED)]
        assert reached == pytest.approx(rise + 0.4e-9 + reaching(kick, growth), abs=30e-12)
    assert envelope[time < 40e-9][-1] == pytest.approx(0.5 * SETTLED, rel=1e-3)

    # decay by e after one time constant past the delay
    level = np.interp(40e-9 + 0.3e-9 + 0.5e-9, time, envelope)
    assert level == pytest.approx(0.5 * SETTLED / math.e, rel=0.02)

    # carrier at the code's frequency, supply by state
    busy = (time > 20e-9) & (time < 40e-9)
    rising = np.flatnonzero((record["rf"][:-1] < 0) & (record["rf"][1:] >= 0) & busy[:-1])
    assert (rising.size - 1) / (time[rising[-1]] - time[rising[0]]) == pytest.approx(450e6, rel=2e-3)
    assert record["supply"][busy].mean() == pytest.approx(5e-3)
    assert record["supply"][time < 10e-9].mean() == pytest.approx(1e-9)


def test_model_common_mode_recovers_toward_the_idle_kick(tmp_path):
    # halfway recovered after a zero of one time constant times ln 2
    parameters = dict(PARAMETERS, common_tau_s=20e-9 / math.log(2),
                      **{f"f_code{code}_hz": 450e6 for code in range(8)})
    parameters["common_zero_v"] = 0.8
    record = run_model(tmp_path, "model", [(10e-9, 1), (40e-9, 0), (60e-9, 1)], 90e-9, 0,
                       parameters, 10e-12, 1)
    time, envelope = record["time"], record["envelope"]
    after = time > 60e-9
    reached = time[after][np.argmax(envelope[after] >= 0.9 * 0.5 * SETTLED)]
    kick, growth = 0.5 * (0.06 + 0.02), 0.5 * (1.5e9 + 1.0e9)
    assert reached == pytest.approx(60e-9 + 0.4e-9 + reaching(kick, growth), abs=50e-12)


# driver replay

def replayed(text):
    """Times and levels of the one PWL source in a replay deck."""
    numbers = [float(value) for line in text.splitlines() if line.startswith("+ ") for value in line[2:].split()
               if value != ")"]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def settling_gate(tau, ripple=0.1):
    """A gate that falls from 1.8 V at 10 ns towards 0.2 V with time constant tau, under carrier ripple."""
    time = np.arange(0, 60e-9, 10e-12)
    after = np.clip(time - 10e-9, 0, None)
    level = np.where(time < 10e-9, 1.8, 0.2 + 1.6 * np.exp(-after / tau))
    return time, level + ripple * np.sin(2 * np.pi * CARRIER * time) * (time >= 10e-9)


@pytest.mark.parametrize("tau", [0.3e-9, 10e-9])
def test_replay_follows_a_settling_gate_without_its_ripple(tau):
    time, gate = settling_gate(tau)
    times, levels = replayed(replay_sources(time, {"on_b": gate}, [10e-9]))
    assert np.all(np.diff(times) > 0)
    for moment in (15e-9, 25e-9, 40e-9):
        trend = 0.2 + 1.6 * tau / (1 / CARRIER) * (1 - math.exp(-(1 / CARRIER) / tau)) * math.exp(-(moment - 10e-9) / tau)
        assert np.interp(moment, times, levels) == pytest.approx(trend, abs=0.02)


def test_replay_tells_a_slow_gate_from_a_fast_one():
    levels = {}
    for tau in (0.3e-9, 10e-9):
        time, gate = settling_gate(tau)
        levels[tau] = np.interp(20e-9, *replayed(replay_sources(time, {"on_b": gate}, [10e-9])))
    assert levels[10e-9] - levels[0.3e-9] > 0.5

