# ----------------------------------------------------------------------------
# synth.tcl - sequencer onto sky130_fd_sc_hd
# ----------------------------------------------------------------------------
# Run from the project root with TMPDIR=/tmp, because abc hangs on a long
# TMPDIR or an unset TERM.
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $liberty]} {
    error "no Liberty file at $liberty"
}

# read and elaborate
read_liberty -lib $liberty
read_slang rtl/sequencer.sv
hierarchy -check -top sequencer
synth -top sequencer -flatten

# map flops and logic
# The low-power flow cells (isolation and sleep inputs) are kept out of the
# logic, as in the usual digital flow for this library.
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc       -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge

# constants and port aliases
# Tie cells replace constant drivers, and a buffer separates any output port
# that would otherwise share a net with another port.
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# report and write
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec build/rtl/sequencer.v
