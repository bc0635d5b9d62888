"""Crossing sweep of the block benches"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/crossings.toml"
BENCHES = ["ring_free", "pulse_width", "amp_loop", "amp_startup", "amp_floor", "amp_noise", "rect_ripple", "backscatter_depth"]
CORNERS = ["ss_cold_high", "ss_cold_high_hv", "ff_hot_low", "ff_hot_low_lv", "ff_hot_lv"]
FIGURE = re.compile(r"^(\w+) (\w+): (.*)$")


def run(bench, corner, folder):
    """One bench at one corner through signoff sim; returns its figures or the error it printed."""
    out = folder / f"{bench}.{corner}"
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)],
                            capture_output=True, text=True)
    (folder / f"{bench}.{corner}.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            return match.group(3)
    return f"error (exit {result.returncode}, see {bench}.{corner}.log)"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at every crossing corner.")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--benches", nargs="+", default=BENCHES, help="benches to run (default: the shortest of each block)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Run every pair, one ngspice a worker
    pairs = [(bench, corner) for bench in args.benches for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {pair: pool.submit(run, *pair, folder) for pair in pairs}
        results = {}
        for pair, future in futures.items():
            results[pair] = future.result()
            print(f"{pair[0]} {pair[1]}: {results[pair]}", flush=True)

    # Write the table
    lines = ["| Bench | Corner | Figures |", "|---|---|---|"]
    lines += [f"| {bench} | {corner} | {results[bench, corner]} |" for bench, corner in pairs]
    (folder / "summary.md").write_text("\n".join(lines) + "\n")
    print(f"summary in {folder / 'summary.md'}")

    # Keep the lock ranges for the datasheet's plot
    ranges = [(corner, re.search(r"low_mhz=([\d.]+)", results[bench, corner]),
               re.search(r"high_mhz=([\d.]+)", results[bench, corner])) for bench, corner in pairs if bench == "lockrange"]
    if ranges:
        (folder / "lockrange.csv").write_text("corner,low_mhz,high_mhz\n" + "".join(
            f"{corner},{low.group(1)},{high.group(1)}\n" for corner, low, high in ranges if low and high))
    return 1 if any(value.startswith("error") for value in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
