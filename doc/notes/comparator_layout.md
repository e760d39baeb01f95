# Comparator layout

## 1. Floorplan

The comparator is drawn by `layout/comparator.py` (gdstk 1.0.2), which writes
`build/gds/comparator.gds` with top cell `comparator`. The block is 15.0 by
33.1 um. Its left half is one cell, `comparator_half`, and the right half is
the same cell mirrored about x = 0, so every device, wire and kit cell of one
side has an exact twin on the other. Transistors are drawn from rectangles by
the `Device` class of `layout/shapes.py`. The output logic uses the kit's
sky130_fd_sc_hd cells, placed by reference to the kit's GDS in one row turned
so that VPWR lies at its bottom, next to the latch PMOS.

From the bottom up the block holds the bands listed below.

| Band | y (um) | Contents |
|---|---|---|
| VSS rail | 0 | met1 rail over a p+ tap, CLK run in met2 under the tail |
| Tail | 1.0 to 2.5 | XMT as two halves of two w=1.5 fingers, each drain between its sources |
| TAIL bar, INP and INN runs | 2.9 to 4.2 | met1 TAIL bar, INP and INN in met2 |
| Input quad, lower row | 5.2 to 10.2 | XM2 half left, XM1 half right, a dummy at each end |
| DP and DN runs | 11.2 and 12.5 | see below |
| Input quad, upper row | 13.5 to 18.5 | XM1 half left, XM2 half right, a dummy at each end |
| Latch NMOS | 20.9 to 23.9 | XM3 left, XM4 right |
| XP and XN runs | 24.95 and 25.95 | see below |
| Latch and precharge PMOS | 27.0 to 29.0 | XM5, XM7, XM9 left and XM6, XM8, XM10 right, in one n-well |
| Cell row | 29.9 to 32.6 | tap, nand2, inv, inv, and2b, inv, inv, nand2, tap |

Each input device is split into two w=5 halves placed on the diagonals of a
2 by 2 cross-quad, so XM1 and XM2 share one centroid. The dummies at the row
ends have gate, source and drain tied in li to a p+ tap column at each side,
and LVS drops them as shorted devices. `ip/comparator.spice` keeps XMT, XM1
and XM2 as single devices, because signoff's LVS merges the parallel halves
(35 devices and 7 ports match).

Every net that reaches across the axis (DP and DN, XP and XN, INP and INN, and
the set-reset latch) must cross its twin, because a net and its mirror image
meet on the axis. These crossings are the only shapes that are not mirrored.
Each of DP and DN comes down from its upper drain on met1, turns across the
axis on its own met2 run and drops onto the far lower drain on met1. The DP run
lies 1.3 um above the DN run, so the two nets cross once, at right angles,
where DP passes over the DN feeder, and each carries the same lengths of met1
and met2. XP and XN each have one met2 run from the drain column on their own
side to the gate line on the other side, 1.0 um apart, so each crosses the
other's drain column once at right angles. The gate lines of the latch are
met2, away from the met1 drain columns beside them. INP and INN cross in
plain met2 runs under the quad, kept more than 1 um from DP and DN.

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
| comparator.area_um2 | 497.1 um2 |
| comparator.wiring_fF | 59.6 fF |
| DP, DN, all their wiring capacitance | 5.195 fF, 5.202 fF |
| XP, XN, all their wiring capacitance | 4.315 fF, 4.327 fF |
| DP to DN, XP to XN | 0.810 fF, 0.940 fF |
| DP, DN to VSS | 2.010 fF, 1.991 fF |
| XP, XN to VSS | 1.049 fF, 1.068 fF |
| XP, XN to VDD | 1.244 fF, 1.214 fF |

Most of the XP to XN capacitance lies inside the latch devices, where the gate
of each (the other node) runs beside its own drain strip. Most of XP's
capacitance to VDD lies beside the source strips of XM5 and XM7 and over the
n-well. The schematic's former wire-load estimates were 2 fF on XP and XN and
1 fF on DP, DN and TAIL.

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
wire loads, on the extracted layout with the crossover boxes of section 6, and
on the extracted layout as now drawn.

| Corner | Schematic (mV) | Crossover boxes (mV) | Now (mV) |
|---|---|---|---|
| tt | -0.010 | -0.361 | +0.186 |
| ss_cold | -0.010 | -0.303 | +0.186 |
| ss_hot | -0.029 | -0.420 | +0.283 |
| ff_cold | +0.010 | -0.322 | +0.127 |

The hysteresis was 0 (below the 20 uV step) at every corner in the first two.
The four corners take about 20 s.

The offset is very sensitive to unequal loads. On the schematic, 0.2 fF more
on XP moved it by +1.2 mV at tt and 0.5 fF more on DP by +6.8 mV. The
layout's remaining asymmetries lie next to the latch. The and2b between the
halves loads XPB and XNB differently (2.01 fF against 2.35 fF of wiring), and
XN carries 0.012 fF more than XP.

## 4. Planted fault

`tests/faults/comparator_latch_wire.patch` adds 6.8 um of met2 to DP alone,
from the DP precharge drain out to the left side. DP then carries 0.60 fF more
than DN. The offset row catches it at every corner. The faults check of the
sign-off run gave 6.49 to 7.71 mV over the four corners (7.33 to 8.86 mV with
the crossover boxes and the w=6 input pair).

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

## 6. Slow decision with the crossover boxes

The first layout crossed DP and DN, and XP and XN, in boxes where each net ran
once on met2 and once on met3, its twin being the same shapes turned 180
degrees. With the extracted comparator, `signoff sim signoff/gwabs.toml compclk
--corner ss_cold` gave a decision time of 3.344 ns against the row's 2.5 ns
(1.59 ns on the schematic without wire loads, with the w=6 input pair). The
gate samples BELOW about 2.7 ns after CLK at ss_cold, so a later decision
skips cycles.

The boxes ran the met2 of one net under the met3 of its twin along the same
track and carried four parallel met1 feeders each. They put 1.25 fF between DP
and DN and 1.54 fF between XP and XN, which counts about twice in the
differential mode. The layout was redrawn in two steps, and the figures of
each are given below (extracted layout, `signoff run signoff/comparator.toml
-j 2` and `compclk --corner ss_cold`).

1. Each net of a pair now crosses on its own single met2 run at right angles
   to the other's met1 column (section 1), with the two runs 1.0 to 1.3 um
   apart, and the latch gate lines moved from met1 to met2. The XP strap was
   lowered from 0.16 um under VPWR to just above XM7.
2. The input pair was widened from w=6 to w=10 (two w=5 halves each) and the
   tail from w=3 to w=6 (two fingers of w=1.5 in each half), in
   `ip/comparator.spice` and the layout.

| Figure | Crossover boxes | Step 1 | Step 2 |
|---|---|---|---|
| DP to DN | 1.249 fF | 0.702 fF | 0.810 fF |
| XP to XN | 1.541 fF | 0.940 fF | 0.940 fF |
| DP, DN to VSS | 1.913, 1.924 fF | 1.675, 1.661 fF | 2.010, 1.991 fF |
| XP, XN to VSS | 1.114, 1.156 fF | 1.050, 1.068 fF | 1.049, 1.068 fF |
| XP, XN to VDD | 1.449, 1.445 fF | 1.244, 1.214 fF | 1.244, 1.214 fF |
| XP, XN, all wiring | 5.253, 5.278 fF | 4.315, 4.327 fF | 4.315, 4.327 fF |
| comparator.wiring_fF | 56.2 fF | 53.7 fF | 59.6 fF |
| comparator.area_um2 | 437.1 um2 | 437.1 um2 | 497.1 um2 |
| Decision at ss_cold | 3.344 ns | 2.439 ns | 2.092 ns |
| Comparator current at ss_cold (compclk) | | 4.08 uA | 5.53 uA |

Wiring alone could not reach 2.0 ns. The compclk deck was rerun at ss_cold on
the step 1 netlist with capacitors taken out of it (third decision only). With
every wiring capacitor on XP and XN removed the decision took 1.99 ns, and
with all of the comparator's wiring removed 1.69 ns. Taking the DP and DN
wiring out made it slower (2.48 ns against 2.45 ns). In that run DP and DN
crossed half the supply 0.45 ns after CLK, XN 0.90 ns after, XNB 2.01 ns after
and DBELOW 2.45 ns after. The slow part is the tail of XN's fall into the
inverter, which the XN capacitance and the current through the input pair
set. The same deck gave the sizes listed below.

| Change from step 1 | Decision at ss_cold |
|---|---|
| none | 2.45 ns |
| latch NMOS w=3 to 2 | 2.36 ns |
| latch PMOS w=2 to 1.5 | 2.45 ns |
| tail w=3 to 6 | 2.42 ns |
| input pair w=6 to 8 | 2.25 ns |
| input pair w=6 to 10, tail w=3 to 6 | 2.07 ns |
| input pair w=6 to 12, tail w=3 to 6 | 2.00 ns |

The wider input pair was chosen because it also lowers the offset sigma (1.5
mV for the pair against 1.9 mV) and the noise. It raises the input capacitance
by two thirds and the comparator current, which stays well under 10 uA. At
ff_cold the decision takes 0.62 ns with runts 0 and a non-overlap of 1.08 ns.

