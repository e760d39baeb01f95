# Divider layout

## 1. Floorplan

The divider is drawn by `layout/divider.py` (gdstk 1.0.2), which writes
`build/gds/divider.gds` with top cell `divider`. The block is 43.1 by 117.4 um
(5,063 um2). The resistor string stands on the right and the five speed-up
caps in a column on the left.

The string is one row of 22 res_high_po units at 1.0 um pitch, all vertical
and straight. Each unit is drawn from rectangles after the kit's
res_high_po_0p35 PCell without its guard ring: a 0.35 um poly body with a
108.0 um polyres marker, and at each end a 2.1 um poly head with one 0.19 by
2.0 um licon, li, and met1 with six mcon. One rpm, psdm and npc rectangle
covers the whole row. A p+ tap ring on VSS stands 0.5 um outside the rpm. It
ties the substrate terminal of every unit and both heads of each dummy.

The slots are numbered from the left, and each holds the unit listed below.
Both groups have their centroid on slot 10.5.

| Slot | Unit | Slot | Unit |
|---|---|---|---|
| 0 | dummy | 11 | XRT8 |
| 1 | XRT16 | 12 | XRT7 |
| 2 | XRT15 | 13 | XRB3 |
| 3 | XRB1 | 14 | XRT6 |
| 4 | XRT14 | 15 | XRT5 |
| 5 | XRT13 | 16 | XRT4 |
| 6 | XRT12 | 17 | XRT3 |
| 7 | XRT11 | 18 | XRB4 |
| 8 | XRB2 | 19 | XRT2 |
| 9 | XRT10 | 20 | XRT1 |
| 10 | XRT9 | 21 | dummy |

The string is wired in series order, so the current turns at every head. Two
heads of one net in neighbouring slots are joined by a met1 bar across the
heads. The other nets run on met2 tracks at 0.7 um pitch outside the tap ring,
reached by met1 stubs over the ring. TAP joins the top heads of slots 1 and 3
on the track nearest the ring.

The cap column stands 2.5 um left of the tap ring. The top unit (16 by
16.725 um) has its own met3 plate on VOUT at the top of the column. The four
bottom units (16 by 16 um, 1.0 um apart) share one met3 plate on VSS, 1.4 um
below. Their met4 top plates carry TAP and are joined by a 2 um met4 strap. No
metal lies under any capm, which a gdstk boolean of the built GDS confirms
(0 um2). The TAP track climbs to met4 through a via stack 1.6 um right of the
top unit's plate and lands on its top plate. VOUT runs on the outermost upper
track from slot 20 to a met3 tab on the top unit's plate. VSS leaves the tap
ring on met1 and steps up to the bottom plate.

The ports are labelled in the top cell as listed below.

| Port | Layer | Place |
|---|---|---|
| VOUT | met2 | outer upper track, above slot 20 |
| TAP | met2 | inner upper track, above slot 2 |
| VSS | met3 | via stack on the bottom units' plate, right edge |

## 2. Extracted devices and capacitance

Magic extracts every unit as `sky130_fd_pr__res_high_po_0p35 l=108`. Its
device line reports the xhrpoly body plus 0.16 um, and the body is the
polyres marker less 0.08 um under each head, so l is the drawn polyres
length. The kit's combined models define res_high_po_0p35 as res_high_po with
w=0.35 and the same l, which is the schematic's unit. Note that the PCell
draws the polyres 0.12 um longer than its l parameter, so its units would
extract as l=108.12. The dummies extract with all three terminals on VSS, and
LVS drops them, so the schematic has none. The caps extract as
`sky130_fd_pr__cap_mim_m3_1` w=16 with l=16 and l=16.725.

The capacitances below are read from the netlist that the pex check writes
(`build/signoff/divider/netlists/divider.spice`, Magic, capacitance only) in
the run of `signoff run signoff/divider.toml -j 2` that signed the block off.

| Figure | Value |
|---|---|
| Wiring capacitance, whole block | 153.8 fF |
| TAP to VSS | 99.9 fF |
| TAP to VOUT | 23.5 fF |
| TAP, all its wiring | 124.5 fF |
| VOUT to VSS | 10.1 fF |

Nearly all of the TAP capacitance is the fringe of each met4 top plate onto
its own met3 bottom plate, about 25 fF per unit. It adds to the top and bottom
sides in the ratio of the units, so it does not move the compensation. The
schematic's former wire-load estimates were 8 fF on TAP and 10 fF on VOUT.

## 3. Tap error through the rise

The row tap_error takes the largest |5 V(TAP) - V(VOUT)| at the comparator's
decision instants, sampled 0.2 ns before each CLK rising edge at the
comparator's CLK pin (`benches/divider.sp`). Samples are taken from VOUT at
4.5 V to 300 ns after a 3.8 V/us ramp to 5.4 V ends, with the comparator
schematic clocked on TAP. The deck also prints the signed extremes at the
decisions (tap_lead_mv, TAP ahead of VOUT/5, and tap_lag_mv) and the largest
excursion over every instant of the same window (tap_kickback_mv), which has
no row. A meas that fails voids the run.

The figures at each corner are listed below, in mV against at most 25 mV for
the row. They come from `signoff run signoff/divider.toml -j 2` (extracted
layout, top unit 16.725 um) and from `signoff sim` on the extracted layout
with the top unit at 16.94 um.

| Corner | Row, 16.94 um | Row, 16.725 um | Lead, 16.725 um | Lag, 16.725 um | Every instant, 16.94 um | Every instant, 16.725 um |
|---|---|---|---|---|---|---|
| tt | 21.96 | 3.73 | 2.49 | 3.73 | 22.45 | 43.92 |
| ss_cold | 22.02 | 3.78 | 3.18 | 3.78 | 22.56 | 44.80 |
| ss_hot | 23.60 | 4.05 | 4.05 | 3.00 | 24.06 | 48.60 |
| ff_cold | 21.27 | 3.01 | 2.18 | 3.01 | 21.75 | 38.68 |

With the top unit at 16.94 um the tap led VOUT/5 at every decision, by
17.3 to 23.6 mV. The schematic divider (top unit 16.725 um, no wire loads)
gives 13.2, 15.3, 16.8 and 11.4 mV at tt, ss_cold, ss_hot and ff_cold, all
lead, because it lacks the extracted 125 fF on TAP.

`signoff sim signoff/gwabs.toml trip --corner ss_cold --samples 0` on the
extracted divider (top unit 16.725 um) gave trip_v 4.9962 V. The trip bench
holds VOUT still for four clock periods from the operating point, so the
kickback offset described in section 4.3 has not built up in it.

## 4. Failures met while drawing

### 4.1 Via stack beside the top unit

The first layout dropped TAP onto met4 through a via stack 0.55 um above the
top unit's capm. Both DRC decks refused its met3 pad (capm.11, MIM cap to
unrelated met3 1.34 um; capm.2b, bottom plate to met3 1.2 um; met3.3d). The
stack now stands 1.6 um right of the top unit's plate, and a met4 tab carries
TAP over onto the top plate.

### 4.2 Top unit too long

With the top unit at 17.2 um the row missed at every corner, on the schematic
with its wire loads and on the extracted layout alike. Split by the clock
phase, the error has two parts. The tap ran about 30 mV (at VOUT) ahead of
VOUT/5 during the ramp, which is overcompensation: the comparator input and
the string's own capacitance on TAP come to about 120 fF, not the 150 fF that
the top unit had been sized for. On top of that, the comparator's kickback
pulls TAP down while CLK is high and returns the charge on precharge. At
ss_hot it is 9.2 mV peak to peak at TAP (46 mV at VOUT) with VOUT near
5.4 V, and 21 mV at VOUT near 3.3 V, because the input pair's gate charge
grows with its input level.

The top unit was first cut to 16.94 um, which centred the excursion over
every instant about zero. That figure is set by the kickback while CLK is
high, which the comparator never decides on, and it left the decisions with
the tap about 20 mV ahead (section 4.3).

### 4.3 Tap ahead of VOUT/5 at the decisions

While CLK is high, the input pair takes charge from TAP, and it returns the
charge on precharge. The string and the speed-up caps hold TAP for about
1 us, so TAP settles as a square wave about the resistive ratio, below it
while CLK is high and above it while CLK is low. Every decision therefore
sees the tap ahead of VOUT/5 by half the kickback. With VOUT held at 5.0 V
(extracted divider, top unit 16.725 um, 6 us transient in a copy of the
bench) it settles at +18.5 mV at tt and +21.6 mV at ss_hot, against
-0.07 mV with the comparator taken off. The speed-up caps cannot move this
part.

The top unit was cut to 16.725 um, so that TAP lags during the rise by about
as much. The lead and the lag at the decisions are then at most 4.05 and
3.78 mV over the four corners. The lead and the lag each move by about 1 mV for every
0.01 um of top unit length. The lag is set by the slope, so the error at the
decisions runs from this centre at 3.8 V/us to the full kickback offset of
about +20 mV at a slow rise and in regulation, which trips the comparator
about 20 mV low in VOUT. Less kickback at the comparator input, or more
capacitance on TAP, would shrink that offset.


## 5. After the comparator's input pair was widened

The comparator's input pair was later widened from w=6 to w=10 for its
decision time (`comparator_layout.md`, section 6). Its larger gate charge
raises the kickback on TAP, and the row was run again with the top unit
unchanged at 16.725 um (`signoff run signoff/divider.toml -j 2`, extracted
divider, comparator schematic as the load). The figures are in mV.

| Corner | Row | Lead | Lag | Every instant |
|---|---|---|---|---|
| tt | 7.75 | 3.56 | 7.75 | 73.8 |
| ss_cold | 8.91 | 3.68 | 8.91 | 76.6 |
| ss_hot | 7.50 | 5.08 | 7.50 | 82.7 |
| ff_cold | 6.36 | 3.07 | 6.36 | 64.9 |

The row holds with 16 mV to spare. The kickback that the decisions see in
regulation (section 4.3) grows in the same proportion. With VOUT held at
5.0 V it is 25 to 34 mV at the decisions (`blocks_layout.md`, section 4).
