#!/usr/bin/env python3
# incilock core layout

import math
import os
import re
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
if not os.environ.get("PDK_ROOT"):
    sys.exit("error: PDK_ROOT is not set; point it at the folder that holds sky130A")
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A"
DEVICES = ROOT / "build" / "layout"
OUTPUT = ROOT / "build" / "gds"
CELLS = ["incilock_bias", "incilock_pulsegen", "incilock_ring", "incilock_divider"]

NWELL = (64, 20)
DIFF = (65, 20)
M1, VIA1 = (68, 20), (68, 44)
M2, VIA2 = (69, 20), (69, 44)
M3, VIA3 = (70, 20), (70, 44)
M4 = (71, 20)

# Every device terminal reaches its net through a vertical second-metal column.
# P columns sit on even multiples of PITCH and N columns on odd ones, so a column
# from one half never meets a column from the other in the channel between them.
PITCH = 0.46
TRACK = 0.7
GAP = 0.4
RAIL = {"p": "vdd", "n": "vss"}
SEGMENTS = {"incilock_ring": {"xrs": 12}}


def snap(value):
    return round(value / 0.005) * 0.005


def boxes(cell, layer):
    return sorted(tuple(map(tuple, polygon.bounding_box())) for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == layer)


# Schematic
class Device:
    def __init__(self, name, model, nodes, w, l):
        self.name, self.model, self.nodes, self.w, self.l = name, model, nodes, w, l


def read_schematic(cell):
    ports, devices = [], {}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0][0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            sizes = dict(word.split("=") for word in words[1:] if "=" in word)
            model = nodes[-1].removeprefix("sky130_fd_pr__")
            devices[words[0]] = Device(words[0], model, nodes[:-1], float(sizes["w"]), float(sizes["l"]))
        elif words[0][0] in "cr":
            sys.exit(f"{cell}: {words[0]} is an ideal element, which LVS refuses")
    return ports, devices


# Device generation
def variant(cell, device):
    segments = SEGMENTS.get(cell, {}).get(device.name, 1)
    return device.model, device.w, device.l / segments, segments


def variant_name(model, w, l, segments):
    name = f"{model}_w{w:g}_l{l:g}".replace(".", "p")
    return name + (f"_x{segments}" if segments > 1 else "")


def generator_call(model, w, l, segments):
    if model == "nfet_01v8":
        return f"nfet_01v8 dev w {w} l {l} nf 1 m 1 topc 1 botc 0 viagb 100"
    if model == "pfet_01v8":
        return f"pfet_01v8 dev w {w} l {l} nf 1 m 1 topc 0 botc 1 viagt 100"
    if model == "cap_mim_m3_1":
        # Contact the top plate through one column of vias. A plate covered in fourth metal
        # adds about 2 fF of extracted fringe to the node.
        return f"cap_mim_m3_1 dev w {w} l {l} nx 1 ny 1 ccov 5 bconnect 0"
    if model == "res_high_po" and w == 0.35:
        return f"res_high_po_0p35 dev w {w} l {l:.3f} nx {segments} viagt 100"
    sys.exit(f"no generator for {model} w={w}")


def generate(variants):
    DEVICES.mkdir(parents=True, exist_ok=True)
    script = []
    for name, key in sorted(variants.items()):
        # Give the generator a box, which it needs for the first device of a session.
        script += [f"load {name}", "box 0 0 0 0", f"magic::gencell sky130::sky130_fd_pr__{generator_call(*key)}",
                   f"gds write {DEVICES / name}.gds"]
    (DEVICES / "generate.tcl").write_text("\n".join(script + ["quit -noprompt", ""]))
    log = DEVICES / "generate.log"
    with open(log, "w") as stream:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "libs.tech/magic/sky130A.magicrc"),
                        "generate.tcl"], cwd=DEVICES, stdout=stream, stderr=subprocess.STDOUT, check=True)
    shapes = {}
    for name, key in variants.items():
        inner = [cell for cell in gdstk.read_gds(DEVICES / f"{name}.gds").cells if not cell.references]
        if len(inner) != 1:
            sys.exit(f"magic wrote no device for {name}, see {log}")
        inner[0].name = "core_" + name
        shapes[name] = Shape(inner[0], key[0])
    return shapes


class Shape:
    """Terminal geometry of one generated device, in its own coordinates."""

    def __init__(self, cell, model):
        self.cell, self.model = cell, model
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.box = (x0, y0, x1, y1)
        metal = boxes(cell, M1)
        if model.endswith("fet_01v8"):
            (_, dy0), (_, dy1) = boxes(cell, DIFF)[0]
            self.center = (dy0 + dy1) / 2
            inside = [box for box in metal if box[0][1] < dy1 and box[1][1] > dy0]
            outside = [box for box in metal if box not in inside]
            self.strips = [inside[0], inside[-1]]
            self.strap = max(outside, key=lambda box: box[1][0] - box[0][0])
            self.gate = [box for box in outside if box != self.strap][0]
            self.columns = []
            for (sx0, _), (sx1, _) in self.strips:
                index = round((sx0 + sx1) / 2 / (2 * PITCH))
                self.columns.append(2 * (min(index, -1) if sx0 < 0 else max(index, 1)))
            self.footprint = (min(x0, self.columns[0] * PITCH - 0.13), max(x1, self.columns[1] * PITCH + 0.13))
        elif model == "cap_mim_m3_1":
            self.plate = boxes(cell, M4)[0]
            self.bottom = boxes(cell, M3)[0]
        else:
            ends = [box for box in metal if box[1][1] - box[0][1] > 1.0]
            self.strap = [box for box in metal if box not in ends][0]
            self.tops = sorted((box for box in ends if box[0][1] > 0), key=lambda box: box[0][0])
            self.bottoms = sorted((box for box in ends if box[0][1] < 0), key=lambda box: box[0][0])
            self.footprint = (x0, x1 + 2 * PITCH)


# Cell drawing
class Part:
    def __init__(self, name, kind, shape, row, nets, **options):
        self.name, self.kind, self.shape, self.row, self.nets = name, kind, shape, row, nets
        self.options = options
        self.x = self.y = 0.0
        self.tie = self.linked = self.bused = None
        self.carriers = {}
        self.pins = []


class Pin:
    def __init__(self, net, half, column, side):
        self.net, self.half, self.column, self.side = net, half, column, side
        self.y = None


class Layout:
    def __init__(self, name, shapes):
        self.name = name
        self.ports, self.devices = read_schematic(name)
        self.shapes = shapes
        self.top = gdstk.Cell(name)
        self.parts = []
        self.rows = defaultdict(list)
        self.owner = {}
        self.taps = defaultdict(list)

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect(M2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(M2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.rect(M3, x - 0.17, y - 0.17, x + 0.17, y + 0.17)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(M3, x - 0.2, y - 0.17, x + 0.2, y + 0.17)
        self.rect(M4, x - 0.2, y - 0.17, x + 0.2, y + 0.17)

    # Plan
    def shape_of(self, name):
        return self.shapes[variant_name(*variant(self.name, self.devices[name]))]

    def unit(self, *names):
        """Even number of columns that holds the widest of these devices."""
        width = max(self.shape_of(name).footprint[1] - self.shape_of(name).footprint[0] for name in names)
        return 2 * math.ceil((width + GAP) / (2 * PITCH))

    def mos(self, row, name, at=None, after=None, like=None, swap=False, align=None, dummy=False, link=False,
            bus=False):
        """Add a transistor to row p1, p2 or p3 above the channel, or n1, n2 or n3 below it.

        Row 1 is the one next to the channel. at fixes the gate column, after starts a search
        there, like (name, shift) repeats the place of a transistor already drawn, shifted by
        that many columns, and align puts terminal s, d or g on a column that its net already
        has. link joins the left strip to the right strip of the previous transistor in the
        row, and bus joins the gates of two transistors of the same size."""
        device = self.devices[name]
        rail = RAIL[row[0]]
        nets = dict(zip("dgsb", device.nodes))
        if dummy:
            nets = dict.fromkeys("dgsb", rail)
        elif nets["b"] != rail:
            sys.exit(f"{self.name}: {name} has its body on {nets['b']}")
        left, right = ("s", "d") if swap else ("d", "s")
        side = {left: "L", right: "R", "g": "G", None: None}[align]
        self.parts.append(Part(name, "mos", self.shape_of(name), row, {"L": nets[left], "G": nets["g"], "R": nets[right]},
                               at=at, after=after, like=like, align=side, dummy=dummy, link=link, bus=bus))

    def resistor(self, name):
        """Add a poly resistor below the N rows, its first segment under a column of its first net."""
        nodes = self.devices[name].nodes
        self.parts.append(Part(name, "resistor", self.shape_of(name), "x", {"top": nodes[0], "far": nodes[1]}))

    def capacitor(self, name, at, row):
        """Add a MIM capacitor from column at over an N row, its plate reaching the row's vss rail."""
        nodes = self.devices[name].nodes
        if nodes[1] != "vss":
            sys.exit(f"{self.name}: {name} has its bottom plate on {nodes[1]}")
        self.parts.append(Part(name, "capacitor", self.shape_of(name), row, {"top": nodes[0]}, at=at))

    def build(self):
        drawn = [part.name for part in self.parts if not part.options.get("dummy")]
        missing = set(self.devices) - set(drawn)
        if missing or len(drawn) != len(set(drawn)):
            sys.exit(f"{self.name}: every device must be drawn once, missing {', '.join(sorted(missing))}")
        self.connect()
        for part in self.parts:
            getattr(self, f"place_{part.kind}")(part)
        self.route()
        return self.top

    # Clusters
    def connect(self):
        """Join ties and links into clusters and give each cluster of a routed net one column."""
        parent = {}

        def find(item):
            while parent[item] != item:
                item = parent[item]
            return item

        previous = {}
        for number, part in enumerate(self.parts):
            if part.kind == "mos":
                rail = RAIL[part.row[0]]
                for side in "LGR":
                    if part.nets[side] != rail or side == "G" and not part.options["dummy"]:
                        parent[(number, side)] = (number, side)
                gate = part.nets["G"]
                if gate != rail and gate in (part.nets["L"], part.nets["R"]):
                    part.tie = "L" if gate == part.nets["L"] else "R"
                    parent[find((number, part.tie))] = find((number, "G"))
                other = previous.get(part.row)
                if part.options["link"]:
                    if other is None or self.parts[other].nets["R"] != part.nets["L"]:
                        sys.exit(f"{self.name}: {part.name} has no neighbour to link to")
                    part.linked = self.parts[other]
                    if part.nets["L"] != rail:
                        parent[find((number, "L"))] = find((other, "R"))
                if part.options["bus"]:
                    if other is None or self.parts[other].nets["G"] != part.nets["G"] or \
                            self.parts[other].shape is not part.shape:
                        sys.exit(f"{self.name}: {part.name} has no neighbour to share a gate with")
                    part.bused = self.parts[other]
                    parent[find((number, "G"))] = find((other, "G"))
                previous[part.row] = number
            elif part.kind == "resistor":
                parent[(number, "top")] = (number, "top")
                if part.nets["far"] != "vss":
                    parent[(number, "far")] = (number, "far")
            else:
                self.taps[part.nets["top"]].append(part)
        self.taps = dict(self.taps)
        clusters = defaultdict(list)
        for item in parent:
            clusters[find(item)].append(item)
        nets = defaultdict(list)
        for members in clusters.values():
            number, side = members[0]
            nets[self.parts[number].nets[side]].append(members)
        for net, groups in nets.items():
            if len(groups) > 1 or net in self.ports or net in self.taps:
                # Carry each cluster on a strip of its last transistor, next to what follows
                for members in groups:
                    number, side = max(members, key=lambda item: (item[1] != "G", item[0]))
                    self.parts[number].carriers[side] = net
        for net in self.ports:
            if net not in nets and net not in RAIL.values():
                sys.exit(f"{self.name}: port {net} reaches no device")

    # Placement
    def fits(self, row, left, right):
        return all(right + GAP <= x0 or left >= x1 + GAP for x0, x1 in self.rows[row])

    def place_mos(self, part):
        shape, row, half = part.shape, part.row, part.row[0]
        offsets = {"L": shape.columns[0], "G": 0, "R": shape.columns[1]}
        carriers = [(side, net, offsets[side]) for side, net in part.carriers.items()]
        at, after, align = part.options["at"], part.options["after"], part.options["align"]
        if align:
            net = part.carriers.get(align)
            choices = sorted(column - offsets[align] for (side, column), owner in self.owner.items()
                             if side == half and owner == net)
        elif at is not None:
            choices = [at]
        elif part.options["like"]:
            name, shift = part.options["like"]
            choices = [round(next(other.x for other in self.parts if other.name == name) / PITCH) + shift]
        else:
            if after is None:
                after = 0
                if self.rows[row]:
                    end = max(end for _, end in self.rows[row])
                    after = math.ceil((end + GAP - shape.footprint[0]) / PITCH - 1e-6)
            choices = range(after, after + 400)
        # Share a column with the same net only where asked, so that a placement found here
        # can be repeated elsewhere
        parity = 0 if half == "p" else 1
        searched = len(choices) > 1 and not align
        for index in choices:
            footprint = (index * PITCH + shape.footprint[0], index * PITCH + shape.footprint[1])
            owners = [self.owner.get((half, index + offset), None if searched else net) for _, net, offset in carriers]
            if index % 2 == parity and self.fits(row, *footprint) and \
                    all(owner == (None if searched else net) for owner, (_, net, _) in zip(owners, carriers)):
                break
        else:
            sys.exit(f"{self.name}: no room for {part.name} in row {row}")
        part.x = index * PITCH
        for side, net, offset in carriers:
            self.owner[(half, index + offset)] = net
            part.pins.append(Pin(net, half, index + offset, side))
        self.rows[row].append(footprint)

    def place_resistor(self, part):
        shape = part.shape
        owned = [column for (side, column), net in self.owner.items() if side == "n" and net == part.nets["top"]]
        if not owned:
            sys.exit(f"{self.name}: {part.name} has no column to hang from")
        index = max(owned)
        (x0, _), (x1, _) = shape.tops[0]
        part.x = snap(index * PITCH - (x0 + x1) / 2)
        columns = {"top": index}
        if "far" in part.carriers:
            last = (shape.bottoms if len(shape.tops) % 2 else shape.tops)[-1]
            column = math.ceil((part.x + last[1][0] + 0.27) / PITCH)
            columns["far"] = column + (column - 1) % 2
        for side, net in part.carriers.items():
            if columns[side] % 2 != 1 or self.owner.get(("n", columns[side]), net) != net:
                sys.exit(f"{self.name}: column {columns[side]} of {part.name} is taken")
            self.owner[("n", columns[side])] = net
            part.pins.append(Pin(net, "n", columns[side], side))
        self.rows["x"].append((part.x + shape.box[0], part.x + shape.footprint[1]))

    def place_capacitor(self, part):
        shape = part.shape
        part.x = snap(part.options["at"] * PITCH - shape.box[0])
        span = (part.x + shape.box[0] - 0.6, part.x + shape.box[2] + 0.6)
        if not self.fits("plates", *span):
            sys.exit(f"{self.name}: {part.name} overlaps another capacitor")
        self.rows["plates"].append(span)
        part.tap = snap(part.x + (shape.plate[0][0] + shape.plate[1][0]) / 2)

    # Routing
    def route(self):
        # Find the nets that need a track
        pins = defaultdict(list)
        for part in self.parts:
            for pin in part.pins:
                pins[pin.net].append(pin)
        tracked = [net for net in pins if net in self.ports or net in self.taps
                   or len({pin.column for pin in pins[net]}) > 1]
        tracked += [net for net in self.taps if net not in tracked]

        # Find the cell's width
        spans = [x for part in self.parts for x in (part.x + part.shape.box[0], part.x + part.shape.box[2])]
        self.west, self.east = min(spans) - 1.5, max(spans) + 1.5
        strap = {"p": snap(self.west + 0.5), "n": snap(self.east - 0.5)}

        # Pack the tracks into lanes, apart for each half and for the channel
        def extent(net):
            xs = [pin.column * PITCH for pin in pins[net]] + [part.tap for part in self.taps.get(net, [])]
            if net in RAIL.values():
                xs.append(strap["p" if net == "vdd" else "n"])
            middle = (min(xs) + max(xs)) / 2
            return min(min(xs) - 0.2, middle - 0.4), max(max(xs) + 0.2, middle + 0.4)

        def group(net):
            halves = {pin.half for pin in pins[net]} | ({"n"} if net in self.taps else set())
            return 0 if halves == {"p"} else 2 if halves == {"n"} else 1

        lanes = {0: [], 1: [], 2: []}
        for net in sorted(tracked, key=extent):
            x0, x1 = extent(net)
            mine = lanes[group(net)]
            for lane in mine:
                if lane[-1][1] + 0.3 <= x0:
                    lane.append((x0, x1, net))
                    break
            else:
                mine.append([(x0, x1, net)])
        height = max(len(lanes[1]), 1) * TRACK + 1.0
        self.track = {}

        def draw_lanes(chosen, top, pitch):
            for number, lane in enumerate(chosen):
                y = top - pitch * number
                for x0, x1, net in lane:
                    self.track[net] = y
                    self.rect(M3, x0, y - 0.17, x1, y + 0.17)

        # Draw the channel
        draw_lanes(lanes[1], height - 0.85, TRACK)

        # Stack the rows
        self.rails, self.edges = {}, {}
        level = height + 0.8
        for row in ("p1", "p2", "p3"):
            parts = [part for part in self.parts if part.row == row]
            if parts:
                size = max(part.shape.box[3] - part.shape.box[1] for part in parts)
                self.edges[row] = (level, level + size)
                level += size
                for part in parts:
                    part.y = snap(level - part.shape.box[3])
                self.rails[row] = (level - 0.325, level + 0.25)
                level += 0.25 + 0.8
        north = level
        level = -0.8
        for row in ("n1", "n2", "n3"):
            parts = [part for part in self.parts if part.row == row and part.kind == "mos"]
            if parts:
                size = max(part.shape.box[3] - part.shape.box[1] for part in parts)
                self.edges[row] = (level - size, level)
                level -= size
                for part in parts:
                    part.y = snap(level - part.shape.box[1])
                self.rails[row] = (level - 0.25, level + 0.325)
                level -= 0.25 + 0.8
        for part in self.parts:
            if part.kind == "resistor":
                part.y = snap(level - part.shape.box[3])
            elif part.kind == "capacitor":
                floor = self.rails[part.row][0] - 0.6 - part.shape.bottom[0][1]
                part.y = min(snap(self.edges[part.row][1] - part.shape.box[3]), snap(floor))

        # Lay the nets of one half over its rows
        # The rows carry no third metal outside the capacitors, so the channel holds only
        # the nets that cross it.
        if lanes[0]:
            draw_lanes(lanes[0][::-1], self.edges["p1"][0] + 0.35 + 2 * TRACK * (len(lanes[0]) - 1), 2 * TRACK)
        # Keep these lanes 1.34 um off every MIM plate (capm.11)
        plates = [(part.x + part.shape.box[0] - 1.6, part.y + part.shape.box[1] - 1.6,
                   part.x + part.shape.box[2] + 1.6, part.y + part.shape.box[3] + 1.6)
                  for part in self.parts if part.kind == "capacitor"]
        y = self.edges["n1"][1] - 0.35 if lanes[2] else 0
        for lane in lanes[2]:
            while any(x0 < right and x1 > left and bottom < y < top
                      for x0, x1, _ in lane for left, bottom, right, top in plates):
                y -= TRACK
            draw_lanes([lane], y, 0)
            y -= 2 * TRACK

        # Draw the rails, their straps and the well
        for row, (y0, y1) in self.rails.items():
            self.rect(M1, self.west, y0, self.east, y1)
        for half in "pn":
            ends = [y for row, span in self.rails.items() if row[0] == half for y in span]
            net = RAIL[half]
            if net in self.track:
                ends.append(self.track[net])
                self.via1(strap[half], self.track[net])
                self.via2(strap[half], self.track[net])
            if len(ends) > 2:
                self.rect(M1, strap[half] - 0.2, min(ends) - 0.1, strap[half] + 0.2, max(ends) + 0.1)
        wells = [part for part in self.parts if part.row[0] == "p"]
        if wells:
            self.rect(NWELL, min(part.x + part.shape.box[0] for part in wells) - 0.2,
                      min(part.y + part.shape.box[1] for part in wells),
                      max(part.x + part.shape.box[2] for part in wells) + 0.2, north - 0.6)

        # Draw the parts
        for part in self.parts:
            self.top.add(gdstk.Reference(part.shape.cell, (part.x, part.y)))
            getattr(self, f"draw_{part.kind}")(part)

        # Draw the columns
        columns = defaultdict(list)
        for part in self.parts:
            for pin in part.pins:
                columns[(pin.half, pin.column)].append(pin)
        for (half, column), group_pins in columns.items():
            x = column * PITCH
            net = group_pins[0].net
            ys = [pin.y for pin in group_pins]
            if net in self.track:
                ys.append(self.track[net])
                self.via2(x, self.track[net])
            if len(ys) > 1:
                self.rect(M2, x - 0.07, min(ys), x + 0.07, max(ys))

            # Fill the notch between pads that nearly touch
            ys.sort()
            for low, high in zip(ys, ys[1:]):
                if high - low < 0.7:
                    self.rect(M2, x - 0.14, low, x + 0.14, high)

        # Tap the capacitors
        for net, parts in self.taps.items():
            for part in parts:
                y = self.track[net]
                self.via3(part.tap, y)
                self.rect(M4, part.tap - 0.17, part.y + part.shape.plate[1][1] - 0.5, part.tap + 0.17, y)

        self.label(pins)

    def draw_mos(self, part):
        shape, x, y = part.shape, part.x, part.y
        half = part.row[0]
        rail = RAIL[half]
        strap = shape.strap
        (gx0, gy0), (gx1, gy1) = shape.gate
        strips = {"L": shape.strips[0], "R": shape.strips[1]}
        if part.options["dummy"]:
            (lx0, _), _ = strips["L"]
            _, (rx1, _) = strips["R"]
            ys = [gy0, gy1, strap[0][1], strap[1][1]]
            self.rect(M1, x + lx0, y + min(ys), x + rx1, y + max(ys))
            return

        # Tie strips to the rail
        for side, ((sx0, sy0), (sx1, sy1)) in strips.items():
            if part.nets[side] == rail:
                if half == "p":
                    self.rect(M1, x + sx0, y + sy1 - 0.1, x + sx1, y + strap[0][1] + 0.1)
                else:
                    self.rect(M1, x + sx0, y + strap[1][1] - 0.1, x + sx1, y + sy0 + 0.1)

        # Tie a diode's gate to its strip
        if part.tie:
            (sx0, sy0), (sx1, sy1) = strips[part.tie]
            if part.tie == "L":
                x0, x1 = sx0, sx1 if sx1 > gx0 + 0.005 else gx0 + 0.14
            else:
                x0, x1 = sx0 if sx0 < gx1 - 0.005 else gx1 - 0.14, sx1
            y0, y1 = (sy1, gy0) if half == "n" else (gy1, sy0)
            self.rect(M1, x + x0, y + y0 - 0.005, x + x1, y + y1 + 0.005)

        # Link to the neighbour
        if part.linked:
            other = part.linked
            (ax0, ay0), (_, ay1) = other.shape.strips[1]
            (_, by0), (bx1, by1) = strips["L"]
            low, high = max(other.y + ay0, y + by0), min(other.y + ay1, y + by1)
            self.rect(M1, other.x + ax0, low, x + bx1, high)

        # Join the gates to the neighbour's
        if part.bused:
            _, (ax1, _) = part.bused.shape.gate
            self.rect(M1, part.bused.x + ax1 - 0.1, y + gy0, x + gx0 + 0.1, y + gy1)

        # Drop pads and vias for the columns
        for pin in part.pins:
            column = pin.column * PITCH
            if pin.side == "G":
                if half == "n":
                    pin.y = snap(y + gy0 + 0.16)
                    self.rect(M1, x + gx0, y + gy0, x + gx1, y + gy0 + 0.32)
                else:
                    pin.y = snap(y + gy1 - 0.16)
                    self.rect(M1, x + gx0, y + gy1 - 0.32, x + gx1, y + gy1)
            else:
                (sx0, sy0), (sx1, sy1) = strips[pin.side]
                pin.y = snap(y + shape.center)
                self.rect(M1, min(x + sx0, column - 0.13), pin.y - 0.16, max(x + sx1, column + 0.13), pin.y + 0.16)
            self.via1(column, pin.y)

    def draw_resistor(self, part):
        shape, x, y = part.shape, part.x, part.y
        tops, bottoms = shape.tops, shape.bottoms
        for index in range(len(tops) - 1):
            ends = bottoms if index % 2 == 0 else tops
            (ax0, ay0), _ = ends[index]
            _, (bx1, by1) = ends[index + 1]
            self.rect(M1, x + ax0, y + ay0, x + bx1, y + by1)
        far = (bottoms if len(tops) % 2 else tops)[-1]
        for pin in part.pins:
            (tx0, ty0), (tx1, ty1) = tops[0] if pin.side == "top" else far
            pin.y = snap(y + (ty0 + ty1) / 2)
            if pin.side == "far":
                self.rect(M1, x + tx0, pin.y - 0.16, pin.column * PITCH + 0.13, pin.y + 0.16)
            self.via1(pin.column * PITCH, pin.y)
        strap = shape.strap
        if part.nets["far"] == "vss":
            (tx0, _), (tx1, ty1) = far
            self.rect(M1, x + tx0, y + ty1 - 0.1, x + tx1, y + strap[0][1] + 0.1)
        rail = self.rails[max(row for row in self.rails if row[0] == "n")]
        self.rect(M1, x + strap[0][0], y + strap[0][1], x + strap[1][0], rail[0] + 0.1)

    def draw_capacitor(self, part):
        shape, x, y = part.shape, part.x, part.y
        (_, by0), (bx1, by1) = shape.bottom
        rail = self.rails[part.row]
        if not y + by0 + 0.3 < rail[0] < rail[1] < y + by1 - 0.3:
            sys.exit(f"{self.name}: {part.name} covers no vss rail")

        # Drop the bottom plate onto the rail on an even column, which no N column uses
        index = math.floor((x + bx1 - 0.5) / PITCH)
        stack = (index - index % 2) * PITCH
        middle = (rail[0] + rail[1]) / 2
        self.via2(stack, middle)
        self.via1(stack, middle)

    def label(self, pins):
        for net in sorted(set(self.ports) | set(pins)):
            if net in RAIL.values():
                half = "p" if net == "vdd" else "n"
                y0, y1 = self.rails[max(row for row in self.rails if row[0] == half)]
                layer, where, box = M1, (self.west + 0.3, (y0 + y1) / 2), (self.west, y0, self.east, y1)
            elif net in self.track:
                y = self.track[net]
                xs = [pin.column * PITCH for pin in pins[net]] + [part.tap for part in self.taps.get(net, [])]
                layer, where, box = M3, (min(xs), y), None
            elif pins[net]:
                pin = pins[net][0]
                layer, where, box = M2, (pin.column * PITCH, pin.y), None
            else:
                continue
            if net in self.ports:
                self.top.add(gdstk.Label(net, where, layer=layer[0], texttype=16))
                if box:
                    self.rect((layer[0], 16), *box)
            else:
                self.top.add(gdstk.Label(net, where, layer=layer[0], texttype=5))


# Cell plans
def draw_bias(cell):
    cell.mos("p1", "xpdiode")
    cell.mos("n1", "xdiode", dummy=True)
    cell.mos("n1", "xdiode")
    cell.mos("n1", "xleg")
    cell.mos("n1", "xleg", dummy=True)
    cell.resistor("xfilter")


def draw_pulsegen(cell):
    # Place the sources as A B C C A B B C A between dummies, one PMOS and one NMOS row.
    unit = cell.unit("xpsrc1a", "xnsrc1a")
    order, count = [], defaultdict(int)
    for stage in "123312231":
        order.append(stage + "abc"[count[stage]])
        count[stage] += 1

    # Join their gates by first metal, so that a single column reaches vbp and vbn
    cell.mos("p2", "xpsrc1a", at=0, dummy=True)
    cell.mos("n2", "xnsrc1a", at=1, dummy=True)
    for position, name in enumerate(order, 1):
        cell.mos("p2", f"xpsrc{name}", at=position * unit, swap=True, bus=position > 1)
        cell.mos("n2", f"xnsrc{name}", at=position * unit + 1, swap=True, bus=position > 1)
    cell.mos("p2", "xpsrc1a", at=10 * unit, dummy=True)
    cell.mos("n2", "xnsrc1a", at=10 * unit + 1, dummy=True)

    # Draw the first delay cell, then the other two in the same places three sources on
    cell.mos("p1", "xpsw1", after=unit, swap=True)
    cell.mos("p1", "xoutp1")
    cell.mos("p1", "xdetp1")
    cell.mos("n1", "xclampb1", after=unit - 9, swap=True)
    cell.mos("n1", "xclampa1", swap=True, link=True)
    cell.mos("n1", "xnsw1", link=True)
    cell.mos("n1", "xdetn1", swap=True)
    cell.mos("n1", "xoutn1")
    cell.capacitor("xcap1", at=unit - 9, row="n1")
    for stage in (2, 3):
        shift = 3 * (stage - 1) * unit
        cell.mos("p1", f"xpsw{stage}", like=("xpsw1", shift), swap=True)
        cell.mos("p1", f"xoutp{stage}", like=("xoutp1", shift))
        cell.mos("p1", f"xdetp{stage}", like=("xdetp1", shift))
        cell.mos("n1", f"xclampb{stage}", like=("xclampb1", shift), swap=True)
        cell.mos("n1", f"xclampa{stage}", like=("xclampa1", shift), swap=True, link=True)
        cell.mos("n1", f"xnsw{stage}", like=("xnsw1", shift), link=True)
        cell.mos("n1", f"xdetn{stage}", like=("xdetn1", shift), swap=True)
        cell.mos("n1", f"xoutn{stage}", like=("xoutn1", shift))
        cell.capacitor(f"xcap{stage}", at=unit - 9 + shift, row="n1")

    # Add the gate and the output
    cell.mos("n1", "xnanda")
    cell.mos("n1", "xnandb", link=True)
    cell.mos("n1", "xpulsen")
    cell.mos("p1", "xnandc", swap=True)
    cell.mos("p1", "xnandd", link=True)
    cell.mos("p1", "xpulsep")


def draw_ring(cell):
    # Give every stage a slice of its own, with its two sources at the slice's left edge.
    # pu and pd then run straight from source to switch, the detector sits next to the
    # channel, and the clamps share cm by first metal alone.
    slice = max(cell.unit("xpsw1") + cell.unit("xoutp1") + cell.unit("xdetp1"),
                cell.unit("xnsw1") + cell.unit("xdetn1") + cell.unit("xoutn1") + cell.unit("xinj"),
                cell.unit("xnsrc1") + cell.unit("xclampa1") + cell.unit("xclampb1"))
    for position in (0, 4):
        cell.mos("p2", "xpsrc1", at=position * slice, dummy=True)
        cell.mos("n2", "xnsrc1", at=position * slice + 1, dummy=True)
    for stage in (1, 2, 3):
        cell.mos("p2", f"xpsrc{stage}", at=stage * slice, swap=True)
        cell.mos("n2", f"xnsrc{stage}", at=stage * slice + 1, swap=True)

    # Draw the stages alike
    for stage in (1, 2, 3):
        base = stage * slice
        cell.mos("p1", f"xpsw{stage}", swap=True, align="s")
        cell.mos("p1", f"xoutp{stage}", after=base + 12)
        cell.mos("p1", f"xdetp{stage}", after=base + 22)
        cell.mos("n1", f"xnsw{stage}", swap=True, align="s")
        cell.mos("n1", f"xdetn{stage}", after=base + 13, swap=True)
        cell.mos("n1", f"xoutn{stage}", after=base + 19)
        if stage == 2:
            cell.mos("n1", "xinj", after=base + 25)
        cell.mos("n2", f"xclampa{stage}", after=base + 11)
        cell.mos("n2", f"xclampb{stage}", after=base + 17, link=True)
        cell.capacitor(f"xcap{stage}", at=base + 6, row="n1")
    cell.resistor("xrs")

    # Add the output buffer
    for name in ("xbufp1", "xbufp2"):
        cell.mos("p1", name)
    for name in ("xbufn1", "xbufn2"):
        cell.mos("n1", name)
    cell.mos("p1", "xearlyp")
    cell.mos("n1", "xearlyn")


def draw_divider(cell):
    # Chain each NAND's series NMOS and share the drains of its parallel PMOS
    for gate in "123456":
        stack = [name for name in cell.devices if re.fullmatch(f"xn{gate}[a-c]", name)]
        for number, name in enumerate(stack):
            cell.mos("n1", name, link=number > 0)
        pull = [name for name in cell.devices if re.fullmatch(f"xp{gate}[a-c]", name)]
        for number, name in enumerate(pull):
            cell.mos("p1", name, swap=number % 2 == 0, link=number > 0)

    # Draw the latch's NOR gates, parallel NMOS and series PMOS
    for gate in "1234":
        for number, name in enumerate((f"xl{gate}na", f"xl{gate}nb")):
            cell.mos("n1", name, swap=number == 0, link=number > 0)
        for number, name in enumerate((f"xl{gate}pa", f"xl{gate}pb")):
            cell.mos("p1", name, link=number > 0)

    # Add the buffers and the backscatter gate
    for name in ("xo1n", "xo2n", "xgan"):
        cell.mos("n1", name)
    cell.mos("n1", "xgbn", link=True)
    cell.mos("n1", "xd2n")
    for name in ("xo1p", "xo2p"):
        cell.mos("p1", name)
    cell.mos("p1", "xgap", swap=True)
    cell.mos("p1", "xgbp", link=True)
    cell.mos("p1", "xd2p")


PLANS = {"incilock_bias": draw_bias, "incilock_pulsegen": draw_pulsegen, "incilock_ring": draw_ring,
         "incilock_divider": draw_divider}


def main():
    start = time.time()
    cells = sys.argv[1:] or CELLS

    # Generate the devices
    variants = {}
    for cell in cells:
        for device in read_schematic(cell)[1].values():
            key = variant(cell, device)
            variants[variant_name(*key)] = key
    print(f"generating {len(variants)} devices with magic")
    shapes = generate(variants)

    # Draw the cells
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        layout = Layout(cell, shapes)
        PLANS[cell](layout)
        top = layout.build()
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(top, *top.dependencies(True))
        path = OUTPUT / f"{cell}.gds"
        library.write_gds(path)
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"wrote {path.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um, "
              f"{len(layout.parts)} parts, {len(layout.track)} tracks")
    print(f"layout done in {time.time() - start:.1f} s")


if __name__ == "__main__":
    main()
