"""Chain lock check"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from incilock.edges import WINDOW, NoEdge, WaveformError, check_coverage, read_wrdata, rising_edges, window_edges
from incilock.slips import judge

TONE_DIFFERENCE = 408e6 - 404e6
FULL_SWING = 0.9

# Both tones start in cosine phase at t = 0, so the tone difference rises in phase at k/f from there
REFERENCE = 0.0


def check_pulses(time, pulse, vdd, frequency=TONE_DIFFERENCE, window=WINDOW, reference=REFERENCE):
    """Refuse a run whose pulse generator did not give one full-swing pulse per tone-difference period."""
    check_coverage(time, window)
    edges = rising_edges(time, pulse, vdd / 2)
    pulses = window_edges(edges, window)
    if pulses.size == 0:
        raise WaveformError("no injection pulse in the window")

    # Give each reference period a bin centred on the pulses' mean phase
    # The backscatter switch alternates the pulse spacing (about 211 and 289 ns), so a grid
    # anchored at one pulse would misplace every other one; the bins hold them all.
    period = 1 / frequency
    offset = np.angle(np.mean(np.exp(2j * np.pi * (pulses - reference) / period))) / (2 * np.pi) * period
    first = math.ceil((window[0] - reference - offset) / period + 0.5)
    last = math.floor((window[1] - reference - offset) / period - 0.5)
    bounds = reference + offset + (np.arange(first, last + 2) - 0.5) * period
    count = np.histogram(pulses, bins=bounds)[0]
    empty, crowded = int(np.count_nonzero(count == 0)), int(np.count_nonzero(count > 1))
    if empty or crowded:
        raise WaveformError(f"injection pulses slip against {frequency / 1e6:g} MHz: {empty} periods without a "
                            f"pulse and {crowded} with more than one ({pulses.size} pulses in the window)")

    # Hold every pulse within a quarter period of the mean phase, as the grid judges clk_out's edges
    error = np.mod(pulses - reference - offset + period / 2, period) - period / 2
    if np.max(np.abs(error)) > period / 4:
        raise WaveformError(f"injection pulses slip against {frequency / 1e6:g} MHz: one lies "
                            f"{np.max(np.abs(error)) * 1e9:.0f} ns from the mean phase")

    inside = (time >= window[0]) & (time <= window[1])
    starts = np.concatenate([[window[0]], edges[(edges >= window[0]) & (edges <= window[1])], [window[1]]])
    peaks, floors = [], []
    for start, stop in zip(starts[1:-1], starts[2:]):
        span = inside & (time >= start) & (time < stop)
        if stop - start < 0.5 / frequency or not span.any():
            continue
        peaks.append(pulse[span].max())
        floors.append(pulse[span].min())
    if not peaks:
        raise WaveformError("no whole injection pulse in the window")
    if min(peaks) < FULL_SWING * vdd or max(floors) > (1 - FULL_SWING) * vdd:
        raise WaveformError(f"injection pulses are not full swing: lowest peak {min(peaks):.3f} V, "
                            f"highest floor {max(floors):.3f} V at vdd {vdd} V")
    return int(pulses.size)


def supply_power(time, current, vdd, window=WINDOW):
    """vdd times the average current drawn from the vdd source over the window, in W."""
    check_coverage(time, window)
    inside = (time >= window[0]) & (time <= window[1])
    drawn = -np.asarray(current)[inside]
    average = np.trapezoid(drawn, time[inside]) / (time[inside][-1] - time[inside][0])
    return vdd * average


def check_switch(time, gate, vdd, frequency=TONE_DIFFERENCE, window=WINDOW):
    """Refuse a run whose backscatter switch gate does not toggle with clk_out, full swing, in the window."""
    check_coverage(time, window)
    edges = rising_edges(time, gate, vdd / 2)
    try:
        lock = judge(edges, frequency, window=window, reference=REFERENCE)
    except NoEdge:
        raise WaveformError("the backscatter switch did not run: its gate never rises in the window") from None
    if lock.slips:
        raise WaveformError(f"the backscatter switch did not run with clk_out ({lock.edges} gate edges, "
                            f"{lock.slips} slips against the 2 MHz grid)")
    inside = (time >= window[0]) & (time <= window[1])
    high, low = np.max(gate[inside]), np.min(gate[inside])
    if high < FULL_SWING * vdd or low > (1 - FULL_SWING) * vdd:
        raise WaveformError(f"the switch gate swings {low:.3f} to {high:.3f} V, not full swing")
    return lock.edges


def im2_cycles(time, bp, frequency=TONE_DIFFERENCE, window=WINDOW, reference=REFERENCE):
    """Envelope peak time and half the peak-to-peak of the band-pass output of each whole IM2 cycle in the
    window, in V. A cycle runs from one envelope null to the next, so it holds one envelope peak."""
    check_coverage(time, window)
    time, bp = np.asarray(time, dtype=float), np.asarray(bp, dtype=float)
    if bp.shape != time.shape or not np.all(np.isfinite(bp)):
        raise WaveformError("band-pass record does not match its time axis or holds a non-finite value")

    # Put the bounds half a period from the envelope peaks, which the tones' cosine phase sets at k/f
    period = 1 / frequency
    first = math.ceil((window[0] - reference) / period - 0.5 - 1e-6)
    last = math.floor((window[1] - reference) / period - 0.5 + 1e-6)
    bounds = reference + (np.arange(first, last + 1) + 0.5) * period
    if bounds.size < 2:
        raise WaveformError("no whole IM2 cycle in the window")
    swings = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        span = (time >= start) & (time < stop)
        if np.count_nonzero(span) < 2:
            raise WaveformError(f"band-pass record holds no samples from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
        swings.append((bp[span].max() - bp[span].min()) / 2)
    return bounds[:-1] + period / 2, np.array(swings)


def bandpass_amplitude(time, bp, frequency=TONE_DIFFERENCE, window=WINDOW, reference=REFERENCE):
    """Half the peak-to-peak of the band-pass output in each whole IM2 cycle of the window, in V."""
    return im2_cycles(time, bp, frequency, window, reference)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge a chain run: injection pulses, clk_out slips, power and "
                                                 "band-pass amplitude.")
    parser.add_argument("--backscatter", action="store_true", help="also require the switch to run with clk_out")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    if not np.isfinite(args.vdd):
        print("error: vdd is not given", file=sys.stderr)
        return 1
    try:
        print("checking injection pulses", flush=True)
        time, (pulse,) = read_wrdata(folder / "pulse.txt")
        pulses = check_pulses(time, pulse, args.vdd)
        if args.backscatter:
            print("checking that the backscatter switch runs", flush=True)
            gate_time, (gate,) = read_wrdata(folder / "switch.txt")
            check_switch(gate_time, gate, args.vdd)
        print("judging clk_out against the tone difference", flush=True)
        time, (clock,) = read_wrdata(folder / "clk_out.txt")
        check_coverage(time)
        lock = judge(rising_edges(time, clock, args.vdd / 2), TONE_DIFFERENCE, reference=REFERENCE)
        time, (current,) = read_wrdata(folder / "supply.txt")
        power = supply_power(time, current, args.vdd)
        print("measuring the band-pass output", flush=True)
        time, (bp,) = read_wrdata(folder / "bp.txt")
        swings = bandpass_amplitude(time, bp)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"pulses = {pulses}")
    print(f"edges = {lock.edges}")
    print(f"slips = {lock.slips}")
    print(f"core_uw = {power * 1e6:.3f}")
    print(f"bp_mv = {swings.min() * 1e3:.3f}")
    print(f"bp_mean_mv = {swings.mean() * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
