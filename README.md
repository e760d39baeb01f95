# GWABS

GWABS is a 5.0 V, 10 uA charge-pump supply on SKY130 for the key and calibration memory of a
battery-powered sub-GHz radio SoC. It runs from a 1.35 to 1.65 V cell rail over -20 to 85 C and
regulates by skipping clock cycles.

## 1. Design

Four pump stages in series lift VDD to VOUT. Each stage precharges its two pump nodes through
5 V NMOS switches whose gates a small boost-clock generator swings between VIN and VIN + VDD, and
transfers charge out through a cross-coupled 5 V PMOS pair. Each 2.39 pF MIM pump capacitor's bottom
plate is driven full-swing by a local driver, and each node between stages holds a 2 pF MIM
reservoir. The stage follows "Design of a Low-Area DC-DC Converter for 1.5 V 256 kb eFlash Memory
IPs" (translated title), section 2 and Fig. 4. In each stage a set-reset latch of two NOR gates
takes the plate commands from the phase edges, and each plate falls only through a NAND that
waits for the other plate to rise. The rising plate therefore always leads, and the window in
which a risen pump node stands over the transfer PMOS's n-well (where its p+ junction drives the
parasitic PNP into the substrate) is set by one NAND and two inverters, 0.13 to 0.32 ns over the
corners. The 5 V NMOS sit in a deep n-well tied to the stage's input, so a pump node pulled below
its input draws its NPN current from that input, and the transfer PMOS have an n-well of their
own on the stage's output. A start-up diode in the tub keeps each stage's output within a diode
drop of its input, which the parasitic bipolars would otherwise pull down at the start.

The four phases come from a clock generator built from standard-Vt transistors, whose delays are
RC stages of res_high_po and MIM read by low-Vt detectors, so they hold from ss_cold to ff_cold.
In each half cycle the rising side's precharge turns off, and on the next cap phase edge its cap
goes up and the other cap follows it down. The falling side's precharge turns on 5.5 to 5.9 ns
after that edge. Until then the transfer PMOS has its gate below VIN, which is where most of the charge
moves at ss_cold.

A res_high_po divider feeds VOUT/5 to a StrongARM comparator, which compares it with the 1.0 V
reference at each rising edge of the 33 MHz clock. A cycle pumps only when the comparator has
resolved BELOW, so regulation is by clock skipping. The clock generator rests with both pump caps
up, so no transfer PMOS conducts backward while cycles are skipped. On exit the sequencer stops
the clock and then turns on a 5 V PMOS that returns VOUT to VDD through a latching level
shifter.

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

## 2. Blocks

Each block is one SPICE subcircuit under `ip/`. The sequencer is SystemVerilog, synthesised by
`make` to sky130_fd_sc_hd cells and simulated from the kit's cell netlists. The drawn blocks are
listed with their layout script and their own configuration.

| Block | File | Ports | Layout | Own configuration and row |
|---|---|---|---|---|
| pump_stage | ip/pump_stage.spice | VIN VOUT PH0 PH1 PH2 PH3 VDD VSS | in the core | |
| pump_core | ip/pump_core.spice | VDD VOUT PH0 PH1 PH2 PH3 VSS | layout/pump_core.py | signoff/pump_core.toml, core_current |
| clkgen | ip/clkgen.spice | CLK RUN BELOW PH0 PH1 PH2 PH3 VDD VSS | not drawn | |
| comparator | ip/comparator.spice | INP INN CLK BELOW ABOVE VDD VSS | layout/comparator.py | signoff/comparator.toml, offset |
| divider | ip/divider.spice | VOUT TAP VSS | layout/divider.py | signoff/divider.toml, tap_error |
| level_shifter | ip/level_shifter.spice | IN OUT VOUT VDD VSS | layout/level_shifter.py | signoff/level_shifter.toml, flip_rails |
| discharge | ip/discharge.spice | VOUT G VDD | layout/discharge.py | signoff/discharge.toml, hold_drop |
| sequencer | rtl/sequencer.sv | clk rst_n en above run dis ready | kit cells, not placed | |
| gwabs (top) | ip/gwabs.spice | VDD VSS VOUT CLK VREF EN RST_N READY | not drawn | |

Each layout is a short gdstk script that writes `build/gds/BLOCK.gds`. The scripts share
`layout/shapes.py` (rectangles, cuts, taps and a transistor drawn from rectangles), and the
comparator places the kit's standard cells by reference to the kit's GDS. Each drawn block has
its own configuration of kind analog (DRC, LVS, extraction and one row of the project's own on
that block alone), and in `signoff/gwabs.toml` it has its layout key, so every supply, trip,
noise, power-up and block bench simulates the netlists extracted in the same run, and a run
without a layout fails. The drawn blocks carry no wire-load estimates. Only the clock generator
is a schematic with junction areas and estimated wire loads, apart from its one kit latch
(sky130_fd_sc_hd__dlxtp_1). The sequencer's cell netlists carry neither, so the current of its
clocking is understated (datasheet section 4). The wires between blocks are estimated in
`ip/gwabs.spice`.

## 3. Results

The figures below come from the last CI run of `.ci/run` on 2026-12-24 (commit cdd7aca), in a
fresh clone with an empty HOME. The pump core, comparator, divider, level shifter and discharge
switch were extracted from their layouts in that run, and the clock generator and the sequencer
were simulated as schematics (signoff labels such runs "schematic", because not every block is
drawn). Each figure is the worst over the corners and supplies that the row names, with the
point where it occurred.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| vout_typical | 4.85 to 5.15 V | 5.005 V | tt, 1.5 V | met |
| vout_mean | 4.85 to 5.15 V | 4.983 to 5.023 V | ss_cold, 1.35 V and ff_cold, 1.65 V | met |
| rise_time | at most 2.5 us | 2.157 us | ss_cold, 1.35 V | met |
| trip_mismatch | within 100 mV | -51.6 mV | ss_cold, 30 samples | met |
| ripple | at most 250 mV | 151 mV | ff_cold, 1.65 V | met |
| device_stress | at most 5.5 V | 5.10 V | ff_cold, 1.65 V | met |
| exit | at most 0.2 V | 0.012 V | ss_cold, 1.35 V | met |
| supply_current | at most 180 uA | 109 uA | tt, 1.5 V | met |
| startup | at most 0.2 V | 0.013 V | ss_cold | met |
| startup_gate | at most 0.1 V | 0.13 mV | ff_cold | met |
| comparator_noise (estimate from .noise) | at most 1 mV | 0.45 mV | ss_hot | met |
| pump_current_clk | at least 25 uA | 37.03 uA | ss_cold | met |
| low_supply (stretch) | at least 4.9 V | 4.984 V | tt, 1.2 V | met |
| model_agreement | within 10 % | -7.29 % | ss_hot | met |
| bjt_loss (project's own, extracted core with the kit's bipolars) | at most 5 % | 24.5 % | ff_cold, VOUT 2.0 V | missed, in `signoff/pending` |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | RTL and gate netlist, Icarus | met |
| flow_setup, flow_hold, flow_route | at least 0 ns, at least 0 ns, 0 | 0.558 ns, 0.286 ns, 0 | slow, fast | met |

The drawn blocks' own configurations ended SIGNOFF PASS in the same run, each with DRC and LVS
clean and its own row met on the extracted block, as listed in the following table.

| Configuration | Area | Own row | Worst | Limit |
|---|---|---|---|---|
| signoff/pump_core.toml | 36,098 um2 | core_current | 38.60 uA (ss_cold) | at least 20 uA |
| signoff/divider.toml | 5,063 um2 | tap_error | 8.9 mV (ss_cold) | at most 25 mV |
| signoff/comparator.toml | 497 um2 | offset, without mismatch | +0.28 mV (ss_hot) | within 1 mV |
| signoff/level_shifter.toml | 378 um2 | flip_rails | 1.1 uV (ss_cold) | at most 0.1 V |
| signoff/discharge.toml | 191 um2 | hold_drop | 12.8 mV (ss_cold) | at most 0.1 V |

The pump core's two planted faults and the comparator's latch-wiring fault were caught.
`signoff/gwabs.toml` ended SIGNOFF OPEN, with every locked row met, both planted faults caught,
and only the project's own row bjt_loss missed, which stands in `signoff/pending`
(`doc/notes/pump_junctions.md`). The project's own block rows (clock generator timing,
comparator decision, gate decisions, skip entry, discharge hold) were met at every corner they
name. The crossings of the ranges, run before the divider, comparator, level shifter and
discharge switch were drawn, are in `doc/notes/crossings.md`, and every open item is in
`signoff/pending`. The datasheet, `doc/datasheet.md`, gives every figure with its corner, the
disabled current at every corner, the sequencer's timing, the typical curves, the layouts and
what was not run.

## 4. Use

The project needs the `signoff` command, which runs the benches over the corners and judges every
row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. A
run that ends SIGNOFF OPEN has every failure listed in `signoff/pending`, which is the one list of
unmet figures and parts not yet built.

    make            # synthesise the sequencer, draw the five drawn blocks, extract those with
                    # 5 V devices, and write the save list of the 5 V devices
    make sim        # typical supply bench, printing its figures
    make logic      # sequencer bench and reset test in Icarus
    make flow       # sequencer through the stock OpenROAD flow
    make test       # install the pinned Python packages, pytest, then signoff run on each
                    # configuration (what CI runs)
    make crossings  # block benches at the crossings of the ranges (not in CI)
    make records    # model records over load, supply and mismatch, and five mismatch
                    # samples of the whole supply at ss_cold (not in CI)
    make plots      # datasheet curves from finished runs (not in CI)
    make bipolar    # supply at ss_cold with and without the kit's bipolars in the
                    # extracted core (not in CI)

Other tools used: ngspice, Yosys (with read_slang), Magic, Netgen, KLayout, Icarus Verilog,
OpenROAD with the flow scripts in `$FLOW_HOME`, and Python 3. The Python packages (numpy, pytest,
gdstk) are pinned in `requirements.txt`, and `make`, `make sim` and `make test` install them. `make plots` installs the
pinned matplotlib of `doc/requirements.txt`. The kit is found through `$PDK_ROOT`.

The last whole CI run took 34.7 minutes on eight CPUs and 183 CPU-minutes in all, over the
aims of 33.7 minutes and 180 CPU-minutes. The ten supply runs are most of it
(`doc/notes/supply_run_time.md`).

## 5. Repository

| Folder | Contents |
|---|---|
| ip/ | block subcircuits and the top level |
| rtl/ | sequencer |
| tb/ | sequencer testbench and reset test (Icarus) |
| benches/ | ngspice decks and the trip, noise, model, logic and flow commands |
| gwabs/ | raw-file reader, supply measurements, the model and its records |
| layout/ | gdstk scripts of the drawn blocks, their shared shapes module and the picture script |
| flow/ | OpenROAD flow script, settings and constraints of the sequencer |
| tools/ | Yosys script, kit-cell netlist writer and the datasheet plot script |
| signoff/ | configurations, locked limits and the pending list; crossings/ and records/ hold the configurations that `make crossings` and `make records` run |
| tests/ | pytest tests, cases/ written here, fixtures/ from elsewhere, faults/ |
| doc/ | datasheet and its curves, design review table, design notes, model records |
