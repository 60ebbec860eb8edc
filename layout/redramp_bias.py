#!/usr/bin/env python3
"""Draws redramp_bias in SKY130 from its generated netlist."""

import importlib.util
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from primitives import (CUT, PAD, RESISTOR_HEAD, RESISTOR_WIDTH, Frame, diff_contact, mim_plate,  # noqa: E402
                        poly_resistor, snap, tap, transistor, via_stack)

_spec = importlib.util.spec_from_file_location("generate", ROOT / "cells" / "generate.py")
generate = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(generate)

CELL = "redramp_bias"
STRIP = generate.DIFFUSION   # source or drain strip of a unit, the width its ad and as assume
UNIT_GAP = 0.3        # diffusion gap between units
TRACK_PITCH = 0.6     # met2 tracks, 0.3 wide
FIRST_TRACK = 0.9     # from the devices' bank edge
X0 = 1.0              # first resistor from the west edge, and the east margin
RESISTOR_STEP = 2.5   # resistor pitch in the column
RPM_HALF = 0.635      # rpm each side of a resistor's centre
COLUMN_GAP = 1.5      # between the resistor column and the bands
HEAD_CLEAR = 0.3      # resistor poly from a rail
ROW_GAP = 1.0         # between the rows' end and the first drop
DROP_STEP = 0.8       # drops from the bank to a line or bias track
MIM_MARGIN = 0.2      # met3 bottom plate round its capm
MIM_INSET = 1.2       # capm from the NMOS band's bank edge

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
RESISTOR = "sky130_fd_pr__res_high_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT = re.compile(r"(X\w+?)([SC])(\d+)$")


class Stack:
    """A cascoded mirror stack of equal units: a source unit under its cascode, as cells/generate.py writes it."""

    def __init__(self, prefix, nmos, gate, rail, cascode_gate, middle, output, count):
        self.prefix, self.nmos, self.gate, self.rail = prefix, nmos, gate, rail
        self.cascode_gate, self.middle, self.output, self.count = cascode_gate, middle, output, count


class Switch:
    def __init__(self, drain, gate, source, nmos, width, length):
        self.drain, self.gate, self.source, self.nmos = drain, gate, source, nmos
        self.width, self.length = width, length


class Schematic:
    """Ports, unit stacks, switches, resistors and the READY plate, read from the generated netlist."""

    def __init__(self, cell=CELL):
        self.cell = cell
        self.path = ROOT / "cells" / f"{cell}.spice"
        lines = [line.split("$")[0].split() for line in self.path.read_text().splitlines()]
        heads = [words[2:] for words in lines if words[:2] == [".subckt", cell]]
        if not heads:
            raise SystemExit(f"{self.path}: no .subckt {cell}")
        self.ports = heads[0]

        units = {}
        self.switches, self.resistors, self.plates = {}, {}, {}
        for words in lines:
            if not words or not words[0].startswith("X"):
                continue
            name = words[0]
            sizes = {key.upper(): float(value)
                     for key, value in re.findall(r"\b([WLwl])=([\d.]+)", " ".join(words))}
            if len(words) > 5 and words[5] in MOS:
                drain, gate, source, body = words[1:5]
                nmos = words[5] == MOS[0]
                size = (sizes["W"], sizes["L"])
                match = UNIT.match(name)
                if match and size == (generate.SOURCE if match[2] == "S" else generate.CASCODE):
                    units.setdefault(match[1], {})[(match[2], int(match[3]))] = (drain, gate, source, body, nmos)
                else:
                    self.switches[name] = Switch(drain, gate, source, nmos, *size)
            elif len(words) > 4 and words[4] == RESISTOR:
                if words[3] != "VSS":
                    raise SystemExit(f"{self.path}: {name} must sit on the substrate (VSS)")
                self.resistors[name] = (words[1], words[2], sizes["L"])
            elif len(words) > 3 and words[3] == MIM:
                self.plates[name] = (words[1], words[2], sizes["W"], sizes["L"])
            else:
                raise SystemExit(f"{self.path}: {name} is no device that this script draws")

        self.stacks = [self.stack(prefix, found) for prefix, found in units.items()]
        if len(self.plates) != 1:
            raise SystemExit(f"{self.path}: one MIM plate expected, found {len(self.plates)}")
        (self.plate_top, self.plate_bottom, width, length), = self.plates.values()
        if self.plate_bottom != "VSS":
            raise SystemExit(f"{self.path}: the READY plate must have its bottom plate on VSS")
        # W runs along the rows, L down into the NMOS band
        self.plate_width, self.plate_length = width, length

    def stack(self, prefix, found):
        count = len(found) // 2
        if sorted(found) != sorted((kind, index) for kind in "SC" for index in range(count)):
            raise SystemExit(f"{self.path}: {prefix} needs a source and a cascode for every unit")
        sources = {found[("S", index)] for index in range(count)}
        cascodes = {found[("C", index)] for index in range(count)}
        if len(sources) != 1 or len(cascodes) != 1:
            raise SystemExit(f"{self.path}: the units of {prefix} must be wired alike")
        (middle, gate, rail, body, nmos), = sources
        (output, cascode_gate, cascode_source, cascode_body, cascode_nmos), = cascodes
        if cascode_source != middle or {body, cascode_body} != {rail} or cascode_nmos != nmos:
            raise SystemExit(f"{self.path}: {prefix} is not a cascoded stack on its rail")
        return Stack(prefix, nmos, gate, rail, cascode_gate, middle, output, count)

    def row(self, nmos):
        """One polarity's stacks, the diode-connected reference first."""
        stacks = [stack for stack in self.stacks if stack.nmos == nmos]
        references = [stack for stack in stacks if stack.output == stack.gate]
        if len(references) != 1:
            raise SystemExit(f"{self.path}: each row needs exactly one diode-connected reference stack")
        return references + [stack for stack in stacks if stack is not references[0]]


def fingers(width):
    """Fingers that keep a wide switch within the units' depth, each on the grid."""
    count = max(1, -int(-width // generate.SOURCE[0]))
    while abs(snap(width / count) * count - width) > 1e-6:
        count += 1
    return count


def interleave(counts):
    """Group of each unit along a row, mirrored about the centre so that every group shares one centroid.

    Group 0 fills what the others leave. Groups of odd count take the middle: one in a row of odd length,
    two side by side in a row of even length, which puts each half a unit off the centre.
    """
    odd = [group for group, count in enumerate(counts) if count % 2]
    if len(odd) > 2:
        raise SystemExit(f"groups of {counts} units can't share one centroid in a row")
    half = (sum(counts) - len(odd)) // 2
    order = [None] * half
    wanted = []
    for group, count in enumerate(counts[1:], start=1):
        for index in range(count // 2):
            wanted.append(((index + 0.5) * half / (count // 2), group))
    for place, group in sorted(wanted):
        free = [slot for slot in range(half) if order[slot] is None]
        order[min(free, key=lambda slot: (abs(slot + 0.5 - place), slot))] = group
    order = [0 if group is None else group for group in order]
    return order + odd + order[::-1]


def unit_pitch():
    ls, lc = generate.SOURCE[1], generate.CASCODE[1]
    return snap(2 * STRIP + ls + max(0.45, 0.575 - lc / 2) + lc + UNIT_GAP)


class Layout:
    def __init__(self, schematic):
        self.schematic = schematic
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(schematic.cell)
        self.top = Frame(self.cell)
        self.bank = []         # (x, net, frame) of every stub into the track bank
        self.lines = {}        # net: (frame, local y) of every line over the source units
        self.line_stubs = []   # (x, net) of every via onto those lines
        self.biases = {}       # net: (frame, [x of every via]) of the tracks under the source gates
        self.units = []        # (frame, stack prefix or None for a dummy, x of the source gate)

        widths = [switch.width / fingers(switch.width) for switch in schematic.switches.values()]
        self.depth = max(generate.SOURCE[0], *widths)
        self.vbias_track = self.depth + 1.2
        self.rail = (self.depth + 1.9, self.depth + 2.9)
        self.tap_centre = self.depth + 2.4
        self.nmos_y0 = self.rail[1]

    def rect(self, layer, x1, y1, x2, y2):
        self.top.rect(layer, x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        self.top.label(layer, text, x, y)

    def net_y(self, net):
        """Absolute y of a line or bias track."""
        if net in self.lines:
            frame, local = self.lines[net]
            return frame.y(local)
        return self.biases[net][0].y(-self.vbias_track)

    def head_y(self, net):
        """y of a resistor head's net: its bank track where it has one, else its line or bias track.

        A head carries the resistor's current, so it lands on the track that also takes the drains; the gates'
        bias track then joins that net at one drop and carries no current, and sits at the port's voltage.
        """
        if net in self.track_y:
            return self.track_y[net]
        return self.net_y(net)

    def head_reach(self):
        """x of the westmost resistor head on each bank net, for the net's track span."""
        bank = {net for _, net, _ in self.bank}
        reach = {}
        for index, (_, (first, second, _)) in enumerate(sorted(self.schematic.resistors.items())):
            x = X0 + index * RESISTOR_STEP + RESISTOR_WIDTH / 2
            for net in {first, second} & bank:
                reach[net] = min(reach.get(net, x), x)
        return reach

    # stubs

    def to_bank(self, frame, x, net):
        self.bank.append((x, net, frame))

    def to_rail(self, frame, x, y):
        """met1 from a pin at local y down (away from the bank) into the rail."""
        frame.rect("met1", x - PAD / 2, -self.rail[0] - 0.01, x + PAD / 2, y + CUT / 2 + 0.06)

    def to_bias(self, frame, x, y, net):
        """met1 from a pin down to the bias track, with its via."""
        track = -self.vbias_track
        frame.rect("met1", x - PAD / 2, track - 0.16, x + PAD / 2, y + CUT / 2 + 0.06)
        frame.rect("via1", x - 0.075, track - 0.075, x + 0.075, track + 0.075)
        self.biases[net][1].append(x)

    def to_line(self, frame, x, y, net):
        """met1 from a pin at local y to its line over the source units."""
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

    def drop(self, frame, x, net):
        """A bank net joined to its line or bias track in a band: met1 from the bank into the band, with its via."""
        self.to_bank(frame, x, net)
        if net in self.lines:
            target = self.lines[net][1]
            self.line_stubs.append((x, net))
        else:
            target = -self.vbias_track
            self.biases[net][1].append(x)
        frame.rect("met1", x - PAD / 2, target - 0.16, x + PAD / 2, 0.3)
        frame.rect("via1", x - 0.075, target - 0.075, x + 0.075, target + 0.075)

    # devices

    def switch(self, frame, x, switch):
        """One switch in fingers, source and drain strips alternating from the left; returns its right edge."""
        count = fingers(switch.width)
        rail = "VSS" if switch.nmos else "VDD"
        strip_nets = [switch.drain if strip % 2 else switch.source for strip in range(count + 1)]
        for net in strip_nets:
            if net == ("VDD" if switch.nmos else "VSS"):
                raise SystemExit(f"a switch strip on the far rail ({net}) is not drawn here")
        towards = [-1 if net == rail or (net in self.lines and self.lines[net][0] is frame) else 1
                   for net in strip_nets]
        device = transistor(frame, x, switch.width / count, switch.length, count, False, towards)
        for net, sense, (pin_x, y) in zip(strip_nets, towards, device.strips):
            if net in self.lines and sense < 0:
                self.to_line(frame, pin_x, y, net)
            elif sense > 0:
                self.to_bank(frame, pin_x, net)
            else:
                self.to_rail(frame, pin_x, y)
        for centre, _ in device.gates:
            self.to_bank(frame, centre, switch.gate)
        return device.right

    def unit(self, frame, x, stack):
        """A source unit under its cascode in one diffusion; with no stack, a dummy with every terminal on the rail.

        Both gates are contacted away from the bank, the cascode's beside the source unit down to its line,
        and the middle node lands on its line over the source unit, so that only the output reaches the bank.
        """
        (ws, ls), (wc, lc) = generate.SOURCE, generate.CASCODE
        dummy = stack is None
        gate_end = x + STRIP + ls
        step = gate_end + 0.3
        cascode = gate_end + max(0.45, 0.575 - lc / 2)
        end = cascode + lc + STRIP
        frame.rect("diff", x, -ws, step, 0)
        frame.rect("diff", step - 0.01, -wc, end, 0)
        frame.rect("poly", x + STRIP, -ws - 0.51, gate_end, 0.13)
        frame.rect("poly", cascode, -wc - 0.51, cascode + lc, 0.13)
        self.units.append((frame, None if dummy else stack.prefix, x + STRIP + ls / 2))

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
                self.to_bias(frame, centre, -depth - 0.335, stack.gate)
            else:
                self.to_line(frame, centre, -depth - 0.335, stack.cascode_gate)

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
            local = self.lines[stack.middle][1]
            frame.pin(middle_x + CUT / 2, local)
            self.to_line(frame, middle_x + CUT / 2, local, stack.middle)
            frame.pin(drain_x + CUT / 2, 0.335)
            self.to_bank(frame, drain_x + CUT / 2, stack.output)
        return end

    # wiring

    def draw_lines(self, west):
        """Lines from their first to their last via, those in west from the west edge."""
        for net, (band, local) in self.lines.items():
            xs = [x for x, name in self.line_stubs if name == net]
            if xs:
                low = 0 if net in west else min(xs) - 0.16
                band.rect("met2", low, local - 0.15, max(xs) + 0.16, local + 0.15)
        for net, (band, xs) in self.biases.items():
            low = 0 if net in west else min(xs) - 0.16
            band.rect("met2", low, -self.vbias_track - 0.15, max(xs) + 0.16, -self.vbias_track + 0.15)

    def tracks(self, bottom, extend):
        """Give every bank net a met2 track, then draw the tracks, the stubs and their vias.

        Nets with most of their stubs in the PMOS band take tracks from the top, the others from the bottom,
        and the bank grows until they fit between the two.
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
            track = {}
            for net in sorted(spans, key=lambda net: (spans[net][0], net)):
                low, high = spans[net]
                upper = sum(frame.sy for _, name, frame in self.bank if name == net) < 0
                choices = [*range(top, -1, -1), *range(top + 1, top + 99)] if upper else range(top + 99)
                index = next(index for index in choices
                             if all(high + 0.3 <= a or b + 0.3 <= low for a, b in used.get(index, [])))
                used.setdefault(index, []).append((low, high))
                track[net] = index
            return track

        top = 1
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

    def resistors(self, height):
        """Each resistor upright in the west column, a head on each of its two nets."""
        rail_top, rail_bottom = self.rail[1] - self.rail[0], height - (self.rail[1] - self.rail[0])
        for index, (name, (first, second, length)) in enumerate(sorted(self.schematic.resistors.items())):
            x = X0 + index * RESISTOR_STEP
            try:
                low, high = sorted((self.head_y(first), self.head_y(second)))
            except KeyError:
                raise SystemExit(f"{name}: both nets must run on a line or a bias track") from None

            # body centred between its two nets, within the rails, the heads' met1 apart
            least = max(rail_top + HEAD_CLEAR + RESISTOR_HEAD, low + 0.355 - length)
            most = min(rail_bottom - HEAD_CLEAR - RESISTOR_HEAD - length, high - 0.355)
            if least > most or high - low < 0.46:
                raise SystemExit(f"{name} ({length:g} um) does not fit between its nets and the rails")
            start = snap(min(max((low + high - length) / 2, least), most))
            pins = poly_resistor(self.top, x, start, length)
            for (pin_x, pin_y), target in zip(pins, (low, high)):
                sense = 1 if target > pin_y else -1
                ya, yb = sorted((pin_y, target + sense * 0.16))
                self.rect("met1", pin_x - PAD / 2, min(ya, target - 0.16), pin_x + PAD / 2, max(yb, target + 0.16))
                self.rect("via1", pin_x - 0.075, target - 0.075, pin_x + 0.075, target + 0.075)

    def straps(self, frames):
        """met2 and met3 along both rails, and met3 over each band's devices.

        The rails take the stacks' currents out to the ports at the west edge, and on a met1 rail alone the
        input stacks' sources sat 0.55 mV off the ports on average, which moved the arrays' current by 1%.
        """
        low, high = -self.rail[1], -self.rail[0]
        plate = (self.plate_x - 0.6, self.plate_x + self.schematic.plate_width + 0.6)
        for frame in frames:
            frame.rect("met2", 0, low, self.width, high)
            frame.rect("met3", 0, low, self.width, high)
            frame.rect("met3", self.band_x0 - 0.3, low, self.switch_end - 0.3, 0)
            # vias down to the met1 rail
            x = 0.5
            while x < self.width - 0.4:
                # the plate's own vias join its bottom plate to the rail there
                if not (frame.sy > 0 and plate[0] < x < plate[1]):
                    for y in (low + 0.25, high - 0.25):
                        via_stack(frame, x, y, "met1", "met3")
                x += 0.5

    def plate(self, nframe, x, det_y):
        """The READY plate over the NMOS band, its bottom plate on the VSS rail, its top plate up to its track."""
        width, length = self.schematic.plate_width, self.schematic.plate_length
        capm_top = -MIM_INSET
        mim_plate(nframe, x, capm_top - length, width, MIM_MARGIN, length)
        nframe.rect("met3", x - MIM_MARGIN, -self.rail[1], x + width + MIM_MARGIN, capm_top - length)

        # bottom plate down to the rail
        rail = -(self.rail[0] + self.rail[1]) / 2
        nframe.rect("met2", x, rail - 0.4, x + width, rail + 0.4)
        for index in range(int(width)):
            via_stack(nframe, x + 0.5 + index, rail, "met1", "met3")

        # top plate contacted at its bank-side edge, up to the track
        centre = x + width / 2
        for dx in (-0.3, 0.3):
            for dy in (-0.5, -1.1):
                vx, vy = centre + dx, capm_top + dy
                nframe.rect("via3", vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
        self.rect("met4", centre - 0.5, nframe.y(capm_top - 1.4), centre + 0.5, det_y + 0.3)
        via_stack(self.top, centre, det_y, "met2", "met4", pad=0.6)


def place(layout, pmos_y0):
    """Every device, rail and stub; the PMOS band's edge pmos_y0 follows from the bank's track count."""
    schematic = layout.schematic
    nframe = Frame(layout.cell, layout.nmos_y0, 1)
    pframe = Frame(layout.cell, pmos_y0, -1)
    frames = {True: nframe, False: pframe}
    rows = {nmos: schematic.row(nmos) for nmos in frames}

    # lines over each band's source units: cascode gates, then middle nodes
    for nmos, frame in frames.items():
        nets = []
        for stack in rows[nmos]:
            if stack.cascode_gate not in nets:
                nets.append(stack.cascode_gate)
        nets += [stack.middle for stack in rows[nmos]]
        for index, net in enumerate(nets):
            layout.lines[net] = (frame, -(generate.CASCODE[0] + 1.0 + TRACK_PITCH * index))
        gates = {stack.gate for stack in rows[nmos]}
        if len(gates) != 1:
            raise SystemExit("every stack of a row shares its source gate")
        layout.biases[gates.pop()] = (frame, [])

    # rows after the resistor column, the shorter one ending with the longer
    column_end = X0 + (len(schematic.resistors) - 1) * RESISTOR_STEP + RESISTOR_WIDTH / 2 + RPM_HALF
    band_x0 = snap(column_end + COLUMN_GAP)
    layout.band_x0 = band_x0
    pitch = unit_pitch()
    orders = {nmos: [None, *interleave([stack.count for stack in rows[nmos]]), None] for nmos in frames}
    length = max(len(order) for order in orders.values())
    rows_end = band_x0 + length * pitch
    for nmos, frame in frames.items():
        start = band_x0 + (length - len(orders[nmos])) * pitch
        for index, group in enumerate(orders[nmos]):
            layout.unit(frame, start + index * pitch, None if group is None else rows[nmos][group])

    # drops joining bank nets to their lines or bias tracks, then the switches
    outputs = {stack.output for stack in schematic.stacks}
    switched = {net for switch in schematic.switches.values() for net in (switch.drain, switch.gate, switch.source)}
    x = rows_end + ROW_GAP
    for net in sorted((outputs | switched) & (set(layout.lines) | set(layout.biases))):
        frame = layout.lines[net][0] if net in layout.lines else layout.biases[net][0]
        layout.drop(frame, x, net)
        x += DROP_STEP
    x += 0.6
    layout.switches_x0 = x
    for name, switch in schematic.switches.items():
        x = layout.switch(frames[switch.nmos], x, switch) + 0.6
    switch_end = x
    layout.switch_end = switch_end
    layout.width = snap(switch_end - 0.6 + X0)

    # READY plate over the last NMOS switches
    layout.plate_x = snap(switch_end - 0.6 - MIM_MARGIN - schematic.plate_width)
    if layout.plate_x - MIM_MARGIN < layout.switches_x0:
        raise SystemExit("the READY plate is wider than the switches under it")

    # implants over each band's devices, taps under the rails, rails across the whole width
    nframe.rect("nsdm", band_x0 - 0.125, -layout.depth - 0.125, switch_end - 0.6 + 0.125, 0.125)
    pframe.rect("psdm", band_x0 - 0.125, -layout.depth - 0.125, switch_end - 0.6 + 0.125, 0.125)
    pframe.rect("nwell", band_x0 - 0.6, -layout.rail[1] - 0.1, switch_end, 0.6)
    for frame, nmos, net in ((nframe, True, "VSS"), (pframe, False, "VDD")):
        tap(frame, band_x0, switch_end - 0.6, -layout.tap_centre, nmos)
        frame.rect("met1", 0, -layout.rail[1], layout.width, -layout.rail[0])
        layout.label("met1", net, 0.5, frame.y(-sum(layout.rail) / 2))
    return nframe, pframe


def edge_ports(layout):
    """Ports on a line or bias track leave at the west edge, bank ports at the east edge."""
    west = [net for net in layout.schematic.ports if net in layout.lines or net in layout.biases]
    east = [net for net in layout.schematic.ports
            if net not in west and any(name == net for _, name, _ in layout.bank)]
    missing = set(layout.schematic.ports) - set(west) - set(east) - {"VDD", "VSS"}
    if missing:
        raise SystemExit(f"no way out for {', '.join(sorted(missing))}")
    return west, east


def build(path, cell=CELL):
    schematic = Schematic(cell)

    def extend(layout, east):
        """Bank tracks out to the east edge, to the resistor heads and past the plate's via stack."""
        ends = {net: layout.width for net in east}
        for net, x in layout.head_reach().items():
            if net in ends:
                raise SystemExit(f"{net} would run to both a resistor head and the east edge")
            ends[net] = x
        ends[schematic.plate_top] = layout.plate_x + schematic.plate_width / 2 + 0.14
        return ends

    # The bank's height follows from the track count, so the first pass only counts tracks.
    trial = Layout(schematic)
    place(trial, 100.0)
    west, east = edge_ports(trial)
    trial.tracks(trial.nmos_y0, extend(trial, east))
    pmos_y0 = snap(trial.nmos_y0 + 2 * FIRST_TRACK + TRACK_PITCH * (trial.track_count - 1))

    layout = Layout(schematic)
    nframe, pframe = place(layout, pmos_y0)
    layout.tracks(layout.nmos_y0, extend(layout, east))
    layout.height = snap(pmos_y0 + layout.rail[1])
    layout.resistors(layout.height)
    layout.draw_lines(west)
    layout.plate(nframe, layout.plate_x, layout.track_y[schematic.plate_top])
    layout.straps((nframe, pframe))

    for net in west:
        layout.label("met2", net, 0.3, layout.net_y(net))
    for net in east:
        layout.label("met2", net, layout.width - 0.3, layout.track_y[net])
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(path)
    return layout


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: redramp_bias.py GDS")
    layout = build(arguments[0])
    print(f"{CELL}: {layout.width:.2f} x {layout.height:.2f} um, {layout.width * layout.height:.0f} um2, "
          f"{layout.track_count} tracks")


if __name__ == "__main__":
    main(sys.argv[1:])
