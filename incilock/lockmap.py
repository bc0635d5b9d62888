"""Lock map of the core"""

import argparse
import concurrent.futures
import csv
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from time import process_time

from incilock.benchdeck import run_logged, signoff_environment
from incilock.edges import WaveformError
from incilock.lockrange import CENTER, GUARD_HIGH, GUARD_LOW
from incilock.lockrange_bench import (COARSE_OPTIONS, COARSE_STEP, COARSE_TITLE, STEP, TITLE, LockRuns, lock_deck,
                                      measure_amplifier)
from incilock.ngspice import Session, SimulationError

CONFIG = "signoff/incilock.toml"
BENCH = "lockmap"
CORNERS = ["tt", "ss_cold", "ff_hot"]
CORE_CELLS = ["incilock_bias", "incilock_pulsegen", "incilock_ring", "incilock_divider"]
RECORD = "lockmap.csv"
FIELDS = ["frequency_mhz", "coarse", "fine", "locked"]
SHARE = 0.02

# Span in f/f0, 0.08 f0 below and 0.12 f0 above the predicted edges, about twice as far as any search's
# edge has lain from its prediction. An end that still locks is extended.
SPAN = (0.65, 1.7)

FIGURE = re.compile(r"(\w+)=(\S+?)(?:,|$)")


class MapError(RuntimeError):
    """A lock map that can't be read or judged."""


@dataclass
class Point:
    frequency: float
    coarse: bool
    fine: bool | None = None

    @property
    def locked(self):
        return self.coarse if self.fine is None else self.fine


def grid(free_running, share=SHARE, span=SPAN, center=CENTER):
    """Frequencies share apart from center, from span[0] to span[1] times f0, both ends included."""
    if not free_running > 0:
        raise MapError(f"free-running frequency {free_running!r} is not positive")
    ratio = 1 + share
    lowest = math.floor(math.log(span[0] * free_running / center, ratio))
    highest = math.ceil(math.log(span[1] * free_running / center, ratio))
    return [round(center * ratio ** count) for count in range(lowest, highest + 1)]


def holes(points):
    """Runs of failing points between the lowest and highest locking point, as (first, last) frequencies."""
    points = sorted(points, key=lambda point: point.frequency)
    locked = [index for index, point in enumerate(points) if point.locked]
    found = []
    if not locked:
        return found
    start = None
    for point in points[locked[0]:locked[-1] + 1]:
        if not point.locked and start is None:
            start = point.frequency
        if not point.locked:
            last = point.frequency
        elif start is not None:
            found.append((start, last))
            start = None
    return found


def write_record(path, points):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(FIELDS)
        for point in sorted(points, key=lambda point: point.frequency):
            fine = "" if point.fine is None else int(point.fine)
            writer.writerow([f"{point.frequency / 1e6:.6f}", int(point.coarse), fine, int(point.locked)])


def read_record(path):
    """Points of a lock map record; a missing, empty or garbled record is an error."""
    path = Path(path)
    if not path.is_file():
        raise MapError(f"no lock map record {path}")
    rows = list(csv.reader(path.read_text().splitlines()))
    if not rows or rows[0] != FIELDS:
        raise MapError(f"{path}: the first line is not {','.join(FIELDS)}")
    points = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            frequency_mhz, coarse, fine, locked = row
            point = Point(float(frequency_mhz) * 1e6, {"0": False, "1": True}[coarse],
                          {"": None, "0": False, "1": True}[fine])
            if not (math.isfinite(point.frequency) and point.frequency > 0):
                raise ValueError(frequency_mhz)
            if int(locked) != int(point.locked) or (not point.coarse and point.fine is None):
                raise ValueError(locked)
        except (ValueError, KeyError):
            raise MapError(f"{path}, line {number}: can't read {','.join(row)!r}") from None
        points.append(point)
    if len(points) < 3:
        raise MapError(f"{path}: {len(points)} points")
    if len({point.frequency for point in points}) != len(points):
        raise MapError(f"{path}: a frequency is listed twice")
    return points


def bench():
    """Run the map under signoff at one corner, every point from the early start."""
    env = signoff_environment()
    folder = env["folder"]
    print(f"lockmap at {env['corner']}, vdd {env['vdd']} V, {COARSE_STEP * 1e9:g} ns with {COARSE_OPTIONS}, "
          f"failures rerun at {STEP * 1e9:g} ns", flush=True)
    try:
        drive = measure_amplifier(env, folder)
        session = Session(open(folder / "lockmap.log", "w"))
        session.load(lock_deck(env, folder, drive, STEP))
        session.load(lock_deck(env, folder, drive, COARSE_STEP, COARSE_OPTIONS, "lockmap_coarse.sp", COARSE_TITLE))
        fine_runs = LockRuns(session, drive, env["vdd"], TITLE)
        coarse_runs = LockRuns(session, drive, env["vdd"], COARSE_TITLE)
        free_running = fine_runs.free_running()
        print(f"free-running ring: {free_running / 1e6:.4f} MHz", flush=True)

        def measure(frequency):
            coarse = bool(coarse_runs.locks(frequency, False))
            point = Point(frequency, coarse, None if coarse else bool(fine_runs.locks(frequency, False)))
            fine = "" if point.fine is None else f", fine {'locked' if point.fine else 'not locked'}"
            print(f"  {frequency / 1e6:9.4f} MHz coarse {'locked' if coarse else 'not locked'}{fine}", flush=True)
            return point

        # Run the grid, then extend each end that still locks until a point fails
        points = [measure(frequency) for frequency in grid(free_running)]
        if not any(point.locked for point in points):
            raise MapError("no point of the map locks")
        for sign, guard in ((-1, GUARD_LOW * free_running), (+1, GUARD_HIGH * free_running)):
            while (points[0] if sign < 0 else points[-1]).locked:
                end = (points[0] if sign < 0 else points[-1]).frequency
                frequency = round(end / (1 + SHARE) if sign < 0 else end * (1 + SHARE))
                if sign * (frequency - guard) > 0:
                    raise MapError(f"still locked at {end / 1e6:.4f} MHz, next to the guard of {guard / 1e6:g} MHz")
                point = measure(frequency)
                points = [point, *points] if sign < 0 else [*points, point]
    except (MapError, SimulationError, WaveformError) as error:
        print(f"error: {error}", flush=True)
        return 1

    write_record(folder / RECORD, points)
    locked = [point.frequency for point in points if point.locked]
    found = holes(points)
    for first, last in found:
        print(f"hole from {first / 1e6:.4f} to {last / 1e6:.4f} MHz", flush=True)
    print(f"points = {len(points)}")
    print(f"fine_runs = {fine_runs.count - 1}")
    print(f"holes = {len(found)}")
    print(f"f0_mhz = {free_running / 1e6:.4f}")
    print(f"from_mhz = {points[0].frequency / 1e6:.4f}")
    print(f"to_mhz = {points[-1].frequency / 1e6:.4f}")
    print(f"lowest_lock_mhz = {min(locked) / 1e6:.4f}")
    print(f"highest_lock_mhz = {max(locked) / 1e6:.4f}")
    print(f"map_s = {process_time():.1f}")
    return 0


@dataclass
class CornerMap:
    corner: str
    points: list
    figures: dict
    cpu: float
    note: str = ""


def run_corner(corner, folder):
    """The map at one corner through signoff sim, checked to be of the extracted core."""
    out = folder / corner
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    print(f"{corner}: {' '.join(command)}", flush=True)
    log = folder / f"{corner}.log"
    result, cpu = run_logged(command, log)
    try:
        # Refuse a map of anything but the extracted core
        run = out / "spec" / BENCH / corner
        cells = (run / "cells.spice").read_text() if (run / "cells.spice").is_file() else ""
        for cell in CORE_CELLS:
            if f"* {cell}, extracted by Magic" not in cells:
                raise MapError(f"{cell} is not the extracted netlist in {run}")

        # Read signoff's figures and the bench's record
        prefix = f"{BENCH} {corner}: "
        lines = [line[len(prefix):] for line in result.stdout.splitlines() if line.startswith(prefix)]
        figures = dict(FIGURE.findall(lines[0])) if len(lines) == 1 else {}
        if "holes" not in figures:
            raise MapError(f"signoff printed no figures for the map, see {log}")
        points = read_record(run / RECORD)
        if len(holes(points)) != int(figures["holes"]):
            raise MapError(f"the record holds {len(holes(points))} holes against the bench's {figures['holes']}")
        return CornerMap(corner, points, figures, cpu)
    except (MapError, OSError, ValueError) as error:
        print(f"{corner}: error: {error}", flush=True)
        return CornerMap(corner, [], {}, cpu, f"error: {error}")


def summary(maps):
    """Markdown summary of the maps, one row a corner, then every hole."""
    lines = ["| Corner | f0 (MHz) | Span (MHz) | Points | 1 ns reruns | Locks (MHz) | Holes | CPU (s) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner_map in maps:
        if corner_map.note:
            lines.append(f"| {corner_map.corner} | {corner_map.note} | | | | | | {corner_map.cpu:.0f} |")
            continue
        figures, points = corner_map.figures, corner_map.points
        locked = [point.frequency for point in points if point.locked]
        reruns = sum(point.fine is not None for point in points)
        lines.append(f"| {corner_map.corner} | {figures.get('f0_mhz', '?')} | {points[0].frequency / 1e6:.3f} to "
                     f"{points[-1].frequency / 1e6:.3f} | {len(points)} | {reruns} | {min(locked) / 1e6:.3f} to "
                     f"{max(locked) / 1e6:.3f} | {len(holes(points))} | {corner_map.cpu:.0f} |")
    lines.append("")
    for corner_map in maps:
        for first, last in holes(corner_map.points):
            lines.append(f"- Hole at {corner_map.corner} from {first / 1e6:.4f} to {last / 1e6:.4f} MHz")
        disagree = [point for point in corner_map.points if point.fine is not None and point.fine]
        for point in disagree:
            lines.append(f"- At {corner_map.corner}, {point.frequency / 1e6:.4f} MHz failed coarse and locked at 1 ns")
    if not any(holes(corner_map.points) for corner_map in maps):
        lines.append("No hole at any corner.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Map the lock range of the extracted core in 2 % steps.")
    parser.add_argument("--bench", action="store_true", help="run as the signoff bench at one corner")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--folder", default="build/lockmap")
    args = parser.parse_args(argv)
    if args.bench:
        return bench()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    corners = args.corners.split(",")

    # Map the corners side by side, one process and one ngspice each
    start = time.monotonic()
    with concurrent.futures.ProcessPoolExecutor(min(args.jobs, len(corners))) as pool:
        maps = list(pool.map(run_corner, corners, [folder] * len(corners)))
    wall = time.monotonic() - start

    # Write the joint record and the summary
    with open(folder / RECORD, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", *FIELDS])
        for corner_map in maps:
            for point in corner_map.points:
                fine = "" if point.fine is None else int(point.fine)
                writer.writerow([corner_map.corner, f"{point.frequency / 1e6:.6f}", int(point.coarse), fine,
                                 int(point.locked)])
    text = summary(maps)
    (folder / "summary.md").write_text(text)
    print(text)
    cpu = sum(corner_map.cpu for corner_map in maps)
    print(f"wall {wall:.0f} s, CPU {cpu:.0f} s, summary in {folder / 'summary.md'}")
    return 1 if any(corner_map.note for corner_map in maps) else 0


if __name__ == "__main__":
    sys.exit(main())
