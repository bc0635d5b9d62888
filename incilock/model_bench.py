"""Injection model bench"""

import argparse
import csv
import json
import re
from time import process_time

import numpy as np

from incilock import model
from incilock.benchdeck import ROOT, signoff_environment, write_deck
from incilock.edges import WaveformError, rising_edges
from incilock.lockrange_bench import LockRuns, lock_deck, measure_amplifier
from incilock.ngspice import Session, SimulationError

STEP = 1e-9
DRIVE_PERIOD = 250e-9
TONE = 4e6

# Phase response runs: the pulse lands after the reference edge, and its shift is read 4 and 6
# cycles later, long after the pulse has ended
REFERENCE_AFTER = 2.0e-6
READ_EDGES = (4, 6)
SETTLED = 0.01
PHASES = 16
REFINE = 1e-9
# Runs end two periods of the slowest corner's ring after the last edge read
LONGEST_PERIOD = 330e-9

# Transistor search from the model's edges
SEARCH_STEP = 40e3
RESOLUTION = 10e3
MAX_PROBES = 25

# Noise: offsets of the .noise sweep, the white floor used for the period jitter, and the offset
# of the phase-noise figure
NOISE_START, NOISE_STOP = 1e3, 100e6
WHITE_OFFSET = 1e6
PN_OFFSET = 10e3

# Amplifier noise: the band and source of amp_noise, read at the node that feeds the squaring replica
AMP_BAND = (2.5e6, 15e6)
AMP_SOURCE = 10e3
AMP_NOISE_NODE = "xamp.out2"

# Band-pass amplitude at the specification's reader power, switch open, read over the last four
# IM2 cycles of a 3 us run; vdc settles with about 0.2 us
FRONT_STOP = 3e-6
FRONT_WINDOW = (2e-6, 3e-6)
FRONT_STEP = 50e-12


def core_netlist(env):
    """The core as the lock-range bench drives it, with its blocks at the top level so that osc is reachable."""
    return f"""
vvdd vdd 0 pwl(0 0 1u {env["vdd"]})
iibias vdd ibias pwl(0 0 1u 1u)
xbias ibias vbn vbp vdd 0 incilock_bias
xpulsegen sq pulse vbn vbp vdd 0 incilock_pulsegen
xring pulse osc early vbn vbp vdd 0 incilock_ring
xdivider osc early bs_en clk_out bs_drive vdd 0 incilock_divider
vbs_en bs_en 0 0
cclk clk_out 0 100f
xbackscatter 0 0 bs_drive 0 incilock_backscatter
"""


def response_deck(env, folder, drive, stop):
    body = f"""{core_netlist(env)}
vdrive drive 0 pulse({drive["low"]} {drive["low"]} 0 {drive["ramp"]} {drive["ramp"]} 1n 1)
rsource drive sq {drive["resistance"]}
.save v(osc) v(xring.n2)
.tran {STEP:g} {stop:g} 0 {STEP:g}
"""
    return write_deck(folder / "response.sp", "model phase response", env["header"], env["netlist"], body)


def bias_loads():
    """Every device of the ring and pulse generator whose gate is vbp or vbn, read from their schematics.

    The ring's own current sources are marked, because their currents set the ring's period; the
    others only load the bias lines as they do in the core."""
    loads = []
    for cell in ("incilock_ring", "incilock_pulsegen"):
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            fields = line.split()
            if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[2] not in ("vbp", "vbn"):
                continue
            size = dict(re.findall(r"\b(w|l)=([\d.]+)", line))
            if set(size) != {"w", "l"}:
                raise SystemExit(f"error: no w and l on {fields[0]} of cells/{cell}.spice")
            source = cell == "incilock_ring" and re.fullmatch(r"x[pn]src\d", fields[0].lower()) is not None
            loads.append((fields[5], fields[2], float(size["w"]), float(size["l"]), source))
    if sum(1 for *_, source in loads if source) != 6:
        raise SystemExit("error: expected the ring's six current sources in cells/incilock_ring.spice")
    return loads


def noise_deck(env, folder, node):
    lines = []
    for index, (model_name, gate, width, length, source) in enumerate(bias_loads()):
        pmos = gate == "vbp"
        drain = ("dp" if pmos else "dn") if source else ("lp" if pmos else "ln")
        rail = "vdd" if pmos else "0"
        lines.append(f"xm{index} {drain} {gate} {rail} {rail} {model_name} w={width:g} l={length:g}")
    body = f"""
* KLU breaks .noise
.option sparse
vvdd vdd 0 {env["vdd"]}
iibias vdd ibias 1u
xbias ibias vbn vbp vdd 0 incilock_bias
{chr(10).join(lines)}
vpp dp 0 dc {node} ac 1
vpn dn 0 dc {node}
vlp lp 0 dc {node}
vln ln 0 dc {node}
bsum sum 0 v = i(vpp) - i(vpn)
rsum sum 0 1g
"""
    return write_deck(folder / "noise.sp", "model charging-current noise", env["header"], env["netlist"], body)


class ResponseRuns:
    """Single drive pulses into the running core, each at a chosen time after a reference osc edge."""

    def __init__(self, session, drive, vdd):
        self.session, self.drive, self.vdd = session, drive, vdd
        self.count = 0

    def run(self, delay):
        low, high, ramp = self.drive["low"], self.drive["high"], self.drive["ramp"]
        top = high if delay is not None else low
        start = delay if delay is not None else 0.0
        self.session.command("destroy all")
        self.session.command(f"alter @vdrive[pulse] = [ {low} {top} {start} {ramp} {ramp} "
                             f"{DRIVE_PERIOD / 2 - ramp} 1 ]")
        self.session.command("run")
        self.count += 1
        time = self.session.vector("time")
        return time, self.session.vector("v(osc)"), self.session.vector("v(xring.n2)")

    def free(self):
        time, osc, node = self.run(None)
        edges = rising_edges(time, osc, self.vdd / 2)
        later = edges[edges > REFERENCE_AFTER]
        if later.size < max(READ_EDGES) + 1:
            raise WaveformError(f"the free-running ring gave {later.size} osc edges after "
                                f"{REFERENCE_AFTER * 1e6:g} us")
        settled = node[time > REFERENCE_AFTER]
        return edges, float(np.mean(np.diff(later))), 0.5 * (float(settled.max()) + float(settled.min()))


class PhaseResponse:
    """Measure the ring's shift against the arrival phase of one pulse, unwrapped by counting edges."""

    def __init__(self, runs, free_edges, period, report=print):
        self.runs, self.free_edges, self.period, self.report = runs, free_edges, period, report
        self.reference = int(np.argmax(free_edges > REFERENCE_AFTER))
        self.points = {}

    def measure(self, phase):
        arrival = self.free_edges[self.reference] + phase * self.period
        started = process_time()
        time, osc, _ = self.runs.run(arrival - self.runs.drive["ramp"] / 2)
        edges = rising_edges(time, osc, self.runs.vdd / 2)
        before = edges[edges < arrival - 1e-9]
        if before.size != np.count_nonzero(self.free_edges < arrival - 1e-9):
            raise WaveformError(f"osc edges before the pulse at phase {phase:.4f} differ from the free run")
        needed = self.reference + max(READ_EDGES)
        if edges.size <= needed or self.free_edges.size <= needed:
            raise WaveformError(f"too few osc edges after the pulse at phase {phase:.4f}")
        shifts = [(self.free_edges[self.reference + count] - edges[self.reference + count]) / self.period
                  for count in READ_EDGES]
        settled = abs(shifts[-1] - shifts[0]) <= SETTLED
        self.points[phase] = (shifts[-1], settled)
        self.report(f"  phase {phase:.4f}: shift {shifts[-1]:+.4f} cycle "
                    f"({'settled' if settled else f'unsettled, {shifts[0]:+.4f} two cycles earlier'}), "
                    f"{process_time() - started:.1f} s")
        return shifts[-1]

    def sweep(self):
        for index in range(PHASES):
            self.measure(index / PHASES)

        # Bisect the jump, where the minimum lies just before and the maximum just after
        phases = sorted(self.points)
        rises = [(self.points[phases[(index + 1) % PHASES]][0] - self.points[phases[index]][0], index)
                 for index in range(PHASES)]
        _, index = max(rises)
        low, high = phases[index], phases[(index + 1) % PHASES] + (1.0 if index + 1 == PHASES else 0.0)
        low_shift, high_shift = self.points[low][0], self.points[high % 1.0][0]
        while (high - low) * self.period > REFINE:
            middle = 0.5 * (low + high)
            shift = self.measure(middle % 1.0)
            if shift < 0.5 * (low_shift + high_shift):
                low = middle
            else:
                high = middle
        return model.PhaseResponse.from_pairs(
            [(phase, shift) for phase, (shift, settled) in self.points.items() if settled])

    def write(self, path):
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(["phase_cycles", "shift_cycles", "settled"])
            for phase in sorted(self.points):
                shift, settled = self.points[phase]
                writer.writerow([f"{phase:.6f}", f"{shift:.6f}", int(settled)])


def charging_noise(env, folder, node):
    """Fractional-frequency noise of the ring from its six charging currents, by .noise."""
    session = Session(open(folder / "noise.log", "w"))
    session.load(noise_deck(env, folder, node))
    session.command("op")
    unit = (session.vector("i(vpp)")[0] - session.vector("i(vpn)")[0]) / 6
    session.command(f"noise v(sum) vpp dec 20 {NOISE_START:g} {NOISE_STOP:g}")
    session.command("setplot noise1")
    frequency = session.vector("frequency")
    current = session.vector("onoise_spectrum")
    if not unit > 0 or not np.all(np.isfinite(current)) or not np.all(current > 0):
        raise SimulationError(f"the charging-current noise is not usable (unit current {unit:g} A)")

    # Each of the six ramps of a period lasts C dV / I, so T changes by -sum(i) / (6 I) of itself
    fractional = (current / (6 * unit)) ** 2
    return unit, frequency, fractional


def amplifier_noise(env, folder):
    """Band-pass and amplifier noise over AMP_BAND referred to the band-pass output, in V rms, by .noise."""
    body = f"""
* KLU breaks .noise
.option sparse
vvdd vdd 0 {env["vdd"]}
vsig src 0 dc 1.5 ac 1
rsource src vdc {AMP_SOURCE:g}
xbandpass vdc bp 0 incilock_bandpass
xamp bp sq vdd 0 incilock_amp
iibias vdd ibias 1u
xbias ibias vbn vbp vdd 0 incilock_bias
xpulsegen sq pulse vbn vbp vdd 0 incilock_pulsegen
"""
    session = Session(open(folder / "amp_noise.log", "w"))
    session.load(write_deck(folder / "amp_noise.sp", "model amplifier noise", env["header"], env["netlist"], body))
    session.command("op")
    session.command(f"ac lin 1 {TONE:g} {TONE:g}")
    session.command(f"let amp_gain = mag(v({AMP_NOISE_NODE})) / mag(v(bp))")
    gain = float(session.vector("amp_gain")[0])
    session.command(f"noise v({AMP_NOISE_NODE}) vsig lin 251 {AMP_BAND[0]:g} {AMP_BAND[1]:g}")

    # The shared library keeps every earlier noise plot, so take the spectrum just before the integral
    session.command("setplot previous")
    frequency = session.vector("frequency")
    density = session.vector("onoise_spectrum")
    if frequency.size != 251 or not np.allclose(frequency[[0, -1]], AMP_BAND):
        raise SimulationError("the amplifier noise spectrum read is not the one just run")
    if not (gain > 1 and np.all(np.isfinite(density)) and np.all(density > 0)):
        raise SimulationError(f"the amplifier noise is not usable (gain {gain:g} to {AMP_NOISE_NODE})")
    power = np.sum(0.5 * (density[1:] ** 2 + density[:-1] ** 2) * np.diff(frequency))
    return float(np.sqrt(power)) / gain


def front_end_amplitude(env, folder):
    """The band-pass output's 4 MHz amplitude at the specification's reader power, switch open, in V."""
    body = f"""
.include {ROOT / "benches" / "reader_link.spice"}
xlink rf_p rf_n reader_link hstep={FRONT_STEP:g}
xrect rf_p rf_n vdc 0 incilock_rectifier
xswitch rf_p rf_n 0 0 incilock_backscatter
rload vdc 0 100k
cext vdc 0 1p
xbandpass vdc bp 0 incilock_bandpass
vvdd vdd 0 pwl(0 0 1u {env["vdd"]})
xamp bp sq vdd 0 incilock_amp
.save v(bp)
.tran 0.1n {FRONT_STOP:g} 0 {FRONT_STEP:g}
"""
    session = Session(open(folder / "front.log", "w"))
    session.load(write_deck(folder / "front.sp", "model front end", env["header"], env["netlist"], body))
    session.command("run")
    time, bp = session.vector("time"), session.vector("v(bp)")
    inside = (time >= FRONT_WINDOW[0]) & (time <= FRONT_WINDOW[1])
    if time[-1] < FRONT_WINDOW[1] * (1 - 1e-9) or np.count_nonzero(inside) < 100:
        raise WaveformError("the front-end run does not cover its window")
    return float(np.ptp(bp[inside]) / 2)


def transistor_edge(locks, start, sign, report):
    """The last frequency that locks from both starts, found from a start next to the edge."""
    probe = round(start / RESOLUTION) * RESOLUTION
    if locks(probe, False):
        passed = probe
        for _ in range(MAX_PROBES):
            probe = passed + sign * SEARCH_STEP
            if not locks(probe, False):
                failed = probe
                break
            passed = probe
        else:
            raise SimulationError(f"still locked {MAX_PROBES} steps beyond {start / 1e6:.3f} MHz")
    else:
        failed = probe
        for _ in range(MAX_PROBES):
            probe = failed - sign * SEARCH_STEP
            if locks(probe, False):
                passed = probe
                break
            failed = probe
        else:
            raise SimulationError(f"no lock within {MAX_PROBES} steps inside {start / 1e6:.3f} MHz")

    # Bisect to the resolution, then hold the edge to a lock from the later start as well
    while abs(failed - passed) > RESOLUTION * 1.001:
        middle = round((passed + failed) / 2 / 1e3) * 1e3
        if locks(middle, False):
            passed = middle
        else:
            failed = middle
    if locks(passed, True):
        return passed
    for _ in range(MAX_PROBES):
        passed -= sign * RESOLUTION
        if locks(passed, False) and locks(passed, True):
            return passed
    raise SimulationError(f"no lock from both starts within {MAX_PROBES} steps inside {passed / 1e6:.3f} MHz")


class Window:
    """The core's phase response and the lock range that the model reads from it."""

    def __init__(self, env, folder):
        self.drive = measure_amplifier(env, folder)

        # Free-running ring and its phase response to one pulse
        session = Session(open(folder / "response.log", "w"))
        runs = ResponseRuns(session, self.drive, env["vdd"])
        stop = REFERENCE_AFTER + (max(READ_EDGES) + 2) * LONGEST_PERIOD
        session.load(response_deck(env, folder, self.drive, stop))
        free_edges, self.period, self.node = runs.free()
        self.f0 = 1 / self.period
        print(f"free-running ring: {self.f0 / 1e6:.4f} MHz, stage delay {self.period / 6 * 1e9:.2f} ns, "
              f"stage node centre {self.node:.3f} V", flush=True)
        self.response = PhaseResponse(runs, free_edges, self.period, report=lambda line: print(line, flush=True))
        self.measured = self.response.sweep()
        self.response.write(folder / "phase_response.csv")
        self.left_out = sum(1 for _, settled in self.response.points.values() if not settled)

        # Read the model's edges from the response
        self.low, self.high = model.lock_edges(self.f0, self.measured)
        self.figures = window_figures(self.period, self.low, self.high)
        self.runs = runs.count
        print(f"model edges {self.low / 1e6:.4f} and {self.high / 1e6:.4f} MHz, {self.runs} response runs, "
              f"{self.left_out} unsettled phases left out", flush=True)


def window_figures(period, low, high):
    """Ring frequency, stage delay and the model's edges, as the bench prints them."""
    if not period > 0 or not 0 < low < high:
        raise model.ModelError(f"no window: period {period:g} s, edges {low:g} and {high:g} Hz")
    return {"f0_mhz": f"{1 / period / 1e6:.4f}", "t0_ns": f"{period / 6 * 1e9:.3f}",
            "model_low_mhz": f"{low / 1e6:.4f}", "model_high_mhz": f"{high / 1e6:.4f}"}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}")


def phase_response_bench(env, started):
    try:
        window = Window(env, env["folder"])
    except (SimulationError, WaveformError, model.ModelError) as error:
        print(f"error: {error}", flush=True)
        return 1
    print_figures({**window.figures, "unsettled_phases": window.left_out, "runs": window.runs,
                   "response_s": f"{process_time() - started:.1f}"})
    return 0


def model_bench(env, started):
    folder = env["folder"]
    try:
        window = Window(env, folder)
        f0, measured = window.f0, window.measured

        # Noise of the charging currents at the stage node's centre
        unit, frequency, fractional = charging_noise(env, folder, window.node)
        print(f"charging current {unit * 1e6:.3f} uA a source", flush=True)

        # Amplifier noise and the band-pass amplitude that it rides on
        amp_noise = amplifier_noise(env, folder)
        amplitude = front_end_amplitude(env, folder)
        edge_jitter = amp_noise / (2 * np.pi * TONE * amplitude)
        print(f"amplifier noise {amp_noise * 1e6:.1f} uV rms at the band-pass output, band-pass amplitude "
              f"{amplitude * 1e3:.1f} mV, {edge_jitter * 1e12:.1f} ps rms a pulse", flush=True)
    except (SimulationError, WaveformError, model.ModelError) as error:
        print(f"error: {error}", flush=True)
        return 1

    # Model figures
    try:
        s_y = list(zip(frequency.tolist(), fractional.tolist()))
        white = float(np.interp(np.log10(WHITE_OFFSET), np.log10(frequency), fractional))
        jitter = model.period_jitter(white, f0)
        lock = noise = None
        if window.low < TONE < window.high:
            anchor, _ = model.fixed_point(f0, TONE, measured)
            lock = model.lock_time(f0, TONE, measured, (anchor + 0.5) % 1.0)
            ring_noise = model.locked_phase_noise_dbc(PN_OFFSET, f0, TONE, measured, s_y)
            amp_pn = model.injection_phase_noise_dbc(PN_OFFSET, f0, TONE, measured, edge_jitter)
            noise = model.power_sum_dbc(ring_noise, amp_pn)
        else:
            print(f"the model does not lock at {TONE / 1e6:g} MHz, so it gives no lock time and no locked "
                  "phase noise", flush=True)
    except model.ModelError as error:
        print(f"error: {error}", flush=True)
        return 1

    # Transistor edges, searched from the model's edges on the same core
    try:
        lock_session = Session(open(folder / "lockrange.log", "w"))
        lock_session.load(lock_deck(env, folder, window.drive))
        runs = LockRuns(lock_session, window.drive, env["vdd"])

        def locks(frequency, late):
            result = runs.locks(frequency, late)
            print(f"  {frequency / 1e6:9.4f} MHz {'late ' if late else 'early'} "
                  f"{'locked' if result else 'not locked'}", flush=True)
            return result

        measured_low = transistor_edge(locks, window.low, -1, print)
        measured_high = transistor_edge(locks, window.high, +1, print)
    except (SimulationError, WaveformError) as error:
        print(f"error: {error}", flush=True)
        return 1
    width = measured_high - measured_low
    if not width > 0:
        print("error: the transistor lock range has no width", flush=True)
        return 1

    (folder / "model.json").write_text(json.dumps({
        "corner": env["corner"], "f0": f0, "model_low": window.low, "model_high": window.high,
        "transistor_low": measured_low, "transistor_high": measured_high,
        "noise_frequency": frequency.tolist(), "fractional_noise": fractional.tolist(),
        "unit_current": unit}, indent=1))
    figures = {**window.figures,
               "transistor_low_mhz": f"{measured_low / 1e6:.4f}",
               "transistor_high_mhz": f"{measured_high / 1e6:.4f}",
               "low_edge_error_pct": f"{abs(window.low - measured_low) / width * 100:.2f}",
               "high_edge_error_pct": f"{abs(window.high - measured_high) / width * 100:.2f}",
               "jitter_ps": f"{jitter * 1e12:.2f}",
               "amp_noise_uv": f"{amp_noise * 1e6:.1f}",
               "bp_amplitude_mv": f"{amplitude * 1e3:.2f}",
               "amp_jitter_ps": f"{edge_jitter * 1e12:.2f}"}
    if lock is not None:
        figures["lock_time_us"] = f"{lock.time * 1e6:.3f}"
        print("pn_10k_dbc is an estimate from .noise of the charging currents and of the amplifier, not a "
              "periodic noise analysis")
        figures["pn_ring_10k_dbc"] = f"{ring_noise:.1f}"
        figures["pn_amp_10k_dbc"] = f"{amp_pn:.1f}"
        figures["pn_10k_dbc"] = f"{noise:.1f}"
    print_figures({**figures, "unsettled_phases": window.left_out, "runs": window.runs + runs.count,
                   "model_s": f"{process_time() - started:.1f}"})
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Injection model against a transistor search, under signoff.")
    parser.add_argument("--window-only", action="store_true",
                        help="stop at the model's window, with no noise run and no transistor search")
    args = parser.parse_args(argv)
    env = signoff_environment()
    name = "phase_response" if args.window_only else "model"
    print(f"{name} at {env['corner']}, vdd {env['vdd']} V, step {STEP * 1e9:g} ns", flush=True)
    started = process_time()
    return (phase_response_bench if args.window_only else model_bench)(env, started)


if __name__ == "__main__":
    raise SystemExit(main())
