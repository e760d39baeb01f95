# Clock generator phases at ss_cold

## 1. Design

The clock generator was rebuilt so that at ss_cold its phases come close to
the ones that the core bench drives from ideal sources. The first cut gave a
6.6 ns shortest pulse, 3.1 ns of non-overlap and 11.9 ns from CLK to PH2 at
ss_cold, because its timing paths ran through kit cells whose high-Vt PMOS
are very weak at 1.35 V and -20 C. The new design, described in
`loop_blocks.md` section 5, keeps only the G2 latch from the kit. Every delay
that the phases depend on is either one RC stage of res_high_po and
cap_mim_m3_1 or a few standard-Vt gates, and each RC node is read by a
low-Vt inverter.

The precharge delay after the cap-down edge is one RC (70 um of res_high_po,
about 70 kOhm, and a 6 um MIM square, about 76 fF, at tt). Its length was
chosen on the pump core driven by the clock generator (section 3), and it can
be set anywhere from 3 to 7 ns with the resistor length alone. Because the
res_high_po and MIM corners move in opposite directions, the delay is 5.50 ns
at ss_cold and 5.88 ns at ff_cold.

## 2. Phases against the core bench

The following table compares the edges of one half cycle at ss_cold. The
core bench column is the timing of the ideal sources in `benches/core.sp`.
The clock generator column comes from
`signoff sim signoff/gwabs.toml compclk --corner ss_cold` (schematic), except
the two rows marked with an asterisk, which come from a deck of the clock
generator alone under `build/`, run with plain ngspice at ss_cold
(schematic) with the same clock buffer and phase loads as `compclk`.

| Edge or interval | Core bench (ns) | Clock generator (ns) |
|---|---|---|
| Precharge off to cap up | 0.5 | 0.39 |
| Cap up to other cap down (non-overlap) | 1.0 | 1.58 |
| Cap down to its precharge on | 3.0 | 5.50 |
| Shortest precharge pulse | 10.6 | 7.51 |
| CLK to first edge (precharge off) * | about 4 | 4.45 |
| Half-cycle lengths * | 15.15 and 15.15 | 15.38 and 14.93 |

The two half cycles differ by 0.45 ns at ss_cold. Of this, 0.36 ns is the
duty error of the bench's own clock buffer (sky130_fd_sc_hd__buf_4, high for
15.33 ns), so the clock generator adds about 0.09 ns. The same run gives
0.03 to 0.04 ns of its own at tt, ss_hot and ff_cold.

## 3. Precharge delay sweep

The delay was judged by the pump core driven by the clock generator
(`benches/coreclk.sp`), with VOUT held at six voltages. The rise time was
estimated from each current curve as the integral of 23 pF dV / (I(V) -
12.5 uA) from 1.35 to 4.9 V, with the current interpolated linearly between
the points and taken as I(2.0 V) below 2.0 V. The 23 pF are the 20 pF load
and the reservoirs' own charge, and the 12.5 uA are the 10 uA sink and the
divider.

The table below gives the sweep at ss_cold (schematic). Each row is the
`coreclk` deck run with plain ngspice under `build/`, on a copy of
`ip/clkgen.spice` that differs only in the length of the two precharge
resistors. The delay and the shortest precharge pulse of each copy come from
the clock-generator deck of section 2.

| Resistor (um) | Delay (ns) | Pulse (ns) | 2.0 V (uA) | 3.0 V (uA) | 4.0 V (uA) | 4.5 V (uA) | 5.0 V (uA) | 5.5 V (uA) | Rise estimate (us) |
|---|---|---|---|---|---|---|---|---|---|
| 30 | 2.95 | 9.97 | 65.6 | 53.7 | 39.5 | 32.8 | 26.2 | 18.9 | 2.47 |
| 40 | 3.61 | 9.33 | 68.0 | 56.2 | 40.8 | 33.4 | 26.3 | 18.8 | 2.37 |
| 55 | 4.56 | 8.39 | 70.5 | 58.7 | 41.8 | 33.9 | 26.3 | 18.5 | 2.29 |
| 70 (chosen) | 5.50 | 7.45 | 72.0 | 60.3 | 42.2 | 33.9 | 26.1 | 18.0 | 2.25 |
| 85 | 6.43 | 6.53 | 72.9 | 61.3 | 42.2 | 33.7 | 25.7 | 17.5 | 2.24 |
| 100 | 7.36 | 5.60 | 73.3 | 61.7 | 41.8 | 33.3 | 25.1 | 16.8 | 2.26 |

A later precharge lengthens the strong transfer, which helps most at low
VOUT. Below about 7 ns of pulse the node is no longer fully precharged, and
the current at 5.0 and 5.5 V falls. The estimate is flat between 5.5 and
6.4 ns of delay. The 5.5 ns delay was chosen because it keeps the current at
5.0 V within 1 % of the best and leaves a 7.45 ns pulse. The row
`clk_precharge` holds the shortest pulse at 6.5 ns or more, where the sweep
loses 1.5 % at 5.0 V.

## 4. Core current with the clock generator

The following table compares the chosen design with the core bench at three
corners (schematic). The clock generator columns come from
`signoff sim signoff/gwabs.toml coreclk --corner C`. The core bench columns
come from a copy of `benches/core.sp` under `build/` that runs the same six
voltages as `coreclk`, with its ideal phases unchanged (3 ns precharge delay).
At 5.0 V that copy gives the same 26.37 uA at ss_cold as
`signoff sim signoff/gwabs.toml core --corner ss_cold`.

| VOUT (V) | ss_cold, clkgen (uA) | ss_cold, core bench (uA) | tt, clkgen (uA) | tt, core bench (uA) | ff_cold, clkgen (uA) | ff_cold, core bench (uA) |
|---|---|---|---|---|---|---|
| 2.0 | 72.0 | 65.5 | 114.8 | 109.2 | 155.3 | 148.2 |
| 3.0 | 60.3 | 53.6 | 101.7 | 96.0 | 140.5 | 132.9 |
| 4.0 | 42.2 | 39.6 | 80.7 | 80.0 | 115.6 | 113.8 |
| 4.5 | 33.9 | 32.9 | 70.8 | 71.9 | 103.9 | 104.3 |
| 5.0 | 26.1 | 26.4 | 61.6 | 63.7 | 94.1 | 95.6 |
| 5.5 | 18.0 | 19.2 | 49.7 | 51.6 | 83.9 | 86.0 |
| Rise estimate (us) | 2.25 | 2.47 | 1.03 | 1.06 | 0.70 | 0.72 |

At ss_cold the clock generator now gives 7 to 12 % more current than the
core bench from 2 to 4 V and 3 % more at 4.5 V, so the 20 % that the first
cut lost is recovered. At 5.0 and 5.5 V it gives 1 and 6 % less, which is the
price of the shorter precharge pulse. The rise estimate improves from 2.47 to
2.25 us but does not reach 2.0 us. The ff_cold current into 5.0 V is
94.1 uA, within the 110 uA of the ripple budget.

One `coreclk` run (six voltages of 60 cycles each) took 397 s of CPU at
ss_cold, 404 s at tt and 420 s at ff_cold.

## 5. Whole supply

The whole supply was run once with the new clock generator, at ss_cold and
1.35 V (`signoff sim signoff/gwabs.toml supply --corner ss_cold --at
vdd=1.35`, schematic, 384 s of CPU). VOUT reached 4.9 V 2.80 us after enable,
against the specification's 2.5 us, and the mean VOUT from 2.5 to 3.5 us was
4.915 V. With the first cut VOUT had reached only 4.75 V by disable. The
current during the rise, taken as 23 pF times dVOUT/dt plus the sink and the
divider, was 63, 52, 36 and 30 uA at 2.0, 3.0, 4.0 and 4.5 V, about 13 %
below the `coreclk` curve, so the estimate of section 3 is about 0.55 us
short of the whole supply at ss_cold.

At ff_cold and 1.65 V (`signoff sim signoff/gwabs.toml supply --corner
ff_cold --at vdd=1.65`, schematic, 391 s of CPU) the ripple was 140 mV
against the first cut's 241 mV, the mean VOUT 5.018 V and the rise 1.00 us.

The whole supply was not rerun at the other corners or supplies, and
`coreclk` was not run at ss_hot. Power-up with RUN low and the clock
generator under mismatch were not simulated.
