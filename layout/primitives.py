"""Drawing primitives shared by the layout scripts: SKY130 layers, a frame, contacts, a transistor, a via stack,
a MIM plate and a poly resistor segment. Nothing here places or routes a cell."""

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
CUT = 0.17            # licon and mcon
CUT_PITCH = 0.34
PAD = 0.26            # met1 stub width, wide enough for a via1
SIDE = 0.5            # source or drain strip beside a switch gate

# cut between two layers: (cut layer, cut side)
VIAS = {("li", "met1"): ("mcon", 0.17), ("met1", "met2"): ("via1", 0.15), ("met2", "met3"): ("via2", 0.2),
        ("met3", "met4"): ("via3", 0.2)}
METALS = ["li", "met1", "met2", "met3", "met4"]

# res_high_po_0p35 as the kit's Magic generator draws it: a 0.35 um poly strip whose body carries the
# resistor marker, and a 0.19 x 2.0 um contact slot in a head at each end
RESISTOR_WIDTH = 0.35
RESISTOR_HEAD = 2.08        # poly past each end of the body
RESISTOR_SLOT = 2.0
RESISTOR_PITCH = 0.83       # closest side-by-side pitch; segments this close need one psdm over the row (psdm.1)


def snap(value):
    return round(value / GRID) * GRID


class Frame:
    """Local coordinates in a cell: x as drawn, y from y0 in the sense sy (+1 up, -1 down)."""

    def __init__(self, cell, y0=0.0, sy=1):
        self.cell, self.y0, self.sy = cell, y0, sy

    def y(self, local):
        return self.y0 + self.sy * local

    def rect(self, layer, x1, y1, x2, y2):
        ya, yb = sorted((self.y0 + self.sy * y1, self.y0 + self.sy * y2))
        xa, xb = sorted((x1, x2))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(xa), snap(ya)), (snap(xb), snap(yb)), layer=number, datatype=datatype))

    def label(self, layer, text, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(self.y(y))), layer=number, texttype=texttype))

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


def gate_contact(frame, centre, length, top):
    """Poly pad with licon, npc and li just above local y = top; returns the pin's y."""
    half = max(length, 0.27) / 2
    frame.rect("poly", centre - half, top + 0.16, centre + half, top + 0.51)
    frame.rect("licon", centre - 0.085, top + 0.25, centre + 0.085, top + 0.42)
    frame.rect("npc", centre - 0.185, top + 0.15, centre + 0.185, top + 0.52)
    frame.rect("li", centre - 0.085, top + 0.16, centre + 0.085, top + 0.51)
    return top + 0.335


def diff_contact(frame, x, bottom, top, towards):
    """licon column with its li strip from x, out to a pin above top (+1) or below bottom (-1); returns the pin's y."""
    low, high = frame.cuts("licon", x, bottom, top)
    if towards > 0:
        frame.rect("li", x, low - 0.08, x + CUT, top + 0.51)
        return top + 0.335
    frame.rect("li", x, bottom - 0.51, x + CUT, high + 0.08)
    return bottom - 0.335


class Device:
    """Where a drawn transistor's terminals can be reached: each strip's and gate's met1 pin, left to right."""

    def __init__(self, strips, gates, right):
        self.strips, self.gates, self.right = strips, gates, right


def transistor(frame, x, width, length, fingers=1, low_vt=False, towards=None, side=SIDE):
    """A transistor in fingers whose diffusion spans local y from -width to 0, strips alternating source and drain
    from the left. Each strip is contacted out to a met1 pin above (towards +1) or below (-1) the diffusion, and
    each gate to a pin above it. Wells and implants are the caller's."""
    towards = towards or [1] * (fingers + 1)
    pitch = side + length
    span = fingers * pitch + side
    frame.rect("diff", x, -width, x + span, 0)
    if low_vt:
        # lvtn 0.18 past the diffusion, as Magic draws it round a low-Vt gate
        frame.rect("lvtn", x - 0.18, -width - 0.18, x + span + 0.18, 0.18)
    strips = []
    for strip in range(fingers + 1):
        if strip == 0:
            cut = x + 0.06
        elif strip == fingers:
            cut = x + span - 0.06 - CUT
        else:
            cut = x + strip * pitch + (side - CUT) / 2
        y = diff_contact(frame, cut, -width, 0, towards[strip])
        frame.pin(cut + CUT / 2, y)
        strips.append((cut + CUT / 2, y))
    gates = []
    for finger in range(fingers):
        start = x + side + finger * pitch
        frame.rect("poly", start, -width - 0.13, start + length, 0.16)
        centre = start + length / 2
        y = gate_contact(frame, centre, length, 0)
        frame.pin(centre, y)
        gates.append((centre, y))
    return Device(strips, gates, x + span)


def via_stack(frame, x, y, low, high, pad=None):
    """Cuts centred on (x, y) from metal low up to metal high, with a square pad of side pad on every metal
    between them (none when pad is None, where the caller draws those metals)."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for bottom, top in zip(levels, levels[1:]):
        layer, size = VIAS[(bottom, top)]
        frame.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if pad is not None and top != high:
            frame.rect(top, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def tap(frame, x1, x2, centre, nmos):
    """Substrate (nmos) or well tap from x1 to x2 about local y = centre, with its implant, li and mcon."""
    low, high = centre - 0.205, centre + 0.205
    frame.rect("tap", x1, low, x2, high)
    implant = "psdm" if nmos else "nsdm"
    frame.rect(implant, x1 - 0.125, low - 0.125, x2 + 0.125, high + 0.125)
    frame.rect("li", x1 + 0.04, centre - 0.085, x2 - 0.04, centre + 0.085)
    count = int((x2 - x1 - 0.4) / 0.5)
    start = (x1 + x2) / 2 - (count - 1) * 0.25
    for index in range(count):
        cx = start + index * 0.5
        frame.rect("licon", cx - 0.085, centre - 0.085, cx + 0.085, centre + 0.085)
        frame.rect("mcon", cx - 0.085, centre - 0.085, cx + 0.085, centre + 0.085)


def mim_plate(frame, x, y, side, margin, length=None):
    """cap_mim_m3_1 of side along x by length along local y (side again if not given) from (x, y): the capm top
    plate over a met3 bottom plate margin wider each way. The top plate's via3 contacts and met4 are the caller's."""
    length = side if length is None else length
    frame.rect("capm", x, y, x + side, y + length)
    frame.rect("met3", x - margin, y - margin, x + side + margin, y + length + margin)


def poly_resistor(frame, x, y, length):
    """res_high_po_0p35 segment along local y: the poly strip from x, its body of the given length from y.
    Returns the met1 pins of its two heads, (x, y) at each slot's centre, the low end first."""
    centre = x + RESISTOR_WIDTH / 2
    half = RESISTOR_WIDTH / 2
    end = y + length
    frame.rect("poly", x, y - RESISTOR_HEAD, x + RESISTOR_WIDTH, end + RESISTOR_HEAD)
    frame.rect("polyres", x, y, x + RESISTOR_WIDTH, end)
    frame.rect("npc", centre - 0.27, y - 2.175, centre + 0.27, end + 2.175)
    frame.rect("psdm", centre - 0.285, y - 2.19, centre + 0.285, end + 2.19)
    frame.rect("rpm", centre - 0.635, y - 2.28, centre + 0.635, end + 2.28)
    pins = []
    for inner, sense in ((y, -1), (end, 1)):
        outer = inner + sense * RESISTOR_SLOT
        frame.rect("licon", centre - 0.095, inner, centre + 0.095, outer)
        frame.rect("li", centre - half, inner - sense * 0.08, centre + half, inner + sense * RESISTOR_HEAD)
        low, high = sorted((inner + sense * 0.1, outer - sense * 0.1))
        frame.cuts("mcon", centre - CUT / 2, low, high, pitch=0.36, margin=0.0)
        frame.rect("met1", centre - 0.125, inner - sense * 0.055, centre + 0.125, inner + sense * 2.05)
        pins.append((centre, (inner + outer) / 2))
    return pins
