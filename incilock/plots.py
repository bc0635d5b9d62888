"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import numpy as np

from incilock.chaincheck import TONE_DIFFERENCE
from incilock.edges import WaveformError, read_wrdata, rising_edges


def chain(folder, out, vdd=None, title="chain_equal at tt, extracted core, schematic front end"):
    """clk_out and the injection pulses at the end of the run, and each clk_out edge against the 2 MHz grid."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    time, (clock,) = read_wrdata(folder / "clk_out.txt")
    pulse_time, (pulse,) = read_wrdata(folder / "pulse.txt")
    vdd = vdd or float(np.percentile(clock, 99))
    edges = rising_edges(time, clock, vdd / 2)
    if edges.size < 4:
        raise WaveformError("too few clk_out edges to plot")
    grid = 2 / TONE_DIFFERENCE
    reference = edges[-1]
    error = (edges - reference) - grid * np.rint((edges - reference) / grid)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.2), constrained_layout=True)
    shown = time >= 14e-6
    shown_pulse = pulse_time >= 14e-6
    top.plot(time[shown] * 1e6, clock[shown], label="clk_out")
    top.plot(pulse_time[shown_pulse] * 1e6, pulse[shown_pulse], label="injection pulse", linewidth=0.8)
    top.set_xlabel("time (us)")
    top.set_ylabel("V")
    top.set_title(title)
    top.legend(loc="upper right")
    bottom.plot(edges * 1e6, error * 1e9, "o-", markersize=3)
    bottom.axhline(grid / 4 * 1e9, color="grey", linestyle="--", linewidth=0.8)
    bottom.axhline(-grid / 4 * 1e9, color="grey", linestyle="--", linewidth=0.8)
    bottom.axvspan(8, 16, color="green", alpha=0.08, label="judged window")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("edge against 2 MHz grid (ns)")
    bottom.legend(loc="upper right")
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a bench run for the datasheet.")
    parser.add_argument("kind", choices=["chain"])
    parser.add_argument("folder")
    parser.add_argument("out")
    parser.add_argument("--title", default="chain_equal at tt, extracted core, schematic front end")
    args = parser.parse_args(argv)
    try:
        chain(args.folder, args.out, title=args.title)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
