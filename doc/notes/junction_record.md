# Junction forward bias in the pump stages

## 1. Record

Each pump stage's 5 V NMOS sit in a p-well on the stage's VIN inside a deep
n-well, which is tied to VIN too since commit 58ca56e (before, it was on the
stage's VOUT). Each half-cycle pulls a pump node down by VDD from the stage's
output level before its precharge turns on, so the node falls below VIN by
about VDD minus the stage's lift. The n+ drain of the precharge NMOS is then
forward-biased into the p-well. This junction is the emitter of a vertical
NPN whose collector, the deep n-well, now returns its charge from VIN (with
the tub on VOUT it drew it from the stage output,
`pump_stage1_ss_hot.md`). The schematic models only the drain diode, and
extraction adds none of the NPN.

The stage's 5 V PMOS sit in an n-well of their own on the stage output. While the transfer
PMOS passes charge from a pump node to VOUT, its p+ source on the pump node
stands above that well by the drop across the channel. This junction is the
emitter of a vertical PNP whose collector is the substrate.

The supply figures record both kinds for every g5v0d10v5 device of the
simulated netlist. The forward bias is V(b) - V(d) or V(b) - V(s) for an
nfet_g5v0d10v5 whose body is not ground, and V(d) - V(b) or V(s) - V(b) for a
pfet_g5v0d10v5. The well is the body net of each device as the netlist
connects it, so a well switched apart from the stage output is followed too.
The run is split into the phases of the following table.

| Phase      | From                   | To                     |
|------------|------------------------|------------------------|
| start      | time 0                 | EN rising edge         |
| rise       | EN rising edge         | VOUT first at 4.9 V    |
| regulation | VOUT first at 4.9 V    | EN falling edge        |
| exit       | EN falling edge        | end of the run         |
| skip       | see below              | see below              |

The skip phase holds the samples of the regulation phase in which the clock
generator rests. A sample is in it when neither cap phase (PH1, PH2 of the
clock generator, `xgwabs.ph1` and `xgwabs.ph2` in the supply deck) has been
above VDD/2 within one clock period before it. The period is 1/fclk of the
run's corner (30.3 ns at 33 MHz), and the phase nodes are found from the
clock generator's instance in the simulated deck. The save list
(`make build/benches/hv_saves.spice`) holds both phases after the 5 V
device terminals. The skip phase is made of spans, one for each rest that
outlasts a period.

Each figure is the largest forward bias of its kind over the run or over one
phase, as given below. None of them has a row.

| n+ into p-well (V)     | p+ into n-well (V)     | Span       |
|------------------------|------------------------|------------|
| nplus_fwd_v            | pplus_fwd_v            | whole run  |
| nplus_fwd_rise_v       | pplus_fwd_rise_v       | rise       |
| nplus_fwd_regulation_v | pplus_fwd_regulation_v | regulation |
| nplus_fwd_exit_v       | pplus_fwd_exit_v       | exit       |
| nplus_fwd_skip_v       | pplus_fwd_skip_v       | skip       |

The start phase has no figure of its own. For each kind and each phase the
command writes to stderr the worst value and the worst value of each well,
with the device, the terminal and the time. When VOUT never reaches 4.9 V
the rise runs to disable and the regulation figures are not printed. A run
whose regulation phase holds no skip leaves the skip figures unprinted, and
says so on stderr (never a zero). The total length of the skip spans is
written to stderr too. A missing vector, a missing clock frequency
(`--fclk`, by default `$SIGNOFF_FCLK`), a deck without exactly one clock
generator, or a netlist without a device of the kind fails the figure.

The results in section 2 come from the earlier record, which covered only
the n+ junctions in the single figure junction_fwd_v. Its regulation column
is the window from 2.5 to 3.5 us after enable, not the phase above.

## 2. Results

The figures below come from the schematic, in
`signoff sim signoff/gwabs.toml supply --corner C --at vdd=V` with the step
capped at 0.1 ns. The columns for the rise, the regulation window (2.5 to
3.5 us after enable) and the exit come from the same device list applied to
those parts of the raw file. At ss_cold VOUT was still rising in the
regulation window.

| Point | junction_fwd_v (V) | Worst device | Rise (V) | Regulation (V) | Exit (V) |
|---|---|---|---|---|---|
| ff_cold, 1.65 V | 1.214 | xstage2.xmnb drain, 0.31 us | 1.214 | 0.815 | 0.814 |
| ss_cold, 1.35 V | 0.984 | xstage1.xmna drain, 0.33 us | 0.984 | 0.476 | 0.751 |

The worst value for each well is given in the following table.

| Well (body node) | ff_cold, 1.65 V (V) | ss_cold, 1.35 V (V) |
|---|---|---|
| vdd (stage 1) | 1.190 | 0.984 |
| v1 (stage 2) | 1.214 | 0.956 |
| v2 (stage 3) | 1.212 | 0.926 |
| v3 (stage 4) | 1.210 | 0.924 |

At ff_cold the run also shows 1.06 V in the first 5 ns, at the first clock
edges with the clock generator's flops in their power-up state.

Every well is forward-biased far beyond the aim of about 0.5 V in the design
review (T5), during the rise at both points and in regulation at ff_cold. Either the stage
must keep its pump nodes above VIN - 0.5 V, or the datasheet must state the
risk of the vertical NPN.

## 3. Both kinds, per phase

The supply figures now cover the n+ junctions of the 5 V NMOS into their
p-wells (nplus_fwd_*) and the p+ junctions of the 5 V PMOS into their n-wells
(pplus_fwd_*), for the rise, the regulation window from the 4.9 V crossing to
disable, and the exit. The table below gives them from the clean-clone CI run
of commit 0e1035e (extracted core with the delayed cap-up edge, other blocks
schematic), in V.

| Point | n+ rise | n+ regulation | n+ exit | p+ rise | p+ regulation | p+ exit |
|---|---|---|---|---|---|---|
| tt, 1.5 V        | 1.057 | 0.740 | 0.693 | 1.102 | 0.639 | 1.038 |
| ss_cold, 1.35 V  | 0.987 | 0.513 | 0.749 | 1.119 | 0.425 | 1.090 |
| ss_cold, 1.65 V  | 1.162 | 0.841 | 0.755 | 1.166 | 0.850 | 1.098 |
| ss_hot, 1.35 V   | 0.866 | 0.552 | 0.608 | 0.987 | 0.381 | 0.935 |
| ss_hot, 1.65 V   | 1.024 | 0.794 | 0.617 | 1.030 | 0.795 | 0.941 |
| ff_cold, 1.35 V  | 1.070 | 0.597 | 0.729 | 1.140 | 0.465 | 1.103 |
| ff_cold, 1.65 V  | 1.230 | 0.865 | 0.758 | 1.182 | 0.885 | 1.111 |
| tt, 1.2 V        | 0.902 | 0.297 | 0.692 | 1.035 | 0.196 | 1.026 |

The p+ side is as large as the n+ side. It peaks in the rise about 0.1 us
after enable, and on exit, where each pump node bleeds down through its p+
junction as VOUT falls. The regulation figure grows with VDD, because the lift
of the rising cap grows while the stage's own lift stays near 0.9 V. Every
point stands above the aim of 0.4 V (item pplus_junction in
`signoff/pending`).

## 4. Skip phase in regulation, per stage (review W5)

The clean-clone CI run of commit eafec0b (supply runs, extracted blocks) gave
a skip phase in every one of its ten supply runs, 11 to 15 spans a run. The
largest forward bias in the skip phase was 0.219 V for a p+ junction (ss_cold,
1.65 V, stage 2's well V2 at 1.307 us; V1 0.191 V, V3 0.150 V, VOUT 0.050 V
in the same run) and 0.125 V for an n+ junction (ff_cold, 1.65 V). At tt and
1.5 V the worst of each well was under 0.09 V for both kinds. Every stage's
nodes therefore rest below 0.4 V of forward bias between skipped cycles on the
core, the case W5 feared for stages 1 to 3.
