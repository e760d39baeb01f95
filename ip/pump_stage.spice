* ----------------------------------------------------------------------------
* pump_stage.spice - boosted-precharge cross-coupled pump stage
* ----------------------------------------------------------------------------
* Follows "Design of a Low-Area DC-DC Converter for 1.5 V 256 kb eFlash Memory
* IPs" (translated title), section 2 and Fig. 4.
*
* The 5 V NMOS sit in an isolated p-well inside a deep n-well, both tied to
* VIN, so a pump node pulled below VIN draws from VIN and not from VOUT. The
* transfer PMOS sit outside the tub in an n-well of their own on VOUT.

.subckt pump_stage VIN VOUT PH0 PH1 PH2 PH3 VDD VSS

* ----------------------------------------------------------------------------
* Pump caps and bottom-plate drivers
* ----------------------------------------------------------------------------
* two units a side, because a MIM unit is drawn at most 30 um square
XCA    A   PA  sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3   $ 2 x 1.2 pF, 2.39 pF nominal
XCA2   A   PA  sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCB    B   PB  sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
XCB2   B   PB  sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* plate state latch, two NOR gates
* PH2 rising sets A up and B down, PH1 rising sets B up and A down, and the
* latch holds between them (DA high: A down). XMLB2N is the strong pull-down
* and XMLA2N the weak one, so the latch comes up with DA high and DB low (A
* down, B up) before the first phase edge.
XMLA1N DA  PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88                    $ 3 fF phase load, tt
XMLA2N DA  DB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                    $ weak on purpose: power-up state
XMLA1P NLA PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
+ ad=0.754 as=0.754 pd=5.78 ps=5.78                    $ series pair, about the NMOS rise at ss_cold
XMLA2P DA  DB  NLA VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
+ ad=0.754 as=0.754 pd=5.78 ps=5.78
XMLB1N DB  PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.189 as=0.189 pd=1.88 ps=1.88
XMLB2N DB  DA  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ strong on purpose: power-up state
XMLB1P NLB PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
+ ad=0.754 as=0.754 pd=5.78 ps=5.78
XMLB2P DB  DA  NLB VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
+ ad=0.754 as=0.754 pd=5.78 ps=5.78

* side A plate
* The NAND lets A fall only once DA is high and plate B stands above its
* trip, so the rising plate always leads by construction, and the window is
* this NAND, one inverter and the last stage, which track the corners.
XMA1N  PA1 DA  NA1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                    $ wide series pair: trip near VDD/2, short window
XMA1M  NA1 PB  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA1P  PA1 DA  VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
+ ad=0.754 as=0.754 pd=5.78 ps=5.78
XMA1Q  PA1 PB  VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
+ ad=0.754 as=0.754 pd=5.78 ps=5.78
XMA2N  PA2 PA1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2P  PA2 PA1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5
+ ad=5.8 as=5.8 pd=41.16 ps=41.16                      $ fast rise of PA2: fast fall of PA
XMA3N  PA  PA2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8
+ ad=5.8 as=5.8 pd=40.58 ps=40.58                      $ 2 pF edge near 1 ns at ss_cold
XMA3P  PA  PA2 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8
+ ad=6.96 as=6.96 pd=49.16 ps=49.16                    $ rise no longer in the window

* side B plate
XMB1N  PB1 DB  NB1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1M  NB1 PA  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1P  PB1 DB  VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
+ ad=0.754 as=0.754 pd=5.78 ps=5.78
XMB1Q  PB1 PA  VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
+ ad=0.754 as=0.754 pd=5.78 ps=5.78
XMB2N  PB2 PB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2P  PB2 PB1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5
+ ad=5.8 as=5.8 pd=41.16 ps=41.16
XMB3N  PB  PB2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB3P  PB  PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8
+ ad=6.96 as=6.96 pd=49.16 ps=49.16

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

* start-up diode, in the tub
* Holds VOUT within about a diode drop of VIN. With the tub on VIN nothing
* else does, and a stage output that sags below its input at the start lets
* the p+ junctions clamp the pump nodes before they reach VIN.
XMS    VOUT VIN VIN VIN sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
+ ad=3 as=3 pd=11.2 ps=11.2                            $ off once VOUT is above VIN

XMPA   VOUT B  A   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5
+ ad=30 as=30 pd=101.2 ps=101.2                        $ optimum of drive against top-plate load
XMPB   VOUT A  B   VOUT sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5
+ ad=30 as=30 pd=101.2 ps=101.2

.ends pump_stage
