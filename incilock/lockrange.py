"""Lock-range search"""

import math
from dataclasses import dataclass, field

CENTER = 4.0e6
SPEC_LOW = 3.6e6
SPEC_HIGH = 4.4e6
FINE_STEP = 40e3
RESOLUTION = 10e3

# Stretch edges, stepped in steps of at most 2 % of the lower frequency of each pair
STRETCH = (3.2e6, 4.8e6)
STRETCH_SHARE = 0.02

# Edges in f/f0, the means of the 14 CI searches on the extracted core (three corners, ten mismatch
# samples and ff_hot_low_lv), whose edges lay up to 61 and 128 kHz from them
PREDICTED_LOW = 0.728
PREDICTED_HIGH = 1.576

# High edge as a line in f0 and the low edge found, fitted to the same 14 searches, whose high edges
# lay up to 52 kHz from it. Both edges widen with the injection's strength, so the low edge places
# the first high probe better than f0 alone.
HIGH_FROM_LOW = (0.512, 1.462)

# First step beyond the first probe, doubled at each further step
BRACKET_STEP = 20e3

# A coarse pass is trusted only this far inside an edge, three times the largest shift that the
# coarse step gave an edge (97 kHz, at 4 ns on the schematic)
COARSE_MARGIN = 300e3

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
    coarse_runs: list = field(default_factory=list)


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


def _stretch_steps(start, limit, share, sign):
    """Frequencies from start outwards to limit, each step at most `share` of the lower frequency of its pair."""
    frequency = start
    while sign * (limit - frequency) > 1e-6:
        # Round each step inwards to the kHz, so that it never grows past the share
        if sign > 0:
            frequency = math.floor(frequency * (1 + share) / 1e3) * 1e3
        else:
            frequency = math.ceil(frequency / (1 + share) / 1e3) * 1e3
        if sign * (frequency - limit) >= -1e-6:
            frequency = limit
        yield frequency


class Search:
    """Find both lock-range edges of a core with locks(frequency, late) -> bool.

    late=True starts the drive half a period later. free_running is the ring's own frequency f0,
    which places the first probes beyond the specification's edges and the guards. An edge is the
    last frequency that locks from both start phases, next to the first failure going outwards.

    Beyond the specification's edges, the search steps on to the stretch edges, where `stretch` gives
    them, in steps of at most `stretch_share` of the frequency, and only then brackets from the
    prediction. A hole between the specification's edge and the stretch edge is therefore found.

    coarse(frequency, late) -> bool, where given, is a cheaper run that serves only the 4 MHz check
    and the steps out to the specification's or the stretch edges. A coarse failure is rerun with
    locks(), and so is every coarse pass that ends up within `margin` of an edge, so each edge and its
    neighbours come from locks() alone."""

    def __init__(self, locks, free_running, center=CENTER, spec_low=SPEC_LOW, spec_high=SPEC_HIGH,
                 fine_step=FINE_STEP, resolution=RESOLUTION, bracket_step=BRACKET_STEP, report=print,
                 coarse=None, margin=COARSE_MARGIN, stretch=STRETCH, stretch_share=STRETCH_SHARE):
        if fine_step > 40e3:
            raise ValueError("fine steps must be at most 40 kHz")
        if not 0 < stretch_share <= 0.02:
            raise ValueError("stretch steps must be at most 2 % of the frequency")
        if stretch is not None and not stretch[0] <= spec_low < spec_high <= stretch[1]:
            raise ValueError(f"stretch edges {stretch!r} do not enclose the specification's edges")
        if not free_running > 0:
            raise SearchError(f"free-running frequency {free_running!r} is not positive")
        self.locks, self.coarse, self.margin = locks, coarse, margin
        self.free_running, self.center, self.resolution, self.report = free_running, center, resolution, report
        self.fine_step, self.bracket_step = fine_step, bracket_step
        self.limits = {
            -1: (spec_low, free_running * GUARD_LOW),
            +1: (spec_high, free_running * GUARD_HIGH),
        }
        self.stretch, self.stretch_share = stretch, stretch_share
        self.runs = []
        self.coarse_runs = []
        self.low = None

    def run(self, frequency, late=False, coarse=False):
        # Reuse a point already run, because the simulator repeats itself exactly
        locks, runs = (self.coarse, self.coarse_runs) if coarse else (self.locks, self.runs)
        for earlier, phase, locked in runs:
            if (earlier, phase) == (frequency, late):
                return locked
        locked = bool(locks(frequency, late))
        runs.append((frequency, late, locked))
        self.report(f"  {frequency / 1e6:9.4f} MHz {'late ' if late else 'early'} {'coarse' if coarse else 'fine  '} "
                    f"{'locked' if locked else 'not locked'}")
        return locked

    def inside(self, frequency, late=False):
        """Run a point of the 4 MHz check or of the steps out to the specification's or stretch edges,
        coarsely first where a coarse run is given."""
        if self.coarse is not None and self.run(frequency, late, coarse=True):
            return True
        return self.run(frequency, late)

    def both(self, frequency):
        # Take the later start first, because it is the one that failed when this is called
        return self.run(frequency, late=True) and self.run(frequency)

    def predicted(self, sign):
        if sign < 0:
            return self.free_running * PREDICTED_LOW
        if self.low is None:
            return self.free_running * PREDICTED_HIGH
        offset, slope = HIGH_FROM_LOW
        return self.free_running * offset + slope * self.low

    def bracket(self, sign, last):
        """Probe beyond the last pass until a failure lies next to a pass; return both."""
        guard = self.limits[sign][1]
        if sign * (guard - last) <= 0:
            raise SearchError(f"still locked at {last / 1e6:g} MHz, past the guard of {guard / 1e6:g} MHz, "
                              "so the edge is not found")
        step = self.bracket_step
        predicted = self.predicted(sign)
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

    def outwards(self, sign):
        """Frequencies stepped from the centre, finely to the specification's edge, then to the stretch edge."""
        spec_edge = self.limits[sign][0]
        yield from _fine_steps(self.center, spec_edge, self.fine_step, sign)
        if self.stretch is not None:
            stretch_edge = self.stretch[0] if sign < 0 else self.stretch[1]
            yield from _stretch_steps(spec_edge, stretch_edge, self.stretch_share, sign)

    def edge(self, sign):
        # Step out to the specification's edge and on to the stretch edge, then bracket beyond it
        steps = [self.center]
        failed = None
        for frequency in self.outwards(sign):
            if not self.inside(frequency):
                failed = frequency
                break
            steps.append(frequency)
        passed = steps[-1]
        if failed is None:
            passed, failed = self.bracket(sign, passed)

        # Bisect the first failure against the last pass at the fine step, then rerun coarse passes
        # inside the edge that lie near it
        while True:
            if self.run(passed):
                passed, failed = self.bisect(passed, failed, self.run)
                edge = self.confirm_late(sign, passed)
                failed = self.recheck(sign, edge)
                if failed is None:
                    return edge
            else:
                failed = passed
            if failed == self.center:
                raise SearchError(f"the core does not lock at {self.center / 1e6:g} MHz at the fine step")
            passed = steps[steps.index(failed) - 1]

    def recheck(self, sign, edge):
        """Rerun, innermost first, the coarse passes between the centre and the edge that lie within the
        margin of the edge; return the first failure.

        A coarse step moves the edges, so a coarse pass close to an edge does not show that the fine
        run locks there."""
        doubtful = {(frequency, late) for frequency, late, locked in self.coarse_runs
                    if locked and sign * (frequency - self.center) >= 0 and 0 < sign * (edge - frequency) < self.margin}
        for frequency, late in sorted(doubtful, key=lambda point: (sign * point[0], point[1])):
            if not self.run(frequency, late):
                return frequency
        return None

    def confirm_late(self, sign, passed):
        """Rerun the passing end point from the later start; the worse result counts.

        A later start can only turn the failing end point into a pass, which the worse result ignores.
        Where the later start fails, the probe moves inwards in growing steps until both starts lock,
        and the edge is bisected again with both."""
        if self.run(passed, late=True):
            return passed
        failed = passed
        step = self.resolution
        while True:
            candidate = passed - sign * step
            if sign * (candidate - self.center) <= 0:
                candidate = self.center
            if self.both(candidate):
                break
            if candidate == self.center:
                raise SearchError(f"the core does not lock at {self.center / 1e6:g} MHz from both starts "
                                  "at the fine step")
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
        if not (self.inside(self.center) and self.inside(self.center, late=True)):
            raise SearchError(f"the core does not lock at {self.center / 1e6:g} MHz")
        self.low = self.edge(-1)
        high = self.edge(+1)
        return Edges(low=self.low, high=high, runs=list(self.runs), coarse_runs=list(self.coarse_runs))


def search(locks, free_running, **settings):
    return Search(locks, free_running, **settings).search()
