# GWABS

GWABS is a 5.0 V, 10 uA charge-pump supply on SKY130 for the key and calibration memory of a
battery-powered sub-GHz radio SoC. It runs from a 1.35 to 1.65 V cell rail over -20 to 85 C and
regulates by skipping clock cycles.

## 1. Design

Four pump stages in series lift VDD to VOUT. Each stage precharges its two pump nodes through
5 V NMOS switches whose gates a small boost-clock generator swings between VIN and VIN + VDD, and
transfers charge out through a cross-coupled 5 V PMOS pair. A local inverter drives the bottom
plate of each 2 pF MIM pump capacitor full-swing. The stage follows "Design of a Low-Area DC-DC
Converter for 1.5 V 256 kb eFlash Memory IPs" (translated title), section 2 and Fig. 4.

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
`make` to sky130_fd_sc_hd cells and simulated as the kit's transistors.

| Block | File | Ports |
|---|---|---|
| pump_stage | ip/pump_stage.spice | VIN VOUT PH0 PH1 PH2 PH3 VDD VSS |
| pump_core | ip/pump_core.spice | VDD VOUT PH0 PH1 PH2 PH3 VSS |
| clkgen | ip/clkgen.spice | CLK RUN BELOW PH0 PH1 PH2 PH3 VDD VSS |
| comparator | ip/comparator.spice | INP INN CLK BELOW ABOVE VDD VSS |
| divider | ip/divider.spice | VOUT TAP VSS |
| level_shifter | ip/level_shifter.spice | IN OUT VOUT VDD VSS |
| discharge | ip/discharge.spice | VOUT G VDD |
| sequencer | rtl/sequencer.sv | clk rst_n en above run dis ready |
| gwabs (top) | ip/gwabs.spice | VDD VSS VOUT CLK VREF EN RST_N READY |

The pump core is the block that will be drawn. Once it is, the supply and model benches must
simulate the core netlist extracted in the same run at every corner, and fail when that netlist
is missing, because the specification holds mean VOUT with the extracted core in place.

## 3. Results

The figures below come from the schematic (no layout is drawn yet), in the CI run of
`signoff run signoff/gwabs.toml` on 2026-12-22. Each is the worst over the corners and supplies
that the row names, with the point where it occurred.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| vout_typical | 4.85 to 5.15 V | 5.000 V | tt, 1.5 V | met |
| vout_mean | 4.85 to 5.15 V | 4.383 V | ss_cold, 1.35 V | missed (4.975 to 5.038 V elsewhere) |
| rise_time | at most 2.5 us | not reached | ss_cold, 1.35 V | missed (2.37 us worst elsewhere, ss_hot, 1.35 V) |
| trip_mismatch | within 100 mV | -34.0 mV | ss_cold, 30 samples | met |
| ripple | at most 250 mV | 241 mV | ff_cold, 1.65 V | met |
| device_stress | at most 5.5 V | 5.17 V | ff_cold, 1.65 V | met |
| exit | at most 0.2 V | 0.013 V | ss_cold, 1.35 V | met |
| supply_current | at most 180 uA | 118 uA | tt, 1.5 V | met |
| startup | at most 0.2 V | 0.013 V | ss_cold | met |
| low_supply (stretch) | at least 4.9 V | 4.42 V | tt, 1.2 V | missed |
| model_agreement, logic, flow | | | | not built yet |

The miss at ss_cold is the threshold limit of the transfer PMOS found in the plan review (R1),
recorded in `doc/notes/pump_ss_cold_rise.md`. Every open item is in `signoff/pending`.

## 4. Use

The project needs the `signoff` command, which runs the benches over the corners and judges every
row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. A
run that ends SIGNOFF OPEN has every failure listed in `signoff/pending`, which is the one list of
unmet figures and parts not yet built.

    make          # synthesise the sequencer and write the save list of the 5 V devices
    make sim      # typical supply bench, printing its figures
    make test     # install the pinned Python packages, pytest, then signoff run on each
                  # configuration (what CI runs)

Other tools used: ngspice, Yosys (with read_slang), Magic, Netgen, KLayout and Python 3. The
Python packages (numpy, pytest, gdstk) are pinned in `requirements.txt`, and `make test` installs
them. The kit is found through `$PDK_ROOT`.

## 5. Repository

| Folder | Contents |
|---|---|
| ip/ | block subcircuits and the top level |
| rtl/ | sequencer |
| benches/ | ngspice decks and the trip command |
| gwabs/ | raw-file reader and the supply measurements |
| tools/ | Yosys script and the kit-cell netlist writer |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | pytest tests, cases/ written here, fixtures/ from elsewhere, faults/ |
| doc/ | design review table and design notes |
