"""Generates the PNG files of doc/ from the run folders of one signoff run of signoff/ook_tx.toml."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.channel import measure_carrier
from meas.envelope import carrier_frequency, envelope
from model.model_bench import read_model_record
from meas.prbs import prbs
from meas.spectrum import occupied_bandwidth, power_spectrum
from meas.stream import measure_stream
from meas.wave import read_wrdata

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]
DOC = Path(__file__).resolve().parent


def keying_plot(run):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.5), sharey=True)
    for corner in ("tt", "ss_cold", "ff_hot"):
        wave = read_wrdata(run / "keying" / corner / "keying.txt")
        time, rf_out = wave.time, wave.column("v(rf_out)")
        frequency = carrier_frequency(time, rf_out, 60e-9, 80e-9)
        output = envelope(time, rf_out, frequency)
        for axis, (start, stop) in zip(axes, ((15e-9, 40e-9), (75e-9, 110e-9))):
            inside = (time >= start) & (time <= stop)
            axis.plot(time[inside] * 1e9, output[inside], label=corner)

    data = read_wrdata(run / "keying" / "tt" / "keying.txt")
    for axis, (start, stop) in zip(axes, ((15e-9, 40e-9), (75e-9, 110e-9))):
        inside = (data.time >= start) & (data.time <= stop)
        axis.plot(data.time[inside] * 1e9, data.column("v(data)")[inside] / 1.8 * 0.6, "k:", label="data (scaled)")
    finish_edges(figure, axes, ("first rising edge", "falling edge, one zero bit, rising edge"), "keying.png")


def finish_edges(figure, axes, titles, name):
    for axis, title in zip(axes, titles):
        axis.set_xlabel("time (ns)")
        axis.grid(alpha=0.3)
        axis.set_title(title, fontsize=10)
    axes[0].set_ylabel("envelope at rf_out (V)")
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=90)


def stress_plot(run):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.5), sharey=True)
    windows = ((18e-9, 30e-9), (76e-9, 88e-9))
    for corner in ("ss_cold", "tt", "ff_hot"):
        wave = read_wrdata(run / "stress" / corner / "stress.txt")
        difference = wave.column("v(xdut.tank_p)") - wave.column("v(xdut.tank_n)")
        for axis, (start, stop) in zip(axes, windows):
            inside = (wave.time >= start) & (wave.time <= stop)
            axis.plot(wave.time[inside] * 1e9, difference[inside], linewidth=0.8, label=corner)
    for axis, title in zip(axes, ("first rising edge after a long zero", "first falling edge")):
        for level in (1.98, -1.98):
            axis.axhline(level, color="k", linestyle="--", linewidth=0.8)
        axis.set_xlabel("time (ns)")
        axis.set_title(title, fontsize=10)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("tank_p - tank_n (V), rating dashed")
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "stress.png", dpi=90)


def channel_plot(run):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        frequencies = []
        for code in range(8):
            wave = read_wrdata(run / "channel" / corner / f"channel_code{code}.txt")
            frequencies.append(measure_carrier(wave.time, wave.column("v(rf_out)"))[1] / 1e6)
        axis.plot(range(8), frequencies, "o-", label=corner)
    axis.axhspan(445.5, 454.5, color="grey", alpha=0.2, label="450 MHz +/-1%")
    axis.set_xlabel("trim code (trim2 trim1 trim0)")
    axis.set_ylabel("carrier (MHz)")
    axis.set_title("channel: carrier at each trim code")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "channel.png", dpi=90)


def stream_plot(run):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, colour in (("tt", "C0"), ("ss_cold", "C2")):
        wave = read_wrdata(run / "stream" / corner / "stream.txt")
        time, rf_out = wave.time, wave.column("v(rf_out)")
        _, _, sliced = measure_stream(time, rf_out, prbs("prbs7"), 100e-9, 50e6)
        frequency = carrier_frequency(time, rf_out, 2.5e-6, 2.6e-6)
        output = envelope(time, rf_out, frequency)

        # two bits a trace, from the first bit's data edge
        period = 2 / 50e6
        for start in 100e-9 + np.arange(63) * period:
            inside = (time >= start) & (time <= start + period)
            axis.plot((time[inside] - start) * 1e9, output[inside], color=colour, alpha=0.25, linewidth=0.8)
        axis.plot([], [], color=colour, label=corner)
        for bit in (0, 1):
            axis.axvline((sliced["phase"] + bit) * 20, color=colour, linestyle=":")
    axis.set_xlabel("time within two bits (ns)")
    axis.set_ylabel("envelope at rf_out (V)")
    axis.set_title("stream: PRBS7 at 50 Mb/s, eye with the slicer's sampling phase")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(DOC / "stream.png", dpi=90)


def model_plot(run):
    folder = run / "model" / "tt"
    wave = read_wrdata(folder / "keying.txt")
    time, rf_out = wave.time, wave.column("v(rf_out)")
    frequency = carrier_frequency(time, rf_out, 60e-9, 80e-9)
    transistors = envelope(time, rf_out, frequency)
    model = read_model_record(folder / "model_keying.txt")
    modelled = model["envelope"]

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.5), sharey=True)
    for axis, (start, stop) in zip(axes, ((15e-9, 35e-9), (75e-9, 95e-9))):
        inside = (time >= start) & (time <= stop)
        axis.plot(time[inside] * 1e9, transistors[inside], label="transistors, extracted core")
        inside = (model["time"] >= start) & (model["time"] <= stop)
        axis.plot(model["time"][inside] * 1e9, modelled[inside], "--", label="model")
    finish_edges(figure, axes, ("rising edge at tt", "falling edge at tt"), "model_keying.png")


def spectrum_plot(run):
    record = read_model_record(run / "model" / "tt" / "model_prbs15.txt")
    frequencies, density = power_spectrum(record["time"], record["rf"], 65536)
    bandwidth, lower, upper = occupied_bandwidth(frequencies, density)

    figure, axis = plt.subplots(figsize=(6, 3.5))
    band = (frequencies >= 100e6) & (frequencies <= 800e6)
    level = 10 * np.log10(density[band] / density.max())
    axis.plot(frequencies[band] / 1e6, level, linewidth=0.7)
    axis.axvspan(lower / 1e6, upper / 1e6, color="grey", alpha=0.2,
                 label=f"99% of the power, {bandwidth / 1e6:.0f} MHz")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power density (dB, peak at 0)")
    axis.set_ylim(-90, 5)
    axis.set_title("model at tt: PRBS15 at 50 Mb/s")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "spectrum.png", dpi=90)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/ook_tx/spec")
    keying_plot(run)
    stress_plot(run)
    channel_plot(run)
    stream_plot(run)
    model_plot(run)
    spectrum_plot(run)


if __name__ == "__main__":
    main()
