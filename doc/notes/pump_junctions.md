# Pump stage junctions and the kit's bipolars

## 1. Where the current goes

Each pump node is a p+ source of a transfer PMOS in an n-well on the stage
output, and an n+ drain of a precharge NMOS in a p-well on the stage input.
With the kit's bipolars added (`bipolar.md`), the core loses 19 to 29 % of its
current at VOUT 2.0 V and 1 to 2 % at 5.0 V on the extracted core. The cause
was traced on the schematic core with the stimulus of `benches/corecurve.sp`
at one held VOUT point (60 cycles, the last 20 averaged, 50 ps step, the inner
nodes started near their operating point with `.ic`). The kit's bipolars were
added to the stage as in the review run: npn_05v5_W1p00L1p00 with its emitter
on A, B, GA and GB, base VIN and collector the transfer well, and
pnp_05v5_W3p40L3p40 with its emitter on A and B, base the transfer well and
collector VSS. These were exploration runs of this round, and their decks are
not kept in the project.

A 0 V source in series with stage 2's PNP collectors gave the collector
charge in 1 ns bins of the 30 ns cycle (ss_cold, VOUT 2.0 V, three PNP a
node). Nearly all of it flows in the 2 ns after each cap edge: 320 to 370 fC
per edge, while A stands 0.88 V over its well until the other cap falls and
the transfer PMOS turns on. In the 12 ns after the transfer, A stands 0.69 V
over its well (the next stage's precharge has drawn the output down), and the
collector charge there is below 2 fC a bin. The long forward phase that the
review named costs little at -20 C. The cap-edge step costs nearly all.

At ss_hot the loss has another form. With one PNP a node, stage 1's PNP
collectors carried 274 uA at VOUT 2.0 V, against about 1 uA in each other
stage, and the VDD current rose from 551 to 845 uA. Its cause was not traced
further.

## 2. Counting each junction once

The bench of `bipolar.md` adds the bipolars beside the MOS devices, whose own
source and drain diodes stay in the model, as in the review run. That counts
each diffusion's junction twice. In a variant that set the MOS's own area and
perimeter to zero on every terminal that carries an emitter, the schematic
core at ss_cold gave 81.3 uA at 2.0 V with the bipolars against 79.1 uA
without (a gain), and 36.4 against 36.9 uA at 5.0 V. At ss_hot it gave 62.9
against 93.4 uA at 2.0 V, a loss of 33 % against 23 % in the bench's form.
The two forms differ by more than the row's 5 %, so neither is a figure to
design to. The bench keeps the review's form, which is the larger loss at
ss_cold, where the rise is set.

## 3. Attempts

Attempt 1, a switched n-well. The transfer pair's n-well was taken off the
stage output onto its own net, tied to the higher pump node by two 5 V PMOS
(W 2 um, L 0.5 um), A to the well gated by B and B to the well gated by A,
as the body-potential biasing of the reference's conventional stage. A third
switch from the output to the well, gated by VIN, was tried for the exit. The
p+ forward bias fell to 0.19 to 0.23 V at ss_cold and 2.0 V, but the core
current fell from 79.1 to 52.3 uA without the bipolars (54.1 uA with the third
switch) and to 44.2 uA with them. At ss_hot it gave 70.2 uA without and 39.6
uA with the bipolars (junctions counted once). The well held 0.2, 0.5 and
0.9 V above the output by a bench source gave 71.2, 59.8 and 42.2 uA, so the
loss is the forward body bias that the tied well gives the transfer PMOS
today. The switched well costs more current than the bipolars do, and with
both caps up at rest and on exit no switch conducts, so the nodes of stage 4
would stay near 5 V after exit. Not adopted.

Attempt 2, a shorter cap-edge gap. With ideal phases, the time from one cap
rising to the other falling was cut from 1.0 ns to 0.5 and 0.2 ns. At
ss_cold and 2.0 V (three bipolars a node) the core gave 65.3, 71.3 and
79.3 uA with the bipolars against 79.1, 80.9 and 81.8 uA without, a loss of
17, 12 and 3 %. At ss_hot (one a node, junctions counted once) a 0.2 ns gap
still gave 67.0 against 94.8 uA. The clock generator's gap is 1.1 to 1.6 ns
at ss_cold and at least 1.0 ns at ff_cold (row clk_nonoverlap), because both
caps must never be low at once. Not adopted.

Attempt 3, the cap-up edge delayed in the stage (adopted). The second
inverter of each bottom-plate driver pulls its output down only when the cap is
to rise, so a weak NMOS there delays the cap-up edge alone and shortens the
gap at the caps. With ideal phases on the schematic core at ss_cold and 2.0 V
(three bipolars a node), XMA2N and XMB2N at W 0.6 um (against 4 um in two
fingers) cut the loss to 2.9 % with a 1.0 ns gap (76.6 against 78.9 uA), but
left 16 % with a 1.6 ns gap (63.9 against 76.4 uA). At W 0.42 um and L 0.3 um
the delay grew past a 1.0 ns gap at ss_cold and ss_hot, where both plates
stood below VDD/2 for about 0.45 ns at each boundary, and the core lost 4.5 %
of its current without the bipolars. No corner showed both plates low at
W 0.6 um with a 1.0 ns gap (ss_cold, ss_hot, tt and ff_cold).

W 0.6 um was taken into the stage and the layout. On the extracted core the
bipolar bench (`signoff sim signoff/pump_core.toml bipolar`, before the row
moved to the supply configuration) gave the losses at 2.0 V below.

| Corner | Before (%) | W 0.6 um (%) |
|---|---|---|
| ss_cold | 18.9 | 6.1 |
| ss_hot | 22.6 | 11.3 |
| tt | 25.6 | 18.9 |
| ff_cold | 29.0 | 25.1 |

These figures are on ideal phases with a 1.0 ns gap. Driven by the clock
generator, whose gap is 1.0 to 1.5 ns, the same core lost 15.8 % at ss_cold,
17.1 % at ss_hot, 20.0 % at tt and 24.5 % at ff_cold (`bipolar.md`). The
delay is a MOS delay against the clock generator's RC-timed gap, so it is
longest at the slow corners, where the rise is set, and shortest at ff_cold,
where the pump has current to spare. `make bipolar` on the extracted core
gave a rise of 2.144 us without and 2.445 us with the bipolars at ss_cold and
1.35 V (2.157 and 2.676 us before), and the W 0.42 um, L 0.3 um variant gave
2.111 and 2.295 us. That variant was not taken because of the overlap above.

Attempt 4, the window set in the stage and the tub on VIN (adopted). Each
side's plate driver became a set-reset latch of two NOR gates, set by the
phase edge that tells the other plate to fall (PH2 rising: A up, B down; PH1
rising: B up, A down), feeding a NAND with the other plate and two inverters.
A plate falls only after the other has risen past the NAND's trip, so the
order holds by construction and the window is one NAND and two inverters,
which track the corners. The latch's unequal pull-downs set A down and B up
at power-up. Stage 1's loss at ss_hot had a cause of its own, the NPN into a
tub on the stage output (`pump_stage1_ss_hot.md`), so the tub was tied to
VIN and the transfer PMOS moved into an n-well of their own on the output.
The bipolar bench on the extracted core (`signoff sim signoff/gwabs.toml
bipolar --corner C`, layout of commit 1207053, with the start-up diode of
`pump_stage_startup.md`) gave the losses below at VOUT 2.0 V, against 15.8 to
24.5 % before.

| Corner | Form kept (%) | Form once (%) | Window at the plates (ns) |
|---|---|---|---|
| ss_cold | 3.07 | 0.57 | 0.314 to 0.318 |
| ss_hot  | 7.58 | 3.80 | 0.264 to 0.272 |
| tt      | 6.05 | 3.40 | 0.173 to 0.187 |
| ff_cold | 4.88 | -0.31 | 0.130 to 0.136 |

The windows come from `signoff sim signoff/gwabs.toml plates --corner C` on
the same extracted core. Both plates never stood below VDD/2 together. What
is left at ss_hot flows while a node transfers. On the schematic core at
ss_hot (form kept, tub on VIN), stage 1's PNP current peaks at 250 uA about
0.2 ns after the other plate has fallen, with the node 0.70 V over its
n-well and the transfer PMOS at about 0.4 V of overdrive, and it stays above
100 uA for 0.4 ns more. That is the drain-source drop of W4, which no window
removes, so bjt_loss stays in `signoff/pending` with its best figure, 7.6 %
at ss_hot.

The window's goal is at most 0.3 ns. The sizes were tried on the schematic
core with `plates` at ss_cold, where the window is longest.

| Try | Change | Window at ss_cold (ns) |
|---|---|---|
| 1 | NAND series pair 4 um, second inverter's PMOS 16 um (commit 58ca56e) | 0.312 |
| 2 | as 1, last inverter's NMOS 28 um | 0.317 |
| 3 | NAND series pair 8 um in four fingers, second inverter's PMOS 20 um in five (adopted) | 0.274 |

A wider last NMOS loads the second inverter more than it speeds the fall.
On the extracted core try 3 gives 0.318 ns at ss_cold and meets the goal at
the other three corners. The wires from each plate to the other half's NAND
add the difference. The goal stays in `signoff/pending` with this figure.

## 4. Standing

The stage keeps its cross-coupled transfer pair, with the window set in the
stage by the plate latch and its NAND and the tub on VIN. The row bjt_loss
is met at ss_cold and ff_cold and missed at ss_hot and tt, where it stands
in `signoff/pending` with its best figure. The p+ junctions still stand
more than 0.4 V forward while a node transfers (W4), and that too stands in
`signoff/pending`. The rise with the bipolars is in `bipolar.md`.

## 5. Rise goal with the bipolars

The goal is a rise of at most 2.2 us with the bipolars at both slow corners in
both forms, and 2.0 us as the margin goal. Each change above was judged by the
supply runs of `make bipolar` at 1.35 V; the rise at ss_cold in the form kept
is the slowest after each, as listed in the following table.

| Try | Change | ss_cold, kept (us) | ss_hot, kept (us) | Run |
|---|---|---|---|---|
| 1 | none (commit 510daae) | 2.676 | not run | `make bipolar`, ss_cold only |
| 2 | cap-up edge delayed (attempt 3 above) | 2.445 | 2.172 | `make bipolar` on f1872a2 |
| 3 | plate latch and NAND, tub on VIN (attempt 4) | VOUT never reached 4.9 V | 3.250 | `make bipolar` on 35c0463 (`pump_stage_startup.md`) |
| 4 | as 3, start-up diode W 5 um in each tub | 2.326 | 2.006 | the same decks, diode added to the extracted netlist |
| 5 | as 3, start-up diode W 15 um | 2.314 | 1.948 | the same decks, diode added to the extracted netlist |
| 6 | try 4 drawn (commit 1207053) | 2.314 | 2.006 | `make bipolar` on dfac691 (`bipolar.md`, section 3) |

Try 5 gained 0.012 us at ss_cold for three times the diode, so the drawn diode
stays at 5 um. The rise without bipolars at ss_cold is 2.188 us on the same
run, so the 2.0 us margin goal is missed there by the pump's own drive, not by
the bipolars, and the bipolars add 0.126 us. The 2.2 us goal is missed by
0.114 us at ss_cold in the form kept and met in the other three runs. Both
stay in `signoff/pending` (item rise_goal) with these figures.
