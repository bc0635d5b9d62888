"""Lock-range search"""

from dataclasses import dataclass, field

CENTER = 4.0e6
SPEC_LOW = 3.6e6
SPEC_HIGH = 4.4e6
FINE_STEP = 40e3
COARSE_RATIO = 0.02
COARSE_LOW = 3.0e6
COARSE_HIGH = 5.0e6
WIDE_RATIO = 0.05
RESOLUTION = 10e3
GUARD_LOW = 2.0e6
GUARD_HIGH = 8.0e6


class SearchError(RuntimeError):
    """A search that can't give an edge."""


@dataclass
class Edges:
    low: float
    high: float
    runs: list = field(default_factory=list)


def _outward(start, limit, fine_step, coarse_ratio, wide_ratio, guard, sign):
    """Frequencies from start outwards: fine steps to the specification's edge, geometric steps to the
    coarse bound, then wider geometric steps to the guard."""
    frequency = start
    while sign * (limit - frequency) > 1e-6:
        frequency = start + sign * fine_step * round(abs(frequency - start) / fine_step + 1)
        if sign * (frequency - limit) > 0:
            frequency = limit
        yield frequency
    coarse = COARSE_LOW if sign < 0 else COARSE_HIGH
    while sign * (guard - frequency) > 1e-6:
        ratio = coarse_ratio if sign * (coarse - frequency) > 1e-6 else wide_ratio
        frequency = frequency * (1 + sign * ratio)
        if sign * (frequency - guard) > 0:
            frequency = guard
        yield frequency


class Search:
    """Find both lock-range edges of a core with locks(frequency, late) -> bool.

    late=True starts the drive half a period later. An edge is the last frequency that locks
    from both start phases, next to the first failure going outwards from the centre."""

    def __init__(self, locks, center=CENTER, spec_low=SPEC_LOW, spec_high=SPEC_HIGH, fine_step=FINE_STEP,
                 coarse_ratio=COARSE_RATIO, wide_ratio=WIDE_RATIO, resolution=RESOLUTION,
                 guard_low=GUARD_LOW, guard_high=GUARD_HIGH, report=print):
        if fine_step > 40e3:
            raise ValueError("fine steps must be at most 40 kHz")
        self.locks, self.center, self.resolution, self.report = locks, center, resolution, report
        self.fine_step, self.coarse_ratio, self.wide_ratio = fine_step, coarse_ratio, wide_ratio
        self.limits = {-1: (spec_low, guard_low), +1: (spec_high, guard_high)}
        self.runs = []

    def run(self, frequency, late=False):
        locked = bool(self.locks(frequency, late))
        self.runs.append((frequency, late, locked))
        self.report(f"  {frequency / 1e6:9.4f} MHz {'late ' if late else 'early'} {'locked' if locked else 'not locked'}")
        return locked

    def both(self, frequency):
        return self.run(frequency) and self.run(frequency, late=True)

    def edge(self, sign):
        limit, guard = self.limits[sign]
        passes = [self.center]
        failed = None
        for frequency in _outward(self.center, limit, self.fine_step, self.coarse_ratio, self.wide_ratio, guard, sign):
            if not self.run(frequency):
                failed = frequency
                break
            passes.append(frequency)
        if failed is None:
            raise SearchError(f"still locked at the guard, {guard / 1e6:g} MHz, so the edge is not found")
        passed = passes[-1]

        # Bisect the first failure against the last pass
        passed, failed = self.bisect(passed, failed, self.run)

        # Rerun the passing end point from the later start; the worse result counts
        # A later start can only turn the failing end point into a pass, which the worse result ignores.
        if passed == self.center or self.run(passed, late=True):
            return passed
        failed = passed
        for candidate in reversed(passes[:-1]):
            if candidate == self.center or self.run(candidate, late=True):
                passed = candidate
                break
            failed = candidate
        passed, failed = self.bisect(passed, failed, self.both)
        return passed

    def bisect(self, passed, failed, locks):
        while abs(failed - passed) > self.resolution:
            middle = round((passed + failed) / 2 / 1e3) * 1e3
            if middle in (passed, failed):
                break
            if locks(middle):
                passed = middle
            else:
                failed = middle
        return passed, failed

    def search(self):
        self.report(f"  centre {self.center / 1e6:g} MHz")
        if not (self.run(self.center) and self.run(self.center, late=True)):
            raise SearchError(f"the core does not lock at {self.center / 1e6:g} MHz")
        low = self.edge(-1)
        high = self.edge(+1)
        return Edges(low=low, high=high, runs=list(self.runs))


def search(locks, **settings):
    return Search(locks, **settings).search()
