* stand-in core, clock generator and drivers for the bipolar bench
.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
R1 A X 1k
.ends sky130_fd_sc_hd__clkbuf_4

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
R1 A X 1k
.ends sky130_fd_sc_hd__buf_1

.subckt clkgen CLK RUN BELOW PH0 PH1 PH2 PH3 VDD VSS
R0 PH0 VSS 1k
R1 PH1 VSS 1k
R2 PH2 VSS 1k
R3 PH3 VSS 1k
RC CLK VSS 1meg
.ends clkgen

.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
R1 A X 1k
.ends sky130_fd_sc_hd__buf_8

* 10 uA into VOUT, one NPN and one PNP emitter on VOUT, each drain diode
* 1 MOhm into a well with 1 MOhm to VSS
.subckt pump_core VDD VOUT PH0 PH1 PH2 PH3 VSS
I1 VSS VOUT 10u
X1 VOUT PH0 pw pw sky130_fd_pr__nfet_g5v0d10v5 ad=1.0 pd=4 as=1.0 ps=4 w=1 l=0.5
X2 VOUT PH0 nw nw sky130_fd_pr__pfet_g5v0d10v5 ad=1.0 pd=4 as=1.0 ps=4 w=1 l=0.5
Rpw pw VSS 1meg
Rnw nw VSS 1meg
Rv1 v1 VSS 1meg
Rv2 v2 VSS 1meg
Rv3 v3 VSS 1meg
R1a xstage1_a VSS 1meg
R1b xstage1_b VSS 1meg
R1c xstage1_ga VSS 1meg
R1d xstage1_gb VSS 1meg
R2a xstage2_a VSS 1meg
R2b xstage2_b VSS 1meg
R2c xstage2_ga VSS 1meg
R2d xstage2_gb VSS 1meg
R3a xstage3_a VSS 1meg
R3b xstage3_b VSS 1meg
R3c xstage3_ga VSS 1meg
R3d xstage3_gb VSS 1meg
R4a xstage4_a VSS 1meg
R4b xstage4_b VSS 1meg
R4c xstage4_ga VSS 1meg
R4d xstage4_gb VSS 1meg
.ends pump_core
