import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class WaveformError(Exception):
    """A waveform file or a measurement on it that cannot give a figure."""


class Waveform:
    def __init__(self, path, columns):
        self.path = str(path)
        self.columns = columns

    @property
    def time(self):
        return self.columns["time"]

    @property
    def names(self):
        return list(self.columns)

    def __len__(self):
        return len(self.columns["time"])

    def __getitem__(self, name):
        if name not in self.columns:
            raise WaveformError(f"{self.path}: no column '{name}' (columns: {' '.join(self.columns)})")
        return self.columns[name]


def read_wrdata(path, scale="time"):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # HEADER
    header_line, names = lines[0]
    if all(_is_number(name) for name in names):
        raise WaveformError(f"{path}: line {header_line} holds no vector names (the deck needs 'set wr_vecnames')")
    if names[0] != scale:
        raise WaveformError(f"{path}: first column is '{names[0]}', expected '{scale}'")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        # Without wr_singlescale every vector gets its own time column.
        raise WaveformError(f"{path}: repeated column names {' '.join(repeated)} (the deck needs 'set wr_singlescale')")

    # ROWS
    rows = []
    row_lines = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(fields)} values, the header names {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not numeric: {' '.join(fields)[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
        row_lines.append(number)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)

    # SCALE ORDER
    # ngspice prints time with nine digits, so two points close to a breakpoint can repeat.
    # The first of each repeated point is kept.
    unit = {"time": " s", "frequency": " Hz"}.get(scale, "")
    keep = np.concatenate(([True], np.diff(data[:, 0]) != 0))
    data = data[keep]
    row_lines = np.array(row_lines)[keep]
    falls = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if len(falls):
        first = falls[0]
        raise WaveformError(
            f"{path}: line {row_lines[first + 1]}, {scale} falls "
            f"from {data[first, 0]:.9g}{unit} to {data[first + 1, 0]:.9g}{unit}"
        )
    if len(data) < 2:
        raise WaveformError(f"{path}: a single distinct {scale} point")

    return Waveform(path, {name: data[:, index] for index, name in enumerate(names)})


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def resample(time, values, start, step, count, method="linear"):
    """Values at start + k * step for k in 0 .. count - 1, inside the record."""
    grid = start + step * np.arange(count)
    slack = 1e-6 * step
    if grid[0] < time[0] - slack or grid[-1] > time[-1] + slack:
        raise WaveformError(
            f"resampling from {grid[0]:.9g} s to {grid[-1]:.9g} s leaves the record "
            f"({time[0]:.9g} s to {time[-1]:.9g} s)"
        )
    grid = np.clip(grid, time[0], time[-1])
    if method == "linear":
        return np.interp(grid, time, values)
    if method == "cubic":
        # Spline only the stretch that is needed, with three points of margin each side.
        first = max(int(np.searchsorted(time, grid[0], side="right")) - 4, 0)
        last = min(int(np.searchsorted(time, grid[-1], side="left")) + 4, len(time))
        return CubicSpline(time[first:last], values[first:last])(grid)
    raise ValueError(f"unknown resampling method '{method}'")
