# ----------------------------------------------------------------------------
# pump_core.py - draws the four-stage pump core as GDS
# ----------------------------------------------------------------------------
import os

import gdstk

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------
PUMP_CAP      = 24.3     # pump cap unit side, two units a side
BOOST_CAP     = 17.0     # boost cap side
RESERVOIR_CAP = 22.4     # reservoir unit side, two units a node
CAP_GAP       = 1.0      # capm to capm on one bottom plate
PLATE_GAP     = 1.4      # bottom plate to unrelated met3
PLATE_MARGIN  = 0.2      # met3 bottom plate beyond capm
TOP_INSET     = 0.3      # met4 top plate inside capm
VIA3_PITCH    = 2.0      # via3 grid on a top plate

# width per finger, length, fingers
MA1N          = (0.84, 0.15, 1)
MA1P          = (1.68, 0.15, 1)
MA2N          = (0.6,  0.15, 1)   # weak: delays cap-up
MA2P          = (4.0,  0.15, 2)
MA3N          = (2.5,  0.15, 8)
MA3P          = (3.0,  0.15, 16)
MGA1N         = (0.84, 0.15, 1)
MGA1P         = (1.68, 0.15, 1)
MGA2N         = (2.0,  0.15, 2)
MGA2P         = (5.0,  0.15, 2)
MNA           = (5.0,  0.5,  1)
MRA           = (1.0,  0.5,  1)
MPA           = (10.0, 0.5,  5)

SD            = 0.29     # source/drain strip between gates
GATE_PAD      = 0.5      # gate pad centre left of the diffusion
LV_ROW_GAP    = 0.75     # diffusion edge to row centre line
LV_PITCH_GAP  = 1.5      # between inverters in a row

# ----------------------------------------------------------------------------
# Floorplan (um, stage origin at its centre, side A above, B turned 180 deg)
# ----------------------------------------------------------------------------
ROW_Y         = 17.7     # driver row centre line
RAIL_VSS      = -4.0     # rail centres from the row centre line
RAIL_VDD      = 6.5
RAIL_WIDTH    = 0.8
PH_BOOST_Y    = 11.45    # PH0 above, PH3 below
PH_PUMP_Y     = 12.55    # PH1 above, PH2 below
PH_WIDTH      = 0.5
CAP_Y         = 26.0     # bottom plates start here
PUMP_CHAIN_X  = 8.0      # pump chain from the stage's left edge
BOOST_CHAIN_X = 2.9      # boost chain from the boost plate's left edge
STRAP_WIDTH   = 1.0      # met4 from a top plate, and between stages
WIRE          = 0.3      # met2 in the tub

DNW_X, DNW_Y  = 11.5, 9.0      # deep n-well half sizes
HOLE_X, HOLE_Y = 3.6, 7.8      # p-well opening in the n-well
PTAP_X, PTAP_Y = 3.1, 7.3      # VIN tap ring
HVI_MARGIN    = 1.0      # hvi beyond the deep n-well
MPA_AT        = (-8.5, -5.0)   # diffusion corners
MNA_AT        = (-1.9, 0.5)
MRA_AT        = (0.82, 0.6)
A_AT          = (-6.775, 6.35) # pump node landing, on an MPA source strip
A_BAR_Y       = 6.2
GA_AT         = (1.755, 4.5)   # boost node landing
B_WIRE_Y      = -7.0     # MPA gate to the other side's pump node
GB_WIRE_Y     = -2.55    # MRA gate to the other side's boost node
VIN_X         = -2.4     # VIN drop onto the tub's centre bar
LEFT_MARGIN   = 4.0      # supply straps left of stage 1

GRID          = 0.005

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20),
    "hvntm": (125, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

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


# ----------------------------------------------------------------------------
# Driver row
# ----------------------------------------------------------------------------
def inverter(cell, x, nmos, pmos):
    n = Device(cell, "nlv", x, ROW_Y - LV_ROW_GAP - nmos[0], *nmos, gate_up=True)
    p = Device(cell, "plv", x, ROW_Y + LV_ROW_GAP, *pmos, gate_up=False)
    n.strap("S", ROW_Y + RAIL_VSS - 0.15)
    p.strap("S", ROW_Y + RAIL_VDD - 0.15)
    drains = n.strap("D", ROW_Y - 0.15) + p.strap("D", ROW_Y - 0.15)
    rect(cell, "met1", x - GATE_PAD - 0.16, n.gate[1] - 0.16, x - GATE_PAD + 0.16, p.gate[1] + 0.16)
    rect(cell, "met1", min(drains) - 0.115, ROW_Y - 0.15, max(drains) + 0.115, ROW_Y + 0.15)
    centre = x + max(n.span, p.span) / 2
    output = min(drains, key=lambda column: abs(column - centre))
    return x - GATE_PAD, max(drains), max(n.span, p.span), output


def chain(cell, x, inverters, phase_y):
    """Inverters in series, input from a phase line, output on met3."""
    previous = None
    first = None
    for nmos, pmos in inverters:
        link, right, span, output = inverter(cell, x, nmos, pmos)
        if previous is not None:
            rect(cell, "met1", previous, ROW_Y - 0.15, link, ROW_Y + 0.15)
        first = link if first is None else first
        previous = right
        x += span + LV_PITCH_GAP

    # phase drop
    via(cell, first - 0.16, ROW_Y - 0.2, first + 0.16, ROW_Y + 0.2, "met1", "met2")
    rect(cell, "met2", first - 0.15, phase_y, first + 0.15, ROW_Y)
    via(cell, first - 0.2, phase_y - 0.2, first + 0.2, phase_y + 0.2, "met2", "met3")

    # output up to the bottom plate
    via(cell, output - 0.25, ROW_Y - 0.25, output + 0.25, ROW_Y + 0.25, "met1", "met3")
    rect(cell, "met3", output - 0.5, ROW_Y - 0.25, output + 0.5, CAP_Y + 0.1)


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
def mim_units(cell, x0, y0, side, count):
    """Units in a row on one bottom plate under one top plate."""
    span = count * side + (count - 1) * CAP_GAP
    for i in range(count):
        x = x0 + i * (side + CAP_GAP)
        rect(cell, "capm", x, y0, x + side, y0 + side)
        cut_array(cell, "via3", x + 0.5, y0 + 0.5, x + side - 0.5, y0 + side - 0.5,
                  0.2, 0.2, VIA3_PITCH)
    rect(cell, "met3", x0 - PLATE_MARGIN, y0 - PLATE_MARGIN, x0 + span + PLATE_MARGIN,
         y0 + side + PLATE_MARGIN)
    rect(cell, "met4", x0 + TOP_INSET, y0 + TOP_INSET, x0 + span - TOP_INSET,
         y0 + side - TOP_INSET)
    return span + 2 * PLATE_MARGIN


def stage_width():
    return (2 * PUMP_CAP + CAP_GAP + 2 * PLATE_MARGIN + PLATE_GAP
            + BOOST_CAP + 2 * PLATE_MARGIN)


# ----------------------------------------------------------------------------
# Half stage (side A)
# ----------------------------------------------------------------------------
def draw_half(lib):
    cell = lib.new_cell("pump_half")
    left = -stage_width() / 2
    bottom = CAP_Y + PLATE_MARGIN

    # pump and boost caps
    width = mim_units(cell, left + PLATE_MARGIN, bottom, PUMP_CAP, 2)
    boost_left = left + width + PLATE_GAP
    mim_units(cell, boost_left + PLATE_MARGIN, bottom, BOOST_CAP, 1)

    # drivers
    chain(cell, left + PUMP_CHAIN_X, [(MA1N, MA1P), (MA2N, MA2P), (MA3N, MA3P)], PH_PUMP_Y)
    chain(cell, boost_left + BOOST_CHAIN_X, [(MGA1N, MGA1P), (MGA2N, MGA2P)], PH_BOOST_Y)

    # pump node A down to the tub
    ax, ay = A_AT
    rect(cell, "met4", ax - STRAP_WIDTH / 2, ay - 0.25, ax + STRAP_WIDTH / 2,
         bottom + TOP_INSET + 0.1)
    via(cell, ax - 0.25, ay - 0.25, ax + 0.25, ay + 0.25, "met1", "met4")

    # boost node GA down to the tub, under the caps' lower edge
    gx, gy = GA_AT
    drop = boost_left + PLATE_MARGIN + TOP_INSET + STRAP_WIDTH / 2
    run = CAP_Y - 0.6
    rect(cell, "met4", drop - STRAP_WIDTH / 2, run - STRAP_WIDTH / 2, drop + STRAP_WIDTH / 2,
         bottom + TOP_INSET + 0.1)
    rect(cell, "met4", gx - STRAP_WIDTH / 2, run - STRAP_WIDTH / 2, drop + STRAP_WIDTH / 2,
         run + STRAP_WIDTH / 2)
    rect(cell, "met4", gx - STRAP_WIDTH / 2, gy - 0.25, gx + STRAP_WIDTH / 2, run)
    via(cell, gx - 0.25, gy - 0.25, gx + 0.25, gy + 0.25, "met2", "met4")

    # transfer PMOS, source on A, drain to the VOUT ring
    mpa = Device(cell, "phv", *MPA_AT, *MPA, gate_up=False)
    mpa.strap("S", A_BAR_Y)
    drains = mpa.strap("D", MPA_AT[1] - 1.1)
    ring_x = -DNW_X + 0.205
    rect(cell, "met1", ring_x - 0.145, MPA_AT[1] - 1.1, min(drains), MPA_AT[1] - 0.8)
    tie(cell, ring_x, MPA_AT[1] - 0.95)

    # precharge NMOS, drain on A, source on VIN
    mna = Device(cell, "nhv", *MNA_AT, *MNA, gate_up=True)
    mna.strap("S", -0.15)
    mna.strap("D", A_BAR_Y)
    rect(cell, "met1", mpa.columns[0] - 0.115, A_BAR_Y, mna.columns[1] + 0.115, A_BAR_Y + 0.3)

    # gate restore NMOS, drain on GA, source on VIN
    mra = Device(cell, "nhv", *MRA_AT, *MRA, gate_up=True)
    mra.strap("S", -0.15)
    mra.strap("D", GB_WIRE_Y * -1 - 0.15)
    restore = (mra.columns[1], -GB_WIRE_Y)

    # GA in met2: restore drain, landing, precharge gate
    for x, y in (restore, mna.gate, mra.gate, mpa.gate):
        via(cell, x - 0.16, y - 0.16, x + 0.16, y + 0.16, "met1", "met2")
    path(cell, "met2", [restore, (restore[0], mna.gate[1]), mna.gate])

    # cross-coupled gates to the other side's nodes
    path(cell, "met2", [mpa.gate, (mpa.gate[0], B_WIRE_Y), (-ax, B_WIRE_Y), (-ax, -ay)])
    path(cell, "met2", [mra.gate, (mra.gate[0], GB_WIRE_Y), (-restore[0], GB_WIRE_Y)])
    return cell


def path(cell, layer, points, width=WIRE):
    """Manhattan wire through the points, squared off at each end."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, layer, min(x0, x1) - width / 2, min(y0, y1) - width / 2,
             max(x0, x1) + width / 2, max(y0, y1) + width / 2)


# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------
def draw_stage(lib, half):
    cell = lib.new_cell("pump_stage")
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, rotation=3.141592653589793))
    edge = stage_width() / 2

    # deep n-well tub, n-well ring on VOUT, p-well on VIN
    rect(cell, "dnwell", -DNW_X, -DNW_Y, DNW_X, DNW_Y)
    frame(cell, "nwell", (-DNW_X - 0.4, -DNW_Y - 0.4, DNW_X + 0.4, DNW_Y + 0.4),
          (-HOLE_X, -HOLE_Y, HOLE_X, HOLE_Y))
    rect(cell, "hvi", -DNW_X - HVI_MARGIN, -DNW_Y - HVI_MARGIN, DNW_X + HVI_MARGIN,
         DNW_Y + HVI_MARGIN)
    tap_ring(cell, "n", -DNW_X, -DNW_Y, DNW_X, DNW_Y)
    tap_ring(cell, "p", -PTAP_X, -PTAP_Y, PTAP_X, PTAP_Y)

    # VIN: centre bar over the p-well ring
    rect(cell, "met1", -PTAP_X + 0.06, -0.15, PTAP_X - 0.06, 0.15)
    tie(cell, -PTAP_X + 0.205, 0)
    tie(cell, PTAP_X - 0.205, 0)
    via(cell, VIN_X - 0.25, -0.25, VIN_X + 0.25, 0.25, "met1", "met4")
    rect(cell, "met4", -edge, -STRAP_WIDTH / 2, VIN_X + 0.25, STRAP_WIDTH / 2)

    # VOUT: from the n-well ring out to the right edge
    via(cell, DNW_X - 0.45, -0.25, DNW_X + 0.05, 0.25, "li", "met4")
    rect(cell, "met4", DNW_X - 0.45, -STRAP_WIDTH / 2, edge, STRAP_WIDTH / 2)
    return cell


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
def draw_core(lib, stage):
    cell = lib.new_cell("pump_core")
    edge = stage_width() / 2
    column = RESERVOIR_CAP + 2 * PLATE_MARGIN
    pitch = 2 * edge + 2 * PLATE_GAP + column
    centres = [i * pitch for i in range(4)]
    left = -edge - LEFT_MARGIN
    right = centres[-1] + edge
    for x in centres:
        cell.add(gdstk.Reference(stage, (x, 0)))

    for side in (1, -1):
        # rails, taps and the driver n-well
        vss = side * (ROW_Y + RAIL_VSS)
        vdd = side * (ROW_Y + RAIL_VDD)
        rect(cell, "met1", left, vss - RAIL_WIDTH / 2, right, vss + RAIL_WIDTH / 2)
        rect(cell, "met1", left + 2.0, vdd - RAIL_WIDTH / 2, right, vdd + RAIL_WIDTH / 2)
        tap_strip(cell, "p", left + 0.5, vss - 0.205, right - 0.5, vss + 0.205)
        tap_strip(cell, "n", left + 2.5, vdd - 0.205, right - 0.5, vdd + 0.205)
        rect(cell, "nwell", left + 2.0, side * (ROW_Y + 0.5), right, side * (ROW_Y + RAIL_VDD + 0.6))

        # phase lines
        for y in (PH_BOOST_Y, PH_PUMP_Y):
            rect(cell, "met3", left, side * y - PH_WIDTH / 2, right, side * y + PH_WIDTH / 2)

        # supply straps at the left edge
        via(cell, left, vss - RAIL_WIDTH / 2, left + 1.0, vss + RAIL_WIDTH / 2, "met1", "met2")
        via(cell, left + 2.0, vdd - RAIL_WIDTH / 2, left + 3.0, vdd + RAIL_WIDTH / 2, "met1", "met2")

    vss = ROW_Y + RAIL_VSS + RAIL_WIDTH / 2
    vdd = ROW_Y + RAIL_VDD + RAIL_WIDTH / 2
    rect(cell, "met2", left, -vss, left + 1.0, vss)
    rect(cell, "met2", left + 2.0, -vdd, left + 3.0, vdd)

    # stage 1 input from VDD, stage chain, output
    via(cell, left + 2.0, -STRAP_WIDTH / 2, left + 3.0, STRAP_WIDTH / 2, "met2", "met4")
    rect(cell, "met4", left + 2.0, -STRAP_WIDTH / 2, centres[0] - edge, STRAP_WIDTH / 2)
    for x in centres[:-1]:
        rect(cell, "met4", x + edge, -STRAP_WIDTH / 2, x + pitch - edge, STRAP_WIDTH / 2)

    # reservoirs between stages, top plate on the stage output
    for x in centres[:-1]:
        x0 = x + edge + PLATE_GAP
        middle = x0 + column / 2
        for side in (1, -1):
            y0 = CAP_Y + PLATE_MARGIN if side > 0 else -CAP_Y - PLATE_MARGIN - RESERVOIR_CAP
            mim_units(cell, x0 + PLATE_MARGIN, y0, RESERVOIR_CAP, 1)
            vss = side * (ROW_Y + RAIL_VSS)
            plate = side * (CAP_Y + 0.1)
            rect(cell, "met3", x0 + 2.0, min(vss, plate) - 0.25, x0 + 3.0, max(vss, plate) + 0.25)
            via(cell, x0 + 2.25, vss - 0.25, x0 + 2.75, vss + 0.25, "met1", "met3")
        top = CAP_Y + PLATE_MARGIN + TOP_INSET + 0.1
        rect(cell, "met4", middle - STRAP_WIDTH / 2, -top, middle + STRAP_WIDTH / 2, top)

    # ports
    label(cell, "met2", "VSS", left + 0.5, 0)
    label(cell, "met2", "VDD", left + 2.5, ROW_Y)
    label(cell, "met3", "PH0", left + 0.5, PH_BOOST_Y)
    label(cell, "met3", "PH1", left + 0.5, PH_PUMP_Y)
    label(cell, "met3", "PH2", left + 0.5, -PH_PUMP_Y)
    label(cell, "met3", "PH3", left + 0.5, -PH_BOOST_Y)
    label(cell, "met4", "VOUT", right - 0.5, 0)
    return cell


def main():
    lib = gdstk.Library("pump_core")
    half = draw_half(lib)
    stage = draw_stage(lib, half)
    draw_core(lib, stage)
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    target = os.path.join(root, "build", "gds", "pump_core.gds")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    lib.write_gds(target)


if __name__ == "__main__":
    main()
