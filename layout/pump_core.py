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
MLA1N         = (0.65, 0.15, 1)
MLA2N         = (0.42, 0.15, 1)   # weak: the latch powers up with A down
MLB2N         = (2.0,  0.15, 1)   # side B's strong twin of MLA2N
MLA1P         = (2.6,  0.15, 1)
MLA2P         = (2.6,  0.15, 1)
MA1N          = (2.0,  0.15, 4)
MA1M          = (2.0,  0.15, 4)
MA1P          = (2.6,  0.15, 1)
MA1Q          = (2.6,  0.15, 1)
MA2N          = (2.0,  0.15, 2)
MA2P          = (4.0,  0.15, 5)
MA3N          = (2.5,  0.15, 8)
MA3P          = (3.0,  0.15, 8)
MGA1N         = (0.84, 0.15, 1)
MGA1P         = (1.68, 0.15, 1)
MGA2N         = (2.0,  0.15, 2)
MGA2P         = (5.0,  0.15, 2)
MNA           = (5.0,  0.5,  1)
MS            = (5.0,  0.5,  1)
MRA           = (1.0,  0.5,  1)
MPA           = (10.0, 0.5,  5)

LV_ROW_GAP    = 0.75     # diffusion edge to row centre line
LV_PITCH_GAP  = 1.5      # between gate columns in a row
BAR           = 0.3      # met1 bar height

# ----------------------------------------------------------------------------
# Floorplan (um, stage origin at its centre, side A above, B turned 180 deg)
# ----------------------------------------------------------------------------
ROW_Y         = 17.7     # driver row centre line
RAIL_VSS      = -4.0     # rail centres from the row centre line
RAIL_VDD      = 6.5
RAIL_WIDTH    = 0.8
PH_BOOST_Y    = 11.45    # PH0 above, PH3 below
PH_PUMP_Y     = 12.55    # PH2 above, PH1 below
PH_WIDTH      = 0.5
CROSS_Y       = (13.35, 14.05)  # met3 tracks of the latch and plate cross wires
CAP_Y         = 26.0     # bottom plates start here
PUMP_CHAIN_X  = 21.4     # plate driver from the stage's left edge
BOOST_CHAIN_X = 2.9      # boost chain from the boost plate's left edge
STRAP_WIDTH   = 1.0      # met4 from a top plate, and between stages

DNW_X, DNW_Y  = 5.7, 9.0       # deep n-well half sizes
HOLE_X, HOLE_Y = 4.5, 7.8      # p-well opening in the n-well
PTAP_X, PTAP_Y = 4.0, 7.3      # VIN tap ring
HVI_X, HVI_Y  = 19.6, 10.4     # hvi half sizes, over the tub and both PMOS wells
MNA_AT        = (-2.8, 0.5)    # diffusion corners
MRA_AT        = (1.72, 0.6)
MS_AT         = (-0.54, -2.5)  # start-up diode, across the centre line
MPA_AT        = (-15.9, -5.0)
MPA_RING      = (-17.4, -7.31, -10.66, 7.31)   # VOUT n-tap ring round MPA
WELL_MARGIN   = 0.4      # n-well beyond the VOUT ring
GUARD_GAP     = 0.8      # VOUT ring to the VSS guard ring
GUARD_TIES    = (-16.9, -11.9)  # guard ring up to the VSS rail
A_BAR_Y       = 6.2      # MPA source to MNA drain
A_X           = -14.175  # pump node landing, on MPA's middle source strip
GA_AT         = (2.655, 4.5)   # boost node landing
GB_WIRE_Y     = -2.55    # MRA gate to the other side's boost node
VIN_X, VIN_Y  = -3.3, 1.8      # VIN drop into the tub
LEFT_MARGIN   = 4.0      # supply straps left of stage 1


def bar(cell, left, right, y):
    """met1 bar from one strip column to another."""
    rect(cell, "met1", left - 0.115, y, right + 0.115, y + BAR)


def riser(cell, x, y0, y1):
    rect(cell, "met1", x - 0.115, y0, x + 0.115, y1)


# ----------------------------------------------------------------------------
# Driver row
# ----------------------------------------------------------------------------
def column(cell, x, nmos, pmos):
    """NMOS below the row line and PMOS above it, gates joined."""
    n = Device(cell, "nlv", x, ROW_Y - LV_ROW_GAP - nmos[0], *nmos, gate_up=True)
    p = Device(cell, "plv", x, ROW_Y + LV_ROW_GAP, *pmos, gate_up=False)
    rect(cell, "met1", x - GATE_PAD - 0.16, n.gate[1] - 0.16, x - GATE_PAD + 0.16, p.gate[1] + 0.16)
    return n, p


def inverter(cell, x, nmos, pmos):
    n, p = column(cell, x, nmos, pmos)
    n.strap("S", ROW_Y + RAIL_VSS - 0.15)
    p.strap("S", ROW_Y + RAIL_VDD - 0.15)
    drains = n.strap("D", ROW_Y - 0.15) + p.strap("D", ROW_Y - 0.15)
    rect(cell, "met1", min(drains) - 0.115, ROW_Y - 0.15, max(drains) + 0.115, ROW_Y + 0.15)
    centre = x + max(n.span, p.span) / 2
    output = min(drains, key=lambda strip: abs(strip - centre))
    return x - GATE_PAD, max(drains), max(n.span, p.span), output


def phase_drop(cell, x, phase_y):
    via(cell, x - 0.16, ROW_Y - 0.2, x + 0.16, ROW_Y + 0.2, "met1", "met2")
    rect(cell, "met2", x - 0.15, phase_y, x + 0.15, ROW_Y)
    via(cell, x - 0.2, phase_y - 0.2, x + 0.2, phase_y + 0.2, "met2", "met3")


def plate_up(cell, x):
    """Driver output on met3 up into the bottom plate."""
    via(cell, x - 0.25, ROW_Y - 0.25, x + 0.25, ROW_Y + 0.25, "met1", "met3")
    rect(cell, "met3", x - 0.5, ROW_Y - 0.25, x + 0.5, CAP_Y + 0.1)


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
    phase_drop(cell, first, phase_y)
    plate_up(cell, output)


def plate_driver(cell, x, phase_y, pull_down):
    """Latch, NAND and two inverters from a phase line to a bottom plate.

    Returns the gate links of the latch and NAND inputs from the other side
    and this side's latch and plate nodes, as x along the row.
    """
    low = ROW_Y - LV_ROW_GAP
    high = ROW_Y + LV_ROW_GAP
    vss = ROW_Y + RAIL_VSS - 0.15
    vdd = ROW_Y + RAIL_VDD - 0.15

    # latch NOR, phase and the other side's latch node
    # The hold NMOS is strapped the other way round, so its DA strip faces the
    # set NMOS drain and the two join under the gate link between them.
    set_n, set_p = column(cell, x, MLA1N, MLA1P)
    hold_x = x + set_n.span + LV_PITCH_GAP
    hold_n, hold_p = column(cell, hold_x, pull_down, MLA2P)
    set_n.strap("S", vss)
    hold_n.strap("D", vss)
    set_p.strap("S", vdd)
    bar(cell, set_p.columns[1], hold_p.columns[0], high)
    bar(cell, set_n.columns[1], hold_n.columns[0], low - BAR)
    phase_drop(cell, x - GATE_PAD, phase_y)

    # latch node DA across to the NAND
    nand_x = hold_x + hold_n.span + LV_PITCH_GAP
    riser(cell, hold_n.columns[0], low - BAR, ROW_Y + 0.15)
    riser(cell, hold_p.columns[1], ROW_Y - 0.15, high + BAR)
    rect(cell, "met1", hold_n.columns[0] - 0.115, ROW_Y - 0.15, nand_x - GATE_PAD, ROW_Y + 0.15)

    # NAND of DA and the other plate
    da_n, da_p = column(cell, nand_x, MA1N, MA1P)
    other_x = nand_x + max(da_n.span, da_p.span) + LV_PITCH_GAP
    other_n, other_p = column(cell, other_x, MA1M, MA1Q)
    da_p.strap("S", vdd)
    other_p.strap("D", vdd)
    other_n.strap("S", vss)

    # series node in li under the NMOS, where the VSS straps pass over it
    bottom = low - MA1N[0]
    series = list(da_n.columns[0::2]) + list(other_n.columns[1::2])
    for strip in series:
        rect(cell, "li", strip - 0.085, bottom - 0.45, strip + 0.085, bottom)
    rect(cell, "li", min(series) - 0.085, bottom - 0.45, max(series) + 0.085, bottom - 0.28)

    # NAND output: middle NMOS strip up to the PMOS pair, down to the row line
    inverter_x = other_x + max(other_n.span, other_p.span) + LV_PITCH_GAP
    for strip in da_n.columns[1::2]:
        riser(cell, strip, low, high + BAR)
    bar(cell, da_p.columns[1], other_p.columns[0], high)
    riser(cell, other_p.columns[0], ROW_Y - 0.15, high + BAR)
    rect(cell, "met1", other_p.columns[0] - 0.115, ROW_Y - 0.15, inverter_x - GATE_PAD,
         ROW_Y + 0.15)

    # plate inverters
    link, right, span, _ = inverter(cell, inverter_x, MA2N, MA2P)
    last_x = inverter_x + span + LV_PITCH_GAP
    link, _, _, output = inverter(cell, last_x, MA3N, MA3P)
    rect(cell, "met1", right, ROW_Y - 0.15, link, ROW_Y + 0.15)
    plate_up(cell, output)
    return hold_x - GATE_PAD, nand_x - GATE_PAD, other_x - GATE_PAD, output


def cross(cell, start, node, track, landing=True):
    """From a gate link in this row to the other side's node at -node.

    Down on met2, along the other side's channel on met3, and down again to its row.
    """
    end = -node
    via(cell, start - 0.16, ROW_Y - 0.2, start + 0.16, ROW_Y + 0.2, "met1", "met2")
    path(cell, "met2", [(start, ROW_Y), (start, -track)])
    for x in (start, end):
        via(cell, x - 0.2, -track - 0.2, x + 0.2, -track + 0.2, "met2", "met3")
    path(cell, "met3", [(start, -track), (end, -track)])
    path(cell, "met2", [(end, -track), (end, -ROW_Y)])
    if landing:
        via(cell, end - 0.16, -ROW_Y - 0.2, end + 0.16, -ROW_Y + 0.2, "met1", "met2")


# ----------------------------------------------------------------------------
# Stage width
# ----------------------------------------------------------------------------
def stage_width():
    return (2 * PUMP_CAP + CAP_GAP + 2 * PLATE_MARGIN + PLATE_GAP
            + BOOST_CAP + 2 * PLATE_MARGIN)


# ----------------------------------------------------------------------------
# Half stage (side A, or side B before it is turned)
# ----------------------------------------------------------------------------
def draw_half(lib, name, pull_down):
    cell = lib.new_cell(name)
    left = -stage_width() / 2
    bottom = CAP_Y + PLATE_MARGIN

    # pump and boost caps
    width = mim_units(cell, left + PLATE_MARGIN, bottom, PUMP_CAP, PUMP_CAP, 2) + 2 * PLATE_MARGIN
    boost_left = left + width + PLATE_GAP
    mim_units(cell, boost_left + PLATE_MARGIN, bottom, BOOST_CAP, BOOST_CAP, 1)

    # drivers
    hold, nand, other, plate = plate_driver(cell, left + PUMP_CHAIN_X, PH_PUMP_Y, pull_down)
    chain(cell, boost_left + BOOST_CHAIN_X, [(MGA1N, MGA1P), (MGA2N, MGA2P)], PH_BOOST_Y)

    # latch and plate cross wires to the other side
    cross(cell, hold, nand, CROSS_Y[0])
    cross(cell, other, plate, CROSS_Y[1], landing=False)

    # pump node A down to MPA
    ay = A_BAR_Y + BAR / 2
    rect(cell, "met4", A_X - STRAP_WIDTH / 2, ay - 0.25, A_X + STRAP_WIDTH / 2,
         bottom + TOP_INSET + 0.1)
    via(cell, A_X - 0.25, ay - 0.25, A_X + 0.25, ay + 0.25, "met1", "met4")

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

    # transfer PMOS in its own n-well on VOUT, source on A
    x0, y0, x1, y1 = MPA_RING
    ring_x = x0 + 0.205
    rect(cell, "nwell", x0 - WELL_MARGIN, y0 - WELL_MARGIN, x1 + WELL_MARGIN, y1 + WELL_MARGIN)
    tap_ring(cell, "n", *MPA_RING)
    mpa = Device(cell, "phv", *MPA_AT, *MPA, gate_up=False)
    mpa.strap("S", A_BAR_Y)
    drains = mpa.strap("D", MPA_AT[1] - 1.1)
    rect(cell, "met1", ring_x - 0.145, MPA_AT[1] - 1.1, min(drains), MPA_AT[1] - 0.8)
    tie(cell, ring_x, MPA_AT[1] - 0.95)
    via(cell, ring_x - 0.25, -0.25, ring_x + 0.25, 0.25, "li", "met4")

    # VSS guard ring between the PMOS well and the tub
    guard = (x0 - GUARD_GAP - 0.41, y0 - GUARD_GAP - 0.41, x1 + GUARD_GAP + 0.41,
             y1 + GUARD_GAP + 0.41)
    tap_ring(cell, "p", *guard)
    guard_y = guard[3] - 0.205
    for x in GUARD_TIES:
        tie(cell, x, guard_y)
        rect(cell, "met1", x - 0.15, guard_y - 0.145, x + 0.15, ROW_Y + RAIL_VSS)

    # precharge NMOS, drain on A, source on VIN
    mna = Device(cell, "nhv", *MNA_AT, *MNA, gate_up=True)
    mna.strap("S", -0.15)
    mna.strap("D", A_BAR_Y)
    rect(cell, "met1", mpa.columns[0] - 0.115, A_BAR_Y, mna.columns[1] + 0.115, A_BAR_Y + BAR)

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
    px, py = mpa.gate
    via(cell, px - 0.2, -ay - 0.2, px + 0.2, -ay + 0.2, "met2", "met3")
    path(cell, "met2", [(px, py), (px, -ay)])
    path(cell, "met3", [(px, -ay), (-A_X, -ay)])
    path(cell, "met2", [mra.gate, (mra.gate[0], GB_WIRE_Y), (-restore[0], GB_WIRE_Y)])
    return cell


# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------
def draw_stage(lib, side_a, side_b):
    cell = lib.new_cell("pump_stage")
    cell.add(gdstk.Reference(side_a))
    cell.add(gdstk.Reference(side_b, rotation=3.141592653589793))
    edge = stage_width() / 2

    # deep n-well tub on VIN, n-well ring and p-well opening
    rect(cell, "dnwell", -DNW_X, -DNW_Y, DNW_X, DNW_Y)
    frame(cell, "nwell", (-DNW_X - 0.4, -DNW_Y - 0.4, DNW_X + 0.4, DNW_Y + 0.4),
          (-HOLE_X, -HOLE_Y, HOLE_X, HOLE_Y))
    tap_ring(cell, "n", -DNW_X, -DNW_Y, DNW_X, DNW_Y)
    tap_ring(cell, "p", -PTAP_X, -PTAP_Y, PTAP_X, PTAP_Y)
    rect(cell, "hvi", -HVI_X, -HVI_Y, HVI_X, HVI_Y)

    # start-up diode, gate tied to its source in li
    startup = Device(cell, "nhv", *MS_AT, *MS, gate_up=True)
    source, drain = startup.columns
    rect(cell, "li", source - 0.085, MS_AT[1] + MS[0], source + 0.085, startup.gate[1])

    # VIN: centre bar over both rings, broken at the diode's drain, strap in from the left edge
    rect(cell, "met1", -DNW_X + 0.06, -0.15, source + 0.115, 0.15)
    rect(cell, "met1", drain + 0.45, -0.15, DNW_X - 0.06, 0.15)
    for x in (-DNW_X + 0.205, -PTAP_X + 0.205, PTAP_X - 0.205, DNW_X - 0.205):
        tie(cell, x, 0)
    rect(cell, "met1", VIN_X - 0.15, 0, VIN_X + 0.15, VIN_Y)
    via(cell, VIN_X - 0.25, VIN_Y - 0.25, VIN_X + 0.25, VIN_Y + 0.25, "met1", "met4")
    rect(cell, "met4", -edge, VIN_Y - STRAP_WIDTH / 2, VIN_X + 0.25, VIN_Y + STRAP_WIDTH / 2)
    rect(cell, "met4", -edge, -STRAP_WIDTH / 2, -edge + STRAP_WIDTH, VIN_Y + STRAP_WIDTH / 2)

    # VOUT: over both PMOS rings and the diode's drain out to the right edge
    ring_x = MPA_RING[0] + 0.205
    rect(cell, "met4", ring_x - 0.25, -STRAP_WIDTH / 2, edge, STRAP_WIDTH / 2)
    via(cell, drain - 0.25, -0.25, drain + 0.25, 0.25, "met1", "met4")
    return cell


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
def draw_core(lib, stage):
    cell = lib.new_cell("pump_core")
    edge = stage_width() / 2
    column_width = RESERVOIR_CAP + 2 * PLATE_MARGIN
    pitch = 2 * edge + 2 * PLATE_GAP + column_width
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
        middle = x0 + column_width / 2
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
    label(cell, "met3", "PH2", left + 0.5, PH_PUMP_Y)
    label(cell, "met3", "PH1", left + 0.5, -PH_PUMP_Y)
    label(cell, "met3", "PH3", left + 0.5, -PH_BOOST_Y)
    label(cell, "met4", "VOUT", right - 0.5, 0)
    return cell


def main():
    lib = gdstk.Library("pump_core")
    side_a = draw_half(lib, "pump_half_a", MLA2N)
    side_b = draw_half(lib, "pump_half_b", MLB2N)
    stage = draw_stage(lib, side_a, side_b)
    draw_core(lib, stage)
    write(lib)


if __name__ == "__main__":
    main()
