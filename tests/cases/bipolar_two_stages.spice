* two stages, the second with its p-well on its own net
.subckt core VIN V1 V2 PW2 G VSS
X1 a1 G VIN VIN sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X2 V1 G a1 V1 sky130_fd_pr__pfet_g5v0d10v5 ad=11.56 pd=20.58 as=11.56 ps=20.58 w=10 l=0.5
X3 a2 G V1 PW2 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X4 V2 G a2 V2 sky130_fd_pr__pfet_g5v0d10v5 ad=11.56 pd=20.58 as=11.56 ps=20.58 w=10 l=0.5
.ends core
