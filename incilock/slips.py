"""Slip detector"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from incilock.edges import WINDOW, NoEdge, WaveformError, check_coverage, expected_count, read_wrdata, rising_edges, window_edges


@dataclass
class Lock:
    slips: int
    edges: int
    expected: int
    first_edge: float
    worst_error: float
    missing: int
    repeated: int
    off_grid: int

    @property
    def locked(self):
        return self.slips == 0


def judge(edges, frequency, divide=2, window=WINDOW):
    """Count slips of rising edges against a grid of spacing divide/frequency anchored at the first edge.

    Each edge belongs to its nearest grid point. A slip is a grid point in the window with no edge,
    a grid point whose edges are all more than a quarter of the spacing off it, or an extra edge."""
    if not frequency > 0:
        raise WaveformError(f"injection frequency {frequency!r} is not positive")
    inside = window_edges(edges, window)
    if inside.size == 0:
        raise NoEdge("no edge in the window")
    spacing = divide / frequency
    first = inside[0]
    expected = expected_count(first, frequency, divide, window)
    index = np.rint((inside - first) / spacing).astype(int)
    error = inside - (first + index * spacing)
    on_grid = np.abs(error) <= spacing / 4

    # Charge each grid point once for a missing or off-grid edge, and once for each extra edge
    size = max(expected, int(index.max()) + 1)
    count = np.bincount(index, minlength=size)
    good = np.bincount(index[on_grid], minlength=size)
    missing = int(np.count_nonzero(count[:expected] == 0))
    repeated = int(np.sum(np.maximum(count - 1, 0)))
    off_grid = int(np.count_nonzero((count > 0) & (good == 0)))
    return Lock(slips=missing + repeated + off_grid, edges=int(inside.size), expected=expected, first_edge=float(first),
                worst_error=float(np.max(np.abs(error))), missing=missing, repeated=repeated, off_grid=off_grid)


def judge_record(time, value, frequency, threshold, divide=2, window=WINDOW, max_gap=25e-9):
    """Judge a sampled clock: check the record covers the window, find its rising edges, count slips."""
    check_coverage(time, window, max_gap)
    return judge(rising_edges(time, value, threshold), frequency, divide, window)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count clock slips in an ngspice wrdata record.")
    parser.add_argument("record")
    parser.add_argument("--frequency", type=float, required=True, help="injection frequency in Hz")
    parser.add_argument("--threshold", type=float, required=True, help="edge threshold in V")
    parser.add_argument("--divide", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        time, (value,) = read_wrdata(args.record)
        lock = judge_record(time, value, args.frequency, args.threshold, args.divide)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"edges = {lock.edges}")
    print(f"expected = {lock.expected}")
    print(f"slips = {lock.slips}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
