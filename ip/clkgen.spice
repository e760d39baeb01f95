* ----------------------------------------------------------------------------
* clkgen.spice - gated four-phase non-overlapping clock generator
* ----------------------------------------------------------------------------
.subckt clkgen CLK RUN BELOW PH0 PH1 PH2 PH3 VDD VSS

* ----------------------------------------------------------------------------
* Clock delays
* ----------------------------------------------------------------------------
* The delays are RC stages rather than gate chains. The res_high_po and MIM
* corners move in opposite directions at ss_cold and ff_cold, so an RC time
* changes little while gate delays spread by more than 3x.
XBCK   CLK   VSS VSS VDD VDD CLKI  sky130_fd_sc_hd__buf_1
XRCD   CLKI  NCD VSS sky130_fd_pr__res_high_po w=0.35 l=60      $ CLKD after the comparator has resolved
XCCD   NCD   VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XBCD   NCD   VSS VSS VDD VDD CLKD  sky130_fd_sc_hd__buf_2
XDCD   CLKD  VSS VSS VDD VDD CLKD1 sky130_fd_sc_hd__clkdlybuf4s50_1
XBCDD  CLKD1 VSS VSS VDD VDD CLKDD sky130_fd_sc_hd__buf_1
XICD   CLKD  VSS VSS VDD VDD CLKDN  sky130_fd_sc_hd__inv_1
XICDD  CLKDD VSS VSS VDD VDD CLKDDN sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Gate
* ----------------------------------------------------------------------------
* G1 samples the comparator once it has resolved, G2 holds the decision for
* the second half. With RUN low both flops clear within one clock period.
XAG    RUN   BELOW VSS VSS VDD VDD REQ sky130_fd_sc_hd__and2_1
XFG1   CLKD  REQ   VSS VSS VDD VDD G1  sky130_fd_sc_hd__dfxtp_1
XFG2   CLKDN G1    VSS VSS VDD VDD G2  sky130_fd_sc_hd__dfxtp_1

* half-cycle requests, active low
* Both are gated by CLKDD, which moves only after the flops have settled, so
* neither can carry a runt when G1 or G2 changes.
XNX    G1    CLKDD  VSS VSS VDD VDD REQBN sky130_fd_sc_hd__nand2_1
XNY    G2    CLKDDN VSS VSS VDD VDD REQAN sky130_fd_sc_hd__nand2_1

* ----------------------------------------------------------------------------
* Side B (PH2, PH3)
* ----------------------------------------------------------------------------
* interlock on PH1
XRIB   PH1   NIB VSS sky130_fd_pr__res_high_po w=0.35 l=18       $ non-overlap RC
XCIB   NIB   VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XEB    NIB   REQBN VSS VSS VDD VDD ENB sky130_fd_sc_hd__nor2_4

* precharge delay
XRPB   ENB   NPB VSS sky130_fd_pr__res_high_po w=0.35 l=70       $ PH3 about 3 ns after PH2
XCPB   NPB   VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XBPB   NPB   VSS VSS VDD VDD ENBD sky130_fd_sc_hd__buf_1

* drivers
* PH2 is held until PH3 has fallen, through PH3D.
XN3    ENB   ENBD  VSS VSS VDD VDD PH3N sky130_fd_sc_hd__nand2_4
XD3    PH3   VSS VSS VDD VDD PH3D sky130_fd_sc_hd__clkdlybuf4s25_1
XN2    ENB   PH3D  VSS VSS VDD VDD PH2N sky130_fd_sc_hd__nor2_4
XI3    PH3N  VSS VSS VDD VDD PH3 sky130_fd_sc_hd__inv_16         $ 250 fF load
XI2    PH2N  VSS VSS VDD VDD PH2 sky130_fd_sc_hd__inv_16         $ 250 fF load

* ----------------------------------------------------------------------------
* Side A (PH0, PH1)
* ----------------------------------------------------------------------------
* interlock on PH2
XRIA   PH2   NIA VSS sky130_fd_pr__res_high_po w=0.35 l=18       $ non-overlap RC
XCIA   NIA   VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XEA    NIA   REQAN VSS VSS VDD VDD ENA sky130_fd_sc_hd__nor2_4

* precharge delay
XRPA   ENA   NPA VSS sky130_fd_pr__res_high_po w=0.35 l=70       $ PH0 about 3 ns after PH1
XCPA   NPA   VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XBPA   NPA   VSS VSS VDD VDD ENAD sky130_fd_sc_hd__buf_1

* drivers
* PH1 is held until PH0 has fallen, through PH0D.
XN0    ENA   ENAD  VSS VSS VDD VDD PH0N sky130_fd_sc_hd__nand2_4
XD0    PH0   VSS VSS VDD VDD PH0D sky130_fd_sc_hd__clkdlybuf4s25_1
XN1    ENA   PH0D  VSS VSS VDD VDD PH1N sky130_fd_sc_hd__nor2_4
XI0    PH0N  VSS VSS VDD VDD PH0 sky130_fd_sc_hd__inv_16         $ 250 fF load
XI1    PH1N  VSS VSS VDD VDD PH1 sky130_fd_sc_hd__inv_16         $ 250 fF load

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_clkd  CLKD  VSS 3f   $ wire load, estimate: 30 um of metal1
Cw_clkdd CLKDD VSS 3f   $ wire load, estimate: 30 um of metal1
Cw_nib   NIB   VSS 2f   $ wire load, estimate: 20 um of metal1
Cw_nia   NIA   VSS 2f   $ wire load, estimate: 20 um of metal1
Cw_npb   NPB   VSS 2f   $ wire load, estimate: 20 um of metal1
Cw_npa   NPA   VSS 2f   $ wire load, estimate: 20 um of metal1
Cw_enb   ENB   VSS 2f   $ wire load, estimate: 20 um of metal1
Cw_ena   ENA   VSS 2f   $ wire load, estimate: 20 um of metal1
Cw_ph2n  PH2N  VSS 2f   $ wire load, estimate: 20 um of metal1
Cw_ph3n  PH3N  VSS 2f   $ wire load, estimate: 20 um of metal1
Cw_ph1n  PH1N  VSS 2f   $ wire load, estimate: 20 um of metal1
Cw_ph0n  PH0N  VSS 2f   $ wire load, estimate: 20 um of metal1
.ends clkgen
