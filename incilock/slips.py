"""Slip detector"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from incilock.edges import WINDOW, NoEdge, WaveformError, check_coverage, expected_count, read_wrdata, rising_edges, window_edges

# A sixteenth of a clock period is 31 ns at 2 MHz. A clock 1 % off the divided reference drifts about
# twice that over the window, while locked lock-range runs held their phase within 6 ns.
DRIFT_BOUND = 1 / 16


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
    extra: int = 0
    drift: float = 0.0
    phase: float = 0.0

    @property
    def locked(self):
        return self.slips == 0


def _grade(edges, frequency, divide, window, reference, drift_bound, now):
    """Slips of the edges up to `now`, counting only grid points that no later edge can reach."""
    if not frequency > 0:
        raise WaveformError(f"injection frequency {frequency!r} is not positive")
    start, stop = window
    spacing = divide / frequency
    inside = window_edges(edges, (start, min(stop, now)))

    # Charge a clock that has not started one period into the window
    if inside.size == 0:
        if now < stop and now - start < spacing:
            return None
        if now < stop:
            late = int(np.floor((now - start) / spacing))
            return Lock(slips=late, edges=0, expected=0, first_edge=float("nan"), worst_error=0.0,
                        missing=late, repeated=0, off_grid=0)
        raise NoEdge("no edge in the window")
    first = inside[0]
    late = int(np.floor((first - start) / spacing + 1e-9))

    # Place each edge on its nearest point of the grid from the first edge
    expected = expected_count(first, frequency, divide, window)
    index = np.rint((inside - first) / spacing).astype(int)
    error = inside - (first + index * spacing)
    on_grid = np.abs(error) <= spacing / 4
    closed = first + np.arange(expected) * spacing + spacing / 2 <= now

    # Charge grid points once for a missing or off-grid edge, and every edge past the expected count
    size = max(expected, int(index.max()) + 1)
    count = np.bincount(index, minlength=size)
    good = np.bincount(index[on_grid], minlength=size)
    missing = late + int(np.count_nonzero((count[:expected] == 0) & closed))
    repeated = int(np.sum(np.maximum(count[:expected] - 1, 0)))
    off_grid = int(np.count_nonzero((count[:expected] > 0) & (good[:expected] == 0) & closed))
    extra = int(np.sum(count[expected:]))

    # Take the phase against the reference and its drift over the window
    # A running median of three is used, so that one displaced edge within the quarter-period
    # tolerance is not read as drift. The first and last edges take part only as neighbours.
    phase = np.unwrap(np.mod((inside - reference) / spacing, 1.0), period=1.0)
    smooth = np.median(np.stack([phase[:-2], phase[1:-1], phase[2:]]), axis=0) if phase.size >= 3 else phase[:0]
    drift = float(np.ptp(smooth)) if smooth.size else 0.0
    drifted = int(drift_bound is not None and drift > drift_bound)

    return Lock(slips=missing + repeated + off_grid + extra + drifted, edges=int(inside.size), expected=expected,
                first_edge=float(first), worst_error=float(np.max(np.abs(error))), missing=missing,
                repeated=repeated, off_grid=off_grid, extra=extra, drift=drift,
                phase=float(np.mod(np.median(phase), 1.0)))


def judge(edges, frequency, divide=2, window=WINDOW, reference=0.0, drift_bound=DRIFT_BOUND):
    """Count slips of rising edges against a grid of spacing divide/frequency anchored at the first edge,
    and against the reference, whose own edges fall at reference + k/frequency.

    A slip is a grid point in the window with no edge, a grid point whose edges are all more than a
    quarter of the spacing off it, an extra edge, an edge past the expected count, or a phase that
    drifts against the reference by more than drift_bound of the spacing."""
    return _grade(edges, frequency, divide, window, reference, drift_bound, now=float("inf"))


def judge_partial(edges, frequency, now, divide=2, window=WINDOW, reference=0.0, drift_bound=DRIFT_BOUND):
    """Slips already certain in a record that ends at `now`, or None while nothing can be judged.

    A run with any such slip can't pass whatever follows, so it may be ended there."""
    if now >= window[1]:
        return judge(edges, frequency, divide, window, reference, drift_bound)
    if now <= window[0]:
        return None
    edges = np.asarray(edges, dtype=float)
    return _grade(edges[edges <= now], frequency, divide, window, reference, drift_bound, now)


def judge_record(time, value, frequency, threshold, divide=2, window=WINDOW, max_gap=25e-9, reference=0.0,
                 drift_bound=DRIFT_BOUND):
    """Judge a sampled clock: check the record covers the window, find its rising edges, count slips."""
    check_coverage(time, window, max_gap)
    return judge(rising_edges(time, value, threshold), frequency, divide, window, reference, drift_bound)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count clock slips in an ngspice wrdata record.")
    parser.add_argument("record")
    parser.add_argument("--frequency", type=float, required=True, help="injection frequency in Hz")
    parser.add_argument("--threshold", type=float, required=True, help="edge threshold in V")
    parser.add_argument("--divide", type=int, default=2)
    parser.add_argument("--reference", type=float, default=0.0, help="time of one rising edge of the injection in s")
    args = parser.parse_args(argv)
    try:
        time, (value,) = read_wrdata(args.record)
        lock = judge_record(time, value, args.frequency, args.threshold, args.divide, reference=args.reference)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"edges = {lock.edges}")
    print(f"expected = {lock.expected}")
    print(f"slips = {lock.slips}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
