#!/usr/bin/env python3
"""Draws a redramp core in SKY130: both trim arrays in rows, their switches at the row ends, the MIM plates above."""

import importlib.util
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from primitives import CUT, PAD, Frame, diff_contact, mim_plate, snap, tap, transistor, via_stack  # noqa: E402

_spec = importlib.util.spec_from_file_location("generate", ROOT / "cells" / "generate.py")
generate = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(generate)

STRIP = generate.DIFFUSION   # source or drain strip of an array unit, the width its ad and as assume
UNIT_GAP = 0.3        # diffusion gap between array units
TRACK_PITCH = 0.6     # met2 tracks, 0.3 wide
FIRST_TRACK = 0.9     # from the devices' bank edge
X0 = 1.0              # devices from the left edge, and the right margin
ROW_GAP = 1.0         # between a row end and its switches
MIM_GAP = 2.0         # between plates
MIM_MARGIN = 0.2      # met3 bottom plate round its capm
MIM_REACH = 1.3       # met4 over a plate's contact corner
MIM_CLEAR = 1.0       # from the VDD rail to the bottom plates

# gate-line switches at the rows' left end; steering pairs, hold switch and dump holders at their output end
GATE_SWITCHES = ["XTNM", "XTPM", "XOFM", "XTN0", "XTP0", "XOF0", "XTN1", "XTP1", "XOF1", "XTN2", "XTP2", "XOF2",
                 "XUNM", "XUPM", "XONM", "XUN0", "XUP0", "XON0", "XUN1", "XUP1", "XON1", "XUN2", "XUP2", "XON2"]
OUTPUT_SWITCHES = ["XSND", "XSNR", "XSPR", "XSPD", "XHLD", "XDP", "XDN"]
MIM = "sky130_fd_pr__cap_mim_m3_1"


class Schematic:
    """Ports, switch sizes and timing plates of one core, read from its generated netlist."""

    def __init__(self, cell):
        self.cell = cell
        self.path = ROOT / "cells" / f"{cell}.spice"
        lines = [line.split() for line in self.path.read_text().splitlines()]
        heads = [words[2:] for words in lines if words[:2] == [".subckt", cell]]
        if not heads:
            raise SystemExit(f"{self.path}: no .subckt {cell}")
        self.ports = heads[0]

        # switches as {name: (drain, gate, source, NMOS?, W, L, low Vt?)}
        self.switches = {}
        plates = []
        for words in lines:
            sizes = {key: float(value) for key, value in re.findall(r"\b([WL])=([\d.]+)", " ".join(words))}
            if words and words[0] in GATE_SWITCHES + OUTPUT_SWITCHES:
                self.switches[words[0]] = (words[1], words[2], words[3], "nfet" in words[5],
                                           sizes["W"], sizes["L"], words[5].endswith("_lvt"))
            elif len(words) > 3 and words[3] == MIM:
                if words[1:3] != ["RAMP", "VSS"]:
                    raise SystemExit(f"{self.path}: {words[0]} is not a timing plate from RAMP to VSS")
                plates.append((sizes["W"], sizes["L"]))
        missing = [name for name in GATE_SWITCHES + OUTPUT_SWITCHES if name not in self.switches]
        if missing:
            raise SystemExit(f"{self.path}: no line for {', '.join(missing)}")
        if not plates or len(set(plates)) > 1 or plates[0][0] != plates[0][1]:
            raise SystemExit(f"{self.path}: the timing plates must be equal squares")
        self.plate_count, self.plate_side = len(plates), plates[0][0]


def fingers(width):
    """Fingers that keep a wide switch within the arrays' depth, each on the grid."""
    count = max(1, -int(-width // generate.SOURCE[0]))
    while abs(snap(width / count) * count - width) > 1e-6:
        count += 1
    return count


# The cascode gate lines and middle nodes run over each row's source units, from the cascodes outwards, so
# that only the outputs nout and pout run along the bank, one at each side.
LINES = {"n": ["gnm", "gn2", "gn1", "gn0", "anm", "an2", "an1", "an0"],
         "p": ["gpm", "gp2", "gp1", "gp0", "apm", "ap2", "ap1", "ap0"]}
# empty tracks kept each side of the output nodes along their length
GUARDED = {"nout": 1, "pout": 1, "RAMP": 1}


def centroid_order(counts):
    """Branch index of each unit along a row, mirrored about the centre so every branch shares one centroid."""
    total = sum(counts)
    odd = [branch for branch, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise SystemExit("a common-centroid row takes one branch with an odd count at most")
    half = total // 2
    order = [None] * half
    # spread the small branches evenly over the half row, the largest branch fills the rest
    filler = max(range(len(counts)), key=lambda branch: counts[branch])
    wanted = []
    for branch, count in enumerate(counts):
        if branch != filler:
            for index in range(count // 2):
                wanted.append(((index + 0.5) * half / (count // 2), branch))
    for place, branch in sorted(wanted):
        free = [slot for slot in range(half) if order[slot] is None]
        order[min(free, key=lambda slot: (abs(slot + 0.5 - place), slot))] = branch
    order = [filler if branch is None else branch for branch in order]
    middle = odd if odd else []
    return order + middle + order[::-1]


class Layout:
    def __init__(self, schematic):
        self.schematic = schematic
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(schematic.cell)
        self.top = Frame(self.cell)
        self.bank = []     # (x, net, frame) of every stub into the track bank
        self.rails = {}    # net: (frame, local y of the rail's bank-side edge)
        self.lines = {}    # net: (frame, local y) of every line over the source units
        self.line_stubs = []   # (x, net) of every via onto those lines

        # depths from each band's bank edge: the deepest diffusion, the VBN or VBP track, the supply rail over its tap
        widths = [sizes[4] / fingers(sizes[4]) for sizes in schematic.switches.values()]
        self.depth = max(generate.SOURCE[0], *widths)
        self.vbias_track = self.depth + 1.2
        self.rail = (self.depth + 1.9, self.depth + 2.9)
        self.tap_centre = self.depth + 2.4
        self.nmos_y0 = self.rail[1]

    def rect(self, layer, x1, y1, x2, y2):
        self.top.rect(layer, x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        self.top.label(layer, text, x, y)

    # stubs

    def to_bank(self, frame, x, net):
        self.bank.append((x, net, frame))

    def to_rail(self, frame, x, y):
        """met1 from a pin at local y down (away from the bank) into the rail."""
        frame.rect("met1", x - PAD / 2, -self.rail[0] - 0.01, x + PAD / 2, y + CUT / 2 + 0.06)

    def to_far_rail(self, frame, x, y, net):
        """met1 from a pin straight across the bank into the other band's rail; the pin's x slot must be free there."""
        far, edge = self.rails[net]
        ya, yb = sorted((frame.y(y - CUT / 2 - 0.06), far.y(edge - 0.5)))
        self.rect("met1", x - PAD / 2, ya, x + PAD / 2, yb)

    def to_bias(self, frame, x, y):
        """met1 from a pin down to the VBN or VBP track, with its via."""
        track = -self.vbias_track
        frame.rect("met1", x - PAD / 2, track - 0.16, x + PAD / 2, y + CUT / 2 + 0.06)
        frame.rect("via1", x - 0.075, track - 0.075, x + 0.075, track + 0.075)

    def to_line(self, frame, x, y, net):
        """met1 from a pin at local y to its line over the source units, in this band or across the bank."""
        band, local = self.lines[net]
        pin, track = frame.y(y), band.y(local)
        sense = 1 if track > pin else -1
        ya, yb = sorted((pin - sense * (CUT / 2 + 0.06), track + sense * 0.16))
        if abs(track - pin) < 0.005:
            # a pin on its line: a pad long enough for met1's area and the via's enclosure
            ya, yb = pin - 0.25, pin + 0.25
        self.rect("met1", x - PAD / 2, ya, x + PAD / 2, yb)
        self.rect("via1", x - 0.075, track - 0.075, x + 0.075, track + 0.075)
        self.line_stubs.append((x, net))

    def draw_lines(self):
        for net, (band, local) in self.lines.items():
            xs = [x for x, name in self.line_stubs if name == net]
            if xs:
                band.rect("met2", min(xs) - 0.16, local - 0.15, max(xs) + 0.16, local + 0.15)

    # devices

    def switch(self, frame, x, width, length, nets, nmos, fingers=1, low_vt=False):
        """One transistor in fingers, source and drain strips alternating from the left; returns its right edge.

        A strip on the other band's rail or cascode gate line runs straight across the bank to it.
        """
        drain, gate, source = nets
        rail, far_rail = ("VSS", "VDD") if nmos else ("VDD", "VSS")
        strip_nets = [drain if strip % 2 else source for strip in range(fingers + 1)]
        towards = [-1 if net == rail or (net in self.lines and self.lines[net][0] is frame) else 1
                   for net in strip_nets]
        device = transistor(frame, x, width, length, fingers, low_vt, towards)
        for net, sense, (pin_x, y) in zip(strip_nets, towards, device.strips):
            if net == far_rail:
                self.to_far_rail(frame, pin_x, y, net)
            elif net in self.lines:
                self.to_line(frame, pin_x, y, net)
            elif sense > 0:
                self.to_bank(frame, pin_x, net)
            else:
                self.to_rail(frame, pin_x, y)
        for centre, _ in device.gates:
            self.to_bank(frame, centre, gate)
        return device.right

    def unit(self, frame, x, middle, cascode_gate, output, dummy):
        """A source unit under its cascode in one diffusion; a dummy has every terminal on the rail.

        Both gates are contacted away from the bank, the cascode's beside the source unit down to its line,
        and the middle node lands on its line over the source unit, so that only the output reaches the bank.
        """
        (ws, ls), (wc, lc) = generate.SOURCE, generate.CASCODE
        gate_end = x + STRIP + ls
        step = gate_end + 0.3
        cascode = gate_end + max(0.45, 0.575 - lc / 2)
        end = cascode + lc + STRIP
        frame.rect("diff", x, -ws, step, 0)
        frame.rect("diff", step - 0.01, -wc, end, 0)
        frame.rect("poly", x + STRIP, -ws - 0.51, gate_end, 0.13)
        frame.rect("poly", cascode, -wc - 0.51, cascode + lc, 0.13)

        # source on the rail, away from the bank
        source_y = diff_contact(frame, x + 0.06, -ws, 0, -1)
        source_x = x + 0.06 + CUT / 2
        frame.pin(source_x, source_y)
        self.to_rail(frame, source_x, source_y)

        # bias and cascode gate contacts, away from the bank
        for centre, depth in ((x + STRIP + ls / 2, ws), (cascode + lc / 2, wc)):
            frame.rect("licon", centre - 0.085, -depth - 0.42, centre + 0.085, -depth - 0.25)
            frame.rect("npc", centre - 0.185, -depth - 0.52, centre + 0.185, -depth - 0.15)
            frame.rect("li", centre - 0.085, -depth - 0.51, centre + 0.085, -depth - 0.16)
            frame.pin(centre, -depth - 0.335)
            if dummy:
                self.to_rail(frame, centre, -depth - 0.335)
            elif depth == ws:
                self.to_bias(frame, centre, -depth - 0.335)
            else:
                self.to_line(frame, centre, -depth - 0.335, cascode_gate)

        # middle node contacted along the source unit's drain, straight onto its line; output to the bank
        middle_x = gate_end + 0.06
        low, high = frame.cuts("licon", middle_x, -ws, 0)
        frame.rect("li", middle_x, low - 0.08, middle_x + CUT, high + 0.08)
        drain_x = end - 0.06 - CUT
        diff_contact(frame, drain_x, -wc, 0, 1)
        if dummy:
            # li bar over the unit ties the middle node and the output to the source strip
            frame.rect("li", middle_x, high, middle_x + CUT, 0.78)
            frame.rect("li", x + 0.06, 0.51, drain_x + CUT, 0.78)
            frame.rect("li", x + 0.06, -ws, x + 0.06 + CUT, 0.78)
        else:
            local = self.lines[middle][1]
            frame.pin(middle_x + CUT / 2, local)
            self.to_line(frame, middle_x + CUT / 2, local, middle)
            frame.pin(drain_x + CUT / 2, 0.335)
            self.to_bank(frame, drain_x + CUT / 2, output)
        return end

    def switches(self, nframe, pframe, names, x):
        """Switches from x, each in an x slot of its own, NMOS in the NMOS band; returns the next free x."""
        for name in names:
            drain, gate, source, nmos, width, length, low_vt = self.schematic.switches[name]
            count = fingers(width)
            x = self.switch(nframe if nmos else pframe, x, width / count, length, (drain, gate, source), nmos,
                            count, low_vt) + 0.6
        return x

    def edge_pins(self):
        """Where each port in the track bank leaves the cell: the left edge for the gate switches' nets,
        the right edge for the output end's. RAMP leaves on its met4 bus instead, clear of the switching nets."""
        pins = {}
        for net in self.schematic.ports:
            stubs = [x for x, name, _ in self.bank if name == net]
            if stubs and net != "RAMP":
                pins[net] = 0.16 if min(stubs) < self.rows_x0 else self.width - 0.16
        return pins

    def riser(self):
        """x of RAMP's way up to the plates, just past its last stub."""
        return max(x for x, net, _ in self.bank if net == "RAMP") + 0.6

    # bands

    def tracks(self, bottom, extend):
        """Give every bank net a met2 track, then draw the tracks, the stubs and their vias.

        nout takes the track nearest the NMOS row and pout the one nearest the PMOS row. The switch nets
        then fill the free stretches from the side of their row, and the bank grows until they fit between
        the two. nout, pout and RAMP keep the neighbouring tracks empty along their length, to keep coupling
        off the output nodes.
        """
        spans = {}
        for x, net, _ in self.bank:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, x in extend.items():
            spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
        spans = {net: (low - 0.16, high + 0.16) for net, (low, high) in spans.items()}

        def assign(top):
            used = {}

            def free(index, low, high):
                return all(high + 0.3 <= a or b + 0.3 <= low for a, b in used.get(index, []))

            def take(net, index):
                low, high = spans[net]
                used.setdefault(index, []).append((low, high))
                for step in range(1, GUARDED.get(net, 0) + 1):
                    for other in (index - step, index + step):
                        used.setdefault(other, []).append((low, high))
                track[net] = index

            track = {}
            take("nout", 0)
            take("pout", top)
            # a net with most of its pins in the PMOS row takes the highest free track, to keep its stubs short
            for net in sorted(set(spans) - set(track), key=lambda net: (spans[net][0], net)):
                low, high = spans[net]
                guard = [sign * step for step in range(1, GUARDED.get(net, 0) + 1) for sign in (-1, 1)]
                upper = sum(frame.sy for _, name, frame in self.bank if name == net) < 0
                choices = [*range(top, -1, -1), *range(top + 1, top + 99)] if upper else range(top + 99)
                index = next(index for index in choices if free(index, low, high)
                             and all(index + step < 0 or free(index + step, low, high) for step in guard))
                take(net, index)
            return track

        top = GUARDED["nout"] + GUARDED["pout"]
        while max((track := assign(top)).values()) > top:
            top += 1

        self.track_count = max(track.values()) + 1
        self.track_y = {net: bottom + FIRST_TRACK + TRACK_PITCH * index for net, index in track.items()}
        self.spans = spans
        for net, (low, high) in spans.items():
            y = self.track_y[net]
            self.rect("met2", low, y - 0.15, high, y + 0.15)
        for x, net, frame in self.bank:
            y = self.track_y[net]
            ya, yb = sorted((frame.y(0.19), y + 0.16 * frame.sy))
            self.rect("met1", x - PAD / 2, ya, x + PAD / 2, yb)
            self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.check_stubs()

    def capacitor(self, pmos_y0):
        """The MIM plates in one row above the PMOS band, RAMP up to their top plates, VSS to their bottom plates."""
        count, side = self.schematic.plate_count, self.schematic.plate_side
        right = self.width - X0 - MIM_MARGIN
        left = right - count * side - (count - 1) * MIM_GAP
        if left - MIM_MARGIN < X0:
            raise SystemExit(f"{count} plates of {side:g} um need {right - left:.1f} um, more than the rows give")
        columns = [left + index * (side + MIM_GAP) for index in range(count)]
        rail_top = pmos_y0 + self.rail[1]
        base = rail_top + MIM_CLEAR
        bottom = base + MIM_MARGIN
        top = bottom + side + MIM_MARGIN
        for x in columns:
            mim_plate(self.top, x, bottom, side, MIM_MARGIN)

        # Bottom plates joined along the top edge only, so that the gaps under RAMP's metal stay clear
        vss_left, vss_right = self.rows_x0 + 0.5, self.rows_x0 + 2.1
        self.rect("met3", vss_left, top - 2.0, right + MIM_MARGIN, top)

        # VSS down over the rows' first dummy to the NMOS rail
        rail_y = (self.nmos_y0 - self.rail[1], self.nmos_y0 - self.rail[0])
        self.rect("met3", vss_left, rail_y[0], vss_right, top)
        self.rect("met2", vss_left, rail_y[0], vss_right, rail_y[1])
        for vx in (vss_left + 0.2, vss_left + 0.7, vss_left + 1.2):
            for vy in (rail_y[0] + 0.2, rail_y[0] + 0.6):
                via_stack(self.top, vx + 0.1, vy + 0.1, "met1", "met3")

        # Each top plate is contacted at one bottom corner, two plates to a met4 bar across their gap. Magic
        # counts met4 over a bottom plate as RAMP-to-VSS capacitance even where capm lies between them.
        gaps = []
        for index in range(0, count, 2):
            if index + 1 < count:
                corners = [(columns[index] + side, -1), (columns[index + 1], 1)]
                middle = columns[index] + side + MIM_GAP / 2
            else:
                corners = [(columns[index], 1)]
                middle = columns[index] - MIM_GAP / 2
            xs = [corner + sense * MIM_REACH for corner, sense in corners] + [middle - 0.3, middle + 0.3]
            self.rect("met4", min(xs), bottom, max(xs), bottom + MIM_REACH)
            for corner, sense in corners:
                for i in range(2):
                    for j in range(2):
                        vx = corner + sense * (0.5 + 0.6 * i)
                        vy = bottom + 0.5 + 0.6 * j
                        self.rect("via3", vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
            gaps.append(middle)

        # RAMP from its track up past the PMOS band to a bus over the VDD rail, and up each gap to a bar
        x = self.riser()
        y = self.track_y["RAMP"]
        via_stack(self.top, x, y, "met2", "met4", pad=0.6)
        bus = pmos_y0 + (self.rail[0] + self.rail[1]) / 2
        self.rect("met4", x - 0.3, y - 0.3, x + 0.3, bus + 0.25)
        self.rect("met4", min(x, *gaps) - 0.3, bus - 0.25, self.width, bus + 0.25)
        self.label("met4", "RAMP", self.width - 0.3, bus)
        for middle in gaps:
            self.rect("met4", middle - 0.3, bus - 0.25, middle + 0.3, bottom + MIM_REACH / 2)
        self.height = top

    def check_stubs(self):
        """Stubs that share x must not share y; the placement keeps them apart, this confirms it."""
        spans = []
        for x, net, frame in self.bank:
            ya, yb = sorted((frame.y(0.19), self.track_y[net] + 0.16 * frame.sy))
            spans.append((x, ya, yb, net))
        spans.sort()
        for index, (x, ya, yb, net) in enumerate(spans):
            for other in spans[index + 1:]:
                if other[0] - x >= PAD + 0.14:
                    break
                if other[3] != net and other[1] < yb + 0.14 and ya < other[2] + 0.14:
                    raise SystemExit(f"stubs of {net} and {other[3]} meet at x = {x:.3f}")


def place(layout, pmos_y0):
    """Every device, rail and stub; the PMOS band's edge pmos_y0 follows from the bank's track count."""
    ls = generate.SOURCE[1]
    nframe = Frame(layout.cell, layout.nmos_y0, 1)
    pframe = Frame(layout.cell, pmos_y0, -1)
    layout.rails = {"VSS": (nframe, -layout.rail[0]), "VDD": (pframe, -layout.rail[0])}
    for frame, nets in ((nframe, LINES["n"]), (pframe, LINES["p"])):
        for index, net in enumerate(nets):
            layout.lines[net] = (frame, -(generate.CASCODE[0] + 1.0 + TRACK_PITCH * index))
    order = [None, *centroid_order([generate.IMIN_UNITS, *generate.BRANCH_UNITS]), None]
    pitch = unit_pitch()
    suffix = ["m", "0", "1", "2"]

    # cascode gate switches at the rows' far end
    rows_x0 = layout.switches(nframe, pframe, GATE_SWITCHES, X0) - 0.6 + ROW_GAP
    layout.rows_x0 = rows_x0

    # one row per polarity, a shorted dummy at each end
    for frame, letter, rail, output in ((nframe, "n", "VSS", "nout"), (pframe, "p", "VDD", "pout")):
        for index, branch in enumerate(order):
            x = rows_x0 + index * pitch
            if branch is None:
                layout.unit(frame, x, rail, rail, rail, True)
            else:
                layout.unit(frame, x, f"a{letter}{suffix[branch]}", f"g{letter}{suffix[branch]}", output, False)
    rows_end = rows_x0 + len(order) * pitch

    # steering pairs, hold switch and dump holders at the output end, so that nout and pout stop there
    switch_end = layout.switches(nframe, pframe, OUTPUT_SWITCHES, rows_end + ROW_GAP)
    width = snap(switch_end - 0.6 + X0)
    layout.width = width

    layout.draw_lines()

    # bias tracks under the array gates, out to the left edge
    last = rows_x0 + (len(order) - 2) * pitch + STRIP + ls / 2
    track = -layout.vbias_track
    for frame, net in ((nframe, "VBN"), (pframe, "VBP")):
        frame.rect("met2", 0, track - 0.15, last + 0.3, track + 0.15)
        layout.label("met2", net, 0.3, frame.y(track))

    # implants over each band's devices, taps under the rails, rails across the whole width
    nframe.rect("nsdm", X0 - 0.125, -layout.depth - 0.125, switch_end - 0.6 + 0.125, 0.125)
    pframe.rect("psdm", X0 - 0.125, -layout.depth - 0.125, switch_end - 0.6 + 0.125, 0.125)
    pframe.rect("nwell", X0 - 0.6, -layout.rail[1] - 0.1, switch_end, 0.6)
    for frame, nmos, net in ((nframe, True, "VSS"), (pframe, False, "VDD")):
        tap(frame, X0, switch_end - 0.6, -layout.tap_centre, nmos)
        frame.rect("met1", 0, -layout.rail[1], width, -layout.rail[0])
        layout.label("met1", net, 0.5, frame.y(-sum(layout.rail) / 2))


def unit_pitch():
    ls, lc = generate.SOURCE[1], generate.CASCODE[1]
    return snap(2 * STRIP + ls + max(0.45, 0.575 - lc / 2) + lc + UNIT_GAP)


def build(cell, path):
    schematic = Schematic(cell)

    # The bank's height follows from the track count, so the first pass only counts tracks.
    trial = Layout(schematic)
    place(trial, 100.0)
    trial.tracks(trial.nmos_y0, {**trial.edge_pins(), "RAMP": trial.riser() + 0.14})
    pmos_y0 = snap(trial.nmos_y0 + 2 * FIRST_TRACK + TRACK_PITCH * (trial.track_count - 1))

    layout = Layout(schematic)
    place(layout, pmos_y0)
    pins = layout.edge_pins()
    layout.tracks(layout.nmos_y0, {**pins, "RAMP": layout.riser() + 0.14})
    for net, x in pins.items():
        layout.label("met2", net, 0.3 if x < layout.rows_x0 else layout.width - 0.3, layout.track_y[net])
    layout.capacitor(pmos_y0)
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(path)
    return layout


def main(arguments):
    """redramp_core.py [CELL] GDS: the cell defaults to the GDS file's name."""
    if len(arguments) not in (1, 2):
        raise SystemExit("usage: redramp_core.py [CELL] GDS")
    path = pathlib.Path(arguments[-1])
    cell = arguments[0] if len(arguments) == 2 else path.stem
    layout = build(cell, path)
    print(f"{cell}: {layout.width:.2f} x {layout.height:.2f} um, {layout.width * layout.height:.0f} um2, "
          f"{layout.track_count} tracks")


if __name__ == "__main__":
    main(sys.argv[1:])
