# ----------------------------------------------------------------------------
# comparator.py - draws the StrongARM comparator as GDS
# ----------------------------------------------------------------------------
import math
import os

import gdstk

from shapes import Device, cut_array, label, path, rect, via, write

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------
# width, length
TAIL_HALF     = (1.5, 0.15)   # two halves of XMT, two fingers each
INPUT_HALF    = (5.0, 1.0)    # two halves each of XM1 and XM2, and the dummies
LATCH_N       = (3.0, 0.15)
LATCH_P       = (2.0, 0.15)
PRECHARGE     = (0.5, 0.15)

INNER         = 0.6      # inner source/drain column of the centre devices
DUMMY_PITCH   = 1.85     # dummy to input half, left edges
TAP_X         = (-5.2, -4.79)   # p+ strip beside the input quad

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref",
                       "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1",
             "sky130_fd_sc_hd__and2b_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"]
ROW_HEIGHT    = 2.72

# ----------------------------------------------------------------------------
# Floorplan (um, x = 0 on the mirror axis, left half drawn)
# ----------------------------------------------------------------------------
VSS_RAIL      = 0.0
TAIL_Y        = 1.0      # diffusion bottoms
TAIL_BAR_Y    = 2.9
INP_Y         = 3.6      # INP and INN runs under the quad
INN_Y         = 4.2
QUAD_LOW_Y    = 5.2
QUAD_HIGH_Y   = 13.5
DN_CROSS_Y    = 11.2     # DN run between the quad rows
DP_CROSS_Y    = 12.5     # DP run between the quad rows
TAIL_HOP_Y    = 19.5
DP_JOG_Y      = 20.2
LATCH_N_Y     = 20.9
XN_CROSS_Y    = 24.95    # XN run between the latch rows
XP_CROSS_Y    = 25.95    # XP run between the latch rows
LATCH_P_Y     = 27.0
STRAP_Y       = 28.15
ROW_Y         = 29.85    # VPWR of the flipped cell row

INP_X         = 5.6      # INP left, INN right
TAIL_X        = 6.2
CLK_X         = 6.8
VSS_X         = 7.3
EDGE_X        = 7.5

M1            = 0.23     # met1 wire width
M2            = 0.2      # met2 wire width
M3            = 0.3      # met3 wire width


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def stack(cell, x, y, bottom, top, half=0.2):
    via(cell, x - half, y - half, x + half, y + half, bottom, top)


def jump(cell, x, y):
    """met1 to met2 at one point."""
    stack(cell, x, y, "met1", "met2", 0.16)


def pin(cell, x, y, top="met1"):
    """One mcon on a kit cell's li pin, and pads up to top."""
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    if top != "met1":
        half = 0.16 if top == "met2" else 0.2
        stack(cell, x, y, "met1", top, half)


def wire(cell, layer, points):
    width = {"met1": M1, "met2": M2, "met3": M3}[layer]
    path(cell, layer, points, width)


def tap_column(cell, x0, y0, x1, y1):
    """Vertical p+ tap with li over it, standing on the VSS rail's tap."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cx = (x0 + x1) / 2
    cut_array(cell, "licon", cx - 0.085, y0 + 0.5, cx + 0.085, y1 - 0.12, 0.17, 0.17)
    rect(cell, "li", cx - 0.125, y0, cx + 0.125, y1 - 0.04)


# ----------------------------------------------------------------------------
# Input quad
# ----------------------------------------------------------------------------
def dummy(cell, x, y, gate_up):
    """A dummy half with gate, source and drain tied in li to the tap column."""
    width, length = INPUT_HALF
    dev = Device(cell, "nlv", x, y, width, length, 1, gate_up)
    left, right = dev.columns[0] - x, dev.columns[1] - x
    dev.box("li", left - 0.085, -0.4, right + 0.085, -0.23)
    dev.box("li", right - 0.085, -0.4, right + 0.085, 0.0)
    dev.box("li", left - 0.085, -0.4, left + 0.085, 0.0)
    dev.box("li", left - 0.085, width, left + 0.085, width + 0.3)
    gate_y = dev.gate[1]
    rect(cell, "li", TAP_X[0] + 0.1, gate_y - 0.085, dev.gate[0], gate_y + 0.085)
    return dev


def quad_half(cell):
    width, length = INPUT_HALF
    span = length + 0.58
    x = -INNER - span + 0.145
    low = Device(cell, "nlv", x, QUAD_LOW_Y, width, length, 1, gate_up=False)
    high = Device(cell, "nlv", x, QUAD_HIGH_Y, width, length, 1, gate_up=True)
    for y in (QUAD_LOW_Y, QUAD_HIGH_Y):
        dummy(cell, x - DUMMY_PITCH, y, y == QUAD_HIGH_Y)
        rect(cell, "nsdm", x - DUMMY_PITCH + 1.0, y - 0.125, x + 0.5, y + width + 0.125)
    tap_column(cell, TAP_X[0], VSS_RAIL, TAP_X[1], LATCH_N_Y + 3.0)
    outer, inner = low.columns

    # bottom half (XM2 on this side): source in to TAIL, drain out to DN
    wire(cell, "met1", [(inner, QUAD_LOW_Y + 0.5), (inner, TAIL_BAR_Y)])

    # top half (XM1 on this side): drain in to DP, source out to TAIL
    wire(cell, "met1", [(inner, QUAD_HIGH_Y + 2.5), (inner, LATCH_N_Y + 0.5)])
    wire(cell, "met1", [(outer, QUAD_HIGH_Y + 0.5), (outer, TAIL_HOP_Y), (-TAIL_X, TAIL_HOP_Y)])
    jump(cell, -TAIL_X, TAIL_HOP_Y)
    wire(cell, "met2", [(-TAIL_X, TAIL_HOP_Y), (-TAIL_X, TAIL_BAR_Y)])
    jump(cell, -TAIL_X, TAIL_BAR_Y)

    # DP towards its precharge device
    jump(cell, inner, DP_JOG_Y)


# ----------------------------------------------------------------------------
# Half of the comparator
# ----------------------------------------------------------------------------
def draw_half(lib, kit):
    cell = lib.new_cell("comparator_half")

    # tail half, drain between the two sources
    width, length = TAIL_HALF
    tail = Device(cell, "nlv", -INNER - 1.025, TAIL_Y, width, length, 2, gate_up=False)
    source, drain, inner_source = tail.columns
    for column in (source, inner_source):
        wire(cell, "met1", [(column, TAIL_Y + 0.5), (column, VSS_RAIL)])
    wire(cell, "met1", [(drain, TAIL_Y + 1.0), (drain, TAIL_BAR_Y)])
    jump(cell, *tail.gate)

    quad_half(cell)

    # latch NMOS (XM3 here): source on DP from below, drain up as XP
    width, length = LATCH_N
    latch_n = Device(cell, "nlv", -INNER - 0.585, LATCH_N_Y, width, length, 1, gate_up=True)
    xp_column, dp_column = latch_n.columns
    gate_x = latch_n.gate[0]

    # latch PMOS (XM5), XP precharge (XM7) and DP precharge (XM9)
    width, length = LATCH_P
    latch_p = Device(cell, "plv", -INNER - 0.585, LATCH_P_Y, width, length, 1, gate_up=False)
    width, length = PRECHARGE
    pre_y = LATCH_P_Y + 0.3    # gate pads clear of the latch PMOS gate pad
    pre_x = Device(cell, "plv", -INNER - 1.985, pre_y, width, length, 1, gate_up=False)
    pre_d = Device(cell, "plv", -INNER - 3.545, pre_y, width, length, 1, gate_up=False)
    rect(cell, "psdm", pre_x.x + 0.5, pre_y - 0.125, latch_p.x, pre_y + 0.625)
    vdd = ROW_Y
    for column in (latch_p.columns[1], pre_x.columns[0], pre_d.columns[1]):
        wire(cell, "met1", [(column, LATCH_P_Y + 0.3), (column, vdd)])

    # XP: latch drains and the XP precharge drain, strap, up to the first inverter
    wire(cell, "met1", [(xp_column, LATCH_N_Y + 2.5), (xp_column, LATCH_P_Y + 0.5)])
    jump(cell, gate_x, latch_n.gate[1])
    jump(cell, gate_x, latch_p.gate[1])
    wire(cell, "met2", [(gate_x, latch_n.gate[1]), (gate_x, latch_p.gate[1])])
    wire(cell, "met1", [(pre_x.columns[1], LATCH_P_Y + 0.3), (pre_x.columns[1], STRAP_Y)])
    inverter_a = -1.865
    riser = (pre_x.columns[1] + xp_column) / 2
    rect(cell, "met1", pre_x.columns[1] - 0.115, STRAP_Y - 0.15, xp_column + 0.115, STRAP_Y + 0.15)
    jump(cell, riser, STRAP_Y)
    wire(cell, "met2", [(riser, STRAP_Y), (riser, ROW_Y + 0.8), (inverter_a, ROW_Y + 0.8),
                        (inverter_a, ROW_Y + 1.525)])

    # DP: jog out to the DP precharge drain
    dp_out = pre_d.columns[0]
    wire(cell, "met2", [(dp_column, DP_JOG_Y), (dp_out, DP_JOG_Y)])
    jump(cell, dp_out, DP_JOG_Y)
    wire(cell, "met1", [(dp_out, DP_JOG_Y), (dp_out, LATCH_P_Y + 0.3)])

    # CLK: tail gate from the bottom run, precharge gates from the side
    jump(cell, *pre_x.gate)
    jump(cell, *pre_d.gate)
    clk_y = pre_x.gate[1]
    wire(cell, "met2", [(-CLK_X, tail.gate[1]), (-CLK_X, clk_y), (pre_x.gate[0], clk_y)])

    # n-well over the PMOS row
    rect(cell, "nwell", -4.5, LATCH_P_Y - 0.3, 0, ROW_Y + 0.5)

    # cells, turned so that VPWR is at the bottom and the signal runs outwards
    top = ROW_Y + ROW_HEIGHT
    for name, right in (("sky130_fd_sc_hd__inv_1", -1.38), ("sky130_fd_sc_hd__inv_1", -2.76),
                        ("sky130_fd_sc_hd__nand2_1", -4.14),
                        ("sky130_fd_sc_hd__tapvpwrvgnd_1", -5.52)):
        cell.add(gdstk.Reference(kit[name], (right, top), rotation=math.pi))

    # XP into the first inverter, XPB on to the second
    pin(cell, inverter_a, ROW_Y + 1.525, "met2")
    pin(cell, -2.265, ROW_Y + 0.75)
    pin(cell, -2.265, ROW_Y + 2.15, "met2")
    pin(cell, -3.245, ROW_Y + 1.525)
    wire(cell, "met1", [(-2.265, ROW_Y + 0.75), (-3.245, ROW_Y + 0.75), (-3.245, ROW_Y + 1.525)])

    # XPS round the outside into the set-reset latch
    pin(cell, -3.645, ROW_Y + 2.15)
    pin(cell, -5.2475, ROW_Y + 1.52)
    wire(cell, "met1", [(-3.645, ROW_Y + 2.15), (-5.7, ROW_Y + 2.15), (-5.7, ROW_Y + 1.52),
                        (-5.2475, ROW_Y + 1.52)])
    return cell


# ----------------------------------------------------------------------------
# Crossovers
# ----------------------------------------------------------------------------
def drain_cross(cell):
    """DP and DN between the quad rows, each an L of equal met1 and met2.

    DP comes down from the upper left drain and DN from the upper right one.
    Each turns across the axis on its own met2 run, 1.3 um from the other,
    and drops onto the far lower drain, so the two cross only once, at right
    angles, where DP passes over the DN feeder.
    """
    width = INPUT_HALF[0]
    outer = INNER + 1.29
    top = QUAD_HIGH_Y + 0.5
    bottom = QUAD_LOW_Y + width - 0.5
    for sign, run in ((-1, DP_CROSS_Y), (1, DN_CROSS_Y)):
        wire(cell, "met1", [(sign * INNER, top), (sign * INNER, run)])
        jump(cell, sign * INNER, run)
        wire(cell, "met2", [(sign * INNER, run), (-sign * outer, run)])
        jump(cell, -sign * outer, run)
        wire(cell, "met1", [(-sign * outer, run), (-sign * outer, bottom)])


def latch_cross(cell):
    """XP and XN between the latch rows, one met2 run each.

    Each run joins the drain column on its own side to the gate line on the
    other, so XP crosses the XN column once and XN the XP column once, both at
    right angles on the same layers.
    """
    column = INNER + 0.44
    gate = INNER + 1.085
    for sign, run in ((-1, XP_CROSS_Y), (1, XN_CROSS_Y)):
        jump(cell, sign * column, run)
        wire(cell, "met2", [(sign * column, run), (-sign * gate, run)])


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------
def draw_top(lib, half, kit):
    cell = lib.new_cell("comparator")
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))
    top = ROW_Y + ROW_HEIGHT

    # rails, substrate tap and the outer VSS straps
    rect(cell, "met1", -EDGE_X, VSS_RAIL - 0.24, EDGE_X, VSS_RAIL + 0.24)
    rect(cell, "tap", -EDGE_X + 0.3, VSS_RAIL - 0.205, EDGE_X - 0.3, VSS_RAIL + 0.205)
    rect(cell, "psdm", -EDGE_X + 0.175, VSS_RAIL - 0.33, EDGE_X - 0.175, VSS_RAIL + 0.33)
    cut_array(cell, "licon", -EDGE_X + 0.42, -0.085, EDGE_X - 0.42, 0.085, 0.17, 0.17)
    cut_array(cell, "mcon", -EDGE_X + 0.42, -0.085, EDGE_X - 0.42, 0.085, 0.17, 0.19)
    rect(cell, "li", -EDGE_X + 0.34, -0.085, EDGE_X - 0.34, 0.085)
    rect(cell, "met1", -EDGE_X, top - 0.24, EDGE_X, top + 0.24)
    for side in (-1, 1):
        rect(cell, "met1", side * VSS_X - 0.2, VSS_RAIL, side * VSS_X + 0.2, top)

    # TAIL bar, CLK run under the tail
    rect(cell, "met1", -TAIL_X - 0.16, TAIL_BAR_Y - 0.15, TAIL_X + 0.16, TAIL_BAR_Y + 0.15)
    clk_y = TAIL_Y - 0.365
    rect(cell, "met2", -CLK_X - M2 / 2, clk_y - M2 / 2, CLK_X + M2 / 2, clk_y + M2 / 2)

    # INP to the high left and low right halves, INN the other way
    high_gate = QUAD_HIGH_Y + INPUT_HALF[0] + 0.365
    low_gate = QUAD_LOW_Y - 0.365
    gate_x = 2.535
    for side, run in ((-1, INP_Y), (1, INN_Y)):
        jump(cell, side * gate_x, high_gate)
        wire(cell, "met2", [(side * gate_x, high_gate), (side * INP_X, high_gate),
                            (side * INP_X, run), (-side * gate_x, run)])
        jump(cell, -side * gate_x, run)
        wire(cell, "met1", [(-side * gate_x, run), (-side * gate_x, low_gate)])

    # DP and DN, XP and XN
    drain_cross(cell)
    latch_cross(cell)

    # and2b between the halves, VPWR at the bottom
    cell.add(gdstk.Reference(kit["sky130_fd_sc_hd__and2b_1"], (-1.38, top), x_reflection=True))
    pin(cell, -1.085, ROW_Y + 1.87, "met2")
    wire(cell, "met2", [(-2.265, ROW_Y + 2.1), (-1.085, ROW_Y + 2.1), (-1.085, ROW_Y + 1.87)])
    pin(cell, 0.45, ROW_Y + 0.92, "met2")
    wire(cell, "met2", [(2.265, ROW_Y + 2.1), (0.45, ROW_Y + 2.1), (0.45, ROW_Y + 0.92)])
    pin(cell, 1.12, ROW_Y + 0.82)

    # set-reset latch: ABOVE left to right on met3, QB right to left
    pin(cell, -4.84, ROW_Y + 0.6, "met3")
    pin(cell, 4.4025, ROW_Y + 1.53, "met3")
    wire(cell, "met3", [(-4.84, ROW_Y + 0.6), (4.4025, ROW_Y + 0.6), (4.4025, ROW_Y + 1.53)])
    pin(cell, 4.9, ROW_Y + 0.9, "met2")
    wire(cell, "met2", [(4.9, ROW_Y + 0.9), (4.9, ROW_Y + 2.25)])
    stack(cell, 4.9, ROW_Y + 2.25, "met2", "met3")
    pin(cell, -4.4025, ROW_Y + 1.53, "met3")
    wire(cell, "met3", [(4.9, ROW_Y + 2.25), (-4.4025, ROW_Y + 2.25), (-4.4025, ROW_Y + 1.53)])

    # ports and the nets that the benches probe
    label(cell, "met1", "VSS", 0, VSS_RAIL)
    label(cell, "met1", "VDD", 0, ROW_Y)
    label(cell, "met2", "CLK", 0, clk_y)
    label(cell, "met2", "INP", -INP_X, (INP_Y + high_gate) / 2)
    label(cell, "met2", "INN", INP_X, (INN_Y + high_gate) / 2)
    label(cell, "met3", "ABOVE", 0, ROW_Y + 0.6)
    label(cell, "met1", "BELOW", 1.12, ROW_Y + 0.82)
    label(cell, "met1", "DP", -INNER, QUAD_HIGH_Y + 1.5)
    label(cell, "met1", "DN", INNER, QUAD_HIGH_Y + 1.5)
    label(cell, "met1", "XP", -(INNER + 0.44), LATCH_N_Y + 1.5)
    label(cell, "met1", "XN", INNER + 0.44, LATCH_N_Y + 1.5)
    return cell


def main():
    lib = gdstk.Library("comparator")
    kit = {}
    for name, raw in gdstk.read_rawcells(KIT_GDS).items():
        if name in KIT_CELLS:
            kit[name] = raw
            lib.add(raw)
    half = draw_half(lib, kit)
    draw_top(lib, half, kit)
    write(lib)


if __name__ == "__main__":
    main()
