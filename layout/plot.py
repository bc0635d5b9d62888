#!/usr/bin/env python3
# incilock core layout picture

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["incilock_bias", "incilock_pulsegen", "incilock_ring", "incilock_divider"]
COLOURS = {
    (64, 20): "#c8e6c9",
    (65, 20): "#43a047",
    (66, 20): "#e53935",
    (68, 20): "#1e88e5",
    (69, 20): "#d81b60",
    (70, 20): "#00897b",
    (71, 20): "#fb8c00",
    (89, 44): "#5e35b1",
}


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "doc" / "layout.png")
    figure, axes = plt.subplots(2, 2, figsize=(10, 7.5))
    for axis, cell in zip(axes.flat, CELLS):
        path = ROOT / "build" / "gds" / f"{cell}.gds"
        print(f"drawing {path.relative_to(ROOT)}")
        top = [item for item in gdstk.read_gds(path).cells if item.name == cell][0]
        flat = top.copy(cell + "_flat")
        flat.flatten()
        for layer, colour in COLOURS.items():
            shapes = [polygon.points for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]
            axis.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.45))
        (x0, y0), (x1, y1) = flat.bounding_box()
        axis.set_xlim(x0, x1)
        axis.set_ylim(y0, y1)
        axis.set_aspect("equal")
        axis.set_title(f"{cell}  {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
        axis.tick_params(labelsize=7)
    figure.suptitle("incilock core as drawn by layout/core.py", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
