* 1.8 V devices only
.subckt stage A Y VDD VSS
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15
X2 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=3 as=0.6 ps=3 w=2 l=0.15
.ends stage
