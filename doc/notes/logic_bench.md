# Sequencer bench and reset test

The sequencer is checked in Icarus by two testbenches, `tb/sequencer_tb.sv` and `tb/reset_tb.sv`. Each runs on the RTL and on the Yosys netlist `build/rtl/sequencer.v`, which is simulated with the kit's sky130_fd_sc_hd Verilog models (functional, 1 ns unit delay). `benches/logic.py` compiles and runs all four in `$SIGNOFF_DIR/logic/` and prints the sums of their figures as `failures` and `unknown_outputs`, which the rows logic_bench and logic_reset hold at zero. A missing tool, a failed compile or run, a log without its figure line and a bench that made no check all stop the command with an error. `make logic` runs it into `build/logic/`.

## 1. Loop model

The self-checking bench closes the loop around the sequencer with a behavioural model of the supply, whose parameters are given in the following table.

| Parameter            | Value                                                         |
|----------------------|---------------------------------------------------------------|
| clk                  | 33 MHz                                                        |
| VDD                  | 1.5 V                                                         |
| pump current         | 40 uA in each cycle that pumps                                |
| load                 | 10 uA and 20 pF                                               |
| comparator           | VOUT/5 against 1.0 V with 2 mV of offset                      |
| comparator delay     | 0.3 to 2.5 ns after the rising edge, five steps in turn       |
| clock generator gate | takes run and the decision 3 ns after the edge, phases from 4 ns |
| discharge            | 10 kOhm to VDD while dis is high, VOUT clamped 0.6 V below VDD |

A cycle pumps when run is high at the gate and the comparator has decided below. In place of the loop, the comparator can follow a pattern: always high, toggling every cycle, or a 16-bit LFSR. en changes 12 ns after a rising edge, except in the short pulses.

## 2. Checks

The outputs are read at each falling edge, after the unit delays of the netlist have settled. The checks are listed in the following table.

| Check             | Rule                                                                                   |
|-------------------|----------------------------------------------------------------------------------------|
| CHECK_REFERENCE   | run, dis and ready equal a cycle model of the operation table in `logic_sequencer.md`   |
| CHECK_READY_COUNT | ready is high exactly when run is high and eight above samples, taken at falling edges since dis fell, have been counted |
| CHECK_RESET_DIS   | dis is high and run and ready are low during reset and after it while en is low          |
| CHECK_ENTRY_GAP   | run rises at least one rising edge after dis falls                                       |
| CHECK_EXIT_GAP    | dis rises at least one rising edge after run falls                                       |
| CHECK_OVERLAP     | run and dis are never high together                                                      |
| CHECK_DISABLE     | run falls, with ready low, two or three edges after the first edge that samples en low   |
| CHECK_PUMP_DIS    | no cycle pumps while dis is high                                                          |
| CHECK_READY_VOUT  | VOUT is at least 4.85 V when ready rises in the loop                                      |

## 3. Cases

The cases below run in this order after a reset of three cycles.

| Case               | Stimulus                                                                          |
|--------------------|-----------------------------------------------------------------------------------|
| rise and exit      | loop, en high for 150 cycles and low for 70                                        |
| above high         | en high for 20 cycles                                                              |
| above toggling     | above toggling every cycle (review R5), both phases, 30 cycles each               |
| above with gaps    | LFSR pattern, three enables of 40 cycles                                           |
| early disable      | above high, en held for 1 to 12 cycles, so run ends before, at and after the eighth sample |
| mid-rise disable   | loop, en dropped after 40 cycles with VOUT at 2.83 V                               |
| enable during STOP | above high, en back 1 to 6 cycles after it fell                                    |
| short pulses       | eight en pulses of 3 to 27 ns, of which four end clear of the next rising edge     |

A short pulse that spans a rising edge is taken for one cycle and gives one RUN cycle, because START always passes to RUN. The other four pulses are never seen.

The RTL is zero-delay, so the bench cannot show the hold race of review R5 itself. It shows that the count is right for every comparator delay in the range, and that a copy of the RTL that registers above on the rising edge counts one cycle late (section 6). The hold margin of the falling-edge register belongs to the flow's hold slack.

## 4. Reset test

The reset test samples the outputs four times at 5 ns intervals after reset is asserted, then 5 ns after each rising edge and at each falling edge. It fails on any output that is x or z, and each output counts once in each case where it is ever unknown. Before every case except the first and the last, the flops are made unknown by clocking an unknown en with reset released. The RTL reads an unknown en as low, so only the gate netlist is left fully unknown by this step. During reset en and above are unknown, and above stays unknown for one cycle after release. After release the case runs an enable with above high for 20 cycles and a disable. The cases are listed in the following table.

| Case                      | Reset condition                                               |
|---------------------------|---------------------------------------------------------------|
| power-up                  | reset from time zero, clock not started until after sampling  |
| clock running             | clock running through reset                                   |
| clock held low            | clock stopped low, reset released before it restarts          |
| clock held high           | clock stopped high                                            |
| clock unknown             | clock unknown until its source starts, before release         |
| enable high through reset | en high, above unknown                                        |
| reset in RUN              | reset asserted with ready high, en held high through it       |

## 5. Results

The figures below come from `signoff sim signoff/gwabs.toml logic`, which runs the bench once (no corners, reported at tt). The RTL and the gate netlist with the kit's functional cell models were simulated, with the loop model of section 1.

| Netlist       | Bench        | Checks or samples | Figure             |
|---------------|--------------|-------------------|--------------------|
| RTL           | sequencer_tb | 17,657 checks     | failures 0         |
| gate netlist  | sequencer_tb | 17,657 checks     | failures 0         |
| RTL           | reset_tb     | 592 samples       | unknown_outputs 0  |
| gate netlist  | reset_tb     | 592 samples       | unknown_outputs 0  |

Both rows were met. In the rise and exit case ready rose 2.9 us after en, with the model's VOUT at 5.03 V. The bench found no bug, and `rtl/sequencer.sv` is unchanged.

## 6. Planted fault and sensitivity

`tests/faults/logic_dis_early.patch` holds dis high through START, so dis falls on the edge that raises run. It was applied by hand to a copy of the project, the netlist was rebuilt with `make build/rtl/sequencer.spice`, and `benches/logic.py` was run there. It gave failures = 188 (94 on each netlist, of which 36 reference, 36 entry gap and 22 ready count) and unknown_outputs = 0. `signoff run signoff/gwabs.toml --only faults` was not completed, because it first runs every row without the fault, the supply benches included.

Copies of the RTL, each with one change, were run through `tb/sequencer_tb.sv` in plain Icarus. Their failure counts are given in the following table.

| Change                                         | failures |
|------------------------------------------------|----------|
| above registered on the rising edge            | 16       |
| READY_COUNT of 7                               | 66       |
| STOP of one cycle                              | 39       |
| ready kept through STOP                        | 75       |
| one-flop enable synchroniser                   | 202      |
| count cleared by a low sample                  | 512      |
| count starting in RUN                          | 44       |
| dis reset to 0                                 | 3        |
| run decoded from the present state             | 101      |
| count kept running in STOP                     | 0        |

The last change does not alter the outputs, because STOP always passes to OFF, which clears the count. In the reset test, the ready flop without its reset gave unknown_outputs = 1 on the RTL and 2 on the gate netlist (edited by hand).
