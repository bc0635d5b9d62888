"""Decks for command benches"""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def signoff_environment():
    """The corner, folder and netlists that signoff hands a command bench."""
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "?"),
        }
    except KeyError as missing:
        raise SystemExit(f"error: {missing.args[0]} is not set; run this bench through signoff") from None


def assembly(name):
    """An assembly subcircuit from cells/, without its includes, because the leaf cells come from the netlist."""
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    return re.sub(r"(?im)^\.include\s.*$", "", text)


def write_deck(path, title, header, netlist, body):
    """Write a deck that reads the corner's header and the signed-off cells, then the bench body."""
    lines = [title, f".include {header}", f".include {netlist}", body.strip(), ".end", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def run_logged(command, log):
    """Run a command, keep its output in log, and return the result and the CPU time of its children."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    Path(log).write_text(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}exit {result.returncode}\n")
    return result, cpu
