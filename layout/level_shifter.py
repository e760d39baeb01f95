# ----------------------------------------------------------------------------
# level_shifter.py - draws the VDD-to-VOUT level shifter as GDS
# ----------------------------------------------------------------------------
import math

import gdstk

from shapes import SD, Device, label, path, rect, tap_ring, tap_strip, tie, via, write

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------
# width per finger, length, fingers
MNO           = (5.0,  0.5,  2)
MPO           = (0.42, 4.0,  1)
MIN           = (0.42, 4.0,  1)
MIP           = (1.0,  0.15, 1)

# ----------------------------------------------------------------------------
# Floorplan (um, mirror axis at x = 0, left half on OUT, right half on OUTB)
# ----------------------------------------------------------------------------
DRAIN_X       = 1.6      # OUT and OUTB drain lines from the axis
NMOS_Y        = 0.0      # pull-down diffusion bottom
PMOS_Y        = 9.6      # load diffusion bottom
CROSS_Y       = (8.4, 7.8)   # met2 cross wires: to OUTB, to OUT

PTAP          = (4.0, -1.5, 6.3)     # VSS ring: half width, bottom, top
NTAP          = (7.7, 7.9, 11.1)     # VOUT ring: half width, bottom, top
NWELL_MARGIN  = 0.4      # VOUT n-well beyond its ring
HVI_MARGIN    = 0.6      # hvi beyond the n-well and the VSS ring

ROW_Y         = -6.2     # inverter drains
LV_ROW_GAP    = 0.75     # diffusion edge to the row line
RAIL_VSS      = 2.2      # rail centres from the row line
RAIL_VDD      = -2.8
RAIL_WIDTH    = 0.8
RAIL_HALF     = 3.6      # inverter rails and n-well from the axis

WIRE          = 0.3


def pad(cell, x, y):
    via(cell, x - 0.16, y - 0.16, x + 0.16, y + 0.16, "met1", "met2")


# ----------------------------------------------------------------------------
# Half (left side, mirrored for the right)
# ----------------------------------------------------------------------------
def draw_half(lib):
    cell = lib.new_cell("shifter_half")
    ring_vss = PTAP[1] + 0.205
    ring_vout = NTAP[2] - 0.205

    # pull-down, drain strip on the drain line
    nmos_x = -DRAIN_X - (MNO[1] + 1.5 * SD)
    nmos = Device(cell, "nhv", nmos_x, NMOS_Y, *MNO, gate_up=True)
    nmos.strap("S", ring_vss - 0.15)

    # load, drain strip on the drain line, source up to the VOUT ring
    pmos_x = -DRAIN_X - (MPO[1] + 1.5 * SD)
    pmos = Device(cell, "phv", pmos_x, PMOS_Y, *MPO, gate_up=False)
    pmos.strap("S", ring_vout - 0.15)
    return cell, nmos, pmos


# ----------------------------------------------------------------------------
# Input inverter (VDD domain)
# ----------------------------------------------------------------------------
def draw_inverter(cell, x):
    n = Device(cell, "nlv", x, ROW_Y + LV_ROW_GAP, *MIN, gate_up=False)
    p = Device(cell, "plv", x, ROW_Y - LV_ROW_GAP - MIP[0], *MIP, gate_up=True)
    n.strap("S", ROW_Y + RAIL_VSS - 0.15)
    p.strap("S", ROW_Y + RAIL_VDD - 0.15)
    drains = n.strap("D", ROW_Y - 0.15) + p.strap("D", ROW_Y - 0.15)
    rect(cell, "met1", n.gate[0] - 0.16, p.gate[1] - 0.16, n.gate[0] + 0.16, n.gate[1] + 0.16)
    rect(cell, "met1", min(drains) - 0.115, ROW_Y - 0.15, max(drains) + 0.115, ROW_Y + 0.15)

    # rails, taps and the VDD n-well
    vss = ROW_Y + RAIL_VSS
    vdd = ROW_Y + RAIL_VDD
    rect(cell, "met1", -RAIL_HALF, vss - RAIL_WIDTH / 2, RAIL_HALF, vss + RAIL_WIDTH / 2)
    rect(cell, "met1", -RAIL_HALF, vdd - RAIL_WIDTH / 2, RAIL_HALF, vdd + RAIL_WIDTH / 2)
    tap_strip(cell, "p", -RAIL_HALF + 0.3, vss - 0.205, RAIL_HALF - 0.3, vss + 0.205)
    tap_strip(cell, "n", -RAIL_HALF + 0.3, vdd - 0.205, RAIL_HALF - 0.3, vdd + 0.205)
    rect(cell, "nwell", -RAIL_HALF, vdd - 0.6, RAIL_HALF, ROW_Y - 0.4)
    return n.gate[0], max(drains)


# ----------------------------------------------------------------------------
# Shifter
# ----------------------------------------------------------------------------
def draw_shifter(lib, half, nmos, pmos):
    cell = lib.new_cell("level_shifter")
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))

    # VSS ring round both pull-downs, VOUT ring and n-well round both loads
    tap_ring(cell, "p", -PTAP[0], PTAP[1], PTAP[0], PTAP[2])
    tap_ring(cell, "n", -NTAP[0], NTAP[1], NTAP[0], NTAP[2])
    well = (-NTAP[0] - NWELL_MARGIN, NTAP[1] - NWELL_MARGIN,
            NTAP[0] + NWELL_MARGIN, NTAP[2] + NWELL_MARGIN)
    rect(cell, "nwell", *well)
    rect(cell, "hvi", well[0] - HVI_MARGIN, PTAP[1] - HVI_MARGIN,
         well[2] + HVI_MARGIN, well[3] + HVI_MARGIN)

    # VSS bar on the ring's lower side, VOUT bar on the ring's upper side
    ring_vss = PTAP[1] + 0.205
    ring_vout = NTAP[2] - 0.205
    rect(cell, "met1", -PTAP[0] + 0.06, ring_vss - 0.15, PTAP[0] - 0.06, ring_vss + 0.15)
    rect(cell, "met1", -NTAP[0] + 0.06, ring_vout - 0.15, NTAP[0] - 0.06, ring_vout + 0.15)
    for x in (-3.2, -0.4, 0.4, 3.2):
        tie(cell, x, ring_vss)
    for x in (-7.0, -4.0, -0.5, 0.5, 4.0, 7.0):
        tie(cell, x, ring_vout)

    # OUT and OUTB drain lines
    nmos_drain = nmos.columns[1]
    pmos_drain = pmos.columns[1]
    top = PMOS_Y + MPO[0] / 2
    bottom = NMOS_Y + MNO[0] / 2
    for side in (-1, 1):
        rect(cell, "met1", side * nmos_drain - 0.115, bottom, side * nmos_drain + 0.115, top)

    # cross-coupled gates: each load's gate to the other side's drain line
    gate_x, gate_y = pmos.gate
    for side, y in zip((1, -1), CROSS_Y):
        pad(cell, side * gate_x, gate_y)
        pad(cell, -side * pmos_drain, y)
        path(cell, "met2", [(side * gate_x, gate_y), (side * gate_x, y), (-side * pmos_drain, y)],
             WIRE)

    # inverter below the 5 V devices, its gate on the IN line
    pull_x, pull_y = nmos.gate
    gate, right = draw_inverter(cell, pull_x + 0.5)
    rect(cell, "met1", -0.4, ROW_Y + RAIL_VSS, 0.4, ring_vss)

    # IN to the inverter and the OUT pull-down, INB to the OUTB pull-down
    pad(cell, pull_x, ROW_Y)
    pad(cell, pull_x, pull_y)
    path(cell, "met2", [(pull_x, ROW_Y), (pull_x, pull_y)], WIRE)
    rect(cell, "met1", right, ROW_Y - 0.15, -pull_x + 0.16, ROW_Y + 0.15)
    pad(cell, -pull_x, ROW_Y)
    pad(cell, -pull_x, pull_y)
    path(cell, "met2", [(-pull_x, ROW_Y), (-pull_x, pull_y)], WIRE)

    # ports
    label(cell, "met2", "IN", pull_x, ROW_Y + 1.0)
    label(cell, "met1", "OUT", nmos_drain, (NTAP[1] + PTAP[2]) / 2)
    label(cell, "met1", "VOUT", 0, ring_vout)
    label(cell, "met1", "VDD", 0, ROW_Y + RAIL_VDD)
    label(cell, "met1", "VSS", 0, ROW_Y + RAIL_VSS)
    return cell


def main():
    lib = gdstk.Library("level_shifter")
    half, nmos, pmos = draw_half(lib)
    draw_shifter(lib, half, nmos, pmos)
    write(lib)


if __name__ == "__main__":
    main()
