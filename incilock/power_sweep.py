"""Lowest locking reader power"""

import argparse
import concurrent.futures
import csv
import math
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from incilock.benchdeck import run_logged

CONFIG = "signoff/incilock.toml"
BENCH = "chain_equal"
CORNERS = ["tt", "ss_cold", "ff_hot"]
CORE_CELLS = ["incilock_bias", "incilock_pulsegen", "incilock_ring", "incilock_divider"]
SPEC_UW = 150.0
STEP_DB = 1.5
RESOLUTION_DB = 0.5

# Count these chaincheck errors as misses, because each describes a chain that did not lock. Any other
# error means that the run's records can't be judged.
MISSES = ("no injection pulse in the window", "injection pulses slip", "injection pulses are not full swing",
          "no whole injection pulse in the window", "no edge in the window")
POST_ERROR = re.compile(rf"the post of bench {BENCH} exited with \d+: error: (.*); see ")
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


@dataclass
class Result:
    corner: str
    lock: Run | None = None
    miss: Run | None = None
    runs: int = 0
    cpu: float = 0.0
    note: str = ""


def dbm(microwatts):
    return 10 * math.log10(microwatts / 1000)


def tone(level_db):
    """Power of each tone in uW, rounded as the deck is given it, at level_db from the specification's total."""
    return float(f"{SPEC_UW * 10 ** (level_db / 10) / 2:.5g}")


def simulate(corner, level_db, folder):
    """One chain_equal run through signoff sim, both tones at level_db from the specification's total."""
    tone_uw = tone(level_db)
    total_uw = 2 * tone_uw
    out = folder / f"{total_uw:.3f}uW"
    at = f"p404={tone_uw:g}u p408={tone_uw:g}u"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", f"p404={tone_uw:g}u",
               "--at", f"p408={tone_uw:g}u", "-j", "1", "--out", str(out)]

    # Time the run by its children, which are this worker's alone
    log = folder / f"{total_uw:.3f}uW.log"
    result, cpu = run_logged(command, log)

    # Refuse a run whose deck lost the power or whose core was not extracted
    runs = sorted((out / "spec" / BENCH).glob(f"{corner}_*/run.sp"))
    if len(runs) != 1:
        raise SweepError(f"{corner} at {total_uw:.3f} uW: {len(runs)} run decks under {out}, see {log}")
    deck = runs[0].read_text()
    for name in ("p404", "p408"):
        if f".param {name}={tone_uw:g}u" not in deck:
            raise SweepError(f"{corner} at {total_uw:.3f} uW: {runs[0]} does not set {name}")
    cells = (runs[0].parent / "cells.spice").read_text() if (runs[0].parent / "cells.spice").is_file() else ""
    for cell in CORE_CELLS:
        if f"* {cell}, extracted by Magic" not in cells:
            raise SweepError(f"{corner} at {total_uw:.3f} uW: {cell} is not the extracted netlist, see {runs[0].parent}")

    # Read signoff's verdict on the run
    prefix = f"{BENCH} {corner} {at}: "
    lines = [line[len(prefix):] for line in result.stdout.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise SweepError(f"{corner} at {total_uw:.3f} uW: signoff printed no verdict for the run, see {log}")
    figures = dict(FIGURE.findall(lines[0]))
    if "slips" in figures:
        try:
            slips = float(figures["slips"])
        except ValueError:
            slips = math.nan
        if not math.isfinite(slips):
            raise SweepError(f"{corner} at {total_uw:.3f} uW: unreadable slips {figures['slips']!r}, see {log}")
        detail = f"{figures.get('edges', '?')} edges, {slips:g} slips"
        return Run(level_db, total_uw, slips == 0, detail, cpu)
    failure = POST_ERROR.search(lines[0])
    if failure and failure.group(1).startswith(MISSES):
        return Run(level_db, total_uw, False, failure.group(1), cpu)
    raise SweepError(f"{corner} at {total_uw:.3f} uW: {lines[0]}")


def sweep(corner, folder, steps, start_db=0.0):
    """Step down from start_db until a miss, then bisect to the resolution."""
    result = Result(corner)
    folder = folder / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    def measure(level_db):
        print(f"{corner}: running {2 * tone(level_db):.3f} uW ({level_db:+.3f} dB)", flush=True)
        run = simulate(corner, level_db, folder)
        result.runs += 1
        result.cpu += run.cpu
        print(f"{corner}: {run.total_uw:.3f} uW {'locks' if run.locked else 'misses'} ({run.detail}), "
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
        result.note = f"error: {error}"
        print(f"{corner}: {result.note}", flush=True)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the lowest total reader power at which chain_equal locks.")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--steps", type=int, default=24, help="most 1.5 dB steps below the first level")
    parser.add_argument("--start-db", type=float, default=0.0, help="first level, in dB from the specification's power")
    parser.add_argument("--folder", default="build/min_power")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    corners = args.corners.split(",")

    # Sweep the corners side by side, one process and one ngspice each
    start = time.monotonic()
    with concurrent.futures.ProcessPoolExecutor(len(corners)) as pool:
        results = list(pool.map(sweep, corners, [folder] * len(corners), [args.steps] * len(corners),
                                [args.start_db] * len(corners)))
    wall = time.monotonic() - start

    # Write the summary
    rows = []
    for result in results:
        lock, miss = result.lock, result.miss
        rows.append({
            "corner": result.corner,
            "lock_uw": f"{lock.total_uw:.3f}" if lock else "",
            "lock_dbm": f"{dbm(lock.total_uw):.2f}" if lock else "",
            "miss_uw": f"{miss.total_uw:.3f}" if miss else "",
            "miss_dbm": f"{dbm(miss.total_uw):.2f}" if miss else "",
            "runs": result.runs,
            "cpu_s": f"{result.cpu:.0f}",
            "note": result.note,
        })
    with open(folder / "summary.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    # Print the table
    print(f"\n{'Corner':<9} {'Locks at':>19} {'Misses at':>19} {'Runs':>5} {'CPU s':>6}  Note")
    for row in rows:
        lock = f"{row['lock_uw']} uW {row['lock_dbm']} dBm" if row["lock_uw"] else "none"
        miss = f"{row['miss_uw']} uW {row['miss_dbm']} dBm" if row["miss_uw"] else "none"
        print(f"{row['corner']:<9} {lock:>19} {miss:>19} {row['runs']:>5} {row['cpu_s']:>6}  {row['note']}")
    cpu = sum(result.cpu for result in results)
    print(f"wall {wall:.0f} s, CPU {cpu:.0f} s, summary in {folder / 'summary.csv'}")
    return 1 if any(result.note.startswith("error") for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
