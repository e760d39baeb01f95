* ----------------------------------------------------------------------------
* divider.spice - VOUT/5 resistive divider with speed-up caps
* ----------------------------------------------------------------------------
.subckt divider VOUT TAP VSS

* ----------------------------------------------------------------------------
* Resistor string
* ----------------------------------------------------------------------------
* 20 equal units of res_high_po, w=0.69 l=423, about 200 kOhm each (4.0 MOhm
* total, 1.25 uA at 5.0 V). Each unit has w*l = 292 um^2, so the body mismatch
* is 0.12 % per unit and the ratio sigma is about 0.05 %.

* top, 16 units
XRT1   VOUT  NT1   VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRT2   NT1   NT2   VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRT3   NT2   NT3   VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRT4   NT3   NT4   VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRT5   NT4   NT5   VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRT6   NT5   NT6   VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRT7   NT6   NT7   VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRT8   NT7   NT8   VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRT9   NT8   NT9   VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRT10  NT9   NT10  VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRT11  NT10  NT11  VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRT12  NT11  NT12  VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRT13  NT12  NT13  VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRT14  NT13  NT14  VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRT15  NT14  NT15  VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRT16  NT15  TAP   VSS sky130_fd_pr__res_high_po w=0.69 l=423

* bottom, 4 units
XRB1   TAP   NB1   VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRB2   NB1   NB2   VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRB3   NB2   NB3   VSS sky130_fd_pr__res_high_po w=0.69 l=423
XRB4   NB3   VSS   VSS sky130_fd_pr__res_high_po w=0.69 l=423

* ----------------------------------------------------------------------------
* Speed-up caps
* ----------------------------------------------------------------------------
* Five equal 16x16 um units (0.51 pF each), one across the top and four
* across the bottom, so the capacitive ratio equals the resistive one. The top
* unit has its bottom plate (c1) on VOUT and the bottom units have theirs on
* VSS, to keep the plate parasitic off TAP.
XCT1  TAP   VOUT  sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB1  TAP   VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB2  TAP   VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB3  TAP   VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB4  TAP   VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_tap   TAP   VSS  8f   $ wire load, estimate: 80 um of metal2 to the comparator
Cw_vout  VOUT  VSS  10f  $ wire load, estimate: 100 um of metal3 from the pump output
.ends divider
