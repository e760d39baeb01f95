# Slow RC detection and unequal halves in the clock generator

## 1. Failure

The first rebuilt clock generator read its RC nodes with standard-Vt
inverters. In a deck of the clock generator alone under `build/`, run with
plain ngspice (schematic), a precharge stage of 100 kOhm and 65 fF (7.1 ns at
ss_cold) gave 9.0 ns from PH2 to PH3 at ss_cold and 6.0 ns at ff_cold, and
CLK took 4.0 ns to reach CLKD at ss_cold through a 2.5 ns stage. With low-Vt
inverters and a single RC stage for CLKD, the two half cycles came out 15.87
and 14.43 ns long at ss_cold.

## 2. Cause

At ss_cold and 1.35 V both devices of a standard-Vt inverter are near
threshold at its trip point, so on a slow RC edge its output moved only once
the node had passed 0.84 V rising or 0.32 V falling. The detector then adds
nanoseconds at ss_cold and almost nothing at ff_cold. A single RC stage sees
the rising edge of CLK as a falling node and the falling edge as a rising
one, so any difference between the detector's two delays shortens one half
cycle and lengthens the other, and that difference changes with the corner.

## 3. Fix

Each RC node is now read by a low-Vt inverter. The non-overlap and precharge
stages are read on their falling edge by a detector with a strong NMOS, whose
trip falls at ss_cold and so offsets the slower gates there. The precharge
delay then moved from 3.61 ns at ss_cold to 3.51 ns at ff_cold for a 40 um
resistor. CLKD passes two equal RC stages, the second seeing the opposite
edge, so the detector's two delays add alike on both edges, and CLKDD follows
through an even number of inverters. The halves now differ by 0.09 ns at
ss_cold beyond the bench clock's own duty error (`clkgen_phases.md`).
