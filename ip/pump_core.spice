* ----------------------------------------------------------------------------
* pump_core.spice - four pump stages in series from VDD
* ----------------------------------------------------------------------------
.include pump_stage.spice

.subckt pump_core VDD VOUT PH0 PH1 PH2 PH3 VSS

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
xstage1  VDD  V1    PH0 PH1 PH2 PH3 VDD VSS  pump_stage
xstage2  V1   V2    PH0 PH1 PH2 PH3 VDD VSS  pump_stage
xstage3  V2   V3    PH0 PH1 PH2 PH3 VDD VSS  pump_stage
xstage4  V3   VOUT  PH0 PH1 PH2 PH3 VDD VSS  pump_stage

* ----------------------------------------------------------------------------
* Reservoirs
* ----------------------------------------------------------------------------
* 2 pF on each inner node, so a stage hands its charge on during its own strong
* transfer instead of waiting for the next stage's precharge.
XCR1   V1  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCR1B  V1  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCR2   V2  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCR2B  V2  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCR3   V3  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCR3B  V3  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends pump_core
