# Stage 1 at ss_hot: the NPN into the tub

## 1. Failure

With the kit's bipolars placed with each junction counted once, the core at
ss_hot and VOUT 2.0 V lost about a third of its current, and stage 1's PNP
collectors carried far more than those of any other stage. Shortening the cap
edge window with ideal phases did not remove it (`pump_junctions.md`,
attempt 2). At that time the deep n-well tub of each stage, which holds the
isolated p-well of the 5 V NMOS, was tied to the stage output, and the
transfer PMOS sat in it.

## 2. Trace

The trace ran the schematic core with the plate latch and the NAND-timed
window (the stage of `ip/pump_stage.spice` as committed with this note) with the clock generator of the
model bench at ss_hot, 1.35 V and VOUT held at 2.0 V, 24 cycles at a 50 ps
step. The bipolars were placed with `gwabs/bipolar.py` in the form once,
inside the stage cell, and the NPN collectors of each stage were taken
through a 0 V source to the tub's net, first the stage output V1 (as drawn
before) and then VIN. These were exploration runs, and their decks are not
kept in the project. The core current was as follows.

| Tub net | Core current (uA) | Loss (%) | Stage 1 NPN collectors (uA) | Stage 1 PNP collectors (uA) |
|---|---|---|---|---|
| no bipolars | 93.73 | 0 | | |
| V1, the stage output | 63.32 | 32.4 | 16.6 | 111.1 |
| VIN | 88.37 | 5.7 | 14.0 from VIN | 6.2 |

Collector charge of stage 1 in 1 ns bins over the last 30 ns cycle, with the
tub on V1, is shown for the bins of one edge (B falling, A rising, at bin 6).
Node voltages are the worst of each bin.

| Bin (ns) | NPN charge (fC) | PNP charge (fC) | B less VIN (V) | A less V1 (V) |
|---|---|---|---|---|
| 6  |  -28.5 |  47.9 |  0.04 | 0.75 |
| 7  | -279.3 | 629.4 | -0.92 | 0.77 |
| 8  | -196.1 | 423.6 | -0.80 | 0.75 |
| 9  |  -24.2 | 186.1 | -0.73 | 0.72 |
| 10 |  -14.3 |  63.3 | -0.70 | 0.68 |
| 11 |   -0.3 |  21.4 | -0.68 | 0.65 |

A negative NPN charge flows out of the tub's net into the pump node. With the
tub on VIN the same bins gave -120, -46, -21, -12 and -7 fC of NPN charge,
now drawn from VIN, and 76, 5, 2, 1 and -1 fC of PNP charge. The node still
falls 0.78 V below VIN, but the rising node stands over V1 for about 1 ns
instead of 5 ns.

## 3. Cause

At VOUT 2.0 V stage 1 carries its largest current, and a pump node after its
transfer sits close to V1. When its plate falls it is pulled 0.8 to 0.9 V
below VIN before its precharge NMOS turns on. That forward-biases the n+
drain into the p-well (on VIN), so the vertical NPN conducts, with the tub as
its collector. With the tub on V1 it draws about 0.5 pC an edge out of V1.
V1 then sags under the node that has just risen, and that node stands 0.75 V
over its n-well (also V1) for 5 ns, which the p+ junction's PNP turns into
about 1 pC of substrate current an edge. The NPN wins against the precharge
NMOS at ss_hot because Vbe is lower hot and the NMOS threshold is higher at
ss. Runs of the same kind at ss_cold, with the smaller NAND of commit
58ca56e, lost 1.5 % with the tub on the output and 1.7 % with it on VIN, so
the step matters at ss_hot alone.

## 4. Fix

The tub and its ring are tied to VIN (commit 58ca56e), and the transfer PMOS
move out of it into an n-well of their own on the stage output. The NPN is
then a diode from VIN into the node, whose charge is early precharge and
leaves V1 alone. This cut the loss at ss_hot in the form once from 32.4 to
5.7 % in the runs above. The bench's figures on the drawn core are in
`bipolar.md`.
