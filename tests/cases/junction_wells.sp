* junction_wells.sp - pump stage with its n-well on its own net
* ----------------------------------------------------------------------------
* Used only by tests/test_measure.py. The PMOS n-well is the net nwell, not
* the stage output, so the junction record must name nwell as the well.

.subckt stage vin vout nw
xmna a g vin vin sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xmpa vout b a nw sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5
.ends stage

.subckt clkgen clk run below ph0 ph1 ph2 ph3 vdd vss
.ends clkgen

xstage1 vdd vout nwell stage
xclk clk run below ph0 ph1 ph2 ph3 vdd 0 clkgen
.end
