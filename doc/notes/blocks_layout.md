# Drawn blocks around the regulation and exit paths

## 1. Blocks

The divider, comparator, level shifter and discharge switch are each drawn by a short gdstk
script under `layout/`, which shares `layout/shapes.py` with the pump core's script (rectangles,
cuts, taps, MIM unit arrays and a transistor drawn from rectangles). The comparator places the
kit's sky130_fd_sc_hd cells by reference to the kit's GDS. Each block has its own configuration
of kind analog with one row of the project's own, and `signoff/gwabs.toml` simulates the netlist
extracted from each layout in every supply, trip, noise, power-up and block bench. The block
notes give the floorplans: `divider_layout.md`, `comparator_layout.md` and
`shifter_discharge_layout.md`.

The matching that each block carries is summarised in the following table.

| Block | Matching as drawn |
|---|---|
| divider | 20 res_high_po units and 2 dummies, straight, parallel and in one orientation; the 4 bottom units in slots 3, 8, 13 and 18 of 22, on the centroid of the 16 top units; the speed-up MIM column beside the string |
| comparator | input pair as a cross-quad of two halves each with a dummy at each row end; the left half mirrored about the axis for the right half, with single right-angle crossings of DP/DN and XP/XN |
| level_shifter | one half cell drawn and mirrored for the other; the loads' n-well on VOUT inside an n+ ring, and the pull-downs inside a p+ ring on VSS |
| discharge | one 5 V PMOS of three fingers in its own n-well on VOUT inside an n+ ring, with a p+ ring outside |

## 2. Extracted figures

The following table gives each block's area and wiring capacitance, with its own row and the
figure that its layout moved most. The figures come from `signoff run signoff/BLOCK.toml -j 2`
on the final layouts (extracted, Magic, capacitance only). The "before" figures come from the
schematic with its former wire-load estimates, except where named, and the divider's from its
note (`divider_layout.md`, section 3).

| Block | Area (um2) | Wiring (fF) | Own row, worst corner | Figure moved most, before and after |
|---|---|---|---|---|
| divider | 5,063 | 153.8 | tap_error 8.9 mV (ss_cold), at most 25 mV | TAP capacitance: 8 fF (estimate) to 125 fF; tap error at the decisions with the top unit at 16.725 um and the w=6 comparator: 11.4 to 16.8 mV (schematic without wire loads) to 3.0 to 4.1 mV |
| comparator | 497.1 | 59.6 | offset +0.28 mV (ss_hot), within 1 mV | offset without mismatch: -0.03 to +0.01 mV (schematic) to +0.13 to +0.28 mV; decision at ss_cold 1.59 ns (schematic, w=6 pair) to 3.34 ns (first layout) to 2.09 ns (w=10 pair) |
| level_shifter | 377.6 | 27.2 | flip_rails 1.1 uV (ss_cold), at most 0.1 V | OUT rise to within 0.1 V of 5.4 V: 50.2 ns to 45.1 ns |
| discharge | 190.8 | 18.7 | hold_drop 12.8 mV (ss_cold), at most 0.1 V | hold drop 12.79 mV to 12.83 mV |

The comparator's offset is the systematic part that unequal wiring adds. It moved by about
0.2 to 0.3 mV, against a sensitivity of about 6 mV a femtofarad on one latch node
(`comparator_layout.md`, section 3), so the mirrored halves keep DP and DN, and XP and XN,
within about 0.02 fF of each other.

## 3. Failures met

Two failures of the whole circuit came from drawing these blocks, each mended at its cause.

The first comparator layout decided in 3.34 ns at ss_cold (compclk bench, limit 2.5 ns). Its
crossover boxes put 1.25 fF between DP and DN and 1.54 fF between XP and XN. The crossings were
redrawn as single right-angle runs (2.44 ns), and the input pair was widened from w=6 to w=10
with the tail from w=3 to w=6 (2.09 ns). The trip and noise benches then needed the kit gates
that load the extracted comparator in their cell lists, because the extracted netlist no longer
brings the kit cells' subcircuits with it.

The divider's top speed-up unit of 17.2 um had been sized for about 150 fF on TAP, and the
extraction gives 125 fF, so the tap led VOUT/5 in the rise. The unit is now 16.725 um, set on
the extracted layout so that the tap error at the comparator's decisions is centred.

## 4. Comparator kickback on TAP

The comparator's input pair draws charge from TAP while CLK is high and returns it on
precharge. With the w=10 pair the tap swings by 65 to 83 mV (referred to VOUT) between the two
halves of the cycle (`divider_layout.md`, section 5), and every decision sees the upper half.
The comparator therefore decides with VOUT below its static trip point once VOUT has settled. A
copy of `benches/divider.sp` with VOUT ramped to 5.0 V and held for 3 us (`signoff sim
signoff/divider.toml divider` in a scratch clone, extracted divider, comparator schematic) gave
the tap error at the decisions of the last 0.5 us listed below, referred to VOUT.

| Corner | TAP above VOUT/5 at the decisions (mV) |
|---|---|
| tt | 28.3 to 29.4 |
| ss_cold | 29.6 to 30.7 |
| ss_hot | 32.7 to 34.0 |
| ff_cold | 25.1 to 26.1 |

The supply rows include this offset, since they simulate both blocks as drawn, while the trip
bench holds VOUT for only four cycles and reads the static trip point. In the CI supply runs
the mean VOUT stood 4.983 to 5.023 V against a static trip of 4.998 V (ss_cold), inside the
specification's 4.85 to 5.15 V.
