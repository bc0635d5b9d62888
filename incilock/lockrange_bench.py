"""Lock-range bench of the core"""

import argparse
import os
import sys
from time import process_time

import numpy as np

from incilock.benchdeck import assembly, signoff_environment, write_deck
from incilock.duty import measure
from incilock.edges import WINDOW, NoEdge, WaveformError, check_coverage, rising_edges
from incilock.lockrange import SPEC_HIGH, SPEC_LOW, STRETCH, SearchError, search
from incilock.ngspice import Session, SimulationError
from incilock.slips import judge_partial, judge_record

# Amplifier drive while its output is measured
AMP_INPUT_PEAK = 0.05
AMP_INPUT_LEVEL = 1.5
TEST_CURRENT = 2e-6
# One run: unloaded from 2.5 to 4.5 us for the levels and edges, then the test current sunk and
# sourced for 1 us each, read over their last three cycles. Three runs of 5 us, read from 2.5 us,
# cost twice the CPU.
AMP_WINDOW = (2.5e-6, 4.5e-6)
SINK_WINDOW = (4.75e-6, 5.5e-6)
SOURCE_WINDOW = (5.75e-6, 6.5e-6)
AMP_STOP = 6.5e-6
STOP = 16.2e-6
STEP = 1e-9
TITLE = "lockrange core drive"

# Hold the edges' runs at 1 ns without device bypass, because 1.5 ns moved the edges at tt by 13 to
# 23 kHz and bypass turned the decisions at 2.706 and 5.868 MHz there. The steps inside the
# specification lie hundreds of kHz from either edge and run in a second deck at 4 ns with bypass,
# which moved the edges at tt by 80 and 21 kHz and decided every step as 1 ns did at tt, ss_cold and ff_hot.
# reltol = 3e-3 saved a quarter of a coarse run but slipped at 3.72 MHz at tt, where 1 ns locks,
# and KLU was no faster than Sparse in either deck, so both decks keep the default solver settings.
COARSE_STEP = 4e-9
COARSE_OPTIONS = "bypass=1"
COARSE_TITLE = "lockrange core drive, coarse"

# Bisect each edge to the 40 kHz of the steps inside the specification. The edges lie 0.6 MHz and
# more outside it, and 10 kHz took two to four more 1 ns runs a search on the windows of
# tests/test_lockrange.py.
EDGE_RESOLUTION = 40e3

# Free-running ring with the drive held low
FREE_STOP = 5e-6
FREE_WINDOW = (2.5e-6, 5e-6)

# Times at which a lock run is paused and judged so far
CHECKPOINTS = np.arange(8.5e-6, 16e-6, 0.5e-6)

# Drives whose locked runs give clk_out's duty cycle and the osc period alternation
CLOCK_FREQUENCIES = (SPEC_LOW, SPEC_HIGH)


def core_bench(env):
    """The core from the supply ramp, its bias, and its loads, driven at node sq."""
    return f"""
{assembly("incilock_core")}
vvdd vdd 0 pwl(0 0 1u {env["vdd"]})
iibias vdd ibias pwl(0 0 1u 1u)
xcore sq ibias bs_en clk_out bs_drive vdd 0 incilock_core
vbs_en bs_en 0 0
cclk clk_out 0 100f
xbackscatter 0 0 bs_drive 0 incilock_backscatter
"""


def amplifier_deck(env, folder):
    body = f"""{core_bench(env)}
vtone tone 0 sin({AMP_INPUT_LEVEL} {AMP_INPUT_PEAK} 4e6 0 0 0)
xbandpass tone bp 0 incilock_bandpass
xamp bp sq vdd 0 incilock_amp
iload sq 0 pwl(0 0 {AMP_WINDOW[1]:g} 0 {AMP_WINDOW[1] + 1e-9:g} {TEST_CURRENT:g} {SINK_WINDOW[1]:g} {TEST_CURRENT:g}
+ {SINK_WINDOW[1] + 1e-9:g} {-TEST_CURRENT:g} {AMP_STOP:g} {-TEST_CURRENT:g})
.save v(sq)
.tran 0.5n {AMP_STOP} 0 0.5n
"""
    return write_deck(folder / "amplifier.sp", "lockrange amplifier drive", env["header"], env["netlist"], body)


def lock_deck(env, folder, drive, step=STEP, options="", name="lockrange.sp", title=TITLE):
    option = f".option {options}\n" if options else ""
    body = f"""{core_bench(env)}
vdrive drive 0 pulse({drive["low"]} {drive["high"]} 0 {drive["ramp"]} {drive["ramp"]} 124n 250n)
rsource drive sq {drive["resistance"]}
.save v(clk_out) v(xcore.osc)
{option}.tran {step:g} {STOP} 0 {step:g}
"""
    return write_deck(folder / name, title, env["header"], env["netlist"], body)


def levels(time, value, window=AMP_WINDOW):
    """High and low levels and median 10-90 % rise and fall times of a square in the window."""
    inside = (time >= window[0]) & (time <= window[1])
    time, value = time[inside], value[inside]
    high, low = np.percentile(value, 98), np.percentile(value, 2)
    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)

    def crossings(level, rising):
        above = value >= level
        index = np.nonzero(above[1:] != above[:-1])[0]
        index = index[above[index + 1] == rising]
        return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])

    def edge_times(start_level, end_level, rising):
        starts, ends = crossings(start_level, rising), crossings(end_level, rising)
        spans = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
        spans = [span for span in spans if span < 50e-9]
        if len(spans) < 8:
            raise WaveformError(f"only {len(spans)} clean edges at the amplifier output")
        return float(np.median(spans))

    return high, low, edge_times(ten, ninety, True), edge_times(ninety, ten, False)


def measure_amplifier(env, folder):
    """The amplifier's output levels, edges and output resistance at this corner."""
    session = Session(open(folder / "amplifier.log", "w"))
    session.load(amplifier_deck(env, folder))
    session.command("run")
    time, value = session.vector("time"), session.vector("v(sq)")
    check_coverage(time, (AMP_WINDOW[0], AMP_STOP))
    high, low, rise, fall = levels(time, value)

    def level(window, share):
        inside = (time >= window[0]) & (time <= window[1])
        return float(np.percentile(value[inside], share))

    drop = high - level(SINK_WINDOW, 98)
    lift = level(SOURCE_WINDOW, 2) - low
    resistance = max((drop + lift) / 2 / TEST_CURRENT, 1.0)
    print(f"amplifier: high {high:.3f} V, low {low:.3f} V, rise {rise * 1e9:.2f} ns, fall {fall * 1e9:.2f} ns, "
          f"output resistance {resistance / 1e3:.2f} kohm", flush=True)
    return {"high": high, "low": low, "ramp": max(rise, fall) / 0.8, "resistance": resistance}


class LockRuns:
    """Transients of the driven core in one ngspice session, ended early once they have slipped."""

    def __init__(self, session, drive, vdd, circuit=None, watch=()):
        self.session, self.drive, self.vdd, self.circuit = session, drive, vdd, circuit
        self.watch = tuple(watch)
        self.clocks = {}
        self.count = 0
        self.started = 0.0
        self.select()
        for checkpoint in [FREE_STOP, *CHECKPOINTS]:
            session.command(f"stop when time = {checkpoint:.4g}")

    def select(self):
        """Make this object's circuit the current one, where the session holds several decks."""
        if self.circuit is None:
            return
        listed = [line.split("\t") for line in self.session.command("setcirc")]
        numbers = [fields[-2].strip() for fields in listed if len(fields) >= 2 and fields[-1].strip() == self.circuit]
        if len(numbers) != 1:
            raise SimulationError(f"{len(numbers)} circuits titled {self.circuit!r} in the session")
        self.session.command(f"setcirc {numbers[0]}")

    def start(self, low, high, delay, period):
        ramp = self.drive["ramp"]
        self.started = process_time()
        self.select()
        self.session.command("destroy all")
        self.session.command(f"alter @vdrive[pulse] = [ {low} {high} {delay} {ramp} {ramp} {period / 2 - ramp} {period} ]")
        self.session.command("run")
        self.count += 1

    def record(self):
        return self.session.vector("time"), self.session.vector("v(clk_out)")

    def watched(self, frequency):
        """The frequency of `watch` that this drive runs at, or None."""
        return next((watched for watched in self.watch if abs(watched - frequency) < 1.0), None)

    def measure_clock(self, time, clock):
        figures = measure(time, self.session.vector("v(xcore.osc)"), clock, self.vdd / 2)
        print(f"      duty {figures.duty_pct:.2f} % over {figures.cycles} cycles, osc periods {figures.odd_ns:.1f} "
              f"and {figures.even_ns:.1f} ns", flush=True)
        return figures

    def free_running(self):
        """The ring's own frequency f0, from clk_out with the drive held low."""
        low = self.drive["low"]
        self.start(low, low, 0.0, 250e-9)
        time, clock = self.record()
        check_coverage(time, FREE_WINDOW)
        edges = rising_edges(time, clock, self.vdd / 2)
        edges = edges[(edges >= FREE_WINDOW[0]) & (edges <= FREE_WINDOW[1])]
        if edges.size < 3:
            raise WaveformError(f"the free-running ring gave {edges.size} clk_out edges from "
                                f"{FREE_WINDOW[0] * 1e6:g} to {FREE_WINDOW[1] * 1e6:g} us")
        return 2 * (edges.size - 1) / (edges[-1] - edges[0])

    def locks(self, frequency, late):
        period = 1 / frequency
        delay = period / 2 if late else 0.0
        reference = delay + self.drive["ramp"] / 2
        self.start(self.drive["low"], self.drive["high"], delay, period)

        # Judge the record at each pause; a run that has already slipped is ended there
        while True:
            time, clock = self.record()
            now = time[-1]
            if now >= STOP * (1 - 1e-9):
                break
            if now > WINDOW[0]:
                check_coverage(time, (WINDOW[0], now))
                so_far = judge_partial(rising_edges(time, clock, self.vdd / 2), frequency, now, reference=reference)
                if so_far is not None and so_far.slips:
                    print(f"      ended at {now * 1e6:.1f} us: {so_far.slips} slips, drift {so_far.drift:.3f}, "
                          f"{process_time() - self.started:.1f} s", flush=True)
                    return False
            self.session.command("resume")

        try:
            lock = judge_record(time, clock, frequency, self.vdd / 2, reference=reference)
        except NoEdge:
            print("      clk_out never rises in the window", flush=True)
            return False
        print(f"      {lock.edges} edges, {lock.slips} slips, drift {lock.drift:.3f}, phase {lock.phase:.3f}, "
              f"{process_time() - self.started:.1f} s", flush=True)

        # Keep the clock figures of a watched drive that locked
        watched = self.watched(frequency)
        if lock.locked and watched is not None:
            self.clocks[watched, late] = self.measure_clock(time, clock)
        return lock.locked


def deciding(frequency, runs, coarse_runs=()):
    """Which of the search's runs decided the early start at frequency ("fine", "coarse" or None) and its result.

    A fine run of a point that also ran coarse always came later and overrides it."""
    for kind, listed in (("fine", runs), ("coarse", coarse_runs)):
        for earlier, late, locked in listed:
            if not late and abs(earlier - frequency) < 1.0:
                return kind, locked
    return None, False


def clock_figures(clocks):
    """Figures of each drive in clocks, and of the worst of them once every drive of CLOCK_FREQUENCIES is there."""
    figures = {}
    for frequency, clock in sorted(clocks.items()):
        label = f"{frequency / 1e6:g}".replace(".", "p")
        figures[f"duty_{label}_pct"] = f"{clock.duty_pct:.2f}"
        figures[f"osc_alternation_{label}_ns"] = f"{clock.alternation_ns:.2f}"
    if sorted(clocks) == sorted(CLOCK_FREQUENCIES):
        figures["duty_low_pct"] = f"{min(clock.duty_pct for clock in clocks.values()):.2f}"
        figures["duty_high_pct"] = f"{max(clock.duty_pct for clock in clocks.values()):.2f}"
        figures["osc_alternation_ns"] = f"{max(clock.alternation_ns for clock in clocks.values()):.2f}"
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock-range search of the core under signoff.")
    parser.add_argument("--step", type=float, default=STEP, help="maximum time step of the lock runs in s")
    parser.add_argument("--no-stretch", action="store_true",
                        help="stop the steps at the specification's edges, for a configuration with no stretch row")
    parser.add_argument("--coarse-step", type=float, default=COARSE_STEP,
                        help="maximum time step of the runs inside the specification in s, 0 to run them at --step")
    args = parser.parse_args(argv)
    env = signoff_environment()
    folder = env["folder"]
    inside = ""
    if args.coarse_step:
        inside = f", {args.coarse_step * 1e9:g} ns with {COARSE_OPTIONS} inside the specification"
    print(f"lockrange at {env['corner']}, vdd {env['vdd']} V, step {args.step * 1e9:g} ns{inside}", flush=True)
    try:
        drive = measure_amplifier(env, folder)
        session = Session(open(folder / "lockrange.log", "w"))
        session.load(lock_deck(env, folder, drive, args.step))
        if args.coarse_step:
            session.load(lock_deck(env, folder, drive, args.coarse_step, COARSE_OPTIONS, "lockrange_coarse.sp",
                                   COARSE_TITLE))
    except (SimulationError, WaveformError) as error:
        print(f"error: {error}", flush=True)
        return 1

    # Measure f0, then search in the same session
    started = process_time()
    try:
        runs = LockRuns(session, drive, env["vdd"], TITLE if args.coarse_step else None, watch=CLOCK_FREQUENCIES)
        coarse_runs = (LockRuns(session, drive, env["vdd"], COARSE_TITLE, watch=CLOCK_FREQUENCIES)
                       if args.coarse_step else None)
        free_running = runs.free_running()
        print(f"free-running ring: {free_running / 1e6:.4f} MHz", flush=True)

        # Step the stretch spans at a nominal corner only, because no stretch row is held on mismatch
        # samples and the samples cost ten searches. signoff sets SIGNOFF_SEED to the sample's number
        # for a sample and leaves it empty at a nominal corner.
        sample = os.environ.get("SIGNOFF_SEED", "").strip()
        stretch = None if sample or args.no_stretch else STRETCH
        if stretch:
            print(f"stretch steps: to {STRETCH[0] / 1e6:g} and {STRETCH[1] / 1e6:g} MHz", flush=True)
        else:
            print(f"stretch steps: none, {f'sample {sample}' if sample else 'no stretch row'}", flush=True)
        edges = search(runs.locks, free_running, report=lambda line: print(line, flush=True),
                       coarse=coarse_runs.locks if coarse_runs else None, stretch=stretch,
                       resolution=EDGE_RESOLUTION, bracket_step=EDGE_RESOLUTION)
    except (SearchError, SimulationError, WaveformError) as error:
        print(f"error: {error}", flush=True)
        return 1
    seconds = process_time() - started
    print(f"runs = {runs.count + (coarse_runs.count if coarse_runs else 0)}")
    print(f"coarse_runs = {coarse_runs.count if coarse_runs else 0}")
    print(f"search_s = {seconds:.1f}")
    print(f"f0_mhz = {free_running / 1e6:.4f}")
    print(f"low_mhz = {edges.low / 1e6:.4f}")
    print(f"high_mhz = {edges.high / 1e6:.4f}")

    # Take the clock figures from the run that decided each watched drive
    clocks = {}
    for frequency in CLOCK_FREQUENCIES:
        kind, locked = deciding(frequency, edges.runs, edges.coarse_runs)
        if locked:
            clocks[frequency] = (runs if kind == "fine" else coarse_runs).clocks[frequency, False]
        else:
            reason = "the search did not run it" if kind is None else f"its {kind} run did not lock"
            print(f"no duty figure at {frequency / 1e6:g} MHz: {reason}", flush=True)
    print_figures(clock_figures(clocks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
