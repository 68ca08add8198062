import argparse

import numpy as np

from .cli import report, run_directory
from .envelope import carrier_frequency, envelope, settled_window
from .prbs import POLYNOMIALS, prbs
from .slicer import count_errors, slice_envelope
from .wave import MeasureError, read_wrdata


def measure_stream(time, rf_out, bits, start, rate):
    """Slice the envelope at rf_out and count errors against the bits sent.

    Returns the error count, the eye opening in percent of the ones' mean and the
    slicer's own result.
    """
    window = settled_window(time, rf_out)
    if window is None:
        raise MeasureError("no carrier")
    frequency = carrier_frequency(time, rf_out, *window)
    if not np.isfinite(frequency):
        raise MeasureError(f"no carrier between {window[0] * 1e9:.4g} and {window[1] * 1e9:.4g} ns")

    output = envelope(time, rf_out, frequency)
    sliced = slice_envelope(time, output, start, rate, len(bits), end=time[-1] - 0.5 / frequency)
    errors = count_errors(sliced["decisions"], bits)
    if np.isfinite(sliced["opening"]) and sliced["mean_one"] > 0:
        opening = 100 * sliced["opening"] / sliced["mean_one"]
    else:
        opening = 0.0
    return errors, opening, sliced


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.stream")
    parser.add_argument("--rate", type=float, default=50e6, help="bit/s")
    parser.add_argument("--bits", type=int, default=127)
    parser.add_argument("--start", type=float, default=100e-9, help="first bit's data edge, s")
    parser.add_argument("--pattern", choices=sorted(POLYNOMIALS), default="prbs7")
    parser.add_argument("--record", default="stream.txt", help="file inside SIGNOFF_DIR")
    parser.add_argument("--out", default="v(rf_out)")
    options = parser.parse_args(argv)

    def measure():
        wave = read_wrdata(run_directory() / options.record)
        rf_out = wave.column(options.out)
        try:
            errors, opening, _ = measure_stream(wave.time, rf_out, prbs(options.pattern, options.bits),
                                                options.start, options.rate)
        except MeasureError as error:
            raise wave.error(error) from None
        return [("errors", errors), ("eye_opening_pct", opening)]

    report(measure)


if __name__ == "__main__":
    main()
