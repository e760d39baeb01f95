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

CLKD is CLK through a 60 kOhm / 34 fF RC stage. CLKDD follows it through
clkdlybuf4s50_1. G1 (dfxtp_1 on CLKD rising) takes RUN AND BELOW, and G2 (on
CLKD falling) takes G1. The active-low requests are NAND(G1, CLKDD) for side B
and NAND(G2, NOT CLKDD) for side A. Each side enables on its request and on
the other side's cap phase, taken from the driven output through an 18 kOhm /
34 fF RC. Its precharge phase follows through a 70 kOhm / 34 fF RC. Its cap
phase is held until the precharge phase has fallen. The drivers are inv_16.

The delays are RC because the res_high_po and MIM corners move in opposite
directions, so RC times hardly change between ss_cold and ff_cold while gate
delays change 3.3 times. The interlock keeps only three strong gate stages
(`loop_clkgen_ss_cold.md`).

With RUN low, G1 clears at the next CLKD rising edge and G2 half a period
later, so every flop state reaches rest within one period while the clock
runs. This follows from the logic and was not simulated.

## 6. Results

The `compclk` figures in the following table come from
`signoff sim signoff/gwabs.toml compclk --corner C`. The staircase steps INP
by 3.3 mV per period from 0.97 V to 1.03 V and back. The decision time is for
INN - 1 mV with equal source networks on both inputs.

| Figure | tt | ss_cold | ff_cold | Limit |
|---|---|---|---|---|
| min_pulse_ns | 9.78 | 6.62 | 10.67 | |
| runts (under 5 ns) | 0 | 0 | 0 | 0 |
| nonoverlap_ns (smallest) | 1.75 | 3.08 | 1.41 | at least 1 at ff_cold |
| nonoverlap_max_ns (back to back) | 1.75 | 3.09 | 1.41 | at most 3.5 at ss_cold |
| clk_to_phase_ns (largest) | 6.47 | 11.90 | 4.93 | about 4 |
| decision_ns | 0.82 | 1.57 | 0.55 | 2.5 at ss_cold |
| icomp_ua | 3.67 | 3.31 | 3.75 | 10 |
| iclk_ua | 42.7 | 36.1 | 48.6 | |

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
- CLK to PH2 is 11.9 ns at ss_cold because the second half must wait for the
  interlock. The first half starts later than the intended 4 ns.
- The comparator noise (.noise) has not been run.
- Power-up with RUN low was not simulated.
