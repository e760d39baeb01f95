# Sequencer

The sequencer starts and stops the supply. It synchronises the enable input, holds the output discharge on while the supply is off, starts the clock generator through `run`, and raises `ready` once the comparator has reported VOUT above its trip point for eight clock cycles. It is written in `rtl/sequencer.sv`, synthesised to sky130_fd_sc_hd cells and simulated as the kit's transistors in every supply bench.

## 1. Ports

The ports below are listed in the order of the SPICE subcircuit.

| Port    | Direction | Function                                               |
|---------|-----------|--------------------------------------------------------|
| clk     | in        | 33 MHz pump clock                                      |
| rst_n   | in        | asynchronous reset, active low, into OFF               |
| en      | in        | supply enable, asynchronous to clk                     |
| above   | in        | comparator output, changes just after the rising edge  |
| run     | out       | clock generator enable                                 |
| dis     | out       | discharge PMOS gate drive, VOUT returned to VDD        |
| ready   | out       | VOUT has reached regulation                            |
| VDD     | supply    | VPWR and VPB of every cell                             |
| VSS     | supply    | VGND and VNB of every cell                             |

## 2. Operation

The enable passes a two-flop synchroniser on the rising edge. The states and their outputs are given in the following table.

| State | run | dis | Duration       | Next state                    |
|-------|-----|-----|----------------|-------------------------------|
| OFF   | 0   | 1   | until enabled  | START when the synchronised enable is high |
| START | 0   | 0   | one cycle      | RUN                           |
| RUN   | 1   | 0   | until disabled | STOP when the synchronised enable is low |
| STOP  | 0   | 0   | two cycles     | OFF                           |

START and STOP always complete, so an enable that drops during START leads to one RUN cycle before STOP, and an enable that returns during STOP is taken up from OFF. The gap between `dis` falling and `run` rising, and between `run` falling and `dis` rising, keeps the discharge PMOS and the pump from fighting.

The comparator resolves while clk is high, so `above` is sampled on the falling edge and counted on the next rising edge. The count is cleared in OFF and STOP, runs from START on, and saturates at eight. `ready` rises on the edge that counts the eighth sample with `above` high (the samples need not be consecutive) and falls on the edge that leaves RUN.

The outputs `run`, `dis` and `ready` are flop outputs, decoded from the next state. After reset `dis` is high and every other flop is low.

## 3. Implementation

`tools/synth.tcl` maps the RTL onto the typical Liberty file of sky130_fd_sc_hd with `dfflibmap` and `abc`, keeps the low-power flow cells (`lpflow_*`) out of the netlist, and writes `build/rtl/sequencer.v`. `tools/sequencer_spice.py` turns that netlist into `build/rtl/sequencer.spice`, taking each cell's port order from the kit's `sky130_fd_sc_hd.spice`. The deck that includes the subcircuit must also include that kit file.

The netlist contains the cells listed below.

| Cell            | Count | Use                                  |
|-----------------|-------|--------------------------------------|
| dfrtp_1         | 12    | synchroniser, state, count, run, ready |
| dfstp_1         | 2     | OFF state, dis                       |
| dfrtn_1         | 1     | falling-edge sample of above         |
| logic gates     | 24    | next state and count                 |
| total           | 39    | 585 transistors                      |

Yosys recodes the state machine one-hot. The state register is not self-correcting, and recovery from an illegal state relies on rst_n.

## 4. Transistor-level check

The subcircuit was simulated once in plain ngspice at the ss corner, 1.35 V and -20 C with a 33 MHz clock and 10 fF on each output. The stimulus was a reset, an enable with `above` high before it, a pattern of `above` with gaps, a disable and a second enable with `above` held high. The outputs were sampled 12 ns after each of 71 rising edges and compared with a cycle model of the RTL, with no mismatch. The clock-to-output delays are given in the following table.

| Output | Rising edge | Falling edge |
|--------|-------------|--------------|
| run    | 0.87 ns     | 0.81 ns      |
| dis    | 1.46 ns     | 0.73 ns      |
| ready  | 0.87 ns     | 0.81 ns      |

The VDD current averaged over that run was 3.7 uA (clock pins driven by the ideal clock source). The self-checking bench and the Icarus reset test are described in `logic_bench.md`.

## 5. Synthesis issues

`check -assert` reported `run`, `dis` and `ready` as undriven because Yosys did not know the directions of the cell pins. The Liberty file is now read with `read_liberty -lib` before the RTL.

The first mapping used `lpflow_isobufsrc_1`, an isolation buffer with a sleep input. The `lpflow_*` cells are excluded with `-dont_use` in `dfflibmap` and `abc`, as in the usual digital flow for this library.
