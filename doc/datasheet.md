# GWABS 5.0 V, 10 uA charge-pump supply

## 1. Description

GWABS is a regulated 5.0 V supply for the key and calibration memory of a battery-powered
sub-GHz radio SoC in SKY130. It runs from a 1.35 to 1.65 V cell rail over -20 to 85 C, takes
a 33 MHz clock and a 1.0 V reference from the SoC, and delivers 10 uA into a 20 pF memory rail.
Regulation is by clock skipping: a cycle pumps only when the comparator has found VOUT below its
trip point at that clock edge.

Four pump stages in series lift VDD to VOUT. Each stage precharges its two pump nodes through
5 V NMOS switches whose gates a boost-clock generator swings between VIN and VIN + VDD, and
transfers charge out through a cross-coupled 5 V PMOS pair. A local driver swings the bottom
plate of each 2.39 pF MIM pump capacitor full-swing, and each node between stages holds a 2 pF
MIM reservoir. The stage follows "Design of a Low-Area DC-DC Converter for 1.5 V 256 kb eFlash
Memory IPs" (translated title), section 2 and Fig. 4. A set-reset latch in each stage takes the
plate commands from the phase edges, and a plate falls only through a NAND that sees the other
plate up, so the rising plate always leads and the time a risen pump node stands over the
transfer PMOS's n-well is one NAND and two inverters. The 5 V NMOS sit in a deep n-well tied to
the stage's input, and the transfer PMOS in an n-well of their own on its output. A start-up
diode in the tub keeps each stage's output within a diode drop of its input.
A four-phase clock generator, a
res_high_po divider into a StrongARM comparator, a sequencer in sky130_fd_sc_hd cells, a latching
level shifter and a 5 V discharge PMOS complete the supply.

```
 CLK 33 MHz --+-------------------------> clkgen ==PH0..PH3==> pump_core ==> VOUT --+-- 20 pF
              |                            ^    ^             (4 x pump_stage)     +-- 10 uA
              +--> comparator --BELOW------+    | RUN                              |
              |     ^      ^   \                |                                  |
              |   VREF    TAP   +--ABOVE--> sequencer <-- EN, RST_N                 |
              |   1.0 V    ^                ^   |  \--> READY                       |
              |            +--- divider <---|---|----------------------------------+
              +-----------------------------+   +--DIS--> level_shifter --G--> discharge (VOUT to VDD)
```

Every figure in this datasheet names the run that made it and says whether it comes from the
model, the schematic or the extracted layout. The pump core, comparator, divider, level shifter
and discharge switch are drawn (section 8), and every supply, trip, noise, power-up and block
run simulates the netlists extracted from their layouts in the same run. Only the clock
generator is a schematic with junction areas and estimated wire loads, apart from its one kit
latch (sky130_fd_sc_hd__dlxtp_1). The sequencer is simulated from the kit's cell netlists,
which carry no junction areas and no wiring capacitance, so the current of its clocking is
understated (section 4). The wires between blocks are estimated at the top level. Such runs are
labelled "extracted blocks" below.

## 2. Pins

The top level is the subcircuit `gwabs` in `ip/gwabs.spice`, whose pins are listed in the
following table.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 1.35 to 1.65 V | cell rail, supplies every block and the pump |
| VSS | supply | 0 V | ground |
| VOUT | output | 5.0 V | regulated output, returned to VDD while disabled |
| CLK | input | VDD | 33 MHz clock, rising edge samples the comparator |
| VREF | input | 1.0 V | reference, compared with VOUT / 5; needs its capacitor at the pin (section 3) |
| EN | input | VDD | enable, asynchronous to CLK, synchronised by two flops |
| RST_N | input | VDD | asynchronous reset, active low, into the off state |
| READY | output | VDD | high once VOUT is in regulation |

## 3. Operating conditions

The supply is specified over the conditions in the following table, which are the four locked
corners of `signoff/gwabs.limits.toml` and the ranges between them.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.35 | 1.5 | 1.65 | V |
| Temperature | -20 | 27 | 85 | C |
| CLK frequency | | 33 | | MHz |
| VREF | | 1.0 | | V |
| VREF source resistance | | | 10 | kOhm |
| VREF capacitance to ground at the pin | 1 | | | pF |
| Load current (specified) | | 10 | | uA |
| Load capacitance (specified) | | 20 | | pF |

The corners are tt (1.5 V, 27 C), ss_cold (ss, 1.35 V, -20 C), ss_hot (ss, 1.35 V, 85 C) and
ff_cold (ff, 1.65 V, -20 C). The slow corners take resistors high and MIM capacitance low, and
ff_cold the opposite. Supply rows also run each corner at 1.35 and 1.65 V.

The one VREF source tested is 10 kOhm with 1 pF, which every bench uses; section 9 says why the
capacitor is needed.

## 4. Electrical characteristics

The figures below come from the clean-clone CI run of `.ci/run` of 2026-12-24 on eight CPUs (commit cdd7aca).
Each is the worst over the corners and supplies that its row names, with the point where it
occurs. The 10 uA sink and 20 pF load apply throughout, and no figure is trimmed. The supply,
power-up, trip, noise and block rows simulate the extracted blocks (the pump core, comparator,
divider, level shifter and discharge switch drawn and extracted, the clock generator and the
sequencer as schematics), the model rows the extracted core and the clock generator's
schematic, and the logic rows the RTL and the gate netlist in Icarus.

| Parameter | Row | Condition | Least | Greatest | Limit | Where (worst) |
|---|---|---|---|---|---|---|
| Mean VOUT, typical | vout_typical | tt, 1.5 V, 2.5 to 3.5 us after enable | 5.005 V | | 4.85 to 5.15 V | tt |
| Mean VOUT | vout_mean | every corner, 1.35 and 1.65 V | 4.983 V | 5.023 V | 4.85 to 5.15 V | ss_cold 1.35 V, ff_cold 1.65 V |
| Rise time, enable to 4.9 V | rise_time | every corner, 1.35 and 1.65 V | 0.820 us | 2.157 us | at most 2.5 us | ss_cold 1.35 V |
| Ripple, peak to peak | ripple | every corner, 1.65 V | 110 mV | 151 mV | at most 250 mV | ff_cold |
| Largest 5 V device voltage | device_stress | rise, regulation and exit | 5.02 V | 5.10 V | at most 5.5 V | ff_cold 1.65 V |
| VOUT - VDD, 2 us after disable | exit | every corner, 1.35 and 1.65 V | 0.005 V | 0.012 V | at most 0.2 V | ss_cold 1.35 V |
| VDD current in regulation | supply_current | tt, 1.5 V, sequencer cells without junction or wiring capacitance (below) | 109 uA | | at most 180 uA | tt |
| VOUT - VDD after power-up, EN low | startup | every corner | 0.005 V | 0.013 V | at most 0.2 V | ss_cold |
| Discharge gate after VDD settles | startup_gate | every corner, power-up | 0.05 mV | 0.13 mV | at most 0.1 V | ff_cold |
| Trip shift over 30 mismatch samples | trip_mismatch | ss_cold, divider and comparator | -51.6 mV | 34.6 mV | within 100 mV | ss_cold |
| Comparator noise sigma at its input (estimate from .noise) | comparator_noise | every corner | 0.34 mV | 0.45 mV | at most 1 mV | ss_hot |
| Model against the extracted core at 5.0 V | model_agreement | every corner | -7.29 % | +1.48 % | within 10 % | ss_hot |
| Core current into 5.0 V, clock generator driving | pump_current_clk | ss_cold | 37.03 uA | | at least 25 uA | ss_cold |
| VOUT peak from 1.2 V (stretch) | low_supply | tt, 1.2 V | 4.984 V | | at least 4.9 V | tt |
| Forward bias of an n+ pump-node junction into its p-well (record) | none | supply runs, nplus_fwd_v | 0.88 V | 1.21 V | none | ff_cold 1.65 V, rise |
| Forward bias of a p+ pump-node junction into its n-well (record) | none | supply runs, pplus_fwd_v | 0.99 V | 1.17 V | none | ff_cold 1.65 V, rise |

The supply_current figure leaves out the junction and wiring capacitance of the sequencer's
cells and of the clock generator's kit latch, so it understates the current that their clocking
draws. In a check outside the project's benches (tt, 1.5 V, on a later commit than this CI run),
the kit's extracted cells in their place added about 6 uA (122.3 uA against 116.1 uA with the
cell netlists), well inside the specification's 180 uA.

The project's own block rows were met at every corner they name: no runt phase (clk_runts),
non-overlap 1.08 to 1.64 ns (clk_nonoverlap, clk_nonoverlap_max), shortest precharge pulse
7.33 ns (clk_precharge), comparator decision for 1 mV within 2.09 ns (comparator_decision), no
wrong gate decision (gate_decisions), a skip-entry step of -5.4 mV at ff_cold (skip_step) and a
discharge hold drop of 13 mV at ss_cold (hold_drop). The sequencer's bench found 0 failures
(logic_bench) and its reset test 0 unknown outputs (logic_reset).

The IP's own VDD current while disabled is given in the following table at every corner and
supply of the supply rows, with CLK running. It is the mean VDD current over the last
microsecond of the 2 us exit window (the supply figure idisabled_ua), less the 10 uA sink that
the discharge switch then carries from VDD. It holds the divider's current (about 0.7 uA with
VOUT at VDD) and the clocking of the clock generator, comparator and sequencer, which go on
while EN is low. It has no row.

| Corner | VDD 1.35 V | VDD 1.5 V | VDD 1.65 V |
|---|---|---|---|
| tt | 19.3 uA | 21.9 uA | 24.5 uA |
| ss_cold | 17.5 uA | | 21.7 uA |
| ss_hot | 18.1 uA | | 23.0 uA |
| ff_cold | 20.4 uA | | 26.2 uA |

At tt and 1.2 V (the stretch row's run) it is 17.0 uA.

These figures leave out the same capacitance as supply_current, so they too understate the
current that the clocking draws. The check named there, run with EN low at each corner, with the
kit's extracted cells in place, gave 27.4 uA at tt and 1.5 V, 22.7 uA at ss_cold and 1.35 V,
23.5 uA at ss_hot and 1.35 V and 33.4 uA at ff_cold and 1.65 V, 5 to 7 uA above the table; at
tt the sequencer drew 9.5 uA of it.

The pump core's own configuration, `signoff/pump_core.toml`, gives the figures in the following
table from the same CI run, on the extracted core alone.

| Parameter | Row | Least | Greatest | Limit |
|---|---|---|---|---|
| Core current into a held 5.0 V, ideal phases | core_current | 38.60 uA (ss_cold) | 121.87 uA (ff_cold) | at least 20 uA |
| Area | | 36,098 um2 | | |
| Top-plate parasitic of a pump cap | | 1.0 % | | budget 8 % |
| Bottom-plate parasitic of a pump cap | | 1.6 % | | budget 3 % |

DRC and LVS were clean. The plate parasitics come from the extraction recorded in
`doc/notes/pump_core_layout.md`.

The records in the following table come from the model and from longer runs outside CI (`make
records`, `doc/records/`). The load regulation and yield records were last run before the
divider and comparator were drawn, with their schematics.

| Record | Result | Source |
|---|---|---|
| Load regulation, 0 to 30 uA, 1.35 and 1.65 V, every corner | mean VOUT 5.00 to 5.08 V; the model's rise misses 2.5 us only at ss_cold, 1.35 V and 30 uA | model (`doc/records/load_regulation.md`) |
| Rise under pump mismatch, 10 samples, 1.35 V | 2.150 to 2.177 us at ss_cold, 1.769 to 1.780 us at ss_hot | model spread scaled to the supply run (`doc/records/yield.md`) |
| Mean VOUT under the trip spread, 30 samples, every corner | 4.982 to 5.094 V, none outside 4.85 to 5.15 V | trip runs and model (`doc/records/yield.md`) |
| Whole supply under mismatch, 5 fixed-seed samples, ss_cold, 1.35 V | rise 2.112 to 2.158 us, mean VOUT 4.977 to 5.030 V, ripple 42 to 56 mV, inside the rise, mean VOUT and ripple limits | extracted blocks (`make records` of 2026-12-24, `doc/records/supply_mismatch.md`) |

## 5. Sequencer timing

The sequencer's events are given in the following table, counted in CLK rising edges. They
follow from `rtl/sequencer.sv` and are checked by the self-checking bench (`tb/sequencer_tb.sv`,
row logic_bench) on the RTL and on the gate netlist.

| Event | Timing |
|---|---|
| EN rising to the discharge switch released (dis falls) | third rising edge that sees EN high (two synchroniser flops) |
| dis falling to the pump started (run rises) | one cycle |
| run rising to VOUT = 4.9 V | the rise time of section 4 less about 0.12 us |
| READY rising | on the edge that counts the eighth comparator sample with VOUT above the trip point, counted since START (the samples need not be consecutive) |
| EN falling to the pump stopped (run falls) | third rising edge that sees EN low, with READY falling on the same edge |
| run falling to the discharge switch on (dis rises) | two cycles, so the clock has stopped in its rest state first |
| RST_N low | every output to its off state at once (run and READY low, dis high) |

An EN pulse that spans one rising edge of the synchroniser gives one pumped cycle and a full
exit, and a pulse that no edge sees is ignored. RST_N must be released while EN is low. The
flow (`flow/`, rows flow_setup, flow_hold and flow_route) times the sequencer at ss_n40C_1v35
and ff_n40C_1v65 with a 5 % derate: worst setup slack 0.558 ns (run, slow corner), worst hold slack 0.286 ns (en synchroniser, fast corner) and no routing or DRC violation, on 41 cells (`doc/notes/flow.md`).

## 6. Stability and start-up

GWABS has no linear feedback amplifier. The regulation loop is a bang-bang loop: the comparator
decides once a cycle, and a pumped cycle steps VOUT by (I_pump - I_load) / (f C_L), so the loop
settles into a limit cycle of one or a few pumped cycles followed by skipped cycles while the
load discharges VOUT. That limit cycle is the ripple, which the row ripple holds at every corner
at 1.65 V, where the step is largest. The gate row (gate_decisions) shows at every corner that
the clock generator pumps exactly the cycles that BELOW requests, and the skip row (skip_step, at ff_cold)
that VOUT does not step when the pump stops. Ripple at ff_cold and 1.65 V is one pumped cycle of
about 145 mV and a droop of about 9 skipped cycles (figure 2).

The level shifter is a latch supplied from VOUT, and its state at power-up decides the discharge
switch. With RST_N held low during power-up, the sequencer's reset holds dis high as soon as its
flops have supply, so the shifter's pull-down on G wins and the discharge PMOS
holds VOUT at VDD. The power-up bench ramps VDD from 0 in 1 us with EN low and RST_N released
0.4 us after VDD settles. The level shifter's output G stayed below 0.20 mV from the time VDD settled, at every corner (row startup_gate), and VOUT settled within 13 mV of VDD (row startup).

The comparator and the clock generator hold no state from one cycle to the next beyond their
flops, which RUN and the sequencer's reset set. The clock generator rests with both pump caps up
and both precharges off whenever RUN is low.

## 7. Typical curves

The curves are written by `tools/plots.py` (`make plots`) from the runs named under each.

![Rise](rise.png)

Figure 1. VOUT from enable at each corner's supply (tt 1.5 V, ss_cold and ss_hot 1.35 V,
ff_cold 1.65 V). Supply runs of the clean-clone CI run of 2026-12-24 on eight CPUs (commit cdd7aca), extracted blocks.

![Ripple](ripple.png)

Figure 2. VOUT in the regulation window at ff_cold and 1.65 V. Supply run of the clean-clone CI run of 2026-12-24 on eight CPUs (commit cdd7aca),
extracted blocks.

![Core current](core_current.png)

Figure 3. Pump core current into a held VOUT, driven by the clock generator, at ss_cold and
ff_cold: the extracted core's points (the model bench's fit points and its 5.0 V point) and the
model's line. Model bench runs of the clean-clone CI run of 2026-12-24 on eight CPUs (commit cdd7aca).

![Trip spread](trip_spread.png)

Figure 4. Trip point shift referred to VOUT over the 30 fixed-seed mismatch samples of the
divider and comparator at ss_cold (sigma 19.7 mV). Trip runs of the clean-clone CI run of 2026-12-24 on eight CPUs (commit cdd7aca), extracted
divider and comparator.

![Load regulation](load_regulation.png)

Figure 5. Mean VOUT against the load sink from the model, with its parameters fitted at each
corner and supply end (`make records`, `doc/records/load_regulation.md`). The specification's
limits hold at 10 uA.

## 8. Layout

Five blocks are drawn, each by a short gdstk script under `layout/`, and each passes DRC (the
kit's KLayout deck and Magic's full rules) and LVS in its own configuration, where one row of the
project's own judges the extracted block alone. The drawn blocks are listed in the following
table with the figures of their own configurations from the CI run of section 4.

| Block | Area (um2) | Wiring capacitance (fF) | Matching | Own row, worst corner | Limit |
|---|---|---|---|---|---|
| pump_core | 36,098 | | side B of each stage is side A turned 180 degrees | core_current 38.60 uA (ss_cold) | at least 20 uA |
| divider | 5,063 | 153.8 | 20 units and 2 dummies, straight and parallel, bottom units on the centroid of the top units | tap_error 8.9 mV (ss_cold) | at most 25 mV |
| comparator | 497.1 | 59.6 | input pair as a cross-quad with dummies, halves mirrored about one axis | offset +0.28 mV (ss_hot), without mismatch | within 1 mV |
| level_shifter | 377.6 | 27.2 | halves mirrored, 5 V devices in guard rings | flip_rails 1.1 uV (ss_cold) | at most 0.1 V |
| discharge | 190.8 | 18.7 | own n-well on VOUT in an n+ ring, p+ ring outside | hold_drop 12.8 mV (ss_cold) | at most 0.1 V |

tap_error is the largest |5 V(TAP) - V(VOUT)| at the comparator's decisions while VOUT ramps at
3.8 V/us through the trip point, and flip_rails is OUT's distance from its rail 95 ns after each
flip with VOUT at 5.4 V. The comparator's own offset row also catches a planted fault that
lengthens the wiring of one side of its latch (6.5 to 7.7 mV under the fault). The clock
generator is not drawn (section 10). The design notes `doc/notes/blocks_layout.md` and
`doc/notes/pump_core_layout.md` give the floorplans and the extracted capacitances.

![Pump core layout](pump_core_layout.png)

Figure 6. The pump core as drawn by `layout/pump_core.py`, 36,098 um2.

![Drawn blocks](blocks_layout.png)

Figure 7. From left to right, the divider, comparator, level shifter and discharge switch as
drawn by their scripts under `layout/`, at one scale (`make plots`).

## 9. Application notes

Reference. VREF sets VOUT as 5 VREF plus about half a pump step. The comparator's input pair
draws no DC current from VREF, but at each decision its tail pulls the pair's sources down and
the gate capacitance of the VREF-side input transistor kicks VREF down, while TAP, held by the
divider's capacitors, moves far less, and the comparator integrates the difference. The
capacitor at the pin (at least 1 pF, section 3) keeps that kick small. A reference through
10 kOhm with no capacitor fails to regulate, with the trip point far below 5 VREF. In a check
outside the project's benches (tt, 1.5 V, extracted divider and comparator, VOUT ramped through
the trip at 0.1 V/us), the trip referred to VOUT was 4.998 V through 1 kOhm with 10 pF, 4.964 V
through 10 kOhm with 1 pF, 4.703 V with 0.2 pF and 3.950 V with no capacitor. A DC error of the
reference still moves the trip point by five times that error.

Clock. CLK must be a free-running 33 MHz clock with clean edges while EN is high and for two
cycles after EN falls, so the sequencer can stop the pump and turn on the discharge switch. The
comparator, the clock generator and the sequencer share CLK without a clock tree. A clock slower than 33 MHz lowers the pump
current in proportion and lengthens the rise.

Load. The specification's figures hold with 10 uA and 20 pF. A larger load capacitance lowers
the step per cycle and the ripple and lengthens the rise in proportion. The load records of
`doc/records/load_regulation.md` give the model's mean VOUT, ripple and rise from 0 to 30 uA.
While disabled, VOUT is held at VDD through the discharge PMOS, which carries the sink and the
divider with less than 0.1 V of drop.

## 10. Not run and limitations

The following were not run or are not covered, and each is stated here so that no figure above is
read beyond its run.

- Periodic noise. ngspice has no periodic noise analysis and its devices are silent in transient,
  so the comparator's noise is an estimate from `.noise` at the integration bias over the
  integration window (section 4), not a simulation of the clocked circuit.
- The parasitic bipolars of review T5 and U1. Each n+ pump-node diffusion in a stage's p-well is
  the emitter of a vertical NPN into the deep n-well, and each p+ source of a transfer PMOS the
  emitter of a PNP into the substrate. Neither the schematic nor the extraction holds them, so
  the rows above are without them. The `bipolar` bench adds the kit's npn_05v5 and pnp_05v5 to
  the extracted core in two forms: with the MOS devices' own junction diodes kept beside them
  (kept), and with each junction counted once (once). With the clock generator driving, on the
  core drawn at commit 1207053, they take 3.1 % (ss_cold) to 7.6 % (ss_hot) of the core current
  at VOUT 2.0 V in the form kept, and -0.3 % (ff_cold) to 3.8 % (ss_hot) in the form once, and
  at most 2.1 % at 5.0 V (`doc/notes/bipolar.md`, section 2). The row bjt_loss (at most 5 %,
  the larger form) is not met at ss_hot and tt and stands in `signoff/pending`.
- The supply with the bipolars. `make bipolar` ran the whole supply at 1.35 V on commit dfac691
  (core, comparator, divider, level shifter and discharge extracted, clock generator and
  sequencer schematic; `doc/notes/bipolar.md`, section 3). The rise took the figures below,
  each within the 2.5 us limit; the exit error was 0.010 to 0.013 V in every run.

  | Corner | Without bipolars | Kept | Once |
  |---|---|---|---|
  | ss_cold | 2.188 us | 2.314 us | 2.191 us |
  | ss_hot | 1.749 us | 2.006 us | 1.857 us |

  Three fixed-seed mismatch samples at ss_cold in the form kept, the slower there, rose in
  2.325 to 2.342 us.
- Substrate current. The mean current of all PNP collectors into the substrate in regulation
  (10 uA load, VOUT at 5.0 V) was 3.1 nA at ss_cold and 0.3 nA at ss_hot in the form kept, and
  1.6 to 3.3 nA over the three mismatch samples at ss_cold (same runs). An integrator should
  allow a few nA of hole current into the substrate under the pump in regulation; the current
  during the rise is larger and was not averaged. The lateral PNP into the p-well is in no kit
  model and is not simulated. The p+ junctions stand up to 1.13 V forward of their n-well in
  the rise and up to 0.92 V on exit (stage bench, `doc/notes/stage_wells.md`), and the supply
  runs record both junction kinds per phase.
- Mismatch. The 30-sample mismatch run of CI covers the divider and comparator (trip point).
  Five fixed-seed mismatch samples of the whole supply at ss_cold and 1.35 V, on the extracted
  blocks, are a record outside CI (section 4, `doc/records/supply_mismatch.md`), and pump
  mismatch alone enters the model's yield grid.
- Layout. The clock generator is not drawn, and the sequencer's cells are not placed, so both
  are simulated as schematics. The top level has no layout, and its wires between blocks are
  estimates. Extraction is of capacitance only, so wire resistance is not simulated.
- Comparator kickback. The comparator's input pair swings TAP by 65 to 83 mV (referred to VOUT)
  between the two halves of each cycle, and every decision sees the upper half. With VOUT held
  at 5.0 V, TAP stood 26 to 34 mV (referred to VOUT) above VOUT/5 at the decisions over the four
  corners, so in regulation the comparator trips that much below the static trip point of the
  trip row, which holds VOUT for only four cycles. The supply rows include this offset. The
  figure comes from a copy of the divider bench with VOUT held for 3 us (extracted divider,
  comparator schematic), outside CI (`doc/notes/blocks_layout.md`, section 4).
- The model's rise. The model's rise from held-VOUT currents is 30 to 40 % shorter than the
  transistors' (`doc/notes/model.md`), so no row uses it and the records scale it.
- The negative pump for an erase rail, from the same stage, is later work.
