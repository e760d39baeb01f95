# ----------------------------------------------------------------------------
# pump_core.py - draws the four-stage pump core as GDS
# ----------------------------------------------------------------------------
import gdstk

from shapes import (CAP_GAP, GATE_PAD, PLATE_MARGIN, TOP_INSET, Device, frame, label, mim_units,
                    path, rect, tap_ring, tap_strip, tie, via, write)

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------
PUMP_CAP      = 24.3     # pump cap unit side, two units a side
BOOST_CAP     = 17.0     # boost cap side
RESERVOIR_CAP = 22.4     # reservoir unit side, two units a node
PLATE_GAP     = 1.4      # bottom plate to unrelated met3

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
# Stage width
# ----------------------------------------------------------------------------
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
    width = mim_units(cell, left + PLATE_MARGIN, bottom, PUMP_CAP, PUMP_CAP, 2) + 2 * PLATE_MARGIN
    boost_left = left + width + PLATE_GAP
    mim_units(cell, boost_left + PLATE_MARGIN, bottom, BOOST_CAP, BOOST_CAP, 1)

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
            mim_units(cell, x0 + PLATE_MARGIN, y0, RESERVOIR_CAP, RESERVOIR_CAP, 1)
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
    write(lib)


if __name__ == "__main__":
    main()
