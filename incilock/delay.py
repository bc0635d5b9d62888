"""Starved stage delay table"""

import argparse
import os
import re
import subprocess
import sys

from incilock.kit import model_library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "incilock", "tables", "stage_delay.csv")
WORK = os.path.join(ROOT, "build", "delay")

CURRENTS_UA = [0.5, 0.75, 1.0, 1.5, 2.0]
SIDES_UM = [3.0, 4.55, 6.0, 8.0]

# nominal MIM density and edge growth of cap_mim_m3_1 at tt
MIM_FF_PER_UM2 = 2.0
MIM_DW_UM = 0.15


def mim_ff(side):
    return MIM_FF_PER_UM2 * (side + MIM_DW_UM) ** 2


def ring_with_variable_cap():
    """The ring cell with its stage capacitors set by the parameter side."""
    with open(os.path.join(ROOT, "cells", "incilock_ring.spice")) as handle:
        text = handle.read()
    text, count = re.subn(r"^(xcap\d\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1)\s+w=\S+\s+l=\S+",
                          r"\1 w={side} l={side}", text, flags=re.M)
    if count != 3:
        raise SystemExit(f"expected three stage capacitors in the ring, found {count}")
    return text


def control(vdd):
    lines = ["set num_threads=1"]
    for current in CURRENTS_UA:
        for side in SIDES_UM:
            lines += [
                f"alterparam iunit={current}u",
                f"alterparam side={side}",
                "reset",
                "run",
                f"meas tran ta when v(osc)={vdd / 2} rise=1 from=3u > /dev/null",
                f"meas tran tb when v(osc)={vdd / 2} rise=2 from=3u > /dev/null",
                f"meas tran tz when v(osc)={vdd / 2} rise=last from=3u to=6u > /dev/null",
                "let periods = floor((tz - ta) / (tb - ta) + 0.5)",
                "let f0 = periods / (tz - ta)",
                f"echo \"row {current} {side} $&f0\"",
                "destroy all",
            ]
    return "\n".join(lines)


def deck(process, temp, vdd):
    return f"""* stage delay sweep
.lib {model_library()} {process}
.temp {temp}
.param vdd={vdd} iunit=1u side=4.55 tramp=1u
.include {os.path.join(ROOT, "cells", "incilock_bias.spice")}
.include ring_variable.spice

vsup vdd 0 pwl(0 0 {{tramp}} {{vdd}})
ibias 0 ibias pwl(0 0 {{tramp}} {{iunit}})
xbias ibias vbn vbp vdd 0 incilock_bias
xring 0 osc early vbn vbp vdd 0 incilock_ring
cosc osc 0 3f
.save v(osc)
.tran 1n 6u

.control
{control(vdd)}
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()

    os.makedirs(WORK, exist_ok=True)
    with open(os.path.join(WORK, "ring_variable.spice"), "w") as handle:
        handle.write(ring_with_variable_cap())
    text = deck(args.process, args.temp, args.vdd)
    with open(os.path.join(WORK, "delay.sp"), "w") as handle:
        handle.write(text)

    # Run the sweep in one session
    count = len(CURRENTS_UA) * len(SIDES_UM)
    print(f"delay: {count} ring runs at {args.process}, {args.vdd} V, {args.temp} C in {WORK}", flush=True)
    result = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=WORK, capture_output=True, text=True)
    with open(os.path.join(WORK, "delay.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    rows = []
    for line in result.stdout.splitlines():
        match = re.match(r"^row (\S+) (\S+) (\S+)$", line.strip())
        if match:
            current, side, f0 = (float(value) for value in match.groups())
            rows.append((current, side, f0))
            print(f"delay: {current} uA, {side} um side: f0 {f0 / 1e6:.3f} MHz", flush=True)
    if result.returncode != 0 or len(rows) != count:
        sys.exit(f"delay: ngspice gave {len(rows)} of {count} points, see {WORK}/delay.log")

    # Write the table
    with open(TABLE, "w") as handle:
        handle.write("# made by python3 -m incilock.delay\n")
        handle.write(f"# incilock_ring free-running from incilock_bias, {args.process}, {args.vdd} V, "
                     f"{args.temp:g} C, MIM nominal {MIM_FF_PER_UM2:g} fF/um2 on (side + {MIM_DW_UM}) um squared\n")
        handle.write("unit_current_ua,mim_side_um,mim_cap_ff,f0_mhz,t0_ns\n")
        for current, side, f0 in rows:
            handle.write(f"{current:g},{side:g},{mim_ff(side):.2f},{f0 / 1e6:.4f},{1e9 / (6 * f0):.2f}\n")
    print(f"delay: wrote {os.path.relpath(TABLE, ROOT)}", flush=True)


if __name__ == "__main__":
    main()
