#!/usr/bin/env python3
"""Draws the redramp threshold ladder in SKY130: the resistor segments in one row, the tap plates beside them."""

import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from primitives import RESISTOR_PITCH, RESISTOR_WIDTH, Frame, mim_plate, poly_resistor, snap, tap, via_stack  # noqa: E402

CELL = "redramp_ladder"
RESISTOR = "sky130_fd_pr__res_high_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ["VREF", "VSS", "VH", "VL"]

HEAD_END = 2.05       # a head's met1 past its body end, as poly_resistor draws it
HEAD_HALF = 0.125     # half a head's met1 width
BAR = 0.5             # met1 bar over the outer end of the heads that it joins
VIA_OUT = 0.6         # via1 of a stub past the head ends
SPINE = 0.5           # VSS spines beside the row
SPINE_GAP = 0.6       # from a dummy's head to its spine
ROW_X0 = 2.0          # left edge of the first strip
PLATE_GAP = 2.0       # between the row's spine and the plates, and between the two plates
MIM_MARGIN = 0.2      # met3 bottom plate round its capm
CONTACT_INSET = 0.5   # first via3 centre inside the capm
CONTACTS = 3          # via3 on each top plate, 0.6 apart
LEAD = 0.8            # met4 strap and port width
RAIL = 1.0            # VSS rails over the substrate taps
RAIL_GAP = 1.0        # from a plate's bottom plate to its rail
EDGE = 1.0            # right margin past the plates


class Schematic:
    """The ladder's segments in order from VREF to VSS, and its plates by tap, read from its netlist."""

    def __init__(self, cell=CELL):
        self.cell = cell
        self.path = ROOT / "cells" / f"{cell}.spice"
        lines = [line.split("$")[0].split() for line in self.path.read_text().splitlines()]
        heads = [words[2:] for words in lines if words[:2] == [".subckt", cell]]
        if not heads:
            raise SystemExit(f"{self.path}: no .subckt {cell}")
        self.ports = heads[0]
        if sorted(self.ports) != sorted(PORTS):
            raise SystemExit(f"{self.path}: ports {' '.join(self.ports)}, expected {' '.join(PORTS)}")

        segments, self.plates = [], {}
        for words in lines:
            if len(words) < 5 or not words[0].upper().startswith("X"):
                continue
            sizes = {key.lower(): float(value) for key, value in re.findall(r"\b(\w+)=([\d.]+)", " ".join(words))}
            if words[4] == RESISTOR:
                if words[3] != "VSS":
                    raise SystemExit(f"{self.path}: {words[0]} has its body on {words[3]}, not VSS")
                segments.append((words[0], words[1], words[2], sizes["l"]))
            elif words[3] == MIM:
                if words[2] != "VSS" or sizes["w"] != sizes["l"]:
                    raise SystemExit(f"{self.path}: {words[0]} is not a square plate from a tap to VSS")
                self.plates[words[1]] = sizes["w"]
            else:
                raise SystemExit(f"{self.path}: {words[0]} is neither a {RESISTOR} nor a {MIM}")

        lengths = {length for *_, length in segments}
        if len(lengths) != 1:
            raise SystemExit(f"{self.path}: the segments must be of one length")
        self.length = lengths.pop()
        if sorted(self.plates) != ["VH", "VL"] or len(set(self.plates.values())) != 1:
            raise SystemExit(f"{self.path}: one equal plate on each of VH and VL")
        self.plate_side = self.plates["VH"]

        # the chain from VREF: each segment's far node is the next one's near node
        self.nodes, left = ["VREF"], list(segments)
        while left:
            step = [segment for segment in left if self.nodes[-1] in segment[1:3]]
            if len(step) != 1:
                raise SystemExit(f"{self.path}: the segments do not form one chain from VREF at {self.nodes[-1]}")
            left.remove(step[0])
            _, a, b, _ = step[0]
            self.nodes.append(b if a == self.nodes[-1] else a)
        if self.nodes[-1] != "VSS":
            raise SystemExit(f"{self.path}: the chain ends at {self.nodes[-1]}, not VSS")
        self.segments = len(segments)


class Layout:
    def __init__(self, schematic):
        self.schematic = schematic
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(schematic.cell)
        self.half = schematic.length / 2

        # local y counts outwards from the row's middle, in the top frame or the bottom frame
        side = schematic.plate_side
        self.plate_inner = PLATE_GAP / 2 + MIM_MARGIN
        self.rail_inner = self.plate_inner + side + MIM_MARGIN + RAIL_GAP
        self.rail_outer = self.rail_inner + RAIL
        middle = snap(self.rail_outer)
        self.frames = {1: Frame(self.cell, middle, 1), -1: Frame(self.cell, middle, -1)}
        self.absolute = Frame(self.cell)
        self.head = self.half + HEAD_END
        self.via = self.head + VIA_OUT

        # a dummy, the segments from VREF on, a dummy
        self.columns = schematic.segments + 2
        self.centres = [ROW_X0 + RESISTOR_WIDTH / 2 + index * RESISTOR_PITCH for index in range(self.columns)]
        left = self.centres[0] - HEAD_HALF - SPINE_GAP
        self.left_spine = (left - SPINE, left)
        right = self.centres[-1] + HEAD_HALF + SPINE_GAP
        self.right_spine = (right, right + SPINE)
        self.plate_x = self.right_spine[1] + PLATE_GAP + MIM_MARGIN
        self.width = snap(self.plate_x + side + MIM_MARGIN + EDGE)
        self.height = 2 * middle

    def heads(self):
        """(net, column, sense) of every head: sense +1 at the top end, -1 at the bottom end. The chain alternates
        its ends, VREF at the bottom of the first segment, and each dummy has both heads on VSS."""
        nodes = self.schematic.nodes
        found = [("VSS", 0, 1), ("VSS", 0, -1), ("VSS", self.columns - 1, 1), ("VSS", self.columns - 1, -1)]
        for segment in range(1, self.schematic.segments + 1):
            near = -1 if segment % 2 else 1
            found.append((nodes[segment - 1], segment, near))
            found.append((nodes[segment], segment, -near))
        return found

    def bar(self, frame, x1, x2):
        frame.rect("met1", x1, self.head - BAR, x2, self.head)

    def stub(self, frame, x):
        """met1 from a bar out to a via1 past the heads."""
        frame.rect("met1", x - 0.13, self.head - BAR, x + 0.13, self.via + 0.16)
        frame.rect("via1", x - 0.075, self.via - 0.075, x + 0.075, self.via + 0.075)

    def segments(self):
        bottom = self.frames[1].y0 - self.half
        for x in self.centres:
            poly_resistor(self.absolute, x - RESISTOR_WIDTH / 2, bottom, self.schematic.length)

        # one psdm over the whole row: each segment's own is closer to the next than psdm's spacing allows
        self.absolute.rect("psdm", self.centres[0] - 0.285, bottom - 2.19, self.centres[-1] + 0.285,
                         bottom + self.schematic.length + 2.19)

    def joints(self):
        """Join the heads of each net at each end; return the x of every group's middle by (net, sense)."""
        groups = {}
        for net, column, sense in self.heads():
            groups.setdefault((net, sense), []).append(column)
        middles = {}
        for (net, sense), columns in groups.items():
            columns.sort()
            frame = self.frames[sense]
            runs = [[columns[0]]]
            for column in columns[1:]:
                if column == runs[-1][-1] + 1:
                    runs[-1].append(column)
                else:
                    runs.append([column])
            for run in runs:
                x1, x2 = self.centres[run[0]] - HEAD_HALF, self.centres[run[-1]] + HEAD_HALF
                if net == "VSS":
                    if run[0] == 0:
                        x1 = self.left_spine[0]
                    elif run[-1] == self.columns - 1:
                        x2 = self.right_spine[1]
                    else:
                        raise SystemExit(f"VSS heads in columns {run} reach neither dummy")
                if len(run) > 1 or net == "VSS":
                    self.bar(frame, x1, x2)
            if len(runs) > 1 and net != "VSS":
                raise SystemExit(f"{net} has heads apart at one end")
            middles[(net, sense)] = (self.centres[columns[0]] + self.centres[columns[-1]]) / 2
        return middles

    def strap(self, sense, x, net, reach):
        """The tap's strap, drawn alike for both taps: a stub from its joint, stacked vias to met4, and a met4 lead
        outwards over the plate to contacts a fixed distance from the joint. The lead goes on to the right edge,
        where the port is labelled."""
        frame = self.frames[sense]
        self.stub(frame, x)
        via_stack(frame, x, self.via, "met1", "met4", pad=0.6)
        frame.rect("met4", x - LEAD / 2, self.via - LEAD / 2, self.width, self.via + LEAD / 2)
        first = x + reach
        for index in range(CONTACTS):
            cx = first + index * 0.6
            frame.rect("via3", cx - 0.1, self.via - 0.1, cx + 0.1, self.via + 0.1)
        frame.label("met4", net, self.width - 0.3, self.via)

    def plate(self, sense):
        """A tap plate on its own side of the middle, its bottom plate carried out over the VSS rail."""
        frame = self.frames[sense]
        side = self.schematic.plate_side
        mim_plate(frame, self.plate_x, self.plate_inner, side, MIM_MARGIN)
        x1, x2 = self.plate_x - MIM_MARGIN, self.plate_x + side + MIM_MARGIN
        frame.rect("met3", x1, self.plate_inner + side, x2, self.rail_outer)
        centre = (self.rail_inner + self.rail_outer) / 2
        count = int((x2 - x1 - 1.0) / 1.5) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.75
        for index in range(count):
            via_stack(frame, start + index * 1.5, centre, "met1", "met3", pad=0.6)

    def rails(self):
        """VSS rails over substrate taps at top and bottom, joined by a spine at each end of the row."""
        centre = (self.rail_inner + self.rail_outer) / 2
        for frame in self.frames.values():
            tap(frame, 0.3, self.width - 0.3, centre, True)
            frame.rect("met1", 0, self.rail_inner, self.width, self.rail_outer)
        for x1, x2 in (self.left_spine, self.right_spine):
            self.frames[1].rect("met1", x1, -self.rail_outer, x2, self.rail_outer)
        self.frames[-1].label("met1", "VSS", 0.3, centre)

    def vref(self, x):
        """VREF from its head out to the left edge on met2."""
        frame = self.frames[-1]
        self.stub(frame, x)
        frame.rect("met2", 0, self.via - 0.2, x + 0.16, self.via + 0.2)
        frame.label("met2", "VREF", 0.3, self.via)


def build(path, cell=CELL):
    schematic = Schematic(cell)
    layout = Layout(schematic)
    layout.segments()
    middles = layout.joints()

    # both straps reach their contacts the same distance from their joints, so the plates stay in line
    taps = {net: (sense, x) for (net, sense), x in middles.items() if net in ("VH", "VL")}
    if {sense for sense, _ in taps.values()} != {1, -1}:
        raise SystemExit("VH and VL must lie at opposite ends of the row")
    reach = layout.plate_x + CONTACT_INSET - min(x for _, x in taps.values())
    for net, (sense, x) in taps.items():
        layout.strap(sense, x, net, reach)
        layout.plate(sense)

    if ("VREF", -1) not in middles:
        raise SystemExit("VREF must lie at the bottom end")
    layout.vref(middles[("VREF", -1)])
    layout.rails()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(str(path))
    return layout


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: redramp_ladder.py GDS")
    layout = build(arguments[0])
    print(f"{layout.schematic.cell}: {layout.width:.2f} x {layout.height:.2f} um, "
          f"{layout.width * layout.height:.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1:])
