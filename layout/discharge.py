# ----------------------------------------------------------------------------
# discharge.py - draws the exit switch as GDS
# ----------------------------------------------------------------------------
import gdstk

from shapes import Device, label, rect, tap_ring, tie, via, write

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------
# width per finger, length, fingers
MP            = (10.0, 0.5,  3)

# ----------------------------------------------------------------------------
# Floorplan (um, diffusion corner at the origin)
# ----------------------------------------------------------------------------
NTAP          = (-1.7, -1.2, 3.7, 11.6)  # VOUT ring
NWELL_MARGIN  = 0.4      # n-well beyond the VOUT ring
PTAP_MARGIN   = 2.0      # substrate ring beyond the VOUT ring
HVI_MARGIN    = 0.6      # hvi beyond the substrate ring
DRAIN_Y       = 10.9     # VDD bar, above the gate bar


def draw_switch(lib):
    cell = lib.new_cell("discharge")
    switch = Device(cell, "phv", 0, 0, *MP, gate_up=True)

    # VOUT ring, n-well and VOUT bar on the ring's lower side
    tap_ring(cell, "n", *NTAP)
    rect(cell, "nwell", NTAP[0] - NWELL_MARGIN, NTAP[1] - NWELL_MARGIN,
         NTAP[2] + NWELL_MARGIN, NTAP[3] + NWELL_MARGIN)
    ring_vout = NTAP[1] + 0.205
    switch.strap("S", ring_vout - 0.15)
    rect(cell, "met1", NTAP[0] + 0.06, ring_vout - 0.15, NTAP[2] - 0.06, ring_vout + 0.15)
    for x in (NTAP[0] + 0.6, switch.columns[0], switch.columns[2], NTAP[2] - 0.6):
        tie(cell, x, ring_vout)

    # Substrate ring outside the n-well. It is left without metal, so the
    # level above ties it through the substrate and the block needs no VSS.
    outer = (NTAP[0] - PTAP_MARGIN, NTAP[1] - PTAP_MARGIN,
             NTAP[2] + PTAP_MARGIN, NTAP[3] + PTAP_MARGIN)
    tap_ring(cell, "p", *outer)
    edge = (outer[0] - HVI_MARGIN, outer[1] - HVI_MARGIN,
            outer[2] + HVI_MARGIN, outer[3] + HVI_MARGIN)
    rect(cell, "hvi", *edge)

    # VDD from the drain bar, G from the gate pad, both on met2 to the edges
    drains = switch.strap("D", DRAIN_Y)
    right = max(drains)
    via(cell, right - 0.115, DRAIN_Y - 0.05, right + 0.285, DRAIN_Y + 0.35, "met1", "met2")
    rect(cell, "met2", right - 0.115, DRAIN_Y, edge[2], DRAIN_Y + 0.3)
    gate_x, gate_y = switch.gate
    via(cell, gate_x - 0.16, gate_y - 0.16, gate_x + 0.16, gate_y + 0.16, "met1", "met2")
    rect(cell, "met2", edge[0], gate_y - 0.15, gate_x + 0.16, gate_y + 0.15)

    # ports
    label(cell, "met1", "VOUT", (NTAP[0] + NTAP[2]) / 2, ring_vout)
    label(cell, "met2", "VDD", edge[2] - 0.5, DRAIN_Y + 0.15)
    label(cell, "met2", "G", edge[0] + 0.5, gate_y)
    return cell


def main():
    lib = gdstk.Library("discharge")
    draw_switch(lib)
    write(lib)


if __name__ == "__main__":
    main()
