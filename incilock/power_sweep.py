"""Lowest locking reader power"""

import argparse
import concurrent.futures
import csv
import math
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from incilock.benchdeck import run_logged

MAIN_CONFIG = "signoff/incilock.toml"
CROSSINGS_CONFIG = "signoff/crossings.toml"
CONFIGS = {
    "tt": MAIN_CONFIG,
    "ss_cold": MAIN_CONFIG,
    "ff_hot": MAIN_CONFIG,
    "ss_cold_high": CROSSINGS_CONFIG,
    "ss_cold_high_hv": CROSSINGS_CONFIG,
    "ff_hot_low": CROSSINGS_CONFIG,
    "ff_hot_low_lv": CROSSINGS_CONFIG,
    "ff_hot_lv": CROSSINGS_CONFIG,
}
CORNERS = list(CONFIGS)

# Band-pass figure held against the noise floor, by bench: the smallest IM2 cycle of the window
AMPLITUDES = {"chain_equal": "bp_mv", "chain_backscatter": "bp_mv"}
LABELS = {"chain_equal": "equal tones", "chain_backscatter": "switch running"}
BENCHES = list(AMPLITUDES)

CORE_CELLS = ["incilock_bias", "incilock_pulsegen", "incilock_ring", "incilock_divider"]
SPEC_UW = 150.0

# Start 3 dB under the specification's power, the margin that the front end is designed for, then
# step down 3 dB at a time and bisect to 1 dB. A chain run costs about 4 minutes, and 1.5 dB steps
# from 0 dB took 17 runs at a corner that locks 22 dB down.
START_DB = -3.0
STEP_DB = 3.0
RESOLUTION_DB = 1.0
NOISE_BENCH = "amp_noise"
NOISE_MARGIN = 8

# Count these chaincheck errors as misses, because each describes a chain that did not lock. Any other
# error means that the run's records can't be judged.
MISSES = ("no injection pulse in the window", "injection pulses slip", "injection pulses are not full swing",
          "no whole injection pulse in the window", "no edge in the window", "the backscatter switch did not run")
POST_ERROR = re.compile(r"the post of bench \w+ exited with \d+: error: (.*); see ")
FIGURE = re.compile(r"(\w+)=(\S+?)(?:,|$)")


class SweepError(RuntimeError):
    """A run that can't be judged."""


@dataclass
class Run:
    level_db: float
    total_uw: float
    locked: bool
    detail: str
    cpu: float
    amplitude_mv: float | None = None


@dataclass
class Result:
    corner: str
    bench: str
    lock: Run | None = None
    miss: Run | None = None
    runs: int = 0
    cpu: float = 0.0
    note: str = ""
    error: bool = False


@dataclass
class Noise:
    corner: str
    noise_uv: float | None = None
    error: str = ""
    cpu: float = 0.0

    @property
    def floor_mv(self):
        return None if self.noise_uv is None else NOISE_MARGIN * self.noise_uv / 1000


@dataclass
class Row:
    result: Result
    noise: Noise
    limit: str = ""
    values: dict = field(default_factory=dict)


def dbm(microwatts):
    return 10 * math.log10(microwatts / 1000)


def tone(level_db):
    """Power of each tone in uW, rounded as the deck is given it, at level_db from the specification's total."""
    return float(f"{SPEC_UW * 10 ** (level_db / 10) / 2:.5g}")


def number(figures, name):
    """A finite figure from signoff's verdict, or None."""
    try:
        value = float(figures[name])
    except (KeyError, ValueError):
        return None
    return value if math.isfinite(value) else None


def verdict(stdout, prefix):
    """The figures or error that signoff printed on the one line that begins with prefix."""
    lines = [line[len(prefix):] for line in stdout.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise SweepError(f"signoff printed {len(lines)} verdicts beginning {prefix.strip()!r}")
    return lines[0]


def judge(bench, text, level_db, total_uw, cpu):
    """A lock or a miss from one verdict line, or SweepError where the line can't be judged."""
    figures = dict(FIGURE.findall(text))
    if "slips" in figures:
        slips = number(figures, "slips")
        if slips is None:
            raise SweepError(f"unreadable slips {figures['slips']!r}")
        detail = f"{figures.get('edges', '?')} edges, {slips:g} slips"
        if slips != 0:
            return Run(level_db, total_uw, False, detail, cpu)
        amplitude = number(figures, AMPLITUDES[bench])
        if amplitude is None:
            raise SweepError(f"a lock without a readable {AMPLITUDES[bench]}: {text}")
        return Run(level_db, total_uw, True, f"{detail}, {AMPLITUDES[bench]} {amplitude:g} mV", cpu, amplitude)
    failure = POST_ERROR.search(text)
    if failure and failure.group(1).startswith(MISSES):
        return Run(level_db, total_uw, False, failure.group(1), cpu)
    raise SweepError(text)


def simulate(corner, bench, level_db, folder):
    """One chain run through signoff sim, both tones at level_db from the specification's total."""
    tone_uw = tone(level_db)
    total_uw = 2 * tone_uw
    name = f"{total_uw:.3f}uW"
    out = folder / name
    at = f"p404={tone_uw:g}u p408={tone_uw:g}u"
    command = ["signoff", "sim", CONFIGS[corner], bench, "--corner", corner, "--samples", "0",
               "--at", f"p404={tone_uw:g}u", "--at", f"p408={tone_uw:g}u", "-j", "1", "--out", str(out)]

    # Time the run by its children, which are this worker's alone
    log = folder / f"{name}.log"
    result, cpu = run_logged(command, log)
    where = f"{bench} {corner} at {total_uw:.3f} uW"

    # Refuse a run whose deck lost the power or whose core was not extracted
    runs = sorted((out / "spec" / bench).glob(f"{corner}_*/run.sp"))
    if len(runs) != 1:
        raise SweepError(f"{where}: {len(runs)} run decks under {out}, see {log}")
    deck = runs[0].read_text()
    for parameter in ("p404", "p408"):
        if f".param {parameter}={tone_uw:g}u" not in deck:
            raise SweepError(f"{where}: {runs[0]} does not set {parameter}")
    cells = runs[0].parent / "cells.spice"
    text = cells.read_text() if cells.is_file() else ""
    for cell in CORE_CELLS:
        if f"* {cell}, extracted by Magic" not in text:
            raise SweepError(f"{where}: {cell} is not the extracted netlist, see {runs[0].parent}")

    # Read signoff's verdict on the run
    try:
        return judge(bench, verdict(result.stdout, f"{bench} {corner} {at}: "), level_db, total_uw, cpu)
    except SweepError as error:
        raise SweepError(f"{where}: {error}, see {log}") from None


def sweep(corner, bench, folder, steps, start_db=START_DB, simulate=simulate, floor_mv=None):
    """Step down from start_db until a miss, then bisect to the resolution.

    Where floor_mv is given, stepping stops at the first lock whose band-pass amplitude lies under it,
    because every lock below that is noise-limited as well."""
    result = Result(corner, bench)
    folder = folder / bench / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    name = f"{bench} {corner}"

    def measure(level_db):
        print(f"{name}: running {2 * tone(level_db):.3f} uW ({level_db:+.3f} dB)", flush=True)
        run = simulate(corner, bench, level_db, folder)
        result.runs += 1
        result.cpu += run.cpu
        print(f"{name}: {run.total_uw:.3f} uW {'locks' if run.locked else 'misses'} ({run.detail}), "
              f"{run.cpu:.0f} s CPU", flush=True)
        if run.locked:
            result.lock = run
        else:
            result.miss = run
        return run.locked

    try:
        # Step down until the first miss
        for step in range(steps + 1):
            if not measure(start_db - STEP_DB * step):
                break
            if floor_mv is not None and result.lock.amplitude_mv < floor_mv:
                result.note = (f"stopped at a noise-limited lock, {result.lock.amplitude_mv:.3f} mV against "
                               f"{floor_mv:.3f} mV; lower powers not run")
                return result
        if result.lock is None:
            result.note = f"no lock at {2 * tone(start_db):.3f} uW"
            return result
        if result.miss is None:
            result.note = f"no miss in {steps} steps down"
            return result

        # Bisect between the last lock and the first miss
        while result.lock.level_db - result.miss.level_db > RESOLUTION_DB:
            measure((result.lock.level_db + result.miss.level_db) / 2)
    except (SweepError, OSError) as error:
        result.error = True
        result.note = f"error: {error}"
        print(f"{name}: {result.note}", flush=True)
    return result


def noise_floor(corner, folder):
    """The band-pass and amplifier's integrated noise from one amp_noise run at the corner."""
    noise = Noise(corner)
    folder = folder / NOISE_BENCH
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / corner
    log = folder / f"{corner}.log"
    command = ["signoff", "sim", CONFIGS[corner], NOISE_BENCH, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out)]
    print(f"{NOISE_BENCH} {corner}: running", flush=True)
    try:
        result, noise.cpu = run_logged(command, log)
    except OSError as error:
        noise.error = f"{NOISE_BENCH} did not run: {error}"
        return noise
    noise.noise_uv, noise.error = read_noise(result.stdout + result.stderr, corner)
    if noise.error:
        noise.error = f"{noise.error}, see {log}"
    print(f"{NOISE_BENCH} {corner}: {noise.error or f'{noise.noise_uv:g} uV rms'}", flush=True)
    return noise


def read_noise(output, corner):
    """noise_uv and an empty error from signoff's output for amp_noise, or None and the error."""
    prefix = f"{NOISE_BENCH} {corner}: "
    lines = [line[len(prefix):] for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        refusal = [line for line in output.splitlines() if "ERROR" in line or "error" in line]
        return None, f"no {NOISE_BENCH} figure" + (f" ({refusal[0].strip()})" if refusal else "")
    value = number(dict(FIGURE.findall(lines[0])), "noise_uv")
    if value is None or value <= 0:
        return None, f"no usable noise_uv in {lines[0]!r}"
    return value, ""


def assess(result, noise):
    """Hold the lowest lock's band-pass amplitude against the corner's noise floor."""
    row = Row(result, noise)
    lock, miss = result.lock, result.miss

    # Give an unfinished sweep no bracket, because its last lock need not be the lowest
    if result.error:
        lock = miss = None
        row.limit = "error"
    elif lock is None:
        row.limit = "no lock"
    elif noise.floor_mv is None:
        row.limit = "noise floor missing"
    elif lock.amplitude_mv < noise.floor_mv:
        row.limit = "noise-limited"
    else:
        row.limit = "above noise floor"
    row.values = {
        "corner": result.corner,
        "bench": result.bench,
        "lock_uw": f"{lock.total_uw:.3f}" if lock else "",
        "lock_dbm": f"{dbm(lock.total_uw):.2f}" if lock else "",
        "miss_uw": f"{miss.total_uw:.3f}" if miss else "",
        "miss_dbm": f"{dbm(miss.total_uw):.2f}" if miss else "",
        "amplitude": AMPLITUDES[result.bench],
        "amplitude_mv": f"{lock.amplitude_mv:.3f}" if lock else "",
        "noise_uv": f"{noise.noise_uv:g}" if noise.noise_uv is not None else "",
        "floor_mv": f"{noise.floor_mv:.3f}" if noise.floor_mv is not None else "",
        "limit": row.limit,
        "runs": result.runs,
        "cpu_s": f"{result.cpu:.0f}",
        "note": "; ".join(text for text in (result.note, noise.error) if text),
    }
    return row


def write_summary(rows, path):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0].values))
        writer.writeheader()
        writer.writerows(row.values for row in rows)


def write_table(rows, path):
    """List-table of the lowest locking power in dBm, for the datasheet."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Drive", "     - Lowest power that locks", "     - Highest power that fails",
             "     - Band-pass amplitude at lock", "     - Noise floor", "     - Limit"]
    for row in rows:
        values, result = row.values, row.result
        if result.error:
            lock = miss = amplitude = "error"
        else:
            lock = f"{float(values['lock_dbm']):.1f} dBm" if values["lock_dbm"] else "none"
            miss = f"{float(values['miss_dbm']):.1f} dBm" if values["miss_dbm"] else "none"
            amplitude = f"{float(values['amplitude_mv']):.2f} mV" if values["amplitude_mv"] else ""
        floor = f"{float(values['floor_mv']):.2f} mV" if values["floor_mv"] else "missing"
        cells = [values["corner"], LABELS[values["bench"]], lock, miss, amplitude, floor, row.limit]
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def choose(text, known, kind):
    names = [name for name in text.split(",") if name]
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise SystemExit(f"error: unknown {kind} {', '.join(unknown) or '(none given)'}; choose from {', '.join(known)}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the lowest total reader power at which the chain locks, "
                                                 "with equal tones and with the switch running, at every corner.")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--benches", default=",".join(BENCHES), help="chain benches, with commas between them")
    parser.add_argument("--jobs", type=int, default=6, help="simulations at once, one a (corner, bench)")
    parser.add_argument("--steps", type=int, default=10, help=f"most {STEP_DB:g} dB steps below the first level")
    parser.add_argument("--start-db", type=float, default=START_DB,
                        help="first level, in dB from the specification's power")
    parser.add_argument("--folder", default="build/min_power")
    args = parser.parse_args(argv)
    corners = choose(args.corners, CORNERS, "corner")
    benches = choose(args.benches, BENCHES, "bench")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    pairs = [(corner, bench) for corner in corners for bench in benches]

    # Run the short noise benches first, then every (corner, bench) sweep on its own worker
    start = time.monotonic()
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        noises = {corner: pool.submit(noise_floor, corner, folder) for corner in corners}
        noises = {corner: future.result() for corner, future in noises.items()}
        sweeps = {pair: pool.submit(sweep, *pair, folder, args.steps, args.start_db,
                                    floor_mv=noises[pair[0]].floor_mv) for pair in pairs}
        rows = [assess(sweeps[pair].result(), noises[pair[0]]) for pair in pairs]
    wall = time.monotonic() - start

    # Write the summary and the datasheet table
    write_summary(rows, folder / "summary.csv")
    write_table(rows, folder / "table.rst")

    # Print the table
    print(f"\n{'Corner':<16} {'Bench':<18} {'Locks at':>21} {'Misses at':>21} {'Band-pass mV':>20} {'Floor':>9} "
          f"{'Runs':>4} {'CPU s':>6}  Limit")
    for row in rows:
        values = row.values
        lock = f"{values['lock_uw']} uW {values['lock_dbm']} dBm" if values["lock_uw"] else "none"
        miss = f"{values['miss_uw']} uW {values['miss_dbm']} dBm" if values["miss_uw"] else "none"
        amplitude = f"{values['amplitude']} {values['amplitude_mv']}" if values["amplitude_mv"] else ""
        floor = f"{values['floor_mv']} mV" if values["floor_mv"] else "missing"
        print(f"{values['corner']:<16} {values['bench']:<18} {lock:>21} {miss:>21} {amplitude:>20} {floor:>9} "
              f"{values['runs']:>4} {values['cpu_s']:>6}  {row.limit}")
        if values["note"]:
            print(f"{'':<16} {values['note']}")
    cpu = sum(row.result.cpu for row in rows) + sum(noise.cpu for noise in noises.values())
    print(f"wall {wall:.0f} s, CPU {cpu:.0f} s, summary in {folder / 'summary.csv'}, table in {folder / 'table.rst'}")
    failed = any(row.result.error for row in rows) or any(noise.error for noise in noises.values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
