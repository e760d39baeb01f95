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

## 3. Results

RESULTS_TABLE

## 4. Use

The project needs the `signoff` command, which runs the benches over the corners and judges every
row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. A
run that ends SIGNOFF OPEN has every failure listed in `signoff/pending`, which is the one list of
unmet figures and parts not yet built.

    make          # synthesise the sequencer and write the save list of the 5 V devices
    make sim      # typical supply bench, printing its figures
    make test     # pytest, then signoff run on each configuration (what CI runs)

Other tools used: ngspice, Yosys (with read_slang) and Python 3 with numpy and pytest.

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
