# Pump core layout

## 1. Floorplan

The core is drawn by `layout/pump_core.py` (gdstk 1.0.2), which writes
`build/gds/pump_core.gds` with top cell `pump_core`. Every device is drawn by the
script from rectangles, and every size sits in a named constant at the top of the
script. The four stages stand in a row, stage 1 on the left. Side A of a stage fills its upper half. Side B is
the same cell turned 180 degrees about the stage centre, so every device and wire
of side A has a twin of equal length on side B. The cross-coupled gate wires
(MPA to B, MRA to GB, and their twins) then run side by side instead of crossing.

From the stage centre outwards each half holds the following bands.

| Band | Height from the centre (um) | Contents |
|---|---|---|
| Deep n-well tub | 0 to 9.0 | MPA, MNA and MRA of the half, VIN and VOUT taps |
| Phase lines | 11.2 to 12.8 | two met3 lines (PH0 and PH1 above, PH3 and PH2 below) |
| Driver row | 13.3 to 24.8 | VSS rail, NMOS, PMOS in a VDD n-well, VDD rail |
| Capacitors | 26.0 to 48.8 | two pump cap units on one bottom plate, the boost cap |

The bottom plates (met3) lie over bare substrate. No metal2 is drawn under any
MIM cap or bottom plate, which a gdstk boolean of the built GDS confirms (0 um2).
Each driver chain drops its output on met3 straight into its bottom plate. The
top plates (met4) come down to the tub on 1 um met4 straps that cross the driver
row between the two chains. The two reservoir units of V1, V2 and V3 stand
between stages in the capacitor bands, with their top plates tied by a met4
strap to the stage chain. The chain runs on met4 along the centre line from
VDD through the four tubs to VOUT.

The ports are labelled in the top cell as listed below.

| Port | Layer | Place |
|---|---|---|
| VDD | met2 | supply strap at the left edge, feeding both VDD rails and stage 1's VIN |
| VSS | met2 | supply strap at the left edge, feeding both VSS rails |
| PH0, PH1 | met3 | upper phase lines, left end |
| PH2, PH3 | met3 | lower phase lines, left end |
| VOUT | met4 | chain at the right edge |

Each phase line is equal in length and layer and has one drop of the same shape
in every stage. PH1 and PH2 are twins, and so are PH0 and PH3.

The pump cap, boost cap and reservoir sides are constants of the script, and the
floorplan follows them. The pump cap unit grew from 22.4 to 24.3 um with no
other change to the script.

## 2. Wells and guard rings

Each stage has one deep n-well of 23.0 by 18.0 um. An n-well covers it and
reaches 0.4 um beyond it, with an opening of 7.2 by 15.6 um in the middle that
holds the four 5 V NMOS in an isolated p-well. The opening lies at least 1.2 um
inside the deep n-well edge. The transfer PMOS sit in the n-well on either side of the
opening. The whole tub is under hvi, 1.0 um beyond the deep n-well.

The wells and their taps are listed below.

| Region | Well | Tap | Net |
|---|---|---|---|
| Tub ring and transfer PMOS | n-well over deep n-well | n+ ring on the deep n-well edge | stage VOUT |
| 5 V NMOS | isolated p-well | p+ ring 0.5 um inside the opening | stage VIN |
| Driver NMOS | substrate | p+ strip under each VSS rail | VSS |
| Driver PMOS | n-well strip along the row | n+ strip under each VDD rail | VDD |

The n+ and p+ rings are 1.29 um apart at the closest (0.76 um needed), and the
driver n-wells lie 9.2 um from the deep n-wells (4.5 um needed). Deep n-wells of
neighbouring stages are 67.6 um apart. Every diffusion lies within 7 um of a tap
of its own well (15 um allowed).

## 3. Extracted figures

The figures below come from the extracted layout with pump caps of two
24.3 um units a side (2.39 pF nominal), in the run of
`signoff run signoff/pump_core.toml` on 2026-12-23 (all four corners). The
capacitances are read from the netlist that its pex check writes
(`build/signoff/pump_core/netlists/pump_core.spice`, Magic, capacitance only).

| Figure | Value |
|---|---|
| Core area | 36,098 um2 |
| Wiring capacitance, whole core | 3,094 fF (3,089 fF with the weak driver NMOS, below) |
| Top plate of one pump cap to all other nets except its own bottom plate | 24.8 fF, 1.0% of 2.39 pF (budget 8%) |
| Bottom plate of one pump cap to all other nets except its own top plate | 38.4 fF, 1.6% of 2.39 pF (budget 3%) |
| Between the plates of one pump cap, beside the MIM device | 102.3 fF |
| Boost cap top plate (GA), all its wiring | 35.7 fF |
| Each of V1, V2, V3 | 216.4 fF |
| PH0 and PH3 | 54.0 fF each |
| PH1 and PH2 | 57.8 fF each |

The four stages agree within 0.3 fF on every plate. The 102.3 fF between the
plates is Magic's overlap and fringe of met4 and capm over the met3 plate. It
is in parallel with the pump cap, so it adds to the pumped charge and is
counted in neither budget. Counted against the top plate anyway, the top plate
would stand at 5.3%. PH1 and PH2 carry 3.8 fF more than PH0 and PH3, mostly
because they run nearer the VSS rail.

The core bench (`benches/core.sp`, ideal phases through kit buffers) on the
extracted core gave the currents below into VOUT held at 5.0 V, in the same
run.

| Corner | iout_ua | ivdd_ua |
|---|---|---|
| tt | 83.00 | 538.0 |
| ss_cold | 38.25 | 304.6 |
| ss_hot | 48.67 | 358.2 |
| ff_cold | 121.79 | 739.4 |

The row core_current (at least 20 uA at 5.0 V) is met at every corner, worst
38.25 uA at ss_cold. The current at other VOUT comes from `corecurve`
(`signoff sim signoff/gwabs.toml corecurve --corner ss_cold`, extracted core):
82.4, 69.0, 53.5, 45.8, 38.2 and 29.8 uA at 2.0, 3.0, 4.0, 4.5, 5.0 and 5.5 V.
The schematic's former wire-load estimates (80 fF from each top plate to VSS)
were about three times the extracted figure.

The checks took the times below in the same run on this 8-core machine.

| Check | Time (s) |
|---|---|
| drc (KLayout deck and Magic full rules) | 11 |
| lvs (Magic and netgen) | 3 |
| pex | 3 |
| spec (core bench, four corners at once) | 164 |
| faults (both, each corner at once) | 160 |

Not run here: mismatch, antenna and density rules (signoff leaves them out for
this cell).

The second inverter's NMOS of each bottom-plate driver was later cut from two
2.0 um fingers to one 0.6 um finger, to delay the cap-up edge
(`pump_junctions.md`). `signoff run signoff/pump_core.toml --only drc,lvs,pex`
on that layout was clean, the area stayed 36,098 um2, and the plate figures
read from its pex netlist as above (top plate 24.8 fF or 1.0 %, bottom plate
38.4 fF or 1.6 %, in all eight half stages within 0.3 fF). The whole core's
wiring capacitance fell to 3,089 fF. `doc/pump_core_layout.png` was drawn again
from that layout.

## 4. Failures met while drawing

The first full layout failed met1 spacing in both DRC decks at two places in
every half stage. The met1 pad of a via stack sat 0.075 to 0.11 um from a
source or drain strip of the same net, leaving a notch. The driver output stack
stood on the middle strip of MA3, which is a source strip, and the pump node
landing stood between two strips of MPA. The script now centres each output
stack on the drain strip nearest the middle of the inverter, and lands the pump
node on an MPA source strip.
