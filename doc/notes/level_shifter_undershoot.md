# Level shifter undershoot at exit

## 1. Failure

In the supply runs at tt, ss_cold and ff_cold (schematic, VDD 1.5 V) the stress
figure reached 5.49 to 5.56 V although VOUT never rose above 5.05 V. The
worst device was the level shifter's XMPX, with OUTB at -0.58 V just after
dis rose at exit.

## 2. Cause

When IN rises, XMNO pulls OUT from VOUT to 0 in 0.4 to 1.6 ns. XMNX had
already turned off behind the fast input inverter, so OUTB floated, and
OUT's edge coupled through the gate capacitance of the cross-coupled PMOS
into it. The `shifter` bench, with VOUT at 5.4 V, showed OUTB at -0.70 V at
ss_cold and ff_cold.

## 3. Fix

The input inverter's NMOS is now w=0.42 l=4, so INB falls slowly and XMNX
holds OUTB while OUT falls. The `shifter` bench then gives OUTB at -0.17 V at
ss_cold and ff_cold, with the flip delay at ss_cold moving from 1.55 to
1.78 ns.
