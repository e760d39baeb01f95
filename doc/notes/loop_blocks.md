# Loop blocks: comparator, divider and clock generator

## 1. Design

The regulation loop compares VOUT/5 from a res_high_po divider with the 1.0 V
reference in a clocked StrongARM comparator. Its BELOW output gates a
four-phase clock generator, so a pump cycle runs only when the comparator has
found VOUT low at the CLK rising edge. All figures below come from the
schematics (no extraction).

## 2. Ports

The port orders are fixed as in the following table.

| Cell | Ports, in order |
|---|---|
| comparator | INP INN CLK BELOW ABOVE VDD VSS |
| divider | VOUT TAP VSS |
| clkgen | CLK RUN BELOW PH0 PH1 PH2 PH3 VDD VSS |

## 3. Comparator

The input pair is nfet_01v8 w=6 l=1 on a w=3 tail. The latch (nfet w=3, pfet
w=2, both l=0.15) and both internal nodes of each side are precharged while
CLK is low. XP falls for INP > INN and XN for INP < INN. Each drives exactly
one inv_1. BELOW is XP high and XN low (and2b_1), so it is low during
precharge and while the latch is undecided. ABOVE comes from a NAND set-reset
latch behind a second pair of inverters.

The ABOVE latch is not driven straight from XP and XN, because its
state-dependent load caused 3 mV of hysteresis (`loop_comparator_hysteresis.md`).

The INN source in the benches (10 kOhm, 1 pF) sees the kickback more than the
2.5 pF tap does. This is a systematic offset common to the nominal and
mismatch runs. In `trip` at ss_cold without mismatch the trip is 4.9974 V, or
0.5 mV low at the tap.

## 4. Divider

The string has 20 units of res_high_po w=0.35 l=108 (about 100 kOhm each,
2.0 MOhm total), 16 above TAP and 4 below, each unit its own instance with
its body on VSS. From the model's matching constants the unit sigma is
0.34 % and the ratio sigma about 0.15 %. Four cap_mim_m3_1 units of
16 x 16 um (0.51 pF) sit across the bottom and one 16 x 17.2 um unit across
the top, with the plate parasitics kept off TAP. The top unit is longer to
cover about 150 fF of comparator input, string and wire on TAP. The first
cut (w=0.69 l=423, five equal caps) lagged in the whole supply, as
`divider_tap_lag.md` records.

## 5. Clock generator

The clock generator is built from standard-Vt transistors, apart from the G2
latch (dlxtp_1), because the kit cells' high-Vt PMOS are too weak at 1.35 V
and -20 C. Its delays are RC stages of res_high_po and cap_mim_m3_1, whose
corners move in opposite directions, so an RC time changes little between
ss_cold and ff_cold. Each RC node is read by a low-Vt inverter, because a
standard-Vt one sits near threshold at its trip at ss_cold
(`clkgen_rc_detection.md`).

CLKD is CLK through two equal RC stages, the second seeing the opposite
edge, so both half cycles stay equal. G1, a master-slave flop of standard-Vt
transistors, samples RUN AND BELOW at CLKD rising and takes about 0.3 ns to
its output at ss_cold, against 1.4 ns for the kit flops. CLKDD follows CLKD
through four inverters, two of them long-channel, so it moves after G1 has
settled at every corner. G2 is open while CLKDD is high. The active-low
requests are NAND(G1, CLKDD) for side B and NAND(G2, NOT CLKDD) for side A,
and G1 and G2 change only while their NAND is closed, so no request carries
a runt.

Each side raises its cap phase on its request once the other cap phase has
been low for one RC, holds it until its own precharge phase has fallen, and
raises the precharge phase one RC after its own cap phase. The precharge
phase falls as soon as the request ends. The RC stages are listed in the
following table, with values at tt.

| Stage | Resistor | Capacitor | ss_cold (ns) | ff_cold (ns) |
|---|---|---|---|---|
| CLK to CLKD, two stages | 8 um, 8.9 kOhm each | 6 um square, 76 fF each | 2.7 | 1.7 |
| Non-overlap | 17 um, 17.9 kOhm | 4 um square, 34 fF | 1.58 | 1.06 |
| Precharge delay | 70 um, 70.6 kOhm | 6 um square, 76 fF | 5.50 | 5.88 |

The delays come from `compclk` (non-overlap and precharge) and from a deck of
the clock generator alone under `build/` (CLKD), all from the schematic. The
choice of the precharge delay is recorded in `clkgen_phases.md`.

With RUN or BELOW low at CLKD rising, G1 clears and G2 follows at the next
CLKDD rising edge, and the phases reach rest (all four low) within one
period while the clock runs. This was simulated with BELOW stepped low for
one and three cycles in the deck under `build/`, and a skipped cycle resumed
with side B as the next pumped one.

## 6. Results

The `compclk` figures in the following table come from
`signoff sim signoff/gwabs.toml compclk --corner C` (schematic). The
staircase steps INP by 3.3 mV per period from 0.97 V to 1.03 V and back. The
decision time is for INN - 1 mV with equal source networks on both inputs.
Each phase is loaded with the input inverters of four pump stages and 40 fF
of wire, as in the top level. The first cut was measured with about 250 fF
per phase.

| Figure | tt | ss_cold | ss_hot | ff_cold | Row |
|---|---|---|---|---|---|
| min_pulse_ns | 8.03 | 7.51 | 7.75 | 7.93 | |
| runts (under 5 ns) | 0 | 0 | 0 | 0 | at most 0 |
| nonoverlap_ns (smallest) | 1.185 | 1.577 | 1.446 | 1.060 | at least 1.0 |
| nonoverlap_max_ns (back to back) | 1.192 | 1.578 | 1.447 | 1.066 | at most 3.5 |
| clk_to_phase_ns (CLK to PH2, largest) | 4.34 | 6.51 | 5.62 | 3.62 | |
| min_precharge_ns | 8.03 | 7.51 | 7.75 | 7.93 | at least 6.5 |
| precharge_delay_ns (smallest) | 5.603 | 5.501 | 5.531 | 5.883 | |
| precharge_delay_max_ns | 5.605 | 5.503 | 5.533 | 5.886 | |
| off_to_up_ns (smallest) | 0.217 | 0.385 | 0.319 | 0.150 | |
| decision_ns | 0.82 | 1.57 | 1.28 | 0.55 | at most 2.5 |
| icomp_ua | 3.71 | 3.34 | 3.68 | 3.79 | |
| iclk_ua | 32.6 | 25.0 | 26.7 | 41.5 | |

The rows are the project's own and run at every corner. The non-overlap at
ff_cold is 60 ps above its row.

The `trip` results in the following table come from
`signoff sim signoff/gwabs.toml trip --corner ss_cold`, without mismatch and
with `--samples 3`.

| Run | trip_v | trip_nominal_v | shift_mv |
|---|---|---|---|
| no mismatch | 4.9974 | 4.9974 | 0 |
| 3 samples | 4.9651 to 5.0079 | 4.9974 | -32.2 to 10.6 |

## 7. Open items

- The offset sigma was estimated only for an earlier latch with l=0.3 (2.4 mV,
  20 samples of a slow ramp at ss_cold). The three `trip` samples of the
  present design give 21 mV at VOUT, about 4.3 mV at the tap, which is too few
  samples to judge the 4 mV limit. The 30-sample `trip` row has not been run.
- The non-overlap at ss_cold is 1.58 ns, against about 1 ns in the core
  bench. The gate part of the interlock is 0.5 ns slower there than at
  ff_cold, where the row's 1.0 ns sets the RC.
- The comparator noise (.noise) has not been run.
- Power-up with RUN low was not simulated.
