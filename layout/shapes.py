# ----------------------------------------------------------------------------
# shapes.py - shapes, cuts, taps and transistors for the layout scripts
# ----------------------------------------------------------------------------
import os

import gdstk

SD            = 0.29     # source/drain strip between gates
CAP_GAP       = 1.0      # capm to capm on one bottom plate
PLATE_MARGIN  = 0.2      # met3 bottom plate beyond capm
TOP_INSET     = 0.3      # met4 top plate inside capm
VIA3_PITCH    = 2.0      # via3 grid on a top plate
GATE_PAD      = 0.5      # gate pad centre left of the diffusion

GRID          = 0.005    # manufacturing grid

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20),
    "hvntm": (125, 20), "rpm": (86, 20), "urpm": (79, 20), "polyres": (66, 13),
    "lvtn": (125, 44), "hvtp": (78, 44), "via4": (71, 44), "met5": (72, 20),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
          "met4": (71, 5), "met5": (72, 5)}

# cut, size, spacing, enclosure below, enclosure above
CUTS = {
    ("li", "met1"):   ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("met1", "met2"): ("via1", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.085, 0.085),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.09, 0.09),
}
STACK = ["li", "met1", "met2", "met3", "met4"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def frame(cell, layer, outer, inner):
    """One polygon: the outer box less the inner box."""
    number, datatype = LAYERS[layer]
    shapes = [gdstk.rectangle(*[(snap(x), snap(y)) for x, y in box]) for box in
              (((outer[0], outer[1]), (outer[2], outer[3])),
               ((inner[0], inner[1]), (inner[2], inner[3])))]
    for polygon in gdstk.boolean(shapes[0], shapes[1], "not", layer=number,
                                 datatype=datatype):
        cell.add(polygon)


def cut_array(cell, layer, x0, y0, x1, y1, size, space, pitch=None):
    """Fill a box with cuts, centred, never fewer than one."""
    pitch = pitch or size + space
    count_x = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    count_y = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    start_x = snap((x0 + x1 - (count_x - 1) * pitch - size) / 2)
    start_y = snap((y0 + y1 - (count_y - 1) * pitch - size) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * pitch
            y = start_y + j * pitch
            rect(cell, layer, x, y, x + size, y + size)


def via(cell, x0, y0, x1, y1, bottom, top):
    """Metal pads on every layer from bottom to top, with cuts between."""
    layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for lower, upper in zip(layers, layers[1:]):
        cut, size, space, below, above = CUTS[(lower, upper)]
        inset = max(below, above)
        cut_array(cell, cut, x0 + inset, y0 + inset, x1 - inset, y1 - inset,
                  size, space)
    for layer in layers:
        rect(cell, layer, x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
class Device:
    """A transistor drawn at (x, y), its gate bar above or below."""

    def __init__(self, cell, kind, x, y, width, length, fingers, gate_up=True):
        self.cell = cell
        self.kind = kind
        self.x = x
        self.y = y
        self.width = width
        self.length = length
        self.fingers = fingers
        self.gate_up = gate_up
        self.span = fingers * length + (fingers + 1) * SD
        self.columns = [x + SD / 2 + i * (length + SD) for i in range(fingers + 1)]
        self.draw()

    def ty(self, y):
        return self.y + (y if self.gate_up else self.width - y)

    def box(self, layer, x0, y0, x1, y1):
        rect(self.cell, layer, self.x + x0, self.ty(y0), self.x + x1, self.ty(y1))

    def draw(self):
        w, l, span = self.width, self.length, self.span
        n_type = self.kind[0] == "n"
        self.box("diff", 0, 0, span, w)
        self.box("nsdm" if n_type else "psdm", -0.125, -0.125, span + 0.125, w + 0.125)
        if self.kind == "nhv":
            self.box("hvntm", -0.185, -0.185, span + 0.185, w + 0.185)

        # gates and gate bar
        bar = (w + 0.2, w + 0.53)
        for i in range(self.fingers):
            gx = SD + i * (l + SD)
            self.box("poly", gx, -0.13, gx + l, bar[0])
            cx = gx + l / 2
            self.box("licon", cx - 0.085, bar[0] + 0.08, cx + 0.085, bar[0] + 0.25)
        last = span - SD - l / 2
        self.box("poly", min(SD, SD + l / 2 - 0.165), bar[0],
                 max(span - SD, last + 0.165), bar[1])
        self.box("npc", SD + l / 2 - 0.185, bar[0] - 0.02, last + 0.185, bar[0] + 0.35)
        self.box("li", -GATE_PAD - 0.16, bar[0] + 0.08, last + 0.165, bar[0] + 0.25)
        pad = (-GATE_PAD - 0.16, bar[0] + 0.165 - 0.16,
               -GATE_PAD + 0.16, bar[0] + 0.165 + 0.16)
        self.box("li", *pad)
        self.box("met1", *pad)
        self.box("mcon", -GATE_PAD - 0.085, bar[0] + 0.08, -GATE_PAD + 0.085, bar[0] + 0.25)
        self.gate = (self.x - GATE_PAD, self.ty(bar[0] + 0.165))

        # source and drain strips
        mcons = int((w + 0.04 - 0.17) / 0.36 + 1e-6) + 1
        for cx in self.columns:
            local = cx - self.x
            cut_array(self.cell, "licon", self.x + local - 0.085, self.ty(0.06),
                      self.x + local + 0.085, self.ty(w - 0.06), 0.17, 0.17)
            self.box("li", local - 0.085, -0.02, local + 0.085, w + 0.02)
            top = (w + 0.04 - (mcons - 1) * 0.36 - 0.17) / 2 - 0.02
            for j in range(mcons):
                y = top + j * 0.36
                self.box("mcon", local - 0.085, y, local + 0.085, y + 0.17)
            self.box("met1", local - 0.115, top - 0.06, local + 0.115,
                     top + (mcons - 1) * 0.36 + 0.23)

    def strap(self, which, y_bar, height=0.3):
        """Join the source (even) or drain (odd) strips by a met1 bar."""
        picks = self.columns[0::2] if which == "S" else self.columns[1::2]
        y0, y1 = sorted((y_bar, y_bar + height))
        middle = self.y + self.width / 2
        for cx in picks:
            rect(self.cell, "met1", cx - 0.115, middle, cx + 0.115,
                 y1 if y_bar > middle else y0)
        rect(self.cell, "met1", min(picks) - 0.115, y0, max(picks) + 0.115, y1)
        return picks


def tap_strip(cell, kind, x0, y0, x1, y1):
    """Contacted tap along x, p+ ("p") or n+ ("n"), with li and met1 over it."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125,
         x1 + 0.125, y1 + 0.125)
    cy = (y0 + y1) / 2
    cut_array(cell, "licon", x0 + 0.12, cy - 0.085, x1 - 0.12, cy + 0.085, 0.17, 0.17)
    rect(cell, "li", x0 + 0.04, cy - 0.085, x1 - 0.04, cy + 0.085)
    cut_array(cell, "mcon", x0 + 0.12, cy - 0.085, x1 - 0.12, cy + 0.085, 0.17, 0.19)
    rect(cell, "met1", x0 + 0.06, cy - 0.145, x1 - 0.06, cy + 0.145)


def tap_ring(cell, kind, x0, y0, x1, y1, width=0.41):
    """Contacted tap ring with a continuous li ring and no met1."""
    for side in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        rect(cell, "tap", *side)
        rect(cell, "psdm" if kind == "p" else "nsdm", side[0] - 0.125, side[1] - 0.125,
             side[2] + 0.125, side[3] + 0.125)
    inset = (width - 0.17) / 2
    frame(cell, "li", (x0 + inset, y0 + inset, x1 - inset, y1 - inset),
          (x0 + width - inset, y0 + width - inset, x1 - width + inset, y1 - width + inset))
    corner = width + 0.3
    cut_array(cell, "licon", x0 + corner, y0 + inset, x1 - corner, y0 + inset + 0.17, 0.17, 0.17)
    cut_array(cell, "licon", x0 + corner, y1 - inset - 0.17, x1 - corner, y1 - inset, 0.17, 0.17)
    cut_array(cell, "licon", x0 + inset, y0 + corner, x0 + inset + 0.17, y1 - corner, 0.17, 0.17)
    cut_array(cell, "licon", x1 - inset - 0.17, y0 + corner, x1 - inset, y1 - corner, 0.17, 0.17)


def tie(cell, x, y):
    """One mcon from a tap ring's li to met1 drawn across it."""
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def path(cell, layer, points, width=0.3):
    """Manhattan wire through the points, squared off at each end."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, layer, min(x0, x1) - width / 2, min(y0, y1) - width / 2,
             max(x0, x1) + width / 2, max(y0, y1) + width / 2)


# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
def mim_units(cell, x0, y0, width, height, count, across=True):
    """Units in a row (across) or a column on one bottom plate under one top plate.

    Returns the span of the units along the row or column, plates excluded.
    """
    pitch = (width if across else height) + CAP_GAP
    span = count * (pitch - CAP_GAP) + (count - 1) * CAP_GAP
    for i in range(count):
        x = x0 + i * pitch if across else x0
        y = y0 if across else y0 + i * pitch
        rect(cell, "capm", x, y, x + width, y + height)
        cut_array(cell, "via3", x + 0.5, y + 0.5, x + width - 0.5, y + height - 0.5,
                  0.2, 0.2, VIA3_PITCH)
    x1 = x0 + (span if across else width)
    y1 = y0 + (height if across else span)
    rect(cell, "met3", x0 - PLATE_MARGIN, y0 - PLATE_MARGIN, x1 + PLATE_MARGIN,
         y1 + PLATE_MARGIN)
    rect(cell, "met4", x0 + TOP_INSET, y0 + TOP_INSET, x1 - TOP_INSET, y1 - TOP_INSET)
    return span


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def write(lib):
    """Write the library to build/gds/NAME.gds of the project."""
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    target = os.path.join(root, "build", "gds", lib.name + ".gds")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    lib.write_gds(target)
