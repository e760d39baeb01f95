* ----------------------------------------------------------------------------
* discharge.spice - exit switch returning VOUT to VDD
* ----------------------------------------------------------------------------
* Sized for the hold, not the slew: with G at 0 and VOUT near VDD it has only
* about 0.25 V of overdrive at ss_cold, 1.35 V, and must still carry the 10 uA
* load and the divider from VDD with less than 0.1 V of drop (W/L of 10 or more).

.subckt discharge VOUT G VDD
XMP VDD G VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=3
+ ad=6 as=12 pd=21.2 ps=42.4                               $ W/L 60 for the hold at ss_cold
.ends discharge
