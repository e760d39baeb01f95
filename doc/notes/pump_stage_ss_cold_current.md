# Pump stage: current at ss_cold

## 1. Failure

The first stage netlist (transfer PMOS W 60 um, precharge NMOS W 10 um)
delivered 28.9 uA in the stage bench at ss_cold, 1.35 V, below the 30 uA
budget at the 5.0 V operating point.

## 2. Cause

At ss_cold the transfer PMOS only conducts well while its gate, the opposite
pump node, is below VIN. That happens in the window between the opposite cap
going down and its precharge turning on. A wide precharge pulls the opposite
node back to VIN within about 2 ns after turn-on and ends the transfer early. A
wider PMOS does not help, because its gate and junction load the opposite pump
node and lower the boost on both sides.

The sweep below was run on the stage bench deck at ss_cold (schematic), before
the 10 fF phase wire loads were added to the bench. The chosen point gives
31.0 uA both with and without them.

| Transfer PMOS W (um) | Precharge NMOS W (um) | istage_ua |
|---|---|---|
| 40 | 10 | 28.7 |
| 60 | 10 | 28.9 |
| 80 | 10 | 27.6 |
| 120 | 10 | 22.8 |
| 160 | 10 | 16.7 |
| 60 | 6 | 30.4 |
| 60 | 4 | 31.0 |
| 50 | 8 | 29.7 |
| 50 | 6 | 30.6 |
| 50 | 5 | 31.0 |
| 50 | 4 | 31.3 |
| 40 | 5 | 30.7 |

## 3. Fix

The transfer PMOS is set to W 50 um and the precharge NMOS to W 5 um, which
gives 31.0 uA. The precharge still brings the pump node to within 5 mV of VIN
at ss_cold. W 4 um gives 0.3 uA more but leaves 13 mV, so it was not taken.
