#!/usr/bin/env python3
"""Draws redramp_core in SKY130: both trim arrays in rows, their switches beside them, the MIM plates above."""

import importlib.util
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "redramp_core"

_spec = importlib.util.spec_from_file_location("generate", ROOT / "cells" / "generate.py")
generate = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(generate)

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
CUT = 0.17            # licon and mcon
CUT_PITCH = 0.34
PAD = 0.26            # met1 stub width, wide enough for a via1
SIDE = 0.5            # source or drain strip beside a switch gate
TRACK_PITCH = 0.6     # met2 tracks, 0.3 wide
FIRST_TRACK = 0.9     # from the devices' bank edge
X0 = 1.0

SMALL = ["XTNM", "XTPM", "XOFM", "XTN0", "XTP0", "XOF0", "XTN1", "XTP1", "XOF1", "XTN2", "XTP2", "XOF2",
         "XUNM", "XUPM", "XONM", "XUN0", "XUP0", "XON0", "XUN1", "XUP1", "XON1", "XUN2", "XUP2", "XON2",
         "XSND", "XDN", "XDP", "XSPD", "XSNR", "XSPR", "XHLD"]


def snap(value):
    return round(value / GRID) * GRID


SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"


def ports(path=SCHEMATIC):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", CELL]:
            return words[2:]
    raise SystemExit(f"{path}: no .subckt {CELL}")


def small_devices(path=SCHEMATIC):
    """{name: (drain, gate, source, NMOS?, W, L, low Vt?)} for the switches, read from the schematic."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in SMALL:
            sizes = dict(re.findall(r"\b([WL])=([\d.]+)", line))
            found[words[0]] = (words[1], words[2], words[3], "nfet" in words[5],
                               float(sizes["W"]), float(sizes["L"]), words[5].endswith("_lvt"))
    missing = [name for name in SMALL if name not in found]
    if missing:
        raise SystemExit(f"{path}: no line for {', '.join(missing)}")
    return found


SIZES = small_devices()


def fingers(width):
    """Fingers that keep a wide switch within the arrays' depth, each on the grid."""
    count = max(1, -int(-width // generate.SOURCE[0]))
    while abs(snap(width / count) * count - width) > 1e-6:
        count += 1
    return count


# Depths from each band's bank edge: the deepest diffusion, the VBN or VBP track, the supply rail over its tap
DEPTH = max(generate.SOURCE[0], *(sizes[4] / fingers(sizes[4]) for sizes in SIZES.values()))
VBIAS_TRACK = DEPTH + 1.2
RAIL = (DEPTH + 1.9, DEPTH + 2.9)
TAP_CENTRE = DEPTH + 2.4
NMOS_Y0 = RAIL[1] + 0.3

# bank tracks from the NMOS row up; None leaves a guard track
ORDER = ["nout", None, "gnm", "gn0", "gn1", "gn2", "anm", "an0", "an1", "an2",
         "ap2", "ap1", "ap0", "apm", "gp2", "gp1", "gp0", "gpm", None, "pout"]
GUARDED = {"nout", "pout", "RAMP"}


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


class Frame:
    """Local coordinates of one band: x as drawn, y growing towards the bank of tracks."""

    def __init__(self, cell, y0, sy):
        self.cell, self.y0, self.sy = cell, y0, sy

    def rect(self, layer, x1, y1, x2, y2):
        ya, yb = sorted((self.y0 + self.sy * y1, self.y0 + self.sy * y2))
        xa, xb = sorted((x1, x2))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(xa), snap(ya)), (snap(xb), snap(yb)), layer=number, datatype=datatype))

    def y(self, local):
        return self.y0 + self.sy * local

    def cuts(self, layer, x, y1, y2, size=CUT, pitch=CUT_PITCH, margin=0.06):
        """A column of square cuts from x, centred in y1..y2; returns the span they cover."""
        count = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-9) + 1)
        start = (y1 + y2) / 2 - ((count - 1) * pitch + size) / 2
        for index in range(count):
            self.rect(layer, x, start + index * pitch, x + size, start + index * pitch + size)
        return start, start + (count - 1) * pitch + size

    def pin(self, x, y):
        """mcon and met1 landing on li at (x, y), the cut's centre."""
        self.rect("mcon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        self.rect("met1", x - PAD / 2, y - CUT / 2 - 0.06, x + PAD / 2, y + CUT / 2 + 0.06)


class Layout:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(CELL)
        self.bank = []     # (x, net, frame) of every stub into the track bank
        self.rails = {}    # net: (frame, local y of the rail's bank-side edge)

    def rect(self, layer, x1, y1, x2, y2):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(x1), snap(y1)), (snap(x2), snap(y2)), layer=number, datatype=datatype))

    def label(self, layer, text, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    # stubs

    def to_bank(self, frame, x, net):
        self.bank.append((x, net, frame))

    def to_rail(self, frame, x, y):
        """met1 from a pin at local y down (away from the bank) into the rail."""
        frame.rect("met1", x - PAD / 2, -RAIL[0] - 0.01, x + PAD / 2, y + CUT / 2 + 0.06)

    def to_far_rail(self, frame, x, y, net):
        """met1 from a pin straight across the bank into the other band's rail; the pin's x slot must be free there."""
        far, edge = self.rails[net]
        ya, yb = sorted((frame.y(y - CUT / 2 - 0.06), far.y(edge - 0.5)))
        self.rect("met1", x - PAD / 2, ya, x + PAD / 2, yb)

    def to_bias(self, frame, x, y):
        """met1 from a pin down to the VBN or VBP track, with its via."""
        frame.rect("met1", x - PAD / 2, -VBIAS_TRACK - 0.16, x + PAD / 2, y + CUT / 2 + 0.06)
        frame.rect("via1", x - 0.075, -VBIAS_TRACK - 0.075, x + 0.075, -VBIAS_TRACK + 0.075)

    # devices

    def gate_contact(self, frame, centre, length, top):
        """Poly pad with licon, npc and li just above local y = top (towards the bank); returns the pin's y."""
        half = max(length, 0.27) / 2
        frame.rect("poly", centre - half, top + 0.16, centre + half, top + 0.51)
        frame.rect("licon", centre - 0.085, top + 0.25, centre + 0.085, top + 0.42)
        frame.rect("npc", centre - 0.185, top + 0.15, centre + 0.185, top + 0.52)
        frame.rect("li", centre - 0.085, top + 0.16, centre + 0.085, top + 0.51)
        return top + 0.335

    def diff_contact(self, frame, x, bottom, top, towards):
        """licon column with its li strip from x, out to a pin towards the bank (+1) or away (-1); returns the pin's y."""
        low, high = frame.cuts("licon", x, bottom, top)
        if towards > 0:
            frame.rect("li", x, low - 0.08, x + CUT, top + 0.51)
            return top + 0.335
        frame.rect("li", x, bottom - 0.51, x + CUT, high + 0.08)
        return bottom - 0.335

    def switch(self, frame, x, width, length, nets, nmos, fingers=1, low_vt=False):
        """One transistor in fingers, source and drain strips alternating from the left; returns its right edge.

        A strip on the other band's rail runs straight across the bank to it.
        """
        drain, gate, source = nets
        rail, far_rail = ("VSS", "VDD") if nmos else ("VDD", "VSS")
        pitch = SIDE + length
        span = fingers * pitch + SIDE
        frame.rect("diff", x, -width, x + span, 0)
        if low_vt:
            # lvtn 0.18 past the diffusion, as Magic draws it round a low-Vt gate
            frame.rect("lvtn", x - 0.18, -width - 0.18, x + span + 0.18, 0.18)
        for strip in range(fingers + 1):
            net = drain if strip % 2 else source
            if strip == 0:
                cut = x + 0.06
            elif strip == fingers:
                cut = x + span - 0.06 - CUT
            else:
                cut = x + strip * pitch + (SIDE - CUT) / 2
            towards = -1 if net == rail else 1
            y = self.diff_contact(frame, cut, -width, 0, towards)
            frame.pin(cut + CUT / 2, y)
            if net == far_rail:
                self.to_far_rail(frame, cut + CUT / 2, y, net)
            elif towards > 0:
                self.to_bank(frame, cut + CUT / 2, net)
            else:
                self.to_rail(frame, cut + CUT / 2, y)
        for finger in range(fingers):
            start = x + SIDE + finger * pitch
            frame.rect("poly", start, -width - 0.13, start + length, 0.16)
            centre = start + length / 2
            frame.pin(centre, self.gate_contact(frame, centre, length, 0))
            self.to_bank(frame, centre, gate)
        return x + span

    def unit(self, frame, x, middle, cascode_gate, output, dummy):
        """A source unit under its cascode in one diffusion; a dummy has every terminal on the rail."""
        (ws, ls), (wc, lc) = generate.SOURCE, generate.CASCODE
        gate_end = x + SIDE + ls
        step = gate_end + 0.3
        cascode = gate_end + max(0.45, 0.575 - lc / 2)
        end = cascode + lc + SIDE
        frame.rect("diff", x, -ws, step, 0)
        frame.rect("diff", step - 0.01, -wc, end, 0)
        frame.rect("poly", x + SIDE, -ws - 0.51, gate_end, 0.13)
        frame.rect("poly", cascode, -wc - 0.13, cascode + lc, 0.16)

        # source on the rail, away from the bank
        source_y = self.diff_contact(frame, x + 0.06, -ws, 0, -1)
        source_x = x + 0.06 + CUT / 2
        frame.pin(source_x, source_y)
        self.to_rail(frame, source_x, source_y)

        # bias gate contact, away from the bank
        centre = x + SIDE + ls / 2
        frame.rect("licon", centre - 0.085, -ws - 0.42, centre + 0.085, -ws - 0.25)
        frame.rect("npc", centre - 0.185, -ws - 0.52, centre + 0.185, -ws - 0.15)
        frame.rect("li", centre - 0.085, -ws - 0.51, centre + 0.085, -ws - 0.16)
        frame.pin(centre, -ws - 0.335)
        if dummy:
            self.to_rail(frame, centre, -ws - 0.335)
        else:
            self.to_bias(frame, centre, -ws - 0.335)

        # middle node, cascode gate and output, towards the bank
        middle_x = gate_end + 0.06
        self.diff_contact(frame, middle_x, -wc, 0, 1)
        pin_y = self.gate_contact(frame, cascode + lc / 2, lc, 0)
        drain_x = end - 0.06 - CUT
        self.diff_contact(frame, drain_x, -wc, 0, 1)
        pins = ((middle_x + CUT / 2, middle), (cascode + lc / 2, cascode_gate), (drain_x + CUT / 2, output))
        if dummy:
            # li bar over the unit ties every terminal to the source strip
            frame.rect("li", x + 0.06, 0.51, drain_x + CUT, 0.78)
            frame.rect("li", x + 0.06, -ws, x + 0.06 + CUT, 0.78)
        else:
            for pin_x, net in pins:
                frame.pin(pin_x, pin_y)
                self.to_bank(frame, pin_x, net)
        return end

    # bands

    def tap_strip(self, frame, x1, x2, nmos):
        """Substrate or well tap under the rail, with its implant, and the met1 rail over it."""
        low, high = -TAP_CENTRE - 0.205, -TAP_CENTRE + 0.205
        frame.rect("tap", x1, low, x2, high)
        implant = "psdm" if nmos else "nsdm"
        frame.rect(implant, x1 - 0.125, low - 0.125, x2 + 0.125, high + 0.125)
        frame.rect("li", x1 + 0.04, -TAP_CENTRE - 0.085, x2 - 0.04, -TAP_CENTRE + 0.085)
        count = int((x2 - x1 - 0.4) / 0.5)
        start = (x1 + x2) / 2 - (count - 1) * 0.25
        for index in range(count):
            cx = start + index * 0.5
            frame.rect("licon", cx - 0.085, -TAP_CENTRE - 0.085, cx + 0.085, -TAP_CENTRE + 0.085)
            frame.rect("mcon", cx - 0.085, -TAP_CENTRE - 0.085, cx + 0.085, -TAP_CENTRE + 0.085)
        frame.rect("met1", x1 - 0.3, -RAIL[1], x2 + 0.3, -RAIL[0])

    def tracks(self, bottom, extend):
        """Give every bank net a met2 track, then draw the tracks, the stubs and their vias.

        The array nets take tracks in a fixed order, nout nearest the NMOS row and pout nearest the PMOS row.
        The switch nets then fill the free stretches from the side of their row. nout, pout and RAMP keep
        the neighbouring tracks empty along their length, to keep coupling off the output nodes.
        """
        spans = {}
        for x, net, _ in self.bank:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, x in extend.items():
            spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
        spans = {net: (low - 0.16, high + 0.16) for net, (low, high) in spans.items()}
        used = {}

        def free(index, low, high):
            return all(high + 0.3 <= a or b + 0.3 <= low for a, b in used.get(index, []))

        def take(net, index):
            low, high = spans[net]
            used.setdefault(index, []).append((low, high))
            if net in GUARDED:
                for other in (index - 1, index + 1):
                    used.setdefault(other, []).append((low, high))
            track[net] = index

        track = {}
        for index, net in enumerate(ORDER):
            if net and net in spans:
                take(net, index)
        # a net with most of its pins in the PMOS row takes the highest free track, to keep its stubs short
        top = len(ORDER) - 1
        for net in sorted(set(spans) - set(track), key=lambda net: (spans[net][0], net)):
            low, high = spans[net]
            guard = [-1, 1] if net in GUARDED else []
            upper = sum(frame.sy for _, name, frame in self.bank if name == net) < 0
            choices = [*range(top, -1, -1), *range(top + 1, top + 99)] if upper else range(top + 99)
            index = next(index for index in choices if free(index, low, high)
                         and all(index + step < 0 or free(index + step, low, high) for step in guard))
            take(net, index)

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

    def capacitor(self, switch_end, right, pmos_y0):
        """The 2 x 2 MIM plates above the PMOS band, RAMP up to their top plates, VSS down to their bottom plates."""
        side, gap, margin = generate.MIM_SIDE, 2.0, 0.2
        block = 2 * side + gap
        base = pmos_y0 + RAIL[1] + 1.5
        left = right - margin - block
        rows = (base + margin, base + margin + side + gap)
        columns = (left, left + side + gap)
        for x in columns:
            for y in rows:
                self.rect("capm", x, y, x + side, y + side)
                self.rect("met3", x - margin, y - margin, x + side + margin, y + side + margin)

        # Bottom plates joined along the outer edges only, so that the gaps under RAMP's metal stay clear
        self.rect("met3", columns[0] + side, rows[1] + side - 2.0, columns[1], rows[1] + side + margin)
        self.rect("met3", columns[0] - margin, rows[0] + side, columns[0] + 2.0, rows[1])
        self.rect("met3", columns[1] + side - 2.0, rows[0] + side, columns[1] + side + margin, rows[1])

        # Top plates contacted at their inner corners only. Magic counts met4 over the bottom plate as wiring
        # capacitance even where capm lies between them, about 37 fF for a plate covered in met4.
        middle_x, middle_y = columns[0] + side + gap / 2, rows[0] + side + gap / 2
        reach = gap / 2 + 1.6
        self.rect("met4", middle_x - reach, middle_y - reach, middle_x + reach, middle_y + reach)
        for corner_x in (columns[0] + side, columns[1]):
            for corner_y in (rows[0] + side, rows[1]):
                sx = -1 if corner_x < middle_x else 1
                sy = -1 if corner_y < middle_y else 1
                for i in range(2):
                    for j in range(2):
                        vx = corner_x + sx * (0.5 + 0.6 * i)
                        vy = corner_y + sy * (0.5 + 0.6 * j)
                        self.rect("via3", vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)

        # RAMP from the end of its track: up past the switches, across under the plates, up the bottom gap
        x, y = self.spans["RAMP"][1] - 0.3, self.track_y["RAMP"]
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        jog = base - 0.8
        self.rect("met4", x - 0.5, y - 0.3, x + 0.5, jog + 0.5)
        self.rect("met4", min(x, middle_x) - 0.5, jog - 0.5, max(x, middle_x) + 0.5, jog + 0.5)
        self.rect("met4", middle_x - 0.5, jog - 0.5, middle_x + 0.5, middle_y)
        self.label("met4", "RAMP", middle_x, jog)

        # VSS up the right edge into the lower right plate
        rail_y = (NMOS_Y0 - RAIL[1], NMOS_Y0 - RAIL[0])
        strip = (right - 1.6, right)
        self.rect("met3", strip[0], rail_y[0], strip[1], rows[0] + 1.0)
        self.rect("met2", strip[0], rail_y[0], strip[1], rail_y[1])
        for vx in (strip[0] + 0.2, strip[0] + 0.7, strip[0] + 1.2):
            for vy in (rail_y[0] + 0.2, rail_y[0] + 0.6):
                self.rect("via2", vx, vy, vx + 0.2, vy + 0.2)
                self.rect("via1", vx + 0.025, vy + 0.025, vx + 0.175, vy + 0.175)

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
    ws, ls = generate.SOURCE
    lc = generate.CASCODE[1]
    nframe = Frame(layout.cell, NMOS_Y0, 1)
    pframe = Frame(layout.cell, pmos_y0, -1)
    order = [None, *centroid_order([generate.IMIN_UNITS, *generate.BRANCH_UNITS]), None]
    pitch = unit_pitch()
    suffix = ["m", "0", "1", "2"]

    # one row per polarity, a shorted dummy at each end
    shift = pmos_shift(pitch, ls, lc)
    for frame, offset, letter, rail, output in ((nframe, 0, "n", "VSS", "nout"), (pframe, shift, "p", "VDD", "pout")):
        for index, branch in enumerate(order):
            x = X0 + offset + index * pitch
            if branch is None:
                layout.unit(frame, x, rail, rail, rail, True)
            else:
                layout.unit(frame, x, f"a{letter}{suffix[branch]}", f"g{letter}{suffix[branch]}", output, False)
    rows_end = X0 + shift + len(order) * pitch

    # bias tracks under the array gates
    first, last = X0 + pitch + SIDE + ls / 2, X0 + (len(order) - 2) * pitch + SIDE + ls / 2
    for frame, offset, net in ((nframe, 0, "VBN"), (pframe, shift, "VBP")):
        frame.rect("met2", first + offset - 0.3, -VBIAS_TRACK - 0.15, last + offset + 0.3, -VBIAS_TRACK + 0.15)
        layout.label("met2", net, (first + last) / 2 + offset, frame.y(-VBIAS_TRACK))

    # switches beside the arrays, each in an x slot of its own
    layout.rails = {"VSS": (nframe, -RAIL[0]), "VDD": (pframe, -RAIL[0])}
    x = rows_end + 1.0
    for name in SMALL:
        drain, gate, source, nmos, width, length, low_vt = SIZES[name]
        frame = nframe if nmos else pframe
        count = fingers(width)
        x = layout.switch(frame, x, width / count, length, (drain, gate, source), nmos, count, low_vt) + 0.6
    switch_end = x

    # implants over each band's devices, taps and rails across the whole width
    right = switch_end + 3.0
    nframe.rect("nsdm", X0 - 0.125, -DEPTH - 0.125, switch_end - 0.6 + 0.125, 0.125)
    pframe.rect("psdm", X0 - 0.125, -DEPTH - 0.125, switch_end - 0.6 + 0.125, 0.125)
    pframe.rect("nwell", X0 - 0.6, -RAIL[1] - 0.1, switch_end, 0.6)
    layout.tap_strip(nframe, X0, right, True)
    layout.tap_strip(pframe, X0, switch_end - 0.6, False)
    layout.label("met1", "VSS", X0 + 1.0, nframe.y(-(RAIL[0] + RAIL[1]) / 2))
    layout.label("met1", "VDD", X0 + 1.0, pframe.y(-(RAIL[0] + RAIL[1]) / 2))
    return switch_end, right


def unit_pitch():
    ls, lc = generate.SOURCE[1], generate.CASCODE[1]
    return snap(2 * SIDE + ls + max(0.45, 0.575 - lc / 2) + lc + 0.45)


def build(path):
    # The bank's height follows from the track count, so the first pass only counts tracks.
    trial = Layout()
    switch_end, right = place(trial, 100.0)
    trial.tracks(NMOS_Y0, {"RAMP": switch_end + 0.4})
    pmos_y0 = snap(NMOS_Y0 + 2 * FIRST_TRACK + TRACK_PITCH * (trial.track_count - 1))

    layout = Layout()
    switch_end, right = place(layout, pmos_y0)
    layout.tracks(NMOS_Y0, {"RAMP": switch_end + 0.4})
    for net in ports():
        if net not in layout.spans:
            continue
        low, high = layout.spans[net]
        layout.label("met2", net, (low + high) / 2, layout.track_y[net])
    layout.capacitor(switch_end, right, pmos_y0)
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(path)


def pmos_shift(pitch, ls, lc):
    """Smallest shift that keeps the PMOS row's bank stubs clear of the NMOS row's."""
    gate_end = SIDE + ls
    cascode = gate_end + max(0.45, 0.575 - lc / 2)
    pins = [gate_end + 0.145, cascode + lc / 2, cascode + lc + SIDE - 0.145]
    shift = 0.0
    while shift < pitch:
        moved = [(pin + shift) % pitch for pin in pins]
        if all(min(abs(a - b), pitch - abs(a - b)) >= PAD + 0.2 for a in moved for b in pins):
            return snap(shift)
        shift += 0.05
    raise SystemExit("no shift keeps the two rows' stubs apart")


if __name__ == "__main__":
    build(sys.argv[1])
