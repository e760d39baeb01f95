* emitter terminals of a stage, with a thin device and a grounded NMOS
.subckt stage VIN VOUT G VSS
X1 a G VIN VIN sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X2 VOUT G a VOUT sky130_fd_pr__pfet_g5v0d10v5 AD=11.56 PD=20.58
+ AS = 1.45 ps=20.58 w=10 l=0.5 $ source on the pump node
X3 ga gb VIN VIN sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 VOUT G b VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X5 b G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15
.ends stage
