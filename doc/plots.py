"""Draws the datasheet's plots from the run folders of one `signoff run signoff/ook_tx.toml`.

Usage: python3 doc/plots.py [RUN_FOLDER]  (default build/signoff/ook_tx/spec)
The PNG files it writes in doc/ are generated; rerun it after a new run rather than editing them.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.channel import measure_carrier
from meas.envelope import carrier_frequency, envelope
from meas.prbs import prbs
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
        axis.set_xlabel("time (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("envelope at rf_out (V)")
    axes[0].set_title("first rising edge", fontsize=10)
    axes[1].set_title("falling edge, one zero bit, rising edge", fontsize=10)
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "keying.png", dpi=90)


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
    wave = read_wrdata(run / "stream" / "tt" / "stream.txt")
    time, rf_out = wave.time, wave.column("v(rf_out)")
    _, _, sliced = measure_stream(time, rf_out, prbs("prbs7"), 100e-9, 50e6)
    frequency = carrier_frequency(time, rf_out, 2.5e-6, 2.6e-6)
    output = envelope(time, rf_out, frequency)

    figure, axis = plt.subplots(figsize=(7, 3))
    inside = (time >= 100e-9) & (time <= 900e-9)
    axis.plot(time[inside] * 1e9, output[inside], label="envelope at rf_out")
    axis.axhline(sliced["threshold"], color="k", linestyle="--", label="slicer threshold")
    samples = 100e-9 + (np.arange(40) + sliced["phase"]) / 50e6
    axis.plot(samples * 1e9, np.interp(samples, time, output), "rx", label="samples")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title("stream at tt: first 40 bits of PRBS7 at 50 Mb/s")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(DOC / "stream.png", dpi=90)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/ook_tx/spec")
    keying_plot(run)
    channel_plot(run)
    stream_plot(run)


if __name__ == "__main__":
    main()
