# ----------------------------------------------------------------------------
# constraint.sdc - sequencer timing at 33 MHz
# ----------------------------------------------------------------------------
current_design sequencer

# clock
set period 30.303
create_clock -name clk -period $period [get_ports clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# drivers and loads
# dis drives the level shifter's input inverter and 5 V pull-down, about 30 fF
# of gate plus wire. run drives two gates of the clock generator.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    [get_ports {en rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports above]
set_load 0.010 [get_ports run]
set_load 0.050 [get_ports dis]
set_load 0.005 [get_ports ready]

# The comparator resolves on the same rising edge that clocks the sequencer,
# 0.3 ns (ff_cold) to 2.5 ns (ss_cold) after it, and above is taken on the
# falling edge.
set_input_delay -clock clk -max 2.5 [get_ports above]
set_input_delay -clock clk -min 0.3 [get_ports above]

# Delays count from CLK at the port, which the comparator and the clock
# generator share without a tree. run must reach the clock generator's gate
# within 3 ns. dis acts two cycles after run falls and drives no clocked
# input, and the SoC samples ready at its next edge, so both get half a cycle.
set_output_delay -clock clk -max [expr {$period - 3.0}] [get_ports run]
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {dis ready}]
set_output_delay -clock clk -min 0.0 [get_ports {run dis ready}]

# en comes from the SoC's clock domain into a two-flop synchroniser, so only
# the wire to the first flop is bounded and its hold check is dropped.
set_max_delay -ignore_clock_latency 5.0 -from [get_ports en]
set_false_path -hold -from [get_ports en]

# rst_n is asynchronous and is released with en low at power-up. Every flop
# then keeps its reset value except above_sample, which is not counted until
# START, so recovery and removal are not timed.
set_false_path -from [get_ports rst_n]
