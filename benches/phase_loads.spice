* ----------------------------------------------------------------------------
* phase_loads.spice - the pump core's load on the four phases
* ----------------------------------------------------------------------------
* PH0 and PH3 drive the boost chains' input inverters and PH1 and PH2 the
* plate latches' NOR inputs, four stages each, repeated here with the device
* behind each input, and the phase line of the drawn core.

.subckt stage_input IN VDD VSS
XMN1  MID IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1  MID IN  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
XMN2  OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2  OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends stage_input

* NOR input of a plate latch, its other input low
.subckt latch_input IN VDD VSS
XMN1  OUT IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMP1  MID IN  VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
+ ad=0.754 as=0.754 pd=5.78 ps=5.78
XMP2  OUT VSS MID VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
+ ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends latch_input

.subckt phase_loads PH0 PH1 PH2 PH3 VDD VSS
XL0A PH0 VDD VSS stage_input
XL0B PH0 VDD VSS stage_input
XL0C PH0 VDD VSS stage_input
XL0D PH0 VDD VSS stage_input
XL1A PH1 VDD VSS latch_input
XL1B PH1 VDD VSS latch_input
XL1C PH1 VDD VSS latch_input
XL1D PH1 VDD VSS latch_input
XL2A PH2 VDD VSS latch_input
XL2B PH2 VDD VSS latch_input
XL2C PH2 VDD VSS latch_input
XL2D PH2 VDD VSS latch_input
XL3A PH3 VDD VSS stage_input
XL3B PH3 VDD VSS stage_input
XL3C PH3 VDD VSS stage_input
XL3D PH3 VDD VSS stage_input
Cw_ph0 PH0 VSS 65f   $ wire load: 55 fF extracted in the core and 50 um of metal2 to it
Cw_ph1 PH1 VSS 72f   $ wire load: 62 fF extracted in the core and 50 um of metal2 to it
Cw_ph2 PH2 VSS 72f   $ wire load: 62 fF extracted in the core and 50 um of metal2 to it
Cw_ph3 PH3 VSS 65f   $ wire load: 55 fF extracted in the core and 50 um of metal2 to it
.ends phase_loads
