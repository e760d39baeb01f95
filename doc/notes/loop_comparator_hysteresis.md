# Comparator hysteresis from the output latch

## 1. Symptom

The first schematic of `ip/comparator.spice` drove the NAND set-reset latch
straight from the StrongARM nodes XP and XN. An input ramped slowly upward
(0.5 mV per clock period, both inputs through 10 kOhm and 1 pF, ss models,
1.35 V, -20 C, no mismatch) tripped 2.9 mV above INN instead of at zero.

## 2. Cause

A NAND input loads its gate node by an amount that depends on the other
input, because the inner node of the NMOS stack is floating or tied low
depending on the latch state. XP and XN therefore carried different loads
whenever ABOVE was set or clear, which favoured the decision already held.

## 3. Fix

XP and XN now drive one inv_1 each and nothing else. The latch is fed from a
second inverter on each side. The same ramp then tripped at 0.47 mV, within
the 0.5 mV step.
