"""Lock-range search"""

from dataclasses import dataclass, field

CENTER = 4.0e6
SPEC_LOW = 3.6e6
SPEC_HIGH = 4.4e6
FINE_STEP = 40e3
RESOLUTION = 10e3

# Edges in f/f0 measured on the extracted core at tt, ss_cold and the two worst crossings
PREDICTED_LOW = 0.72
PREDICTED_HIGH = 1.57

# First probes beyond the specification's edges sit 160 kHz apart, so that four halvings reach 10 kHz
BRACKET_STEP = 160e3

# A 1:1 lock is not expected below half or above twice f0, and a harmonic lock fails the grid
GUARD_LOW = 0.5
GUARD_HIGH = 2.0


class SearchError(RuntimeError):
    """A search that can't give an edge."""


@dataclass
class Edges:
    low: float
    high: float
    runs: list = field(default_factory=list)


def _fine_steps(start, limit, step, sign):
    """Frequencies from start outwards to limit, at most `step` apart."""
    count = 1
    while True:
        frequency = start + sign * step * count
        if sign * (frequency - limit) >= -1e-6:
            yield limit
            return
        yield frequency
        count += 1


class Search:
    """Find both lock-range edges of a core with locks(frequency, late) -> bool.

    late=True starts the drive half a period later. free_running is the ring's own frequency f0,
    which places the probes beyond the specification's edges and the guards. An edge is the last
    frequency that locks from both start phases, next to the first failure going outwards."""

    def __init__(self, locks, free_running, center=CENTER, spec_low=SPEC_LOW, spec_high=SPEC_HIGH,
                 fine_step=FINE_STEP, resolution=RESOLUTION, bracket_step=BRACKET_STEP, report=print):
        if fine_step > 40e3:
            raise ValueError("fine steps must be at most 40 kHz")
        if not free_running > 0:
            raise SearchError(f"free-running frequency {free_running!r} is not positive")
        self.locks, self.center, self.resolution, self.report = locks, center, resolution, report
        self.fine_step, self.bracket_step = fine_step, bracket_step
        self.limits = {
            -1: (spec_low, free_running * PREDICTED_LOW, free_running * GUARD_LOW),
            +1: (spec_high, free_running * PREDICTED_HIGH, free_running * GUARD_HIGH),
        }
        self.runs = []

    def run(self, frequency, late=False):
        locked = bool(self.locks(frequency, late))
        self.runs.append((frequency, late, locked))
        self.report(f"  {frequency / 1e6:9.4f} MHz {'late ' if late else 'early'} {'locked' if locked else 'not locked'}")
        return locked

    def both(self, frequency):
        early = (frequency, False, True) in self.runs or self.run(frequency)
        return early and self.run(frequency, late=True)

    def bracket(self, sign, last):
        """Probe beyond the last pass until a failure lies next to a pass; return both."""
        _, predicted, guard = self.limits[sign]
        if sign * (guard - last) <= 0:
            raise SearchError(f"still locked at {last / 1e6:g} MHz, past the guard of {guard / 1e6:g} MHz, "
                              "so the edge is not found")
        step = self.bracket_step
        probe = predicted if sign * (predicted - last) >= step else last + sign * step
        probe = round(min(probe, guard) if sign > 0 else max(probe, guard), -3)

        # Expand outwards while the probe still locks
        if self.run(probe):
            while True:
                if abs(probe - guard) < 1e3:
                    raise SearchError(f"still locked at the guard, {guard / 1e6:g} MHz, so the edge is not found")
                passed = probe
                probe = round(min(passed + step, guard) if sign > 0 else max(passed - step, guard), -3)
                step *= 2
                if not self.run(probe):
                    return passed, probe

        # Contract inwards until the probe locks or the last pass bounds the failure
        failed = probe
        while True:
            probe = round(failed - sign * step, -3)
            step *= 2
            if sign * (probe - last) <= 0:
                return last, failed
            if self.run(probe):
                return probe, failed
            failed = probe

    def edge(self, sign):
        # Step finely out to the specification's edge, then bracket beyond it
        passed, failed = self.center, None
        for frequency in _fine_steps(self.center, self.limits[sign][0], self.fine_step, sign):
            if not self.run(frequency):
                failed = frequency
                break
            passed = frequency
        if failed is None:
            passed, failed = self.bracket(sign, passed)

        # Bisect the first failure against the last pass
        passed, failed = self.bisect(passed, failed, self.run)
        return self.confirm_late(sign, passed)

    def confirm_late(self, sign, passed):
        """Rerun the passing end point from the later start; the worse result counts.

        A later start can only turn the failing end point into a pass, which the worse result ignores.
        Where the later start fails, the probe moves inwards in growing steps until both starts lock,
        and the edge is bisected again with both."""
        if passed == self.center or self.run(passed, late=True):
            return passed
        failed = passed
        step = 2 * self.resolution
        while True:
            candidate = passed - sign * step
            if sign * (candidate - self.center) <= 0:
                candidate = self.center
            if candidate == self.center or self.both(candidate):
                break
            failed = candidate
            step *= 2
        candidate, failed = self.bisect(candidate, failed, self.both)
        return candidate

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


def search(locks, free_running, **settings):
    return Search(locks, free_running, **settings).search()
