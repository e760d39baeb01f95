* ----------------------------------------------------------------------------
* level_shifter.spice - latching VDD-to-VOUT shifter, no static current
* ----------------------------------------------------------------------------
* OUT is low while IN is high, so the discharge switch is on whenever the
* sequencer asserts dis, including power-up with VOUT only a diode below VDD.

.subckt level_shifter IN OUT VOUT VDD VSS

* input inverter, VDD domain
* The long NMOS keeps XMNX on while OUT falls from VOUT. Otherwise OUT's edge
* couples through the PMOS gate capacitance into a floating OUTB, which then
* dips to -0.7 V and puts VOUT + 0.7 V across XMPX.
XMIP INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ drives two 5 V gates only
XMIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42                        $ slow fall, see above

* pull-downs
* Wide because their gates see only VDD (0.42 V of overdrive at ss_cold, 1.35 V)
* while the cross-coupled PMOS see the full VOUT.
XMNO OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
+ ad=3 as=6 pd=11.2 ps=22.4                                $ pulls G to 0 for discharge
XMNX OUTB INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
+ ad=3 as=6 pd=11.2 ps=22.4

* cross-coupled loads on VOUT
* Long and narrow so each pull-down wins by a wide margin with VOUT at 5.4 V.
XMPO OUT OUTB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.252 as=0.252 pd=2.04 ps=2.04
XMPX OUTB OUT VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.252 as=0.252 pd=2.04 ps=2.04
.ends level_shifter
