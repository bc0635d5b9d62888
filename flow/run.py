#!/usr/bin/env python3
"""Clock divider through OpenROAD-flow-scripts"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path
from time import perf_counter

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
DESIGN = "incilock_clkdiv"
PLATFORM = "sky130hd"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORES = 2

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
SLACK = re.compile(r"^worst setup (-?[\d.]+) hold (-?[\d.]+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def make_command(flow_home, work, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]


def run_logged(command, log, cwd, env=None):
    """Run a command into a log file, and raise with the log's tail if it fails."""
    with open(log, "a") as stream:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}\n" +
                        "\n".join(f"  | {line}" for line in tail))


def flow_variable(flow_home, work, name):
    done = subprocess.run(make_command(flow_home, work, f"print-{name}"), cwd=work,
                          capture_output=True, text=True)
    prefix = f"{name}: "
    for line in done.stdout.splitlines():
        if line.startswith(prefix) and line[len(prefix):].strip():
            return line[len(prefix):].split()
    raise FlowError(f"the flow does not give {name}")


def route_violations(reports, logs):
    """Count the violations in detailed routing's DRC report, and hold them to its log."""
    report = reports / "5_route_drc.rpt"
    log = logs / "5_2_route.log"
    if not report.is_file() or not log.is_file():
        raise FlowError(f"no detailed routing report or log under {reports.parent.parent}")
    count = sum(line.startswith("violation type") for line in report.read_text().splitlines())
    iterations = VIOLATIONS.findall(log.read_text())
    if not iterations:
        raise FlowError(f"{log} gives no violation count")
    if int(iterations[-1]) != count:
        raise FlowError(f"{report} lists {count} violations but the last iteration in {log} "
                        f"counts {iterations[-1]}")
    return count


def corner_slack(folder, corner, libraries, results):
    """Time the routed netlist with one corner's Liberty loaded."""
    env = dict(os.environ, CLKDIV_LIBS=" ".join(libraries), CLKDIV_NETLIST=str(results / "6_final.v"),
               CLKDIV_SPEF=str(results / "6_final.spef"), CLKDIV_SDC=str(FLOW / "constraint.sdc"))
    log = folder / f"sta_{corner}.log"
    log.unlink(missing_ok=True)
    run_logged(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], log, folder, env)
    found = SLACK.findall(log.read_text())
    if len(found) != 1:
        raise FlowError(f"{log} gives no worst slack")
    return float(found[0][0]), float(found[0][1])


def describe(logs):
    metrics = json.loads((logs / "6_report.json").read_text())
    cells = metrics["finish__design__instance__count__stdcell"]
    taps = metrics.get("finish__design__instance__count__class:tap_cell", 0)
    area = metrics["finish__design__instance__area__stdcell"]
    die = metrics["finish__design__die__area"]
    return f"{cells} cells of which {taps} taps, {area:.1f} um2 of cells on a {die:.0f} um2 die"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and route the clock divider and time it at each corner.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"),
                        help="run folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    work = folder / "orfs"

    try:
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise FlowError(f"{name} is not set")
        flow_home = Path(os.environ["FLOW_HOME"]).resolve()
        if work.is_relative_to(flow_home):
            raise FlowError(f"refusing to build inside FLOW_HOME ({work})")

        # Start from an empty work folder
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        log = folder / "flow.log"
        log.unlink(missing_ok=True)

        # Run the stock flow step by step
        started, cpu = perf_counter(), cpu_seconds()
        for step in STEPS:
            print(f"flow: {step}", flush=True)
            step_started = perf_counter()
            run_logged(make_command(flow_home, work, step), log, work)
            print(f"flow: {step} took {perf_counter() - step_started:.0f} s", flush=True)
        wall, cpu = perf_counter() - started, cpu_seconds() - cpu
        print(f"flow: {wall:.0f} s wall, {cpu:.0f} s CPU", flush=True)

        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        print(f"flow: {describe(logs)}", flush=True)
        violations = route_violations(reports, logs)

        # Time each corner on its own
        setups, holds = [], []
        for corner in flow_variable(flow_home, work, "CORNERS"):
            libraries = flow_variable(flow_home, work, f"{corner.upper()}_LIB_FILES")
            setup, hold = corner_slack(folder, corner, libraries, results)
            print(f"flow: {corner} corner ({', '.join(Path(lib).stem for lib in libraries)}), "
                  f"setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", flush=True)
            setups.append(setup)
            holds.append(hold)
    except (FlowError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", flush=True)
        return 1

    print(f"setup_slack_ns = {min(setups):.3f}")
    print(f"hold_slack_ns = {min(holds):.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
