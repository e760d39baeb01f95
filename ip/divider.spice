* ----------------------------------------------------------------------------
* divider.spice - VOUT/5 resistive divider with speed-up caps
* ----------------------------------------------------------------------------
.subckt divider VOUT TAP VSS

* ----------------------------------------------------------------------------
* Resistor string
* ----------------------------------------------------------------------------
* 20 equal units of res_high_po, w=0.35 l=108, about 100 kOhm each (2.0 MOhm
* total, 2.5 uA at 5.0 V). The narrow, short units keep the string's own
* distributed capacitance small: at w=0.69 and 4 MOhm the tap lagged VOUT by
* 70 mV during the rise and settled with a 1 us tail. Each unit has
* w*l = 38 um^2, so the body mismatch is 0.34 % per unit and the ratio sigma
* is about 0.15 %.

* top, 16 units
XRT1   VOUT  NT1   VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRT2   NT1   NT2   VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRT3   NT2   NT3   VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRT4   NT3   NT4   VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRT5   NT4   NT5   VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRT6   NT5   NT6   VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRT7   NT6   NT7   VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRT8   NT7   NT8   VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRT9   NT8   NT9   VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRT10  NT9   NT10  VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRT11  NT10  NT11  VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRT12  NT11  NT12  VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRT13  NT12  NT13  VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRT14  NT13  NT14  VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRT15  NT14  NT15  VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRT16  NT15  TAP   VSS sky130_fd_pr__res_high_po w=0.35 l=108

* bottom, 4 units
XRB1   TAP   NB1   VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRB2   NB1   NB2   VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRB3   NB2   NB3   VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRB4   NB3   VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=108

* ----------------------------------------------------------------------------
* Speed-up caps
* ----------------------------------------------------------------------------
* Four 16x16 um units (0.51 pF each) across the bottom and one across the
* top, which has its bottom plate (c1) on VOUT. The bottom units have theirs on
* VSS, to keep the plate parasitic off TAP.
*
* The top unit is 16.725 um long (16.94 um before). The comparator's kickback
* leaves TAP about 4 mV above its mean at every decision, so the top unit is
* cut until TAP lags by as much during a 3.8 V/us rise. It was tuned on the
* extracted layout with benches/divider.sp, which samples TAP at the decisions.
XCT1  TAP   VOUT  sky130_fd_pr__cap_mim_m3_1 w=16 l=16.725
XCB1  TAP   VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB2  TAP   VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB3  TAP   VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB4  TAP   VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends divider
