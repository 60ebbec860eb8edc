#!/usr/bin/env python3
"""Draws a redramp comparator in SKY130 from its netlist: pair, tail and mirror rows, the later stages beside them."""

import argparse
import itertools
import math
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from primitives import CUT, PAD, Frame, gate_contact, snap, tap  # noqa: E402

STRIP = 0.29          # narrowest source or drain strip, the width the netlists' ad and as assume
PIN_PITCH = 0.40      # closest met1 pins in one line, 0.26 wide and 0.14 apart
ISLAND_GAP = 0.3      # diffusion gap inside a row
SLOT_GAP = 0.6        # between the later stages' islands
ROW_GAP = 1.0         # between rows, and between the rows and the later stages
X0 = 1.0              # devices from the left edge, and the right margin
TRACK_PITCH = 0.6     # met2 tracks, 0.3 wide
FIRST_TRACK = 0.9     # from a band's diffusion edge
CLUSTER_TRACK = 0.8   # the same in the later stages, whose via pads need only clear the pins
RAIL = (1.0, 2.0)     # supply rail from a band's deepest diffusion
SPAN_GAP = 0.3        # between two nets on one track
DRAIN_CONTACTS = 0.8  # length of a signal drain's contact column
JOG_PITCH = 0.5       # met1 jogs between the banks, so that tracks ending and starting at neighbouring jogs clear
RAILS = {"n": "VSS", "p": "VDD"}
OTHER = {"n": "p", "p": "n"}
SHIELDS = ("shield below", "shield above")   # the pair band's rail either side of the inputs' tracks


def snap_up(value):
    return math.ceil(value / 0.005 - 1e-6) * 0.005


class Device:
    def __init__(self, words):
        self.name = words[0]
        self.drain, self.gate, self.source, self.body = words[1:5]
        self.model = words[5]
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "nfet" in self.model:
            self.band = "n"
        elif "pfet" in self.model:
            self.band = "p"
        else:
            raise SystemExit(f"{self.name}: {self.model} is not a MOS this script draws")
        self.low_vt = self.model.endswith("_lvt")
        self.width = float(params["W"])
        self.length = float(params["L"])
        self.fingers = int(params.get("nf", 1))
        if abs(snap(self.width / self.fingers) * self.fingers - self.width) > 1e-6:
            raise SystemExit(f"{self.name}: W={self.width:g} in {self.fingers} fingers is off the grid")
        if self.body != RAILS[self.band]:
            raise SystemExit(f"{self.name}: body on {self.body}, not {RAILS[self.band]}")

    def __repr__(self):
        return self.name


class Schematic:
    """A comparator's devices in the groups the drawing places, read from its netlist."""

    def __init__(self, cell, path=None):
        self.cell = cell
        self.path = pathlib.Path(path) if path else ROOT / "cells" / f"{cell}.spice"
        text = re.sub(r"\n\+", " ", self.path.read_text())
        inside, self.ports, self.devices = False, None, []
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[:2] == [".subckt", cell]:
                inside, self.ports = True, words[2:]
            elif inside and words[0].lower() == ".ends":
                break
            elif inside and words[0][0] in "Xx":
                self.devices.append(Device(words))
            elif inside:
                raise SystemExit(f"{self.path}: cannot read '{line.strip()}'")
        if self.ports is None:
            raise SystemExit(f"{self.path}: no .subckt {cell}")

        def named(stem):
            found = [device for device in self.devices if re.fullmatch(rf"{stem}_\d+", device.name)]
            if not found:
                raise SystemExit(f"{self.path}: no {stem}_* devices")
            return sorted(found, key=lambda device: int(device.name.rsplit("_", 1)[1]))

        self.pair = (named("X1"), named("X2"))
        self.mirror = (named("X3"), named("X4"))
        self.tail = named("XT")
        if len(self.pair[0]) != len(self.pair[1]) or len(self.mirror[0]) != len(self.mirror[1]):
            raise SystemExit(f"{self.path}: the pair's and the mirror's sides must have equal unit counts")
        self.ramp, self.threshold = self.pair[0][0].gate, self.pair[1][0].gate
        self.bias = self.tail[0].gate
        self.first = (self.pair[0][0].drain, self.pair[1][0].drain)
        grouped = {device.name for group in (*self.pair, *self.mirror, self.tail) for device in group}
        rest = [device for device in self.devices if device.name not in grouped]
        outputs = [port for port in self.ports if port not in ("VDD", "VSS", "PD", self.bias, self.ramp,
                                                                 self.threshold)]
        if len(outputs) != 1:
            raise SystemExit(f"{self.path}: ports {self.ports} leave no single output")
        self.output = outputs[0]

        # Stages follow the signal from the first stage's nodes: each device's place is the earliest stage of
        # its nets. Power-down devices on no signal net come next, and the output inverter last.
        level = {net: 0 for net in self.first}
        for _ in rest:
            for device in rest:
                if device.gate in level and device.drain not in ("VDD", "VSS", self.output):
                    level[device.drain] = min(level.get(device.drain, 99), level[device.gate] + 1)

        def place(device):
            nets = [level[net] for net in (device.drain, device.gate, device.source) if net in level]
            if self.output in (device.drain, device.source):
                return 999
            return min(nets) if nets else 998
        self.stages = sorted(rest, key=place)
        self.signals = set(level) | {self.output}
        self.pair_band = self.pair[0][0].band


class Island:
    """One diffusion: its strips' nets left to right and the gate of each finger between them."""

    def __init__(self, device, dummy=False):
        self.width = snap(device.width / device.fingers)
        self.band, self.low_vt, self.dummy = device.band, device.low_vt, dummy
        self.strips, self.gates = [], []     # gates as (net, length, device name)

    def fits(self, device):
        return (snap(device.width / device.fingers), device.band, device.low_vt) == \
            (self.width, self.band, self.low_vt)

    @staticmethod
    def nets(device, flip):
        return [device.drain if (index % 2 == 1) != flip else device.source for index in range(device.fingers + 1)]

    def add(self, device, flip):
        nets = self.nets(device, flip)
        if self.strips and self.strips[-1] != nets[0]:
            raise ValueError(device.name)
        self.strips += nets[1:] if self.strips else nets
        self.gates += [(device.gate, device.length, device.name)] * device.fingers


def flips(device):
    """Orientations a device may take; an even finger count keeps its sources outside."""
    return [False, True] if device.fingers % 2 else [False]


def chain(devices):
    """Devices in order into as few islands as shared strips allow."""
    islands = []
    for index, device in enumerate(devices):
        last = islands[-1] if islands else None
        if last and last.fits(device):
            flip = next((flip for flip in flips(device) if Island.nets(device, flip)[0] == last.strips[-1]), None)
            if flip is not None:
                last.add(device, flip)
                continue
        island = Island(device)
        after = devices[index + 1] if index + 1 < len(devices) else None
        ends = set()
        if after is not None and island.fits(after):
            ends = {Island.nets(after, flip)[0] for flip in flips(after)}
        flip = next((flip for flip in flips(device) if Island.nets(device, flip)[-1] in ends), False)
        island.add(device, flip)
        islands.append(island)
    return islands


def dummy(device):
    island = Island(device, dummy=True)
    rail = RAILS[device.band]
    island.strips = [rail, rail]
    island.gates = [(rail, device.length, None)]
    return island


def pair_order(schematic):
    """ABBA: the first half alternates from side A and the second half mirrors it, so both sides share one
    centroid; an odd count a side only alternates."""
    sides = [list(side) for side in schematic.pair]
    count = len(sides[0])
    pattern = [index % 2 for index in range(count)]
    pattern = pattern + pattern[::-1] if count % 2 == 0 else [index % 2 for index in range(2 * count)]
    return [sides[side].pop(0) for side in pattern]


def mirror_order(schematic):
    """Interdigitated with shared drains: A, then pairs BB, AA, ..., then the last single unit."""
    diode, output = (list(side) for side in schematic.mirror)
    order = [diode.pop(0)]
    take = [output, diode]
    turn = 0
    while len(diode) + len(output) > 1:
        side = take[turn % 2]
        order += [side.pop(0), side.pop(0)]
        turn += 1
    order += diode + output
    return order


def row_width(islands, gap=ISLAND_GAP):
    return sum(geometry(island, 0.0)[2] for island in islands) + gap * (len(islands) - 1)


def geometry(island, x):
    """Strip widths and positions: every pin in the bank-side line stays PIN_PITCH from the next."""
    count = len(island.strips)
    sides = []
    for index in range(count):
        near = [island.gates[gate][1] for gate in (index - 1, index) if 0 <= gate < len(island.gates)]
        if index in (0, count - 1):
            side = max(STRIP, PIN_PITCH + 0.06 + CUT / 2 - near[0] / 2)
        else:
            side = max(STRIP, 2 * PIN_PITCH - min(near))
        sides.append(snap_up(side))
    strips, gates, position = [], [], x
    for index, side in enumerate(sides):
        if index == 0:
            cut = position + 0.06
        elif index == count - 1:
            cut = position + side - 0.06 - CUT
        else:
            cut = position + (side - CUT) / 2
        strips.append(snap(cut))
        position += side
        if index < len(island.gates):
            gates.append(snap(position))
            position += island.gates[index][1]
    return strips, gates, snap(position)

class Region:
    """Rows sharing one track bank: their frames, the stubs into the bank and the stubs straight across it."""

    def __init__(self, frames):
        self.frames = frames
        self.stubs = []       # (x, net, band) into the track bank
        self.far = []         # (x, band) straight across to the other band's rail
        self.pads = []        # (x, net, band) pins joined by a strap, with no stub of their own
        self.spans, self.track, self.track_y = {}, {}, {}


def lifted(cell, y0, sy, lift):
    frame = Frame(cell, y0, sy)
    frame.lift = lift
    return frame


def joined_nets(schematic):
    """Nets of both the first stage's rows and the later stages."""
    first = {net for group in (*schematic.pair, *schematic.mirror, schematic.tail) for device in group
             for net in (device.drain, device.gate, device.source)}
    later = {net for device in schematic.stages for net in (device.drain, device.gate, device.source)}
    return sorted((first & later) - set(RAILS.values()))


class Layout:
    def __init__(self, schematic, offset, cluster_offset=0.0, joined=None):
        self.schematic = schematic
        self.offset = offset
        self.cluster_offset = cluster_offset
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(schematic.cell)
        self.top = Frame(self.cell)
        self.rows = {}        # row: [(device name or None for a dummy, x left, x right)]
        self.fingers = {}     # row: [(gate centre x, gate net, device name or None for a dummy)]
        self.drawn = []
        self.depth = {}
        for band in "np":
            widths = [snap(device.width / device.fingers) for device in schematic.devices if device.band == band]
            self.depth[band] = max(widths) if widths else 1.0
        first = {net for group in (*schematic.pair, *schematic.mirror, schematic.tail) for device in group
                 for net in (device.drain, device.gate, device.source)}
        later = {net for device in schematic.stages for net in (device.drain, device.gate, device.source)}
        self.first_nets = first - set(RAILS.values())
        self.joined = list(joined) if joined is not None else joined_nets(schematic)

    def rect(self, layer, x1, y1, x2, y2):
        self.top.rect(layer, x1, y1, x2, y2)

    # devices

    def island(self, band, x, island, bar=False, region=None):
        """Draw one island from x; strips go to the bank, or away to the band's own rail. Returns its right edge.

        With bar set, a run of neighbouring gates on one net shares a poly bar on the bank side, contacted once.
        A strip on that net under the bar is joined to it by a poly contact, as a diode.
        """
        region = region or self.main
        frame, rail, width = region.frames[band], RAILS[band], island.width
        strips, gates, right = geometry(island, x)
        frame.rect("diff", x, -width, right, 0)
        if island.low_vt:
            frame.rect("lvtn", x - 0.18, -width - 0.18, right + 0.18, 0.18)

        for cut, net in zip(strips, island.strips):
            centre = cut + CUT / 2
            if net in (rail, self.schematic.tail[0].drain) or island.dummy:
                low, high = frame.cuts("licon", cut, -width, 0)
            else:
                # Signal drains are contacted only at the bank end, which keeps their li off the gates and the
                # source strips beside them; the diffusion's own resistance costs a few mV at these currents.
                low, high = frame.cuts("licon", cut, -min(width, DRAIN_CONTACTS), 0)
            if island.dummy or net == rail:
                frame.rect("li", cut, -width - 0.51, cut + CUT, high + 0.08)
                frame.pin(centre, -width - 0.335)
                self.to_rail(frame, band, centre, -width - 0.335)
            else:
                frame.rect("li", cut, low - 0.08, cut + CUT, 0.51)
                frame.pin(centre, 0.335)
                if net == RAILS[OTHER[band]]:
                    region.far.append((centre, band))
                else:
                    region.stubs.append((centre, net, band))

        for start, (net, length, name) in zip(gates, island.gates):
            self.drawn.append((snap(start + length / 2), net, name))
            if island.dummy:
                # gate contacted away from the bank, down to the rail
                half = max(length, 0.27) / 2
                centre = start + length / 2
                frame.rect("poly", start, -width - 0.51, start + length, 0.13)
                frame.rect("poly", centre - half, -width - 0.51, centre + half, -width - 0.16)
                frame.rect("licon", centre - 0.085, -width - 0.42, centre + 0.085, -width - 0.25)
                frame.rect("npc", centre - 0.185, -width - 0.52, centre + 0.185, -width - 0.15)
                frame.rect("li", centre - 0.085, -width - 0.51, centre + 0.085, -width - 0.16)
                frame.pin(centre, -width - 0.335)
                self.to_rail(frame, band, centre, -width - 0.335)
            else:
                frame.rect("poly", start, -width - 0.13, start + length, 0.16)

        if island.dummy:
            return right
        runs = []
        for index, (net, _, _) in enumerate(island.gates):
            if bar and runs and island.gates[runs[-1][-1]][0] == net:
                runs[-1].append(index)
            else:
                runs.append([index])
        for run in runs:
            net = island.gates[run[0]][0]
            if net in RAILS.values():
                raise SystemExit(f"{island.gates[run[0]][2]}: a gate on {net} is not drawn here")
            diodes = []
            if len(run) > 1:
                first, last = run[0], run[-1]
                frame.rect("poly", gates[first], 0.16, gates[last] + island.gates[last][1], 0.51)
                diodes = [strips[index] for index in range(first + 1, last + 1) if island.strips[index] == net]
            for cut in diodes:
                centre = cut + CUT / 2
                frame.rect("licon", centre - 0.085, 0.25, centre + 0.085, 0.42)
                frame.rect("npc", centre - 0.185, 0.15, centre + 0.185, 0.52)
            if not diodes:
                middle = run[len(run) // 2]
                length = island.gates[middle][1]
                centre = gates[middle] + length / 2
                gate_contact(frame, centre, length, 0)
                frame.pin(centre, 0.335)
                region.stubs.append((centre, net, band))
        if region is not self.main:
            self.strap(frame, region, band, x, right)
        return right

    def strap(self, frame, region, band, left, right):
        """Neighbouring bank-side pins of one net in a later-stage island are joined on met1 at the pins, and
        only the middle one of them goes on to the bank."""
        pins = sorted([(x, net) for x, net, side in region.stubs if side == band and left <= x <= right] +
                      [(x, RAILS[OTHER[band]]) for x, side in region.far if side == band and left <= x <= right])
        runs = []
        for x, net in pins:
            if runs and runs[-1][1] == net:
                runs[-1][0].append(x)
            else:
                runs.append(([x], net))
        for xs, net in runs:
            if len(xs) < 2 or net in RAILS.values():
                continue
            frame.rect("met1", xs[0] - PAD / 2, 0.19, xs[-1] + PAD / 2, 0.48)
            keep = xs[len(xs) // 2]
            region.pads += [(x, net, band) for x in xs if x != keep]
            region.stubs[:] = [stub for stub in region.stubs
                               if not (stub[1] == net and stub[2] == band and stub[0] in xs and stub[0] != keep)]

    def row(self, name, band, x, islands, bar=False, gap=ISLAND_GAP, region=None):
        placed = []
        first = len(self.drawn)
        for island in islands:
            start = x
            x = self.island(band, x, island, bar, region)
            names = sorted({gate[2] for gate in island.gates}, key=[gate[2] for gate in island.gates].index)
            placed.append((names if not island.dummy else None, start, x))
            x += gap
        self.rows[name] = placed
        self.fingers[name] = self.drawn[first:]
        return x - gap

    def to_rail(self, frame, band, x, y):
        frame.rect("met1", x - PAD / 2, -self.rail(band, frame)[0] - 0.01, x + PAD / 2, y + CUT / 2 + 0.06)

    def rail(self, band, frame=None):
        lift = frame.lift if frame is not None else 0.0
        return (self.depth[band] + RAIL[0] + lift, self.depth[band] + RAIL[1] + lift)

    # placement

    def place(self, nmos_y0, pmos_y0, lift=0.0):
        schematic = self.schematic
        self.frames = {"n": lifted(self.cell, nmos_y0, 1, 0.0), "p": lifted(self.cell, pmos_y0, -1, 0.0)}
        self.main = Region(self.frames)
        self.stubs, self.far = self.main.stubs, self.main.far
        band = schematic.pair_band
        other = OTHER[band]
        tail = schematic.tail
        pair = pair_order(schematic)
        mirror = mirror_order(schematic)
        rows = {"tail": [dummy(tail[0]), *chain(tail), dummy(tail[0])],
                "pair": [dummy(pair[0]), *chain(pair), dummy(pair[-1])],
                "mirror": [dummy(mirror[0]), *chain(mirror), dummy(mirror[0])]}
        widths = {name: row_width(islands) for name, islands in rows.items()}

        # The pair band holds the tail row, then the pair row.
        # The mirror row ends over the pair row's end, so that the first stage's nodes stop short of the stages.
        start = X0 + max(0.0, widths["mirror"] + self.offset - widths["tail"] - ROW_GAP - widths["pair"])
        tail_end = self.row("tail", band, start, rows["tail"], bar=True)
        pair_end = self.row("pair", band, tail_end + ROW_GAP, rows["pair"])
        mirror_end = self.row("mirror", other, pair_end - widths["mirror"] - self.offset, rows["mirror"], bar=True)
        self.first_end = max(pair_end, mirror_end)

        # The nets of both groups change banks on a short met1 jog each, in the gap between them.
        self.jog_x = {net: snap(self.first_end + ROW_GAP / 2 + JOG_PITCH * index)
                      for index, net in enumerate(self.joined)}
        x = snap(self.first_end + ROW_GAP + JOG_PITCH * len(self.joined))

        # The later stages form one cluster with a bank of its own, lifted off the bands' rails towards each
        # other, so that their nodes see short stubs and none of the first stage's tracks.
        frames = {"n": lifted(self.cell, nmos_y0 + lift, 1, lift), "p": lifted(self.cell, pmos_y0 - lift, -1, lift)}
        self.cluster = Region(frames)
        self.cluster_start = x
        ends = []
        for side in "np":
            start = x + (self.cluster_offset if side == "p" else 0.0)
            placed = []
            for island in self.stage_islands(side):
                left = start
                start = self.island(side, start, island, bar=True, region=self.cluster) + SLOT_GAP
                placed.append(([gate[2] for gate in island.gates], left, start - SLOT_GAP))
            self.rows[f"stages {side}"] = placed
            ends.append(start - SLOT_GAP)
        # on a 0.01 grid, so that the taps' cuts centred between X0 and the end stay on the 0.005 grid
        self.devices_end = math.ceil(max(ends) / 0.01 - 1e-6) * 0.01
        self.width = snap(self.devices_end + X0)

    def stage_islands(self, band):
        """The band's later-stage devices in signal order, those with a strip on the other band's rail first,
        that strip outermost, so that its stub across the bank passes no device of the other band; the first island
        starts on a rail strip, under the other band's stubs across. Each island
        takes in every later device that can share its last strip, so that a stage's node is one diffusion."""
        remaining = [device for device in self.schematic.stages if device.band == band]
        across = RAILS[OTHER[band]]
        remaining.sort(key=lambda device: across not in (device.drain, device.source))
        islands = []
        while remaining:
            device = remaining.pop(0)
            island = Island(device)
            later = [other for other in remaining if island.fits(other)]
            shared = {Island.nets(other, flip)[0] for other in later for flip in flips(other)}

            def rank(flip):
                nets = Island.nets(device, flip)
                return (nets[0] != across, not islands and nets[0] not in RAILS.values(),
                        nets[-1] not in shared, nets[-1] in RAILS.values())
            island.add(device, min(flips(device), key=rank))
            while True:
                found = next(((other, flip) for other in remaining if island.fits(other) for flip in flips(other)
                              if Island.nets(other, flip)[0] == island.strips[-1]), None)
                if found is None:
                    break
                island.add(*found)
                remaining.remove(found[0])
            islands.append(island)
        return islands

    # track banks

    def edges(self):
        """The edge each port's track runs to: the first stage's ports to the left, the later stages' to the right."""
        pins = {}
        for net in self.schematic.ports:
            if net in RAILS.values():
                continue
            if net in self.first_nets:
                pins[net] = 0.0
            elif any(name == net for _, name, _ in self.cluster.stubs):
                pins[net] = self.width
        return pins

    def spans(self):
        spans = {}
        for x, net, _ in self.stubs:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        spans = {net: (low - 0.16, high + 0.16) for net, (low, high) in spans.items()}
        for net, edge in self.edges().items():
            if net in spans:
                low, high = spans[net]
                spans[net] = (min(low, edge), max(high, edge))
        for net, x in self.jog_x.items():
            low, high = spans.get(net, (x - 0.16, x + 0.16))
            spans[net] = (min(low, x - 0.16), max(high, x + 0.16))
        # the two inputs run alike
        alike = (self.schematic.ramp, self.schematic.threshold)
        low = min(spans[net][0] for net in alike)
        high = max(spans[net][1] for net in alike)
        for net in alike:
            spans[net] = (low, high)

        # The shields run past the inputs' tracks out to the margin, where each drops to the rail.
        low, high = spans[self.schematic.ramp]
        drop = self.drop_x()
        for shield in SHIELDS:
            spans[shield] = (max(min(low - 0.3, drop - 0.2), 0.2), min(max(high + 0.3, drop + 0.2), self.width - 0.2))
        return spans

    def cluster_spans(self):
        spans = {}
        for x, net, _ in self.cluster.stubs:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        spans = {net: (low - 0.16, high + 0.16) for net, (low, high) in spans.items()}
        for net, edge in self.edges().items():
            if net in spans and net not in self.first_nets:
                spans[net] = (spans[net][0], edge)
        for net, x in self.jog_x.items():
            spans[net] = (min(spans[net][0], x - 0.16), spans[net][1])
        return spans

    def drop_x(self):
        return X0 / 2 if self.edges()[self.schematic.ramp] == 0 else self.width - X0 / 2

    @staticmethod
    def orders(region, band):
        """Which nets' tracks must lie nearer the given band than which: a stub from that band must end before
        any stub of another net that comes from the other band within PIN_PITCH of it."""
        near = {net: [x for x, name, side in region.stubs if name == net and side == band] for net in region.spans}
        far = {net: [x for x, name, side in region.stubs if name == net and side != band] for net in region.spans}
        for x, side in region.far:
            if any(abs(x - stub) < PIN_PITCH - 1e-6 for stub, _, stub_side in region.stubs if stub_side != side):
                return None, near, far
        after = {net: set() for net in region.spans}
        for net, xs in near.items():
            for other, others in far.items():
                if other != net and any(abs(a - b) < PIN_PITCH - 1e-6 for a in xs for b in others):
                    after[other].add(net)
        return after, near, far

    def pack(self, region, units, after):
        """Tracks for the units in order, each as soon as the tracks it waits for are placed.

        Two signal nets never run on neighbouring tracks: the coupling from one stage's node to the next
        is multiplied by the stage's gain.
        """
        signals = self.schematic.signals

        def clashes(index, low, high, signal):
            near = [(index, False)] + ([(index - 1, True), (index + 1, True)] if signal else [])
            return any(not (high + SPAN_GAP <= a or b + SPAN_GAP <= low) and (not beside or other in signals)
                       for at, beside in near for a, b, other in used.get(at, []))

        track, used = {}, {}
        while len(track) < len(region.spans):
            waits = [{before for net in unit for before in after[net]} - set(unit) for unit in units]
            ready = [unit for unit, wait in zip(units, waits) if unit[0] not in track and wait <= set(track)]
            if not ready:
                return None
            unit = ready[0]
            wait = waits[units.index(unit)]
            index = max([track[before] + 1 for before in wait], default=0)
            while any(clashes(index + step, *region.spans[net], net in signals) for step, net in enumerate(unit)):
                index += 1
            for step, net in enumerate(unit):
                used.setdefault(index + step, []).append((*region.spans[net], net))
                track[net] = index + step
        return track

    def assign(self):
        """The first stage's tracks counted from the pair band's side, or None where stubs would cross;
        the inputs and their shields take neighbouring tracks as one unit."""
        after, near, far = self.orders(self.main, self.schematic.pair_band)
        if after is None:
            return None
        schematic = self.schematic
        inputs = [SHIELDS[0], schematic.ramp, schematic.threshold, SHIELDS[1]]
        rest = sorted(set(self.main.spans) - set(inputs),
                      key=lambda net: (-len(near[net]) / max(1, len(near[net]) + len(far[net])),
                                       self.main.spans[net][0], net))
        return self.pack(self.main, [inputs] + [[net] for net in rest], after)

    def assign_cluster(self):
        """The cluster's tracks counted from the NMOS side."""
        after, near, far = self.orders(self.cluster, "n")
        if after is None:
            return None
        rest = sorted(self.cluster.spans, key=lambda net: (-len(near[net]) / max(1, len(near[net]) + len(far[net])),
                                                           self.cluster.spans[net][0], net))
        return self.pack(self.cluster, [[net] for net in rest], after)

    def tracks(self, region, count, side):
        """met2 tracks counted from the given band's side, the stubs onto them with their vias, and the stubs
        across to the far rails."""
        frame = region.frames[side]
        first = FIRST_TRACK if region is self.main else CLUSTER_TRACK
        region.track_y = {net: frame.y(first + TRACK_PITCH * index) for net, index in region.track.items()}
        for net, (low, high) in region.spans.items():
            y = region.track_y[net]
            self.rect("met2", low, y - 0.15, high, y + 0.15)
        vias = {}
        for x, net, band in region.stubs:
            frame = region.frames[band]
            ya, yb = sorted((frame.y(0.19), self.reach(region, net, band) + 0.16 * frame.sy))
            self.rect("met1", x - PAD / 2, ya, x + PAD / 2, yb)
            vias.setdefault(net, []).append(x)

        # Stubs of one net from the two bands can meet the track a little apart: they are bridged, and share a via
        # where two would stand too close.
        for net, xs in vias.items():
            y = region.track_y[net]
            last = None
            for x in sorted(xs):
                if last is not None and x - last < PIN_PITCH - 1e-6:
                    self.rect("met1", last - PAD / 2, y - 0.16, x + PAD / 2, y + 0.16)
                    if x - last < 0.32:
                        continue
                self.via(x, y)
                last = x
        for x, band in region.far:
            frame, other = region.frames[band], region.frames[OTHER[band]]
            ya, yb = sorted((frame.y(0.19), other.y(-self.rail(OTHER[band], other)[0] - 0.5)))
            self.rect("met1", x - PAD / 2, ya, x + PAD / 2, yb)

    def via(self, x, y):
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def shields(self):
        for shield in SHIELDS:
            x, y = self.drop_x(), self.track_y[shield]
            self.via(x, y)
            low, high = self.drop(y)
            self.rect("met1", x - PAD / 2, low, x + PAD / 2, high)

    def jogs(self):
        for net, x in self.jog_x.items():
            ya, yb = sorted((self.main.track_y[net], self.cluster.track_y[net]))
            if yb - ya < 0.5:
                # tracks this close are joined on met2, where two vias would stand too close
                self.rect("met2", x - 0.15, ya - 0.15, x + 0.15, yb + 0.15)
                continue
            self.rect("met1", x - PAD / 2, ya - 0.16, x + PAD / 2, yb + 0.16)
            self.via(x, ya)
            self.via(x, yb)

    def jogs_clear(self):
        """No track that runs on past its jog meets another net's track that has begun at an earlier jog."""
        for late, early in itertools.permutations(self.joined, 2):
            if self.jog_x[late] > self.jog_x[early]:
                if abs(self.main.track_y[late] - self.cluster.track_y[early]) < 0.44 - 1e-6:
                    return False
        return True

    def reach(self, region, net, side):
        """Where a stub ends: its own track, but an input's stubs run on past the other input's track, so that
        both inputs cross each other's track equally often."""
        inputs = (self.schematic.ramp, self.schematic.threshold)
        if region is not self.main or net not in inputs:
            return region.track_y[net]
        frame = region.frames[side]
        return max((region.track_y[name] for name in inputs), key=lambda y: (y - frame.y0) * frame.sy)

    def drop(self, y):
        frame = self.frames[self.schematic.pair_band]
        return sorted((frame.y(-self.rail(self.schematic.pair_band)[0] - 0.01), y + 0.16 * frame.sy))

    def check_stubs(self, region):
        """Stubs from the two bands that share x must not share y; the assignment keeps them apart."""
        spans = []
        for x, net, side in region.stubs:
            frame = region.frames[side]
            spans.append((x, *sorted((frame.y(0.19), self.reach(region, net, side) + 0.16 * frame.sy)), net))
        for x, net, side in region.pads:
            frame = region.frames[side]
            spans.append((x, *sorted((frame.y(0.19), frame.y(0.48))), net))
        if region is self.main:
            for shield in SHIELDS:
                spans.append((self.drop_x(), *self.drop(self.track_y[shield]), RAILS[self.schematic.pair_band]))
        for x, side in region.far:
            frame, other = region.frames[side], region.frames[OTHER[side]]
            spans.append((x, *sorted((frame.y(0.19), other.y(-self.rail(OTHER[side], other)[0]))),
                           RAILS[OTHER[side]]))
        spans.sort()
        for index, (x, ya, yb, net) in enumerate(spans):
            for other in spans[index + 1:]:
                if other[0] - x >= PAD + 0.14 - 1e-6:
                    break
                if other[3] != net and other[1] < yb + 0.14 and ya < other[2] + 0.14:
                    raise SystemExit(f"stubs of {net} and {other[3]} meet at x = {x:.3f}")

    # wells, implants, taps and rails

    def finish(self):
        end = self.devices_end
        for band in "np":
            frame, depth = self.frames[band], self.depth[band]
            rail = self.rail(band)
            implant = "nsdm" if band == "n" else "psdm"
            frame.rect(implant, X0 - 0.125, -depth - 0.125, end + 0.125, 0.125)
            lifted_frame = self.cluster.frames[band]
            lifted_frame.rect(implant, self.cluster_start - 0.125, -depth - lifted_frame.lift - 0.125,
                              end + 0.125, 0.125)
            tap(frame, X0, end, -(rail[0] + rail[1]) / 2, band == "n")
            frame.rect("met1", 0, -rail[1], self.width, -rail[0])
            frame.label("met1", RAILS[band], 0.5, -(rail[0] + rail[1]) / 2)
        self.frames["p"].rect("nwell", X0 - 0.6, -self.rail("p")[1], end + 0.6, 0.6)
        cluster = self.cluster.frames["p"]
        cluster.rect("nwell", self.cluster_start - 0.6, -self.rail("p", cluster)[1], end + 0.6, 0.6)
        for net, edge in self.edges().items():
            y = self.main.track_y[net] if net in self.first_nets else self.cluster.track_y[net]
            self.top.label("met2", net, 0.3 if edge == 0 else self.width - 0.3, y)
        self.height = self.frames["p"].y(-self.rail("p")[1])


def bank_height(count, first=FIRST_TRACK):
    return 2 * first + TRACK_PITCH * (count - 1)


def build(cell, path, netlist=None):
    schematic = Schematic(cell, netlist)
    for joined in itertools.permutations(joined_nets(schematic)):
        layout = draw(schematic, joined)
        if layout.jogs_clear():
            break
    else:
        raise SystemExit(f"{cell}: every order of the jogs puts one bank's track on another's")
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(str(path))
    return layout


def draw(schematic, joined):
    cell = schematic.cell

    # The banks' heights follow from their track counts; trial passes find the rows' shifts and the counts.
    def trial(offset, cluster_offset):
        layout = Layout(schematic, offset, cluster_offset, joined)
        layout.place(100.0, 200.0)
        layout.spans_ = layout.main.spans = layout.spans()
        layout.cluster.spans = layout.cluster_spans()
        return layout

    for step in range(200):
        offset = snap(0.05 * step)
        track = trial(offset, 0.0).assign()
        if track is not None:
            break
    else:
        raise SystemExit(f"{cell}: no shift of the mirror row keeps its stubs clear of the pair's")
    for step in range(200):
        cluster_offset = snap(0.05 * step)
        cluster_track = trial(offset, cluster_offset).assign_cluster()
        if cluster_track is not None:
            break
    else:
        raise SystemExit(f"{cell}: no shift of the later stages' PMOS keeps their stubs clear of the NMOS")
    count = max(track.values()) + 1
    cluster_count = max(cluster_track.values()) + 1

    # The cluster's rows close in on its own bank, which is shorter where it has fewer tracks.
    layout = Layout(schematic, offset, cluster_offset, joined)
    bank = max(bank_height(count), bank_height(cluster_count, CLUSTER_TRACK))
    nmos_y0 = layout.depth["n"] + RAIL[1]
    pmos_y0 = snap(nmos_y0 + bank)
    lift = (bank - bank_height(cluster_count, CLUSTER_TRACK)) / 2
    layout.place(nmos_y0, pmos_y0, snap(lift))
    layout.spans_ = layout.main.spans = layout.spans()
    layout.cluster.spans = layout.cluster_spans()
    layout.main.track, layout.cluster.track = track, cluster_track
    layout.tracks(layout.main, count, schematic.pair_band)
    layout.track_y = layout.main.track_y
    layout.tracks(layout.cluster, cluster_count, "n")
    layout.shields()
    layout.jogs()
    layout.check_stubs(layout.main)
    layout.check_stubs(layout.cluster)
    layout.track_count = (count, cluster_count)
    layout.finish()
    return layout


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw a redramp comparator from its netlist.")
    parser.add_argument("cell")
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="the cell's netlist, cells/CELL.spice by default")
    options = parser.parse_args(arguments)
    layout = build(options.cell, options.gds, options.netlist)
    print(f"{options.cell}: {layout.width:.2f} x {layout.height:.2f} um, {layout.width * layout.height:.0f} um2, "
          f"{layout.track_count[0]} and {layout.track_count[1]} tracks, mirror row shifted {layout.offset:.2f} um, "
          f"later stages' PMOS {layout.cluster_offset:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
