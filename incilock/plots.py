"""Datasheet plots"""

import argparse
import json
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


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _read_values(path):
    """Rows of a signoff values.csv as (row, where, value)."""
    rows = []
    for line in Path(path).read_text().splitlines()[1:]:
        fields = line.split(",")
        if len(fields) < 3:
            raise WaveformError(f"{path}: unreadable line {line!r}")
        rows.append((fields[0], fields[1], float(fields[2])))
    return rows


def lockrange(values, out, extra=None, title="Lock range of the extracted core, square-wave drive"):
    """Each corner's, sample's and crossing's lock range against 3.6 to 4.4 MHz.

    values are signoff values.csv files; extra is a summary of the crossing searches with lines
    'corner,low_mhz,high_mhz'."""
    plt = _pyplot()
    edges = {}
    for path in values:
        for row, where, value in _read_values(path):
            if row.endswith("lock_range_low") or row == "lock_range_low_mismatch":
                edges.setdefault(where, [None, None])[0] = value
            elif row.endswith("lock_range_high") or row == "lock_range_high_mismatch":
                edges.setdefault(where, [None, None])[1] = value
    if extra:
        for line in Path(extra).read_text().splitlines()[1:]:
            corner, low, high = line.split(",")[:3]
            edges.setdefault(corner, [float(low), float(high)])
    ranges = [(where, low, high) for where, (low, high) in edges.items() if low is not None and high is not None]
    if not ranges:
        raise WaveformError("no lock-range figures to plot")

    figure, axes = plt.subplots(figsize=(7, 0.28 * len(ranges) + 1.4), constrained_layout=True)
    for index, (where, low, high) in enumerate(ranges):
        axes.plot([low, high], [index, index], linewidth=5, solid_capstyle="butt", color="tab:blue")
    axes.axvspan(3.6, 4.4, color="green", alpha=0.15)
    axes.set_yticks(range(len(ranges)), [where for where, *_ in ranges], fontsize=8)
    axes.invert_yaxis()
    axes.set_xlabel("injection frequency (MHz)")
    axes.set_title(f"{title}, 3.6 to 4.4 MHz shaded", fontsize=10)
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


def response(folder, out):
    """Measured phase response against arrival phase, the model's map between samples, and its edges."""
    from incilock import model

    plt = _pyplot()
    folder = Path(folder)
    measured = model.PhaseResponse.from_csv(_settled_csv(folder / "phase_response.csv", folder / "settled.csv"))
    summary = json.loads((folder / "model.json").read_text())
    f0 = summary["f0"]
    phase = np.linspace(0, 1, 2001)
    figure, axes = plt.subplots(figsize=(7, 4), constrained_layout=True)
    axes.plot(phase, [measured.at(value) for value in phase], color="tab:blue", linewidth=1, label="model map")
    axes.plot(measured.phase, measured.shift, "o", markersize=4, color="tab:orange",
              label="extracted core, one pulse")
    for name, frequency, style in (("low", summary["model_low"], "--"), ("high", summary["model_high"], ":")):
        axes.axhline(1 - f0 / frequency, color="grey", linestyle=style, linewidth=0.8,
                     label=f"model {name} edge, {frequency / 1e6:.3f} MHz")
    axes.set_xlabel("arrival phase after the osc rising edge (cycle)")
    axes.set_ylabel("shift (cycle, advance positive)")
    axes.set_title(f"Phase response at {summary['corner']}, f0 {f0 / 1e6:.3f} MHz (model bench)", fontsize=10)
    axes.legend(fontsize=8)
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


def _settled_csv(source, target):
    """Copy the settled rows of the bench's response file into the model's two-column form."""
    lines = Path(source).read_text().splitlines()
    if not lines or lines[0].split(",")[:2] != ["phase_cycles", "shift_cycles"]:
        raise WaveformError(f"{source}: not a phase response file")
    rows = [line.split(",") for line in lines[1:]]
    Path(target).write_text("phase_cycles,shift_cycles\n" + "".join(
        f"{row[0]},{row[1]}\n" for row in rows if row[2].strip() == "1"))
    return target


def noise(folder, out, tone=4e6):
    """clk_out phase noise, free-running and locked, estimated from the ring's charging-current noise."""
    from incilock import model

    plt = _pyplot()
    folder = Path(folder)
    measured = model.PhaseResponse.from_csv(_settled_csv(folder / "phase_response.csv", folder / "settled.csv"))
    summary = json.loads((folder / "model.json").read_text())
    table = list(zip(summary["noise_frequency"], summary["fractional_noise"]))
    offset = np.logspace(np.log10(table[0][0]), np.log10(min(table[-1][0], 0.999 * tone / 2)), 200)
    free = model.free_phase_noise_dbc(offset, summary["f0"], table)
    locked = model.locked_phase_noise_dbc(offset, summary["f0"], tone, measured, table)
    figure, axes = plt.subplots(figsize=(7, 4), constrained_layout=True)
    axes.semilogx(offset, free, label="free-running")
    axes.semilogx(offset, locked, label=f"locked to {tone / 1e6:g} MHz")
    axes.axvline(10e3, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) of clk_out (dBc/Hz)")
    axes.set_title(f"clk_out phase noise at {summary['corner']}, model estimate from .noise", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a bench run for the datasheet.")
    parser.add_argument("kind", choices=["chain", "lockrange", "response", "noise"])
    parser.add_argument("inputs", nargs="+", help="a run folder, or values.csv files for lockrange")
    parser.add_argument("--out", required=True)
    parser.add_argument("--extra", help="crossing searches as corner,low_mhz,high_mhz lines")
    parser.add_argument("--title", default="chain_equal at tt, extracted core, schematic front end")
    args = parser.parse_args(argv)
    try:
        if args.kind == "chain":
            chain(args.inputs[0], args.out, title=args.title)
        elif args.kind == "lockrange":
            lockrange(args.inputs, args.out, extra=args.extra)
        elif args.kind == "response":
            response(args.inputs[0], args.out)
        else:
            noise(args.inputs[0], args.out)
    except (WaveformError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
