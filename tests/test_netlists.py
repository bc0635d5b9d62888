"""Cell netlist rules"""

import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
LEAVES = ["rectifier", "backscatter", "bandpass", "amp", "bias", "pulsegen", "ring", "divider"]
KIT = re.compile(r"^sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_lvt|cap_mim_m3_1|res_high_po)$")


def cards(path):
    """Element lines of a netlist, with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


@pytest.mark.parametrize("name", LEAVES)
def test_leaf_cell_uses_kit_devices_only(name):
    path = CELLS / f"incilock_{name}.spice"
    print(f"reading {path.name}")
    for line in cards(path):
        kind = line[0].lower()
        if kind == ".":
            continue
        assert kind in "xc", f"{path.name}: element {line.split()[0]} is not a kit device or a wire load"
        if kind == "x":
            model = [word for word in line.split() if "=" not in word][-1]
            assert KIT.match(model), f"{path.name}: {line.split()[0]} is a {model}"


@pytest.mark.parametrize("name", LEAVES)
def test_every_mosfet_has_junction_geometry(name):
    path = CELLS / f"incilock_{name}.spice"
    for line in cards(path):
        if re.search(r"\bsky130_fd_pr__[np]fet", line):
            for key in ("ad", "as", "pd", "ps", "w", "l"):
                assert re.search(rf"\b{key}\s*=", line), f"{path.name}: {line.split()[0]} has no {key}"


@pytest.mark.parametrize("path", sorted(CELLS.glob("*.spice")), ids=lambda path: path.name)
def test_no_multiplier_anywhere(path):
    for line in cards(path):
        assert not re.search(r"\b(m|mult)\s*=", line, re.I), f"{path.name}: {line.split()[0]} carries a multiplier"


def test_assemblies_wire_the_plan_ports():
    ports = {}
    for path in CELLS.glob("*.spice"):
        for line in cards(path):
            if line.lower().startswith(".subckt"):
                words = line.split()
                ports[words[1]] = words[2:]
    assert ports["incilock"] == ["rf_p", "rf_n", "vdc", "vdd", "vss", "ibias", "bs_en", "clk_out"]
    assert ports["incilock_core"] == ["in", "ibias", "bs_en", "clk_out", "bs_drive", "vdd", "vss"]
    assert ports["incilock_ring"] == ["inj", "osc", "early", "vbn", "vbp", "vdd", "vss"]
    assert ports["incilock_divider"] == ["osc", "early", "bs_en", "clk_out", "bs_drive", "vdd", "vss"]
    assert ports["incilock_rectifier"] == ["rf_p", "rf_n", "vdc", "vss"]
