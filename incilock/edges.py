"""Edge counter"""

import math
from pathlib import Path

import numpy as np

WINDOW = (8e-6, 16e-6)


class WaveformError(ValueError):
    """A record that can't give a figure."""


class NoEdge(WaveformError):
    """A whole record whose clock never rises in the window."""


def read_wrdata(path, columns=1):
    """Read an ngspice wrdata file of `columns` vectors into (time, [values...])."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = [float(word) for word in line.split()]
        except ValueError:
            raise WaveformError(f"{path}:{number}: unreadable line {line[:60]!r}") from None
        if len(fields) != 2 * columns:
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
        rows.append(fields)
    if not rows:
        raise WaveformError(f"{path}: empty record")
    data = np.array(rows)
    time = data[:, 0]
    for column in range(1, columns):
        if not np.array_equal(data[:, 2 * column], time):
            raise WaveformError(f"{path}: vectors have different time axes")
    return time, [data[:, 2 * column + 1] for column in range(columns)]


def check_coverage(time, window=WINDOW, max_gap=25e-9):
    """Refuse a record that does not cover the window without gaps."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not np.all(np.isfinite(time)):
        raise WaveformError("record has no usable time axis")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time runs backwards in the record")
    start, stop = window
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise WaveformError(f"record covers {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, "
                            f"not {start * 1e6:g} to {stop * 1e6:g} us")
    inside = (time >= start - max_gap) & (time <= stop + max_gap)
    steps = np.diff(time[inside])
    if steps.size and steps.max() > max_gap:
        where = time[inside][np.argmax(steps)]
        raise WaveformError(f"gap of {steps.max() * 1e9:.1f} ns at {where * 1e6:.3f} us")


def rising_edges(time, value, threshold, hysteresis=0.1):
    """Times where value rises through threshold, after first falling below threshold - hysteresis.

    The hysteresis band is a fraction of the threshold, so a glitch around the threshold counts once."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value differ in length")
    if not np.all(np.isfinite(value)):
        raise WaveformError("record holds a non-finite value")
    low = threshold * (1 - hysteresis)
    armed = False
    edges = []
    for index in range(1, time.size):
        if value[index - 1] < low:
            armed = True
        if armed and value[index - 1] < threshold <= value[index]:
            fraction = (threshold - value[index - 1]) / (value[index] - value[index - 1])
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(edges)


def window_edges(edges, window=WINDOW):
    """Edges inside the window, in time order."""
    edges = np.sort(np.asarray(edges, dtype=float))
    start, stop = window
    return edges[(edges >= start) & (edges <= stop)]


def expected_count(first_edge, frequency, divide=2, window=WINDOW):
    """Grid points from the first edge to the end of the window, spaced divide/frequency."""
    return math.floor((window[1] - first_edge) * frequency / divide + 1e-9) + 1
