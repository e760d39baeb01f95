# Clock generator too slow at ss_cold

## 1. Symptom

The first `ip/clkgen.spice` used and2/or2 gates and buf_8 drivers in the
interlock path and a 100 kOhm / 34 fF stage for CLKD. In `compclk` at ss_cold
it gave 3.79 ns of non-overlap (limit 3.5 ns), 20 pulses under 5 ns (PH0 at
3.2 ns) and 14.7 ns from CLK to PH2. The comparator also took 2.93 ns to
resolve 1 mV (limit 2.5 ns).

## 2. Cause

The standard cells use high-Vt PMOS, which is very weak at 1.35 V and -20 C.
Each of the seven gate stages between PH1 falling and PH2 rising cost about
0.4 ns, and a nor2_1 on the RC node switched only when the node had fallen to
40 mV. The gate part of the delay grew 3.3 times from ff_cold to ss_cold.
A 3 ns CLKD and a 3 ns precharge delay, each with extra gates, left too little
of the second half for PH0.

In the comparator, latch devices with l=0.3 gave a regeneration time constant
of 1.2 ns at ss_cold.

## 3. Fix

The interlock is now RC, nor2_4, nor2_4 (or nand2_4) and inv_16, three gate
stages with strong pull-ups. The RC stages were shortened to 18 kOhm
(non-overlap), 70 kOhm (precharge delay) and 60 kOhm (CLKD). The comparator
latch went back to l=0.15. The results are in `loop_blocks.md`.

The delay cell dlygate4sd3_1 must not be used: its l=0.5 high-Vt PMOS falls in
a model bin that stops ngspice with a fatal parameter error at the ss corner.

This fix was later replaced by a clock generator of standard-Vt transistors
with low-Vt RC detectors (`clkgen_phases.md`).
