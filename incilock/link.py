"""Reader link sizing"""

import argparse
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from incilock.kit import model_library

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reader_link.spice"

F_CENTRE = 406e6
TONES = (404e6, 408e6)
R_SOURCE = 50.0
L_COIL = 33.5e-9
R_COIL = 4.60
L_PRIMARY = 33.5e-9
P_TONE = 75e-6
WINDOW = (2e-6, 4e-6)
STEP = 20e-12

DECK = """* reader link sizing run
.lib {kit} tt
.include {root}/cells/incilock_rectifier.spice
.include {root}/cells/incilock_backscatter.spice
.include {root}/cells/incilock_bandpass.spice
.param vdd=1.8
.temp 27

v404 s1 0 sin(0 {amplitude} 404e6 0 0 90)
v408 s2 s1 sin(0 {amplitude} 408e6 0 0 90)
rs s2 s3 50
ctune s3 p1 {ctune}
lprimary p1 0 {lprimary}
lcoil t1 rf_n {lcoil}
rcoil rf_p_coil t1 {rcoil}
kcoupling lprimary lcoil {k}
vammeter rf_p_coil rf_p 0

xrect rf_p rf_n vdc 0 incilock_rectifier
xswitch rf_p rf_n 0 0 incilock_backscatter
rload vdc 0 100k
cext vdc 0 1p
xbandpass vdc bp 0 incilock_bandpass
cstandin bp 0 0.5p

.save v(rf_p) v(rf_n) i(vammeter) v(vdc)
.control
set num_threads=1
tran {step} {stop} {start} {step}
linearize v(rf_p) v(rf_n) i(vammeter) v(vdc)
wrdata {data} v(rf_p) v(rf_n) i(vammeter) v(vdc)
quit
.endc
.end
"""


def phasor(time, signal, frequency):
    """Complex amplitude of one tone over a whole number of its periods."""
    return 2 * np.mean(signal * np.exp(-2j * math.pi * frequency * time))


def design(z_rect):
    """Coupling and tuning capacitor that match 50 ohm to the coil and its load at 406 MHz."""
    omega = 2 * math.pi * F_CENTRE
    z_secondary = R_COIL + 1j * omega * L_COIL + z_rect
    omega_m_squared = R_SOURCE * abs(z_secondary) ** 2 / z_secondary.real
    mutual = math.sqrt(omega_m_squared) / omega
    k = mutual / math.sqrt(L_PRIMARY * L_COIL)
    reactance = omega * L_PRIMARY - omega_m_squared * z_secondary.imag / abs(z_secondary) ** 2
    ctune = 1 / (omega * reactance)
    return k, ctune


def simulate(k, ctune, folder):
    """Run the two-tone transient and return the rectifier impedance at 406 MHz."""
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "link.data"
    deck = folder / "link.sp"
    deck.write_text(DECK.format(kit=model_library(), root=ROOT, amplitude=math.sqrt(8 * R_SOURCE * P_TONE), ctune=ctune,
                                lprimary=L_PRIMARY, lcoil=L_COIL, rcoil=R_COIL, k=k, step=STEP,
                                stop=WINDOW[1], start=WINDOW[0], data=data))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "link.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not data.exists():
        raise SystemExit(f"error: ngspice failed, see {folder / 'link.log'}")
    columns = np.loadtxt(data)
    time = columns[:, 0]
    keep = (time >= WINDOW[0]) & (time < WINDOW[1])
    time = time[keep]
    voltage = columns[keep, 1] - columns[keep, 3]
    current = columns[keep, 5]
    vdc = np.mean(columns[keep, 7])
    impedances = [phasor(time, voltage, f) / phasor(time, current, f) for f in TONES]
    power = np.mean(voltage * current)
    return np.mean(impedances), impedances, vdc, power


def rewrite(text, k, ctune):
    """The reader link subcircuit with a new coupling and tuning capacitor."""
    patterns = [
        (r"\(k = [0-9.]+, ctune = [0-9.]+ pF\)", f"(k = {k:.5f}, ctune = {ctune * 1e12:.4f} pF)"),
        (r"^ctune port primary \S+$", f"ctune port primary {ctune * 1e12:.4f}p"),
        (r"^kcoupling lprimary lcoil \S+$", f"kcoupling lprimary lcoil {k:.5f}"),
    ]
    for pattern, value in patterns:
        text, count = re.subn(pattern, value, text, flags=re.M)
        if count != 1:
            raise SystemExit(f"error: {BENCH.name} has {count} lines matching {pattern}, expected one")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--iterations", type=int, default=4)
    parser.add_argument("--folder", default=str(ROOT / "build" / "link"))
    parser.add_argument("--write", action="store_true", help=f"write k and ctune into benches/{BENCH.name}")
    arguments = parser.parse_args()

    # start from a guess of 2 kohm across the tank at resonance
    omega = 2 * math.pi * F_CENTRE
    z_rect = 1 / (1 / 2000 + 1j / (omega * L_COIL))
    for iteration in range(arguments.iterations):
        k, ctune = design(z_rect)
        print(f"iteration {iteration}: k = {k:.5f}, ctune = {ctune * 1e12:.4f} pF", flush=True)
        z_rect, tones, vdc, power = simulate(k, ctune, Path(arguments.folder).resolve())
        print(f"  z_rect = {z_rect.real:.2f} {z_rect.imag:+.2f}j ohm (404: {tones[0]:.2f}, 408: {tones[1]:.2f}), "
              f"vdc = {vdc:.4f} V, p_rect = {power * 1e6:.2f} uW", flush=True)

    k, ctune = design(z_rect)
    y_rect = 1 / z_rect
    print(f"rectifier at 406 MHz: {1 / y_rect.real:.1f} ohm in parallel with {y_rect.imag / omega * 1e12:.4f} pF")
    print(f"link: lprimary = {L_PRIMARY * 1e9:.2f} nH, k = {k:.5f}, ctune = {ctune * 1e12:.4f} pF")

    # keep the bench in step with the sizing
    if arguments.write:
        BENCH.write_text(rewrite(BENCH.read_text(), k, ctune))
        print(f"wrote k and ctune into {BENCH.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
