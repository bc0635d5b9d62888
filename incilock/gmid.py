"""gm/ID tables for the SKY130 core devices."""

import argparse
import concurrent.futures
import math
import pathlib
import subprocess

import numpy as np

from incilock.kit import model_library

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "incilock" / "tables"
BUILD = ROOT / "build" / "gmid"

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}
LENGTHS = [0.15, 0.35, 0.5, 1.0, 2.0, 4.0]

# pfet_01v8_lvt has no model bin below L = 0.35 um
SHORTEST = {"pfet_01v8_lvt": 0.35}
WIDTH = 1.0
VDS = 0.9
VGS_STEP = 0.005
GMID_GRID = np.arange(3.0, 30.0, 1.0)
CORNER = "tt"
TEMP = 27

DECK = """* gm/ID sweep {device} L={length}
.lib {library} {corner}
.temp {temp}
.option gmin=1e-15
vg g 0 0
vd d 0 {vd}
xm d g 0 0 sky130_fd_pr__{device} w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @m.xm.msky130_fd_pr__{device}[id] @m.xm.msky130_fd_pr__{device}[gm] @m.xm.msky130_fd_pr__{device}[gds] @m.xm.msky130_fd_pr__{device}[cgg]
dc vg 0 {vg_end} {vg_step}
wrdata sweep.dat @m.xm.msky130_fd_pr__{device}[id] @m.xm.msky130_fd_pr__{device}[gm] @m.xm.msky130_fd_pr__{device}[gds] @m.xm.msky130_fd_pr__{device}[cgg]
.endc
.end
"""


def length_name(length):
    return f"L{length:g}".replace(".", "p")


def sweep(device, length):
    """Run one DC sweep of VGS at fixed VDS and return its columns."""
    sign = 1.0 if DEVICES[device] == "n" else -1.0
    folder = BUILD / f"{device}_{length_name(length)}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.format(
        device=device,
        length=length,
        library=model_library(),
        corner=CORNER,
        temp=TEMP,
        vd=sign * VDS,
        width=WIDTH,
        area=round(0.29 * WIDTH, 4),
        perimeter=round(2 * (WIDTH + 0.29), 4),
        vg_end=sign * 1.8,
        vg_step=sign * VGS_STEP,
    )
    (folder / "sweep.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True
    )
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    data_file = folder / "sweep.dat"
    if result.returncode != 0 or not data_file.exists():
        raise RuntimeError(f"ngspice failed for {device} L={length}, see {folder}/sweep.log")
    data = np.loadtxt(data_file, skiprows=1)
    vgs = np.abs(data[:, 0])
    current = np.abs(data[:, 1])
    gm = np.abs(data[:, 2])
    gds = np.abs(data[:, 3])
    cgg = np.abs(data[:, 4])
    return vgs, current, gm, gds, cgg


def tabulate(vgs, current, gm, gds, cgg):
    """Resample the sweep onto a grid of gm/ID from strong to weak inversion."""
    valid = current > 1e-12
    vgs, current, gm, gds, cgg = (x[valid] for x in (vgs, current, gm, gds, cgg))
    gm_id = gm / current

    # Keep the branch above the gm/ID peak, where gm/ID falls monotonically with VGS
    peak = int(np.argmax(gm_id))
    branch = slice(peak, None)
    gm_id = gm_id[branch][::-1]
    columns = {
        "vgs_v": vgs[branch][::-1],
        "id_w_ua_um": current[branch][::-1] / WIDTH * 1e6,
        "gm_gds": (gm / gds)[branch][::-1],
        "ft_mhz": (gm / (2 * math.pi * cgg))[branch][::-1] / 1e6,
    }

    grid = GMID_GRID[(GMID_GRID >= gm_id[0]) & (GMID_GRID <= gm_id[-1])]
    rows = []
    for target in grid:
        row = [target]
        for name, values in columns.items():
            if name in ("id_w_ua_um", "ft_mhz"):
                row.append(math.exp(np.interp(target, gm_id, np.log(values))))
            else:
                row.append(float(np.interp(target, gm_id, values)))
        rows.append(row)
    return rows, float(gm_id[-1])


def write_table(device, length, rows, gm_id_max):
    path = TABLES / f"gmid_{device}_{length_name(length)}.csv"
    vgs_name = "vgs_v" if DEVICES[device] == "n" else "vsg_v"
    lines = [
        "# made by python3 -m incilock.gmid",
        f"# sky130_fd_pr__{device} W={WIDTH:g} um L={length:g} um nf=1, {CORNER}, {TEMP} C, "
        f"|VDS|={VDS:g} V, VSB=0, ft = gm/(2 pi Cgg), peak gm/ID {gm_id_max:.1f} 1/V",
        f"gm_id_1_per_v,{vgs_name},id_w_ua_per_um,gm_gds,ft_mhz",
    ]
    for gm_id, vgs, id_w, gain, ft in rows:
        lines.append(f"{gm_id:.0f},{vgs:.4f},{id_w:.5g},{gain:.4g},{ft:.4g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def build(device, length):
    rows, gm_id_max = tabulate(*sweep(device, length))
    return write_table(device, length, rows, gm_id_max)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    args = parser.parse_args()

    TABLES.mkdir(parents=True, exist_ok=True)
    jobs = [
        (device, length)
        for device in DEVICES
        for length in LENGTHS
        if length >= SHORTEST.get(device, 0.0)
    ]
    print(f"gmid: {len(jobs)} sweeps at {CORNER}, {TEMP} C, |VDS| = {VDS} V", flush=True)
    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(build, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            device, length = futures[future]
            try:
                path = future.result()
                print(f"gmid: {device} L={length:g} -> {path.relative_to(ROOT)}", flush=True)
            except RuntimeError as error:
                failures += 1
                print(f"gmid: {error}", flush=True)
    if failures:
        raise SystemExit(f"gmid: {failures} sweeps failed")
    print("gmid: done", flush=True)


if __name__ == "__main__":
    main()
