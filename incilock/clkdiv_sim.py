"""Clock divider bench in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path
from time import perf_counter

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/incilock_clkdiv.sv", "benches/clkdiv_tb.sv"]
RESULT = re.compile(r"^clkdiv_tb result: (\d+) failures, (\d+) reset unknowns$")


class BenchError(Exception):
    pass


def compile_bench(folder):
    image = folder / "clkdiv_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), *(str(ROOT / source) for source in SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return image


def run_bench(image, folder):
    """Run the compiled bench, echo its lines, and return its failure and reset-unknown counts."""
    result = None
    lines = []
    with subprocess.Popen(["vvp", "-n", str(image)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            line = line.rstrip("\n")
            lines.append(line)
            print(line, flush=True)
            match = RESULT.match(line)
            if match:
                result = int(match.group(1)), int(match.group(2))
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    if process.returncode != 0:
        raise BenchError(f"vvp exited with {process.returncode}")
    if result is None:
        raise BenchError("the bench printed no result line")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile and run the clock divider bench in Icarus.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"),
                        help="run folder (default $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    started = perf_counter()
    try:
        print(f"clkdiv_sim: compiling in {folder}", flush=True)
        image = compile_bench(folder)
        print("clkdiv_sim: running", flush=True)
        failures, unknowns = run_bench(image, folder)
    except (BenchError, OSError) as error:
        print(f"error: {error}", flush=True)
        return 1
    print(f"clkdiv_sim: done in {perf_counter() - started:.1f} s", flush=True)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
