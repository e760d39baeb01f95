* emitter areas giving one and three emitters, split over continuation lines
.subckt stage VIN VOUT G VSS
X1 a G VIN VIN sky130_fd_pr__nfet_g5v0d10v5
+ ad=1.3 pd=5.2 as=0.2 ps=1.8 w=5 l=0.5
X2 VIN G a VIN sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=1.8 as=1.3 ps=5.2 w=5 l=0.5
X3 g2 G VIN VIN sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 VOUT G a VOUT sky130_fd_pr__pfet_g5v0d10v5 ad=11.56 pd=20.58 as=20.0
+ ps=20.58 w=10 l=0.5
X5 a G VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 ad=14.0 pd=20.58 as=11.56 ps=20.58 w=10 l=0.5
X6 g2 G VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 ad=5.0 pd=20.58 as=11.56 ps=20.58 w=10 l=0.5
X7 b G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15
.ends stage
