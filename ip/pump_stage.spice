* ----------------------------------------------------------------------------
* pump_stage.spice - boosted-precharge cross-coupled pump stage
* ----------------------------------------------------------------------------
* Follows "Design of a Low-Area DC-DC Converter for 1.5 V 256 kb eFlash Memory
* IPs" (translated title), section 2 and Fig. 4.
*
* The 5 V NMOS sit in an isolated p-well tied to VIN inside a deep n-well tied
* to VOUT. The p-well/deep n-well junction is left to extraction.

.subckt pump_stage VIN VOUT PH0 PH1 PH2 PH3 VDD VSS

* ----------------------------------------------------------------------------
* Pump caps and bottom-plate drivers
* ----------------------------------------------------------------------------
* two units a side, because a MIM unit is drawn at most 30 um square
XCA    A   PA  sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3   $ 2 x 1.2 pF, 2.39 pF nominal
XCA2   A   PA  sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCB    B   PB  sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCB2   B   PB  sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* side A, PH1 high pulls PA low
* The weak second NMOS delays the cap-up edge alone, so the other cap falls
* soon after this one rises. While both are up the risen node stands over its
* n-well and the p+ junction's PNP takes charge to the substrate.
XMA1N  PA1 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26                    $ 3 fF phase load, tt
XMA1P  PA1 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
XMA2N  PA2 PA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.174 as=0.174 pd=1.78 ps=1.78                    $ weak on purpose: delays cap-up only
XMA2P  PA2 PA1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3N  PA  PA2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8
+ ad=5.8 as=5.8 pd=40.58 ps=40.58                      $ 2 pF edge near 1 ns at ss_cold
XMA3P  PA  PA2 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=16
+ ad=13.92 as=13.92 pd=96.58 ps=96.58

* side B, PH2 high pulls PB low
XMB1N  PB1 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB1P  PB1 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
XMB2N  PB2 PB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
+ ad=0.174 as=0.174 pd=1.78 ps=1.78
XMB2P  PB2 PB1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3N  PB  PB2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB3P  PB  PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=16
+ ad=13.92 as=13.92 pd=96.58 ps=96.58

* ----------------------------------------------------------------------------
* Boost clocks for the precharge gates
* ----------------------------------------------------------------------------
XCGA   GA  BA  sky130_fd_pr__cap_mim_m3_1 w=17 l=17       $ 0.58 pF, over 10x the precharge gate
XCGB   GB  BB  sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* side A, PH0 high lifts GA
XMGA1N BA1 PH0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGA1P BA1 PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
XMGA2N BA  BA1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGA2P BA  BA1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* side B, PH3 high lifts GB
XMGB1N BB1 PH3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGB1P BB1 PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
XMGB2N BB  BB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGB2P BB  BB1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* gate restore, holds the idle gate at VIN
XMRA   GA  GB  VIN VIN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2
XMRB   GB  GA  VIN VIN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.6 as=0.6 pd=3.2 ps=3.2

* ----------------------------------------------------------------------------
* Precharge and transfer
* ----------------------------------------------------------------------------
* Narrow precharge on purpose. A wider one lifts the idle node to VIN sooner,
* which ends the other side's transfer early (28.9 uA at w=10, ss_cold).
XMNA   A   GA  VIN VIN sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
+ ad=3 as=3 pd=11.2 ps=11.2                            $ settles within 10 mV of VIN
XMNB   B   GB  VIN VIN sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
+ ad=3 as=3 pd=11.2 ps=11.2

XMPA   VOUT B  A   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5
+ ad=30 as=30 pd=101.2 ps=101.2                        $ optimum of drive against top-plate load
XMPB   VOUT A  B   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5
+ ad=30 as=30 pd=101.2 ps=101.2

.ends pump_stage
