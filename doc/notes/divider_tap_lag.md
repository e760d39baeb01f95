# Divider tap lag in the first whole-supply run

## 1. Failure

The first supply run at tt (schematic, `signoff sim signoff/gwabs.toml supply --corner tt`)
regulated high: VOUT overshot to 5.52 V at the end of the rise, the mean over the
window was 5.30 V and the ripple 253 mV. The trip point itself was right, since
the `trip` bench at ss_cold gave 4.997 V with VOUT held still.

## 2. Cause

The first divider had 20 units of res_high_po w=0.69 l=423 (4.0 MOhm). Each
unit carries about 31 fF of poly-to-substrate capacitance, so the string is a
distributed RC line with a time constant near 1 us. A plain ngspice run of
the divider alone (tt) with VOUT ramped at 2.5 V/us showed 5 TAP - VOUT at
-340 mV during the ramp and still -230 mV 1.3 us after it. The speed-up caps
only divide fast edges, and five equal caps left the comparator input and the
string's own capacitance on TAP uncompensated.

## 3. Fix

The units are now w=0.35 l=108 (2.0 MOhm), which cuts the string's RC product
about 15 times, and the top speed-up cap is 7.5 % longer than a bottom unit.
The same ramp with the comparator clocked on TAP (plain ngspice, tt) keeps
5 TAP - VOUT within 25 mV. The ratio sigma rises from 0.05 % to about 0.15 %,
still inside its budget. The `trip` bench at ss_cold over 30 mismatch samples
gave shifts from -34 to +30 mV.

The top unit was later cut to 16.94 um on the extracted layout, where the
17.2 um unit left the tap 50 to 55 mV ahead of VOUT/5, and then to 16.725 um
to centre the error at the comparator's decisions (`divider_layout.md`).
