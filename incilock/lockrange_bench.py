"""Lock-range bench of the core"""

import sys

import numpy as np

from incilock.benchdeck import assembly, signoff_environment, write_deck
from incilock.edges import NoEdge, WaveformError
from incilock.lockrange import SearchError, search
from incilock.ngspice import Session, SimulationError
from incilock.slips import judge_record

# Amplifier drive while its output is measured
AMP_INPUT_PEAK = 0.05
AMP_INPUT_LEVEL = 1.5
TEST_CURRENT = 2e-6
AMP_STOP = 8e-6
AMP_WINDOW = (5e-6, 8e-6)
STOP = 16.2e-6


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
iload sq 0 dc 0
.save v(sq)
.tran 0.5n {AMP_STOP} 0 0.5n
"""
    return write_deck(folder / "amplifier.sp", "lockrange amplifier drive", env["header"], env["netlist"], body)


def lock_deck(env, folder, drive):
    # Hold the step at 1 ns, so that every lock run resolves the pulse and divider edges alike
    body = f"""{core_bench(env)}
vdrive drive 0 pulse({drive["low"]} {drive["high"]} 0 {drive["ramp"]} {drive["ramp"]} 124n 250n)
rsource drive sq {drive["resistance"]}
.save v(clk_out)
.tran 1n {STOP} 0 1n
"""
    return write_deck(folder / "lockrange.sp", "lockrange core drive", env["header"], env["netlist"], body)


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
    figures = {}
    for current in (0.0, TEST_CURRENT, -TEST_CURRENT):
        session.command(f"alter iload dc = {current}")
        session.command("run")
        figures[current] = levels(session.vector("time"), session.vector("v(sq)"))
        session.command("destroy all")
    high, low, rise, fall = figures[0.0]
    drop = high - figures[TEST_CURRENT][0]
    lift = figures[-TEST_CURRENT][1] - low
    resistance = max((drop + lift) / 2 / TEST_CURRENT, 1.0)
    print(f"amplifier: high {high:.3f} V, low {low:.3f} V, rise {rise * 1e9:.2f} ns, fall {fall * 1e9:.2f} ns, "
          f"output resistance {resistance / 1e3:.2f} kohm", flush=True)
    return {"high": high, "low": low, "ramp": max(rise, fall) / 0.8, "resistance": resistance}


def main():
    env = signoff_environment()
    folder = env["folder"]
    print(f"lockrange at {env['corner']}, vdd {env['vdd']} V", flush=True)
    try:
        drive = measure_amplifier(env, folder)
        session = Session(open(folder / "lockrange.log", "w"))
        session.load(lock_deck(env, folder, drive))
    except (SimulationError, WaveformError) as error:
        print(f"error: {error}", flush=True)
        return 1

    def locks(frequency, late):
        period = 1 / frequency
        delay = period / 2 if late else 0.0
        width = period / 2 - drive["ramp"]
        session.command(f"alter @vdrive[pulse] = [ {drive['low']} {drive['high']} {delay} {drive['ramp']} "
                        f"{drive['ramp']} {width} {period} ]")
        session.command("run")
        try:
            lock = judge_record(session.vector("time"), session.vector("v(clk_out)"), frequency, env["vdd"] / 2)
        except NoEdge:
            print(f"  {frequency / 1e6:.4f} MHz: clk_out never rises in the window", flush=True)
            return False
        finally:
            session.command("destroy all")
        return lock.locked

    try:
        edges = search(locks, report=lambda line: print(line, flush=True))
    except (SearchError, SimulationError, WaveformError) as error:
        print(f"error: {error}", flush=True)
        return 1
    print(f"runs = {len(edges.runs)}")
    print(f"low_mhz = {edges.low / 1e6:.4f}")
    print(f"high_mhz = {edges.high / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
