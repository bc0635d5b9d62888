"""Clock duty bench of the core"""

import sys
from time import process_time

from incilock.benchdeck import signoff_environment
from incilock.edges import WaveformError
from incilock.lockrange_bench import CLOCK_FREQUENCIES, LockRuns, clock_figures, lock_deck, measure_amplifier, print_figures
from incilock.ngspice import Session, SimulationError


def main():
    env = signoff_environment()
    folder = env["folder"]
    print(f"duty at {env['corner']}, vdd {env['vdd']} V, "
          f"{' and '.join(f'{frequency / 1e6:g}' for frequency in CLOCK_FREQUENCIES)} MHz from the early start",
          flush=True)
    started = process_time()

    # Drive the core at each frequency once, as the lock-range search does
    failed = []
    try:
        drive = measure_amplifier(env, folder)
        session = Session(open(folder / "lockrange.log", "w"))
        session.load(lock_deck(env, folder, drive))
        runs = LockRuns(session, drive, env["vdd"], watch=CLOCK_FREQUENCIES)
        for frequency in CLOCK_FREQUENCIES:
            print(f"  {frequency / 1e6:9.4f} MHz early", flush=True)
            if not runs.locks(frequency, False):
                failed.append(frequency)
    except (SimulationError, WaveformError) as error:
        print(f"error: {error}", flush=True)
        return 1
    if failed:
        listed = " and ".join(f"{frequency / 1e6:g}" for frequency in failed)
        print(f"error: the core does not lock at {listed} MHz, so it gives no duty figure", flush=True)
        return 1

    print_figures(clock_figures({frequency: runs.clocks[frequency, False] for frequency in CLOCK_FREQUENCIES}))
    print(f"runs = {runs.count}")
    print(f"duty_s = {process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
