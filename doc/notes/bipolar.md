# Kit bipolars under the pump stages

## 1. Bench

Each pump stage's 5 V NMOS sit in an isolated p-well inside a deep n-well,
both tied to the stage's VIN, and the transfer PMOS sit outside it in an
n-well of their own on the stage's VOUT. Every n+ diffusion in such a p-well
is the emitter of a vertical NPN whose collector is the deep n-well, and
every p+ diffusion of a 5 V PMOS is the emitter of a vertical PNP into the
substrate. Neither the
schematic nor the extraction holds these bipolars
(`junction_record.md` gives the forward bias that drives them).

`gwabs/bipolar.py` adds the kit's bipolars to the extracted core netlist.
Each drain or source net of an nfet_g5v0d10v5 in a p-well other than ground
gets sky130_fd_pr__npn_05v5_W1p00L1p00 instances, with that p-well as base.
The collector is the p-well's own net, because every stage taps its tub and
its p-well to VIN. Before commit 58ca56e the tub was on the stage's VOUT and
the bench took the collector from the n-well of the PMOS that share a drain
or source net with the NMOS. Each drain or source net
of a pfet_g5v0d10v5 gets sky130_fd_pr__pnp_05v5_W3p40L3p40 instances, with
its n-well as base. The PNP collectors of each n-well, so of each stage, are
placed on a net of their own (QSUB_ and the well's name), which a 0 V source
(VQSUB_ and the well's name) ties to the subcircuit's ground. The current of
that source is the stage's substrate current. A net on its own well's
potential gets none. The number of instances is the drawn diffusion area on
the net over the kit device's emitter area, rounded, and at least one.

The bipolars are placed in one of two forms, given in the following table.

| Form | MOS junction diodes |
|------|---------------------|
| kept | left as extracted, beside the bipolars, so each junction is counted twice |
| once | ad and pd (as and ps) set to 0 on every drain or source that carries an emitter, because that diode is the bipolar's emitter-base junction |

A terminal that must be zeroed but has no ad, as, pd or ps fails the bench.
Magic writes all four as plain numbers on each device line
(`ad=1.45 pd=10.58 as=1.45 ps=10.58`), and a value that cannot be read as
one fails too.

On today's extracted core this gives 16 NPN and 8 PNP. Each pump node has
1.45 um2 of n+ and 8.7 um2 of p+, and each boost-gate node has 0.29 um2 of
n+, so every emitter net takes one instance. The schematic's junction areas
(30 um2 of p+ on each pump node) would give three PNP a node instead.

`benches/bipolar.py` first drove the core with the stimulus of
`benches/corecurve.sp` (now with the clock generator, section 2) and holds
VOUT at 2.0 and 5.0 V. At each point it runs the netlist as extracted, the
form kept and the form once, two simulations at a time. The bench runs 24
cycles and averages the last 4 at a 0.1 ns step. At ss_cold these gave each
of the four currents of 60 cycles (last 20 averaged, 50 ps step) within
0.54 %, and the loss within 0.04 points. The bench prints the figures of the
following table.

| Figure | Meaning |
|--------|---------|
| iout_2v0_ua, iout_5v0_ua | core current as extracted, uA |
| iout_2v0_kept_ua, iout_5v0_kept_ua | core current in the form kept, uA |
| iout_2v0_once_ua, iout_5v0_once_ua | core current in the form once, uA |
| bjt_loss_kept_pct | larger loss of the two points in the form kept, % |
| bjt_loss_once_pct | larger loss of the two points in the form once, % |
| bjt_loss_pct | larger of the two, read by the row bjt_loss (at most 5 %) |

Before commit 9ca7e9a the bench ran the form kept alone, and its figures
iout_2v0_bjt_ua and iout_5v0_bjt_ua are those of the form kept.

## 2. Core current

The figures below come from `signoff sim signoff/pump_core.toml bipolar
--corner C` at each corner, on the core extracted from the layout of commit
510daae, before the stage change.

| Corner | VDD (V) | 2.0 V without (uA) | 2.0 V with (uA) | Loss (%) | 5.0 V without (uA) | 5.0 V with (uA) | Loss (%) | bjt_loss_pct |
|---|---|---|---|---|---|---|---|---|
| tt      | 1.50 | 133.71 |  99.43 | 25.64 |  83.02 |  82.15 | 1.05 | 25.64 |
| ss_cold | 1.35 |  82.04 |  66.54 | 18.89 |  38.21 |  37.53 | 1.79 | 18.90 |
| ss_hot  | 1.35 |  96.38 |  74.56 | 22.64 |  48.71 |  47.71 | 2.05 | 22.64 |
| ff_cold | 1.65 | 179.66 | 127.58 | 28.99 | 121.71 | 120.69 | 0.84 | 28.99 |

The row fails at every corner. The loss is largest at ff_cold and tt, so the
row is judged there (`signoff/gwabs.toml`, where the row now stands because
it is unmet).

With the cap-up edge delayed in the plate drivers (`pump_junctions.md`,
attempt 3), the same bench on the redrawn core gave the figures below, in
`signoff sim signoff/pump_core.toml bipolar --corner ss_cold,ss_hot,ff_cold,tt`.

| Corner | 2.0 V without (uA) | 2.0 V with (uA) | Loss (%) | 5.0 V without (uA) | 5.0 V with (uA) | Loss (%) | bjt_loss_pct |
|---|---|---|---|---|---|---|---|
| tt      | 133.32 | 108.16 | 18.87 | 83.15 | 82.29 | 1.04 | 18.88 |
| ss_cold |  82.12 |  77.14 |  6.06 | 38.38 | 37.69 | 1.79 |  6.06 |
| ss_hot  |  95.78 |  84.92 | 11.34 | 48.95 | 47.96 | 2.03 | 11.34 |
| ff_cold | 179.63 | 134.48 | 25.14 | 121.72 | 120.72 | 0.82 | 25.14 |

The row still fails at every corner, and ff_cold and tt are still the worst.

These runs drove the core with ideal phases and a fixed 1.0 ns gap from one
cap phase rising to the other falling. The clock generator's gap is 1.0 to
1.5 ns over the corners, and a review of the change showed that the ideal
phases understate the loss (`design_review.rst`, V1). The bench now drives the
core from the clock generator through the model bench's deck. On the redrawn
core it gave the figures below, in `signoff sim signoff/gwabs.toml bipolar
--corner ss_cold,ss_hot,ff_cold,tt` (2.6 minutes for the four corners at once).

| Corner | 2.0 V without (uA) | 2.0 V with (uA) | Loss (%) | 5.0 V without (uA) | 5.0 V with (uA) | Loss (%) | bjt_loss_pct |
|---|---|---|---|---|---|---|---|
| tt      | 139.43 | 111.53 | 20.01 |  80.05 |  79.11 | 1.18 | 20.01 |
| ss_cold |  89.43 |  75.26 | 15.85 |  37.03 |  36.52 | 1.37 | 15.85 |
| ss_hot  |  99.80 |  82.74 | 17.09 |  44.87 |  43.93 | 2.10 | 17.09 |
| ff_cold | 187.34 | 141.45 | 24.50 | 119.44 | 118.39 | 0.88 | 24.50 |

The row is judged at ff_cold and tt, where the loss is largest. Almost all of it is at 2.0 V, the low end of the rise.
At 5.0 V the loss is 0.8 to 2.1 %.

With the plate latch and NAND in each stage, the tub on VIN and the start-up
diode (`pump_junctions.md`, attempt 4), the same bench on the core drawn at
commit 1207053 gave the figures below, one corner at a time.

| Corner | 2.0 V without (uA) | kept (uA) | once (uA) | 5.0 V without (uA) | kept (uA) | once (uA) | Loss kept (%) | Loss once (%) |
|---|---|---|---|---|---|---|---|---|
| tt      | 136.66 | 128.38 | 132.02 |  80.15 |  79.30 |  80.35 | 6.05 |  3.40 |
| ss_cold |  84.10 |  81.51 |  84.86 |  36.80 |  36.06 |  36.59 | 3.07 |  0.57 |
| ss_hot  |  96.75 |  89.42 |  93.08 |  44.98 |  44.04 |  44.58 | 7.58 |  3.80 |
| ff_cold | 184.99 | 175.96 | 185.56 | 119.51 | 118.75 | 120.84 | 4.88 | -0.31 |

The form kept gives the larger loss at every corner, and the row is judged
at ss_hot and tt, where it is largest. Hot, the p+ junction conducts at a
lower forward bias, and what is left flows while a node transfers
(`pump_junctions.md`). A negative loss means the bipolars, with each
junction counted once, carry less than the MOS diodes they replace.

## 3. Supply rise and exit

`make bipolar` runs the supply bench of `benches/supply.sp` at ss_cold and
1.35 V twice at once, on the extracted core as it is and with the bipolars
(`signoff sim signoff/bipolar/gwabs_bipolar.toml supply --corner ss_cold`).
The pair took about 13 minutes. It is not part of CI. The figures below come
from that run on the same core, before the stage change.

| Figure | Without bipolars | With bipolars | Limit |
|---|---|---|---|
| t_rise_us | 2.157 | 2.676 | at most 2.5 |
| exit_dv_v | 0.01245 | 0.01251 | at most 0.2 |

With the bipolars the rise takes 0.52 us longer and misses the
specification's 2.5 us. The exit error moves by less than 0.1 mV. The run
without bipolars gives the rise of the last CI run (2.157 us).

The same run on the redrawn core, with the cap-up edge delayed, gave the
figures below.

| Figure | Without bipolars | With bipolars | Limit |
|---|---|---|---|
| t_rise_us | 2.144 | 2.445 | at most 2.5 |
| exit_dv_v | 0.01245 | 0.01251 | at most 0.2 |

With the bipolars the rise now meets the specification's 2.5 us, with 0.055 us
to spare.

On the stage change that followed (plate latch and NAND in each stage, tub on
VIN, start-up diode; core drawn at commit 1207053), `make bipolar` runs the
supply at ss_cold and ss_hot, 1.35 V, in three runs at once a corner: as
extracted, the form kept and the form once (`signoff sim
signoff/bipolar/gwabs_bipolar.toml supply --corner ss_cold,ss_hot -j 1`, 55
minutes for both corners). The clock generator and the sequencer are
schematics in this run, the other blocks extracted. The figures below come
from the run of commit dfac691 on 2026-12-24.

| Corner | Figure | Without bipolars | Kept | Once | Limit |
|---|---|---|---|---|---|
| ss_cold | t_rise_us | 2.188 | 2.314 | 2.191 | at most 2.5 |
| ss_cold | exit_dv_v | 0.0123 | 0.0125 | 0.0122 | at most 0.2 |
| ss_cold | ipnp_ua | | 0.0031 | 0.0013 | |
| ss_hot | t_rise_us | 1.749 | 2.006 | 1.857 | at most 2.5 |
| ss_hot | exit_dv_v | 0.0102 | 0.0104 | 0.0105 | at most 0.2 |
| ss_hot | ipnp_ua | | 0.0003 | 0.00002 | |

Every rise meets the specification's 2.5 us. The form kept is the slower at
both corners, and the bipolars add 0.126 us at ss_cold and 0.257 us at ss_hot.
The rise goal of 2.2 us is met at ss_hot in both forms and at ss_cold in the
form once, and missed by 0.114 us at ss_cold in the form kept; the margin goal
of 2.0 us is missed at ss_cold in every form, the bipolars' or not. The
exit error moves by under 0.3 mV.

ipnp_ua is the mean current of all PNP collectors over the regulation
window, the substrate current (3.1 nA at ss_cold and 0.3 nA at ss_hot, form
kept). Per well, at ss_cold in the form kept, stage 1 to 3's wells (V1, V2,
V3) carry 1.21, 1.60 and 0.87 nA, and the output stage's well (VOUT) -0.61
nA. Each well's figure is under 2 nA, and those of V3 and VOUT change sign
between the mismatch samples below, so only the sum is a figure to design
with. The core delivers less a cycle at ss_cold (36.8 against
45.0 uA at VOUT 5.0 V, section 2), so it pumps more of the cycles in
regulation there; that is the likely reason why the colder figure is the
larger, and the count of pumped cycles was not read. Before the
start-up diode (`pump_stage_startup.md`) the form kept never reached 4.9 V
at ss_cold.

Three fixed-seed mismatch samples of the whole supply at ss_cold and 1.35 V
followed in the form kept, the slower at ss_cold in the runs above
(`signoff sim signoff/bipolar/gwabs_bipolar.toml mismatch --corner ss_cold
--samples 3 -j 3 -D form=kept`, 27 minutes), on the same commit.

| Sample | t_rise_us | exit_dv_v | ipnp_ua |
|---|---|---|---|
| 1 | 2.325 | 0.0125 | 0.0021 |
| 2 | 2.325 | 0.0124 | 0.0016 |
| 3 | 2.342 | 0.0127 | 0.0033 |

Every sample meets the 2.5 us limit, with 0.158 us to spare at the slowest.
The samples miss the 2.2 us goal like the nominal run in the form kept (item
rise_goal in `signoff/pending`). The substrate current stays within 1.6 to
3.3 nA.

## 4. Limits of the bench

The bench needs the extracted core. The schematic core is built of stage
instances, so `gwabs/bipolar.py` finds no 5 V device in pump_core and the run
fails. ngspice ignores five parameters of the kit's NPN model (dcap, gap1,
gap2 and two whose names the kit's file garbled) and warns for each instance.
