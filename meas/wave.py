from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# largest step used when a record has to be resampled
RESAMPLE_STEP = 10e-12


class Waveform:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = names
        self.time = data[:, 0]
        self.data = data

    def column(self, name):
        wanted = name.strip().lower()
        for index, candidate in enumerate(self.names):
            if candidate.lower() == wanted:
                return self.data[:, index]
        listed = " ".join(self.names)
        raise MeasureError(f"{self.path}: no column {name} (columns: {listed})")

    def error(self, message):
        return MeasureError(f"{self.path}: {message}")


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The returned time grid is uniform. Any defect raises MeasureError naming the file.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header line
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasureError(f"{path}: the first line is not a header starting with time "
                           "(wr_vecnames not set?)")
    if any(name.lower() == "time" for name in names[1:]):
        raise MeasureError(f"{path}: several time columns (wr_singlescale not set?)")
    width = len(names)

    # numeric rows
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasureError(f"{path}: line {number} has {len(row)} values "
                               f"where the header names {width} (truncated or garbled)")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            try:
                [float(value) for value in row]
            except ValueError:
                raise MeasureError(f"{path}: line {number} is not numeric") from None
        raise
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise MeasureError(f"{path}: line {bad[0] + 2} holds nan or inf")

    # time grid
    step = np.diff(data[:, 0])
    if np.any(step <= 0):
        line = np.flatnonzero(step <= 0)[0] + 3
        raise MeasureError(f"{path}: time does not increase at line {line}")
    typical = np.median(step)
    if step.max() - step.min() > 1e-3 * typical:
        data = resample(data, min(typical, RESAMPLE_STEP))

    return Waveform(path, names, data)


def resample(data, step):
    time = data[:, 0]
    count = int(np.floor((time[-1] - time[0]) / step)) + 1
    grid = time[0] + step * np.arange(count)
    columns = [grid] + [np.interp(grid, time, data[:, index]) for index in range(1, data.shape[1])]
    return np.column_stack(columns)
