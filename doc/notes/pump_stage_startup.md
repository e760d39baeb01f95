# Stage output collapse at the start, with the bipolars

## 1. Failure

With the tub moved to VIN (`pump_stage1_ss_hot.md`), the bipolar bench on
the extracted core lost 2.7 to 7.7 % at VOUT 2.0 V, but `make bipolar` on the
same core gave rises far longer than before the change.

| Corner | Without (us) | Junctions kept (us) | Each junction once (us) |
|---|---|---|---|
| ss_cold | 2.189 | VOUT never reached 4.9 V | 2.219 |
| ss_hot  | 1.750 | 3.250 | 3.581 |

These are the supply runs of `make bipolar` (extracted blocks, 1.35 V) on the
layout of commit 35c0463.

## 2. Cause

Runs of the same decks cut to 1 us, with the stage nodes saved, showed the
first stage's output V1 falling from its rest level (1.16 to 1.31 V) to
about -0.15 V within 0.3 us of enable, in both forms at ss_hot and in the
form kept at ss_cold. It stayed there for the rest of the run.

At enable stage 2 starts drawing its precharge charge from V1 before stage 1
has lifted it. As soon as V1 sags a diode drop below VIN, stage 1's nodes,
precharged towards VIN, stand forward over their n-well (V1), and the p+
junction's PNP sinks the precharge current to the substrate. The nodes are
then held about 0.8 V over V1 and never reach VIN, so stage 1 cannot lift V1
again. Before the tub moved, the p-well (VIN) to deep n-well (VOUT) junction
of every stage was a diode from VIN to VOUT that held V1 up, and the NPN took
stage 2's charge from V2. With the tub on VIN nothing holds a stage output
above its input but the two junctions in series through a pump node.

## 3. Fix

Each stage gets a start-up diode in its tub, a 5 V NMOS from VIN to VOUT with
its gate on VIN (W 5 um, L 0.5 um), which conducts only while VOUT is below
VIN. It does in the circuit what the p-well to deep n-well junction did
before. The same supply decks with the diode added to the extracted core gave
the rises below.

| Corner | Without (us) | Junctions kept (us) | Each junction once (us) |
|---|---|---|---|
| ss_cold | 2.189 | 2.326 | 2.206 |
| ss_hot  | 1.750 | 2.006 | 1.857 |

V1 then fell no lower than 0.79 V (kept) and 0.95 V (once) at ss_cold. The
final figures, on the core drawn with the diode, are in `bipolar.md`.
