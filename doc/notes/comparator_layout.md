# Comparator layout

## 1. Floorplan

The comparator is drawn by `layout/comparator.py` (gdstk 1.0.2), which writes
`build/gds/comparator.gds` with top cell `comparator`. The block is 15.0 by
29.1 um. Its left half is one cell, `comparator_half`, and the right half is
the same cell mirrored about x = 0, so every device, wire and kit cell of one
side has an exact twin on the other. Transistors are drawn from rectangles by
the `Device` class of `layout/shapes.py`. The output logic uses the kit's
sky130_fd_sc_hd cells, placed by reference to the kit's GDS in one row turned
so that VPWR lies at its bottom, next to the latch PMOS.

From the bottom up the block holds the bands listed below.

| Band | y (um) | Contents |
|---|---|---|
| VSS rail | 0 | met1 rail over a p+ tap, CLK run in met2 under the tail |
| Tail | 1.0 to 2.5 | XMT as two w=1.5 halves, drains on the axis side |
| TAIL bar, INP and INN runs | 2.9 to 4.2 | met1 TAIL bar, INP and INN in met2 |
| Input quad, lower row | 5.2 to 8.2 | XM2 half left, XM1 half right, a dummy at each end |
| DP and DN crossover | 8.9 to 10.8 | see below |
| Input quad, upper row | 11.5 to 14.5 | XM1 half left, XM2 half right, a dummy at each end |
| Latch NMOS | 16.9 to 19.9 | XM3 left, XM4 right |
| XP and XN crossover | 20.5 to 22.4 | see below |
| Latch and precharge PMOS | 23.0 to 25.0 | XM5, XM7, XM9 left and XM6, XM8, XM10 right, in one n-well |
| Cell row | 25.9 to 28.6 | tap, nand2, inv, inv, and2b, inv, inv, nand2, tap |

Each input device is split into two w=3 halves placed on the diagonals of a
2 by 2 cross-quad, so XM1 and XM2 share one centroid. The dummies at the row
ends have gate, source and drain tied in li to a p+ tap column at each side,
and LVS drops them as shorted devices. `ip/comparator.spice` keeps XMT, XM1
and XM2 as single devices, because signoff's LVS merges the parallel halves
(35 devices and 7 ports match).

Every net that reaches across the axis (DP and DN, XP and XN, INP and INN, and
the set-reset latch) must cross its twin. DP and DN, and XP and XN, cross in a
box where one net runs on met2 at the lower track and met3 at the upper track,
and its twin is the same shapes turned 180 degrees about the box centre. Both
nets then carry equal metal and see the same neighbours inside the box, while
the mirror holds everywhere outside it. INP and INN cross in plain met2 runs
under the quad, kept more than 1 um from DP and DN.

The ports and probed nets are labelled in the top cell as listed below.

| Net | Layer | Place |
|---|---|---|
| VSS | met1 | bottom rail, tied to the cell row's VGND by straps at both edges |
| VDD | met1 | cell row's VPWR |
| CLK | met2 | run under the tail |
| INP, INN | met2 | left and right side runs |
| ABOVE | met3 | set-reset latch run |
| BELOW | met1 | and2b output pad |
| DP, DN | met1 | upper quad drain strips |
| XP, XN | met1 | latch NMOS drain strips |

`benches/noise.py` probes XCMP.DP, XCMP.DN, XCMP.XP and XCMP.XN. These names
appear in `build/extracted/comparator.spice` (as dp, dn, xp and xn, which
ngspice reads alike).

## 2. Extracted figures

The figures below come from `signoff run signoff/comparator.toml -j 2`, read
from the pex netlist (Magic, capacitance only).

| Figure | Value |
|---|---|
| comparator.area_um2 | 437.1 um2 |
| comparator.wiring_fF | 56.2 fF |
| DP, DN, all their wiring capacitance | 5.231 fF, 5.229 fF |
| XP, XN, all their wiring capacitance | 5.253 fF, 5.278 fF |

The schematic's former wire-load estimates were 2 fF on XP and XN and 1 fF on
DP, DN and TAIL. The extracted wiring is about 2.5 times the estimate on XP
and 5 times on DP.

## 3. Offset

The offset bench (`benches/offset.sp`) feeds INN from {vref} and INP from a
second source, each through 10 kOhm and 1 pF, drives CLK at {fclk} through
500 Ohm with 0.3 ns edges, and loads BELOW with a nand2_1 and ABOVE with an
inv_1. Two copies run side by side, one with ABOVE held low at the operating
point and one with it held high. Each copy's INP is bisected with alterparam
over INN +-10 mV in 10 steps (20 uV), reading ABOVE after the second decision.
The offset is the mean of the two trips and the hysteresis their difference.
No row of this configuration has samples, so signoff loads the kit's sections
without _mm, which set MC_MM_SWITCH to 0, and no mismatch is drawn.

The offset at each corner is given below, on the schematic with its former
wire loads (before) and on the extracted layout (after).

| Corner | Before (mV) | After (mV) |
|---|---|---|
| tt | -0.010 | -0.361 |
| ss_cold | -0.010 | -0.303 |
| ss_hot | -0.029 | -0.420 |
| ff_cold | +0.010 | -0.322 |

The hysteresis was 0 (below the 20 uV step) at every corner in both. The four
corners took 20 s in that run.

The offset is very sensitive to unequal loads. On the schematic, 0.2 fF more
on XP moved it by +1.2 mV at tt and 0.5 fF more on DP by +6.8 mV. The
layout's remaining asymmetries lie next to the latch. The and2b between the
halves loads XPB and XNB differently (2.01 fF against 2.35 fF of wiring), and
XN carries 0.025 fF more than XP.

With the schematic and no wire loads, `signoff sim signoff/gwabs.toml compclk
--corner ss_cold` gave runts 0 and a decision time of 1.59 ns, and at tt runts
0 and 0.76 ns.

## 4. Planted fault

`tests/faults/comparator_latch_wire.patch` adds 6.8 um of met2 to DP alone,
from the DP precharge drain out to the left side. DP then carries 0.60 fF more
than DN. The offset row catches it at every corner, as listed below from
`signoff sim signoff/comparator.toml offset` on the faulted layout. The faults
check of the sign-off run gave the same range (7.33 to 8.86 mV).

| Corner | Offset under the fault (mV) |
|---|---|
| tt | 8.86 |
| ss_cold | 7.33 |
| ss_hot | 8.64 |
| ff_cold | 8.66 |

A first version of the fault added a met1 plate on XP beside XM3. It also
coupled 0.2 fF into DP, which pulls the offset the other way, and the offset
stayed within 1 mV. The fault was moved to DP, away from the XP wiring.

## 5. Failures met while drawing

The first layout failed both DRC decks in four kinds of place.

| Rule | Cause | Fix |
|---|---|---|
| nsdm.1, psdm.1 | implants of a dummy and its input half, and of XM5 and XM7, 0.02 um apart | one implant rectangle across each pair |
| licon.2 | the tap column's contacts overlapping those of the VSS rail | column contacts start 0.5 um above the rail |
| met1.2, met3.2 | 0.4 um via pads on 0.23 and 0.3 um wires left notches of 0.05 to 0.13 um | the XN and XP gate lines are drawn 0.32 um wide, and each met3 jog as wide as its pad |
| met1.2, li.3 | precharge PMOS gate pads and gate li 0.01 to 0.13 um from the latch PMOS gate pad and strips | precharge PMOS moved out by 0.4 and 0.6 um and up by 0.3 um |
