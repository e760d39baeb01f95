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
* Wire loads
* ----------------------------------------------------------------------------
CWV1  V1  VSS 10f    $ wire load, estimate: 50 um of metal3 between stages
CWV2  V2  VSS 10f    $ wire load, estimate: 50 um of metal3 between stages
CWV3  V3  VSS 10f    $ wire load, estimate: 50 um of metal3 between stages
.ends pump_core
