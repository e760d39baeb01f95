# Sequencer through the OpenROAD flow

The sequencer (`rtl/sequencer.sv`) is taken through the kit's stock OpenROAD flow (ORFS in
`$FLOW_HOME`) on sky130hd by `flow/run.sh`, which runs the flow's own Makefile with
`flow/config.mk` in a work folder (default `build/flow`) and never writes under `$FLOW_HOME`.
The script gives the tools a private HOME inside that folder, so it runs where HOME is empty or
unset. `benches/flow.py` runs the script and reads the final reports, and `signoff/gwabs.toml`
runs it as the bench `flow` for the rows flow_setup, flow_hold and flow_route.

## 1. Settings

The flow reads the SystemVerilog through Yosys' built-in `read_slang` (SYNTH_HDL_FRONTEND =
slang) and times two corners in one session after each step. The settings are given in the
following table.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | repair and reports at both extremes |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v35 | 1.35 V cell, cold |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v65 | 1.65 V cell, cold |
| Derate | 0.95 early, 1.05 late, cells and nets | in `flow/constraint.sdc` |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.2 ns | repair beyond zero |
| DONT_USE_CELLS | platform list, set flops (dfstp, dfsbp, dfbbp, dfbbn) | section 4 |
| DONT_BUFFER_PORTS | 1 | section 4 |
| PRE_CTS_TCL | `flow/no_tree.tcl`, no clock tree | section 4 |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.60 | |
| NUM_CORES | 1 | |

Synthesis still maps onto the platform's typical Liberty (tt_025C_1v80), because the platform's
configuration sets LIB_FILES after the design's. The slow and fast corners are timed from the
floorplan on.

## 2. Constraints

The clock is 33 MHz (30.303 ns) on `clk`. Delays count from the clock edge at the sequencer's
`clk` port, because the comparator and the clock generator take CLK from the same net without a
tree. The port constraints are given in the following table.

| Port | Constraint | Driver or load |
|---|---|---|
| clk | clock, 30.303 ns | clkbuf_4, as in the supply bench |
| above | input delay 0.3 ns (min) to 2.5 ns (max) after the rising edge, taken on the falling edge | nand2_1 of the comparator's latch |
| en | 5 ns max delay to the synchroniser, no hold check | buf_2 |
| rst_n | false path | buf_2 |
| run | output delay 27.303 ns (3 ns budget), 0 ns min | 10 fF |
| dis | output delay 15.152 ns (half a cycle), 0 ns min | 50 fF |
| ready | output delay 15.152 ns (half a cycle), 0 ns min | 5 fF |

Only run has a 3 ns budget, because the clock generator's gate takes it at the edge after
next. dis acts two cycles after run falls and drives no clocked input, and the SoC samples
ready at its next edge, so both have half a cycle.

The en input is asynchronous to clk, so only its wire to the first synchroniser flop is bounded.
rst_n is released with en low at power-up, when every flop keeps its reset value except
above_sample, which is not counted until START, so recovery and removal are not timed. The flow's floorplan log reports en and rst_n without an input
delay and one unconstrained endpoint (en_meta/D, for hold), which is intended.

## 3. Results

The figures come from `signoff sim signoff/gwabs.toml flow` (one run, the bench has no corners),
on the routed layout with OpenRCX parasitics, timed by the flow's final report step with the 5%
derate. The slack at each corner is given in the following table.

| Corner | Setup slack | Path | Hold slack | Path |
|---|---|---|---|---|
| slow (ss_n40C_1v35) | 0.558 ns | run$_DFF_PN0_ to run | 1.495 ns | en_meta to en_sync |
| fast (ff_n40C_1v65) | 2.533 ns | run$_DFF_PN0_ to run | 0.286 ns | en_meta to en_sync |

With every output held to 3 ns (the first constraint), the slow corner gave 0.028 ns on dis,
0.52 ns on run and 0.57 ns on ready, with dis arriving at 2.97 ns through its flop and a clkinv_4.
With dis and ready at half a cycle, run sets the setup slack, arriving at 2.44 ns against its 3 ns
budget. The `above` sample has 11.6 ns of setup slack (slow) and 15.3 ns of hold slack (fast).

The layout and run figures are given in the following table.

| Figure | Value |
|---|---|
| Logic cells | 41 (15 flops, 23 gates, 3 inverters), 591 um2 |
| Die | 45.0 x 45.0 um, core 1,727 um2, 34 % utilization |
| Tap and fill cells | 25 and 173 |
| Detailed-route violations | 0 (4 in the middle iterations, 0 at the end) |
| Antenna violations | 0 |
| KLayout DRC markers | 0 |
| Run time | 63 to 71 s wall, 65 to 73 s CPU, NUM_CORES = 1 (two runs) |

## 4. Setup miss at the slow corner

**Failure.** The first run with the stock settings ended with -2.58 ns of setup slack at the slow
corner on dis, -0.64 ns on run and -0.66 ns on ready.

**Cause.** At ss_n40C_1v35 Liberty gives 1.7 ns from clock to Q for dfrtp_1 at 10 fF, and 3.3 to
4.1 ns for the set flops, where Yosys had put dis (reset value 1) into dfstp. The port buffers
added 0.6 ns, and the tree builder always inserted two clock buffer levels, 1.0 to 1.1 ns at the
slow corner, whatever the cluster size, buffer list or wire unit. Larger flops are slower into a
light load (dfrtp_4 added 0.7 ns).

**Fix.** The set flops are in DONT_USE_CELLS, so dis is a reset flop followed by an inverter.
DONT_BUFFER_PORTS = 1 lets the output flops drive their ports. `flow/no_tree.tcl` runs
`set_cts_config -skip_nets clk` before clock tree synthesis, so the 15 flops, all within 40 um,
take the clock straight from the port as the comparator and the clock generator do. The clock
pins then see 0.57 ns of slew at the slow corner and 0.2 ns of skew, and every slack is positive.

## 5. Other traps

- `report_worst_slack` has no corner option in this OpenROAD (26Q2). `flow/corners.tcl`, run after
  the final report, reads each corner with `sta::worst_slack -corner` into `6_corners.rpt`.
- An empty detailed-route report (`5_route_drc.rpt`) is also what a run that never routed leaves,
  so the bench reads the router's last violation count from its log instead.
