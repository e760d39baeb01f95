# Pump core layout

## 1. Floorplan

The core is drawn by `layout/pump_core.py` (gdstk 1.0.2), which writes
`build/gds/pump_core.gds` with top cell `pump_core`. Every device is drawn by the
script from rectangles, and every size sits in a named constant at the top of the
script. The four stages stand in a row, stage 1 on the left. Side A of a stage
fills its upper half. Side B is a second half cell turned 180 degrees about the
stage centre. The two half cells come from one function and differ only in the
latch pull-down driven by the other side's latch node (XMLA2N of 0.42 um on
side A, XMLB2N of 2.0 um on side B). That NMOS hangs from the row line, so only
its lower edge moves, and every other device and wire of side A has a twin of
equal length on side B. The start-up diode (XMS) is drawn once a stage, in the
stage cell at the stage centre, and is the only device without a twin.

From the stage centre outwards each half holds the following bands.

| Band | Height from the centre (um) | Contents |
|---|---|---|
| Tub and transfer PMOS | 0 to 10.4 | half of the deep n-well tub, one transfer PMOS in its own n-well, all under hvi |
| Phase lines | 11.2 to 12.8 | two met3 lines (PH0 and PH2 above, PH3 and PH1 below) |
| Cross-wire channel | 13.15 to 14.25 | two met3 tracks under the VSS rail |
| Driver row | 13.3 to 24.8 | VSS rail, NMOS, PMOS in a VDD n-well, VDD rail |
| Capacitors | 26.0 to 50.7 | two pump cap units on one bottom plate, the boost cap |

The plate driver of a side sits in the row under its pump cap, from 10.7 um
left of the stage centre to 7.2 um right of it, in this order: the latch NOR
(the phase input, then the other side's latch node), the NAND (this side's
latch node, then the other plate), and the two inverters to the plate. Each
gate column is an NMOS below the row line and a PMOS above it with joined gates.
The NAND's series node runs in li under its NMOS, where the VSS straps cross it
on met1. The boost chain sits under the boost cap.

The halves exchange four nets: the two latch nodes and the two plates. Each
half draws the two wires into it, from the gate link of its latch input and of
its NAND's plate input. Each wire drops on met2 through the centre band to the
other half's channel, runs along it on met3 and drops again into the other
row, onto the NAND's latch-node gate link or onto the output stack of the last
inverter. Turned by 180 degrees, the other half's wires land in this half in
the same way, so the wires are equal in pairs. Each transfer PMOS gate runs on
met2 to the height of the other pump node's landing and then on met3 straight
into it.

The bottom plates (met3) lie over bare substrate. No metal2, metal1, li,
diffusion, tap or well is drawn under any MIM cap or bottom plate,
which a gdstk boolean of the built GDS confirms (0 um2 each). Each plate driver
drops its output on met3 straight into its bottom plate. The top plates (met4)
come down on 1 um met4 straps. The pump node's strap crosses the driver row just
left of the plate driver. The boost node's strap runs along the caps' lower edge
and crosses the row over the plate driver's first inverter. The two reservoir units
of V1, V2 and V3 stand between stages in the capacitor bands, with their top
plates tied by a met4 strap to the stage chain. The chain runs on met4 along
the centre line between stages. In a stage, VIN comes in 1.8 um above the
centre line to the tub, and VOUT leaves on the centre line, which passes over
both transfer PMOS wells and lands on each of their VOUT rings and, at the
stage centre, on the start-up diode's drain.

The ports are labelled in the top cell as listed below.

| Port | Layer | Place |
|---|---|---|
| VDD | met2 | supply strap at the left edge, feeding both VDD rails and stage 1's VIN |
| VSS | met2 | supply strap at the left edge, feeding both VSS rails |
| PH0, PH2 | met3 | upper phase lines, left end |
| PH1, PH3 | met3 | lower phase lines, left end |
| VOUT | met4 | chain at the right edge |

Each phase line is equal in length and layer and has one drop of the same shape
in every stage. Side A's latch takes PH2 from the upper pump line, and side B's
takes PH1 from the lower one. PH1 and PH2 are twins, and so are PH0 and PH3.
Each of the four cross wires of a stage crosses all four phase lines.

## 2. Wells and guard rings

Each stage has one deep n-well of 11.4 by 18.0 um at its centre. An n-well
covers it and reaches 0.4 um beyond it, with an opening of 9.0 by 15.6 um that
holds the five 5 V NMOS in an isolated p-well. MNA and MRA stand in the upper
half and their twins in the lower half. The start-up diode XMS stands between
them at the stage centre, its 5 um channel across the centre line, 1.18 um of
diffusion from each neighbour. The opening lies 1.2 um inside the deep n-well
edge. The n-well ring, the deep n-well and the p-well are all on the stage's
VIN, joined on the centre line by a met1 bar across both tap rings on each
side of the diode. The bar is broken at the diode's drain, which rises on a
via stack into the met4 VOUT chain overhead. The diode's gate is tied to its
source strip in li, and that strip ends the left bar.

Each transfer PMOS sits in an n-well of its own on VOUT, 7.54 by 15.42 um,
MPA to the left of the tub and MPB, turned with side B, to the right. A p+ ring
on VSS stands between each PMOS well and the tub and is strapped on met1 to
the VSS rail of its half at two places. One hvi rectangle of 39.2 by 20.8 um
covers the tub, both PMOS wells and both guard rings.

The wells and their taps are listed below.

| Region | Well | Tap | Net |
|---|---|---|---|
| Tub ring | n-well over the deep n-well edge | n+ ring on the deep n-well edge | stage VIN |
| 5 V NMOS | isolated p-well | p+ ring 0.5 um inside the opening | stage VIN |
| Transfer PMOS | own n-well, one a side | n+ ring round the device | stage VOUT |
| Guard | substrate | p+ ring round each PMOS n-well, 0.8 um outside its n+ ring | VSS |
| Driver NMOS | substrate | p+ strip under each VSS rail | VSS |
| Driver PMOS | n-well strip along the row | n+ strip under each VDD rail | VDD |

Each PMOS n-well lies 4.56 um from the deep n-well. Magic's full rules ask
4.5 um (nwell.7) from any n-well that does not surround the deep n-well,
whatever its net, and the KLayout deck has no such rule. The guard ring lies
0.8 um from the n+ VOUT ring (0.76 um needed) and 0.4 um from the PMOS n-well
(0.13 um needed). In the tub the n+ and p+ rings are 1.29 um apart. The driver
n-wells lie 9.2 um from the deep n-wells, and deep n-wells of neighbouring
stages are 83.0 um apart.

## 3. Extracted figures

The figures below come from `signoff run signoff/pump_core.toml -j 3` on
commit 1207053 (the start-up diode drawn in each tub), which ended SIGNOFF
PASS. The area is the LVS figure, and the capacitances are read from
the netlist that `signoff extract signoff/pump_core.toml pump_core` writes
from the same layout (`build/extracted/pump_core.spice`, Magic, capacitance
only).

| Figure | Value |
|---|---|
| Core area | 36,098 um2 |
| Wiring capacitance, whole core | 3,228 fF |
| Top plate of one pump cap to all other nets except its own bottom plate | 27.9 fF, 1.17 % of 2.39 pF (budget 8 %) |
| Bottom plate of one pump cap to all other nets except its own top plate | 40.0 fF, 1.67 % of 2.39 pF (budget 3 %) |
| Between the plates of one pump cap, beside the MIM device | 102.3 fF |
| Boost cap top plate (GA), all its wiring | 36.8 fF |
| Latch nodes DA and DB | 11.9 and 12.3 fF |
| Each of V1, V2, V3 | 199.7 fF |
| PH0 and PH3 | 54.9 fF each |
| PH1 and PH2 | 63.0 fF each |

The eight half stages agree within 0.3 fF on every plate. The 102.3 fF between
the plates is Magic's overlap and fringe of met4 and capm over the met3 plate.
It is in parallel with the pump cap, so it adds to the pumped charge and is
counted in neither budget. Counted against the top plate anyway, the top plate
would stand at 5.4 %. PH1 and PH2 carry 8.1 fF more than PH0 and PH3, mostly
their coupling to the latch nodes (2.3 fF a stage against 0.2 fF) and to the
VSS rail, which they run nearer. V1, V2 and V3 each carry 7.6 fF more than
on commit af4ccff, extracted the same way, which has neither the diode nor the
wider tub. Half of that is to VSS.

The core bench (`benches/core.sp`, ideal phases through kit buffers) on the
extracted core gave the currents below into VOUT held at 5.0 V, in the same
run.

| Corner | iout_ua |
|---|---|
| tt | 82.69 |
| ss_cold | 37.28 |
| ss_hot | 48.62 |
| ff_cold | 121.24 |

The row core_current (at least 20 uA at 5.0 V) is met at every corner, worst
37.28 uA at ss_cold. Every corner lies within 0.04 uA of the run on commit
2c099b8, which had no diode. Both planted faults were caught in the same run:
driver_polarity by core_current (-15.15 to -0.02 uA over the corners) and
phase_drop_via by lvs. The checks took the times below.

| Check | Time (s) |
|---|---|
| drc (KLayout deck and Magic full rules) | 6 |
| lvs (Magic and netgen) | 3 |
| pex | 3 |
| spec (core bench, four corners, three at once) | 92 |
| faults (both) | 139 |

Not run here: mismatch, antenna and density rules (signoff leaves them out for
this cell).

The fault `tests/faults/plate_gap_edge.patch` turns stage 2 back to the
gap-timed driver of three inverters a side. Its upper half takes PH1 from the
lower pump line, so its phase drop runs down through the centre band beside
the tub. On a copy with the patch applied, `make layout` and
`signoff run signoff/pump_core.toml --only lvs,drc` passed (174 devices). The
patch's copy of the stage, pump_stage_gap, carries the start-up diode as well,
because the fault concerns the plate drivers alone.

## 4. Failures met while drawing

The first draft failed met3 spacing in both DRC decks (m3.2 in KLayout, met3.2
in Magic) at the pump node landing of every half stage. The transfer gate wire
of the other side ran 0.65 um above the landing and turned down into its via
pad, which left a 0.25 um notch between the wire and the pad. The wire now
runs at the landing's own height straight into the pad.
