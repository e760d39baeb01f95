* two pump stages, transfer pairs cross-gated, caps on both sides
.subckt stage VIN VOUT P Q VSS
XA  A  P  sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XA2 A  P  sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XB  B  Q  sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XPA VOUT B A VOUT sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5
XPB VOUT A B VOUT sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5
XNA A B VIN VIN sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends stage
.subckt pump_core VDD VOUT PH0 PH1 PH2 PH3 VSS
xstage1 VDD V1 PH1 PH2 VSS stage
xstage2 V1 VOUT PH0 PH3 VSS stage
.ends pump_core
