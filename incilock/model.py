"""Phase-domain injection model"""

import csv
import math
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

HEADER = ("phase_cycles", "shift_cycles")
MIN_SAMPLES = 4
DIVIDE = 2
PULSE_LIMIT = 10000

# A piece steeper than this gives lambda <= -1, so its fixed point repels
STEEPEST = -2.0

# Lock as the transistor benches judge it: no slip in 8 us of pulses after 8 us of settling,
# from evenly spread start phases
SETTLE = 8e-6
WINDOW = 8e-6
START_PHASES = 8

# Edge search: steps of 1 % of f0 outwards, bisected to 1 kHz, within 0.25 to 4 f0
EDGE_STEP = 0.01
EDGE_RESOLUTION = 1e3
GUARD = (0.25, 4.0)


class ModelError(ValueError):
    """An input that the model can't give a figure from."""


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} {value!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{name} {value!r} is not a positive frequency")
    return value


@dataclass(frozen=True)
class PhaseResponse:
    """Shift of the ring in cycles (advance positive) against the arrival phase of one pulse.

    Phases are in cycles from the ring output's rising edge, within [0, 1). Shifts are unwrapped,
    so a pulse that erases an edge and delays the ring by 0.52 cycle reads -0.52, never +0.48.
    The samples are sorted by phase on construction. The response is linear between neighbours,
    and the last sample is joined to the first one cycle later."""

    phase: tuple
    shift: tuple

    def __post_init__(self):
        try:
            phase = [float(value) for value in self.phase]
            shift = [float(value) for value in self.shift]
        except (TypeError, ValueError) as error:
            raise ModelError(f"response sample is not a number ({error})") from None

        # Check the samples
        if len(phase) != len(shift):
            raise ModelError(f"{len(phase)} phases against {len(shift)} shifts")
        if len(phase) < MIN_SAMPLES:
            raise ModelError(f"{len(phase)} samples, at least {MIN_SAMPLES} are needed")
        if not all(math.isfinite(value) for value in phase + shift):
            raise ModelError("the response holds NaN or inf")
        for value in phase:
            if not 0 <= value < 1:
                raise ModelError(f"phase {value:g} lies outside [0, 1) cycle")

        # A whole cycle can't be told from an added or erased edge, and +1 would put the high edge at infinity
        for value in shift:
            if abs(value) >= 1:
                raise ModelError(f"shift {value:g} is a cycle or more in size")

        # Sort by phase
        order = sorted(range(len(phase)), key=phase.__getitem__)
        phase = tuple(phase[index] for index in order)
        shift = tuple(shift[index] for index in order)
        for first, second in zip(phase, phase[1:]):
            if first == second:
                raise ModelError(f"phase {first:g} is given twice")
        object.__setattr__(self, "phase", phase)
        object.__setattr__(self, "shift", shift)

    @classmethod
    def from_pairs(cls, pairs):
        """Build from (phase, shift) pairs in any order."""
        try:
            rows = [tuple(pair) for pair in pairs]
        except TypeError:
            raise ModelError(f"{pairs!r} is not a list of (phase, shift) pairs") from None
        for row in rows:
            if len(row) != 2:
                raise ModelError(f"{row!r} is not a (phase, shift) pair")
        return cls(phase=tuple(row[0] for row in rows), shift=tuple(row[1] for row in rows))

    @classmethod
    def from_csv(cls, path):
        """Read a CSV file with the header phase_cycles,shift_cycles."""
        path = Path(path)
        try:
            text = path.read_text(encoding="utf-8-sig")
        except (OSError, UnicodeDecodeError) as error:
            raise ModelError(f"{path}: can't be read ({error})") from None
        rows = [(number, row) for number, row in enumerate(csv.reader(text.splitlines()), 1)
                if any(cell.strip() for cell in row)]
        if not rows:
            raise ModelError(f"{path}: empty file")

        # Check the header
        header = tuple(cell.strip() for cell in rows[0][1])
        if header != HEADER:
            raise ModelError(f"{path}: header {','.join(header)!r}, expected {','.join(HEADER)!r}")

        # Read the samples
        pairs = []
        for number, row in rows[1:]:
            if len(row) != 2:
                raise ModelError(f"{path}:{number}: {len(row)} cells, expected 2")
            try:
                pairs.append((float(row[0]), float(row[1])))
            except ValueError:
                raise ModelError(f"{path}:{number}: unreadable line {','.join(row)[:60]!r}") from None
        try:
            return cls.from_pairs(pairs)
        except ModelError as error:
            raise ModelError(f"{path}: {error}") from None

    def at(self, phase):
        """Shift for a pulse arriving at `phase`, interpolated around the cycle."""
        return float(np.interp(phase, self.phase, self.shift, period=1.0))

    def pieces(self):
        """(start, stop, shift at start, shift at stop) of each piece, the last one ending at the first phase + 1."""
        stops = self.phase[1:] + (self.phase[0] + 1,)
        ends = self.shift[1:] + (self.shift[0],)
        return list(zip(self.phase, stops, self.shift, ends))


def _slope(start, stop, first, last):
    return (last - first) / (stop - start)


def _contracts(piece):
    return STEEPEST < _slope(*piece) < 0


def phase_errors(f0, f_inj, response, start_phase, pulses):
    """The ring's phase at each pulse's arrival, in cycles, unwrapped against the pulses.

    e[n + 1] = e[n] + Delta(e[n] mod 1) + f0/f_inj - 1, so a 1:1 lock holds e within a band and
    each slipped cycle moves it by one."""
    detune = _positive("f0", f0) / _positive("f_inj", f_inj) - 1
    errors = np.empty(pulses)
    error = float(start_phase)
    for index in range(pulses):
        errors[index] = error
        error += response.at(error % 1.0) + detune
    return errors


def locks(f0, f_inj, response, starts=START_PHASES):
    """True when, from every start phase, the ring slips no cycle against the pulses in the window.

    The window follows the lock definition of the transistor benches, 8 us of pulses after 8 us
    of settling. A period-two orbit, which a fall steeper than -2 leaves, holds no slip and counts
    as a lock, as it does on the transistors."""
    settle = math.ceil(SETTLE * f_inj)
    pulses = settle + math.ceil(WINDOW * f_inj)
    for start in np.arange(starts) / starts:
        errors = phase_errors(f0, f_inj, response, start, pulses)[settle:]
        if errors.max() - errors.min() >= 0.5:
            return False
    return True


def lock_edges(f0, response, center=None):
    """Lowest and highest injection frequency of a 1:1 lock, in Hz, as (f_low, f_high).

    From the centre (f0 unless given), each side is walked outwards in steps of 1 % of f0 to the
    first frequency that doesn't lock, and that step is bisected to 1 kHz. As in the transistor
    search, an edge is the last lock next to the first failure going outwards, so a hole in the
    range ends it."""
    f0 = _positive("f0", f0)
    center = f0 if center is None else _positive("centre", center)
    if not locks(f0, center, response):
        raise ModelError(f"no 1:1 lock at the centre, {center / 1e6:g} MHz with f0 {f0 / 1e6:g} MHz")
    edges = []
    for sign in (-1, +1):
        passed = center
        while True:
            probe = passed + sign * EDGE_STEP * f0
            if not f0 * GUARD[0] < probe < f0 * GUARD[1]:
                raise ModelError(f"still locked at {passed / 1e6:.4f} MHz, at the guard of "
                                 f"{GUARD[0]:g} to {GUARD[1]:g} f0")
            if not locks(f0, probe, response):
                break
            passed = probe
        failed = probe
        while abs(failed - passed) > EDGE_RESOLUTION:
            middle = 0.5 * (passed + failed)
            if locks(f0, middle, response):
                passed = middle
            else:
                failed = middle
        edges.append(passed)
    return tuple(edges)


def _fixed_points(f0, f_inj, response):
    """Every (phi*, lambda) where the map holds a 1:1 lock."""
    f0 = _positive("f0", f0)
    f_inj = _positive("f_inj", f_inj)
    target = 1 - f0 / f_inj
    points = []
    for piece in response.pieces():
        start, stop, first, last = piece
        if _contracts(piece) and last <= target <= first:
            slope = _slope(*piece)
            points.append(((start + (target - first) / slope) % 1.0, 1 + slope))
    if not points:
        raise ModelError(f"no 1:1 lock at {f_inj / 1e6:g} MHz with f0 {f0 / 1e6:g} MHz "
                         f"(r = {target:.4f} lies outside the lockable shifts)")
    return points


def fixed_point(f0, f_inj, response):
    """Locked arrival phase phi* in cycles and the contraction factor lambda = 1 + Delta'(phi*).

    Where several fixed points hold the same r, the one with the smallest |lambda| is given."""
    return min(_fixed_points(f0, f_inj, response), key=lambda point: (abs(point[1]), point[0]))


def _distance(first, second):
    gap = abs(first - second) % 1.0
    return min(gap, 1 - gap)


def _reach(response, phase):
    """Half-width of the band around `phase` that contracting pieces cover."""
    pieces = response.pieces()
    count = len(pieces)

    # Walk forwards from the piece that holds the phase
    index = bisect_right(response.phase, phase) - 1
    position = phase + 1 if index < 0 else phase
    index %= count
    ahead = 0.0
    for _ in range(count):
        if not _contracts(pieces[index]):
            break
        ahead += pieces[index][1] - position
        index = (index + 1) % count
        position = pieces[index][0]

    # Walk backwards
    index = bisect_left(response.phase, phase) - 1
    position = phase + 1 if index < 0 else phase
    index %= count
    behind = 0.0
    for _ in range(count):
        if not _contracts(pieces[index]):
            break
        behind += position - pieces[index][0]
        index = (index - 1) % count
        position = pieces[index][1]
    return min(ahead, behind)


class Acquisition(NamedTuple):
    """Seconds and pulses to lock from one start phase, the cycles slipped on the way, and phi*."""

    time: float
    pulses: int
    slips: int
    phase: float


def lock_time(f0, f_inj, response, start_phase, tolerance=0.01, limit=PULSE_LIMIT):
    """Acquisition from start_phase until the phase stays within `tolerance` cycle of its fixed point.

    The first pulse arrives at start_phase. After each pulse the phase is wrapped into [0, 1), and
    a wrap before the lock is a slipped cycle (a pulse interval that holds no ring edge, or two).
    The map is iterated until the phase lies within the tolerance and inside the band around the
    fixed point that contracting pieces cover, from where its error can only shrink. A fixed point
    at an edge of the lock range has no such band, and there the phase must stay within the
    tolerance over the second half of `limit` pulses instead. A run that does neither (one held in
    another orbit, for example) is raised as a ModelError."""
    f0, f_inj = _positive("f0", f0), _positive("f_inj", f_inj)
    points = _fixed_points(f0, f_inj, response)
    try:
        start_phase = float(start_phase)
        tolerance = float(tolerance)
    except (TypeError, ValueError):
        raise ModelError(f"start phase {start_phase!r} or tolerance {tolerance!r} is not a number") from None
    if not 0 <= start_phase < 1:
        raise ModelError(f"start phase {start_phase:g} lies outside [0, 1) cycle")
    if not 0 < tolerance < 0.5:
        raise ModelError(f"tolerance {tolerance:g} must lie between 0 and 0.5 cycle")
    bands = [(phase, min(tolerance, _reach(response, phase))) for phase, _ in points]
    detune = f0 / f_inj - 1

    # Iterate the map until a fixed point holds the phase
    phases, wraps = [start_phase], [0]
    while len(phases) <= limit and not any(_distance(phases[-1], phase) <= band for phase, band in bands):
        step = phases[-1] + response.at(phases[-1]) + detune
        turns = math.floor(step)
        phases.append(step - turns)
        wraps.append(abs(turns))

    # Count the pulses up to the last one outside the tolerance
    locked = min((phase for phase, _ in bands), key=lambda phase: _distance(phases[-1], phase))
    outside = [index for index, phase in enumerate(phases) if _distance(phase, locked) > tolerance]
    pulses = outside[-1] + 1 if outside else 0
    if len(phases) > limit and pulses > limit // 2:
        raise ModelError(f"no 1:1 lock within {limit} pulses at {f_inj / 1e6:g} MHz from phase {start_phase:g}, "
                         f"after {sum(wraps)} slipped cycles")
    return Acquisition(pulses=pulses, time=pulses / f_inj, slips=sum(wraps[:pulses + 1]), phase=locked)


def _spectrum(s_y):
    """S_y(f) as a function, from a callable or from a table of (f, S_y) interpolated log-log."""
    if callable(s_y):
        return s_y
    try:
        table = np.array(s_y, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("S_y is neither a callable nor a table of (f, S_y)") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise ModelError(f"S_y table of shape {table.shape}, expected two or more (f, S_y) rows")
    if not (np.all(np.isfinite(table)) and np.all(table > 0)):
        raise ModelError("S_y table must hold finite, positive values")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ModelError("S_y table frequencies must rise")
    frequency, level = np.log(table).T

    def interpolated(offset):
        if np.any(offset < table[0, 0]) or np.any(offset > table[-1, 0]):
            raise ModelError(f"offset outside the S_y table's {table[0, 0]:g} to {table[-1, 0]:g} Hz")
        return np.exp(np.interp(np.log(offset), frequency, level))
    return interpolated


def _free_phase(offset, f0, s_y):
    """Offsets as an array, and the ring's free-running S_phi in rad^2/Hz there."""
    f0 = _positive("f0", f0)
    try:
        offset = np.asarray(offset, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"offset {offset!r} is not a number") from None
    if not (np.all(np.isfinite(offset)) and np.all(offset > 0)):
        raise ModelError("offsets must be finite and positive")
    level = np.broadcast_to(np.asarray(_spectrum(s_y)(offset), dtype=float), offset.shape)
    if not (np.all(np.isfinite(level)) and np.all(level > 0)):
        raise ModelError("S_y must be finite and positive at every offset")
    return offset, (f0 / offset) ** 2 * level


def _clock_dbc(phase_noise):
    """L(f) of clk_out in dBc/Hz from the ring's S_phi."""
    level = 10 * np.log10(phase_noise / 2 / DIVIDE ** 2)
    return float(level) if level.ndim == 0 else level


def free_phase_noise_dbc(offset, f0, s_y):
    """L(f) of clk_out in dBc/Hz with the ring running free, from S_phi = (f0/f)^2 S_y(f)."""
    _, phase_noise = _free_phase(offset, f0, s_y)
    return _clock_dbc(phase_noise)


def locked_phase_noise_dbc(offset, f0, f_inj, response, s_y):
    """L(f) of clk_out in dBc/Hz at `offset` Hz with the ring locked at f_inj.

    The map filters the ring's own phase increments by |1 - z^-1|^2 / |1 - lambda z^-1|^2 with
    z = exp(j 2 pi f / f_inj). At low offsets this is (2 pi f / f_inj)^2 / (1 - lambda)^2. It
    exceeds 1 where sin^2(pi f / f_inj) > (1 - lambda) / 4, so near f_inj / 2 the locked noise lies
    above the free-running noise. Offsets above f_inj / 2 alias and are refused."""
    f_inj = _positive("f_inj", f_inj)
    _, contraction = fixed_point(f0, f_inj, response)
    offset, free = _free_phase(offset, f0, s_y)
    if np.any(offset > f_inj / 2):
        raise ModelError(f"offsets must stay at or below f_inj / 2, {f_inj / 2 / 1e6:g} MHz")

    # Expand both magnitudes in sin^2 to keep precision at low offsets
    sine = np.sin(np.pi * offset / f_inj) ** 2
    shaping = 4 * sine / ((1 - contraction) ** 2 + 4 * contraction * sine)
    return _clock_dbc(free * shaping)


def injection_phase_noise_dbc(offset, f0, f_inj, response, edge_jitter):
    """L(f) of clk_out in dBc/Hz at `offset` Hz from white timing jitter on the injection pulses.

    Each pulse arrives edge_jitter seconds rms off its grid, independently of the others, so the
    injection carries white phase noise S_inj = 2 (2 pi f_inj sigma)^2 / f_inj in rad^2/Hz. The
    locked ring follows it through the map's low-pass, (1 - lambda)^2 / |1 - lambda z^-1|^2."""
    f_inj = _positive("f_inj", f_inj)
    try:
        sigma = float(edge_jitter)
    except (TypeError, ValueError):
        raise ModelError(f"edge jitter {edge_jitter!r} is not a number") from None
    if not (math.isfinite(sigma) and sigma > 0):
        raise ModelError(f"edge jitter {sigma!r} must be finite and positive")
    _, contraction = fixed_point(f0, f_inj, response)
    try:
        offset = np.asarray(offset, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"offset {offset!r} is not a number") from None
    if not (np.all(np.isfinite(offset)) and np.all(offset > 0)):
        raise ModelError("offsets must be finite and positive")
    if np.any(offset > f_inj / 2):
        raise ModelError(f"offsets must stay at or below f_inj / 2, {f_inj / 2 / 1e6:g} MHz")

    injected = 2 * (2 * np.pi * f_inj * sigma) ** 2 / f_inj
    sine = np.sin(np.pi * offset / f_inj) ** 2
    tracking = (1 - contraction) ** 2 / ((1 - contraction) ** 2 + 4 * contraction * sine)
    return _clock_dbc(injected * tracking)


def power_sum_dbc(*levels):
    """Sum of uncorrelated noise levels given in dB."""
    if not levels:
        raise ModelError("no level to sum")
    values = np.asarray(levels, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError("levels must be finite")
    return float(10 * np.log10(np.sum(10 ** (values / 10))))


def period_jitter(s_y_white, f0):
    """Period jitter in seconds of white frequency noise, sigma_T = sqrt(S_y T / 2) with T = 1/f0.

    s_y_white is the one-sided S_y in 1/Hz. The figure is per ring cycle, not per clk_out cycle."""
    f0 = _positive("f0", f0)
    try:
        level = float(s_y_white)
    except (TypeError, ValueError):
        raise ModelError(f"S_y {s_y_white!r} is not a number") from None
    if not (math.isfinite(level) and level > 0):
        raise ModelError(f"S_y {level!r} must be finite and positive")
    return math.sqrt(level / f0 / 2)
