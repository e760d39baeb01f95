* precharge NMOS with its body left off
.subckt stage VIN VOUT G VSS
X1 a G VIN sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X2 VOUT G a VOUT sky130_fd_pr__pfet_g5v0d10v5 ad=11.56 pd=20.58 as=11.56 ps=20.58 w=10 l=0.5
.ends stage
