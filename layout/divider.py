# ----------------------------------------------------------------------------
# divider.py - draws the VOUT/5 divider as GDS
# ----------------------------------------------------------------------------
import gdstk

from shapes import (CAP_GAP, PLATE_MARGIN, TOP_INSET, label, mim_units, rect, tap_ring, tie,
                    via, write)

# ----------------------------------------------------------------------------
# Resistor units (um)
# ----------------------------------------------------------------------------
# Rectangles after the kit's res_high_po_0p35 PCell without its guard ring.
# The body (polyres) is drawn exactly L long, which Magic extracts as l=L
# (its device line adds 0.16 to the body less the heads' 0.08 overlap).
RES_W         = 0.35
RES_L         = 108.0
PITCH         = 1.0      # unit to unit, poly space 0.65
HEAD          = 2.1      # poly beyond the body
LICON_IN      = 0.02     # body end to the 0.19 x 2.0 licon
LICON_LEN     = 2.0
LI_IN         = 0.06     # li and met1 reach back over the body
M1_IN         = 0.035
M1_OUT        = 2.07
M1_W          = 0.25
MCON_FIRST    = 0.12     # body end to the first mcon centre
MCON_PITCH    = 0.36
MCON_COUNT    = 6
RPM_X         = 0.46     # beyond the poly, per side
RPM_Y         = 0.2
PSDM_X        = 0.11
NPC_X         = 0.095

# ----------------------------------------------------------------------------
# Floorplan (um, string centre at the origin)
# ----------------------------------------------------------------------------
# Slot 0 and slot 21 hold the dummies. The four bottom units stand in slots
# 3, 8, 13 and 18, so both groups have their centroid on slot 10.5.
SLOTS         = ["D"] + list("TTBTTTTBTTTTBTTTTBTT") + ["D"]
TOP_ORDER     = [20, 19, 17, 16, 15, 14, 12, 11, 10, 9, 7, 6, 5, 4, 2, 1]
BOTTOM_ORDER  = [3, 8, 13, 18]
RING_GAP      = 0.5      # rpm to the tap ring
RING_W        = 0.41
TRACK_FIRST   = 0.6      # ring outer edge to the first met2 track
TRACK_PITCH   = 0.7
TRACK_W       = 0.32
BAR_H         = 0.3      # met1 bar joining neighbouring heads
SIDE_GAP      = 2.5      # tap ring to the cap column
TAP_CLEAR     = 1.6      # bottom plate to the TAP via stack, capm.11 and capm.2b

# ----------------------------------------------------------------------------
# Speed-up caps (um)
# ----------------------------------------------------------------------------
CAP_W         = 16.0
CAP_BOTTOM_L  = 16.0
CAP_TOP_L     = 16.725   # top unit, see ip/divider.spice
PLATE_GAP     = 1.4      # VOUT plate to VSS plate
STRAP_W       = 2.0      # met4 between the two top plates


def slot_x(slot):
    return (slot - (len(SLOTS) - 1) / 2) * PITCH


# ----------------------------------------------------------------------------
# Resistor string
# ----------------------------------------------------------------------------
def draw_unit(cell, x):
    half = RES_W / 2
    end = RES_L / 2
    rect(cell, "polyres", x - half, -end, x + half, end)
    rect(cell, "poly", x - half, -end - HEAD, x + half, end + HEAD)
    for side in (1, -1):
        inner = side * end
        rect(cell, "licon", x - 0.095, inner + side * LICON_IN, x + 0.095,
             inner + side * (LICON_IN + LICON_LEN))
        rect(cell, "li", x - half, inner - side * LI_IN, x + half, inner + side * HEAD)
        rect(cell, "met1", x - M1_W / 2, inner - side * M1_IN, x + M1_W / 2,
             inner + side * M1_OUT)
        for k in range(MCON_COUNT):
            y = inner + side * (MCON_FIRST + k * MCON_PITCH)
            rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def draw_string(cell):
    for slot in range(len(SLOTS)):
        draw_unit(cell, slot_x(slot))

    # implants over the whole array
    left = slot_x(0) - RES_W / 2
    right = slot_x(len(SLOTS) - 1) + RES_W / 2
    top = RES_L / 2 + HEAD
    rect(cell, "rpm", left - RPM_X, -top - RPM_Y, right + RPM_X, top + RPM_Y)
    rect(cell, "psdm", left - PSDM_X, -top - PSDM_X, right + PSDM_X, top + PSDM_X)
    rect(cell, "npc", left - NPC_X, -top - NPC_X, right + NPC_X, top + NPC_X)

    # substrate ring on VSS
    inner = (left - RPM_X - RING_GAP, -top - RPM_Y - RING_GAP,
             right + RPM_X + RING_GAP, top + RPM_Y + RING_GAP)
    outer = (inner[0] - RING_W, inner[1] - RING_W, inner[2] + RING_W, inner[3] + RING_W)
    tap_ring(cell, "p", *outer)
    return outer


def string_nets():
    """Each net's heads as (slot, side), side +1 at the top and -1 at the bottom."""
    nodes = (["VOUT"] + [f"NT{i}" for i in range(1, 16)] + ["TAP"]
             + [f"NB{i}" for i in range(1, 4)] + ["VSS"])
    heads = {node: [] for node in nodes}
    side = 1
    for index, slot in enumerate(TOP_ORDER + BOTTOM_ORDER):
        heads[nodes[index]].append((slot, side))
        side = -side
        heads[nodes[index + 1]].append((slot, side))
    return heads


def stub(cell, x, side, reach):
    """met1 from a head out to y = reach."""
    edge = side * (RES_L / 2 + M1_OUT - 0.1)
    rect(cell, "met1", x - M1_W / 2, min(edge, reach), x + M1_W / 2, max(edge, reach))


def allocate(spans):
    """Greedy track numbers for (name, x0, x1) spans that must not overlap."""
    tracks = []
    result = {}
    for name, x0, x1 in sorted(spans, key=lambda span: span[1]):
        for number, last in enumerate(tracks):
            if x0 > last + 1.0:
                tracks[number] = x1
                break
        else:
            number = len(tracks)
            tracks.append(x1)
        result[name] = number
    return result


def wire_string(cell, ring, ends):
    """Joins the heads and returns the track y of each net carried out."""
    heads = string_nets()
    ring_y = {1: ring[3] - RING_W / 2, -1: ring[1] + RING_W / 2}
    bar_y = RES_L / 2 + M1_OUT

    # dummies and the VSS end tied to the ring
    for slot in (0, len(SLOTS) - 1):
        for side in (1, -1):
            stub(cell, slot_x(slot), side, ring_y[side] + side * 0.145)
            tie(cell, slot_x(slot), ring_y[side])
    for slot, side in heads.pop("VSS"):
        stub(cell, slot_x(slot), side, ring_y[side] + side * 0.145)
        tie(cell, slot_x(slot), ring_y[side])

    # neighbours on met1 bars, the rest on met2 tracks
    spans = {1: [], -1: []}
    for net, places in heads.items():
        side = places[0][1]
        xs = [slot_x(slot) for slot, _ in places]
        if len(places) == 2 and abs(places[0][0] - places[1][0]) == 1 and net not in ends:
            rect(cell, "met1", min(xs) - M1_W / 2, side * (bar_y - BAR_H), max(xs) + M1_W / 2,
                 side * bar_y)
            continue
        if net in ends:
            xs.append(ends[net])
        spans[side].append((net, min(xs), max(xs)))

    track_y = {}
    for side, group in spans.items():
        numbers = allocate([span for span in group if span[0] != "VOUT"])
        if any(span[0] == "VOUT" for span in group):
            numbers["VOUT"] = max(numbers.values(), default=-1) + 1
        for net, x0, x1 in group:
            y = side * (ring[3] + TRACK_FIRST + numbers[net] * TRACK_PITCH)
            track_y[net] = y
            rect(cell, "met2", x0 - TRACK_W / 2, y - TRACK_W / 2, x1 + TRACK_W / 2,
                 y + TRACK_W / 2)
            for slot, _ in heads[net]:
                x = slot_x(slot)
                stub(cell, x, side, y)
                via(cell, x - 0.16, y - 0.16, x + 0.16, y + 0.16, "met1", "met2")
    return track_y


# ----------------------------------------------------------------------------
# Speed-up caps
# ----------------------------------------------------------------------------
def draw_caps(cell, ring):
    right = ring[0] - SIDE_GAP - PLATE_MARGIN
    left = right - CAP_W
    top = ring[3] - PLATE_MARGIN

    # top unit on VOUT, bottom units on VSS
    top_y0 = top - CAP_TOP_L
    mim_units(cell, left, top_y0, CAP_W, CAP_TOP_L, 1, across=False)
    bottom_span = 4 * CAP_BOTTOM_L + 3 * CAP_GAP
    bottom_y0 = top_y0 - 2 * PLATE_MARGIN - PLATE_GAP - bottom_span
    mim_units(cell, left, bottom_y0, CAP_W, CAP_BOTTOM_L, 4, across=False)

    # TAP: one top plate
    middle = (left + right) / 2
    rect(cell, "met4", middle - STRAP_W / 2, bottom_y0 + bottom_span - TOP_INSET - 0.1,
         middle + STRAP_W / 2, top_y0 + TOP_INSET + 0.1)
    return left, right, top, bottom_y0


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
def draw_divider(lib):
    cell = lib.new_cell("divider")
    ring = draw_string(cell)
    left, right, top, bottom_y0 = draw_caps(cell, ring)

    # TAP and VOUT run out on the upper tracks to the cap column
    tap_x = right + PLATE_MARGIN + TAP_CLEAR
    vout_x = left + 1.0
    track_y = wire_string(cell, ring, {"TAP": tap_x, "VOUT": vout_x})

    # TAP: met2 up to met4 beside the column, over onto the top plate
    y = track_y["TAP"]
    via(cell, tap_x - 0.25, y - 0.25, tap_x + 0.25, y + 0.25, "met2", "met4")
    rect(cell, "met4", right - TOP_INSET - 1.0, top - TOP_INSET - 1.0, tap_x + 0.25, y + 0.25)

    # VOUT: met2 down to a met3 tab on the top unit's bottom plate
    y = track_y["VOUT"]
    via(cell, vout_x - 0.25, y - 0.25, vout_x + 0.25, y + 0.25, "met2", "met3")
    rect(cell, "met3", vout_x - 0.5, top, vout_x + 0.5, y + 0.25)

    # VSS: ring to the bottom units' plate
    vss_y = bottom_y0 + 2 * CAP_BOTTOM_L
    ring_x = ring[0] + RING_W / 2
    rect(cell, "met1", right + PLATE_MARGIN, vss_y - 0.25, ring_x + 0.145, vss_y + 0.25)
    tie(cell, ring_x, vss_y)
    via(cell, right + PLATE_MARGIN, vss_y - 0.25, right + PLATE_MARGIN + 0.5, vss_y + 0.25,
        "met1", "met3")

    # ports
    label(cell, "met2", "VOUT", slot_x(20), track_y["VOUT"])
    label(cell, "met2", "TAP", slot_x(2), track_y["TAP"])
    label(cell, "met3", "VSS", right + PLATE_MARGIN + 0.25, vss_y)
    return cell


def main():
    lib = gdstk.Library("divider")
    draw_divider(lib)
    write(lib)


if __name__ == "__main__":
    main()
