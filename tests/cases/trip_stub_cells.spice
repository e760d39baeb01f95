* trip_stub_cells.spice - stand-in cells with a known trip point
* ----------------------------------------------------------------------------
* Used only by tests/test_trip.py. The comparator is an ideal behavioural
* decision with an offset of {offset} while mc_mm_switch is 1 and none while
* it is 0, so the trip bench must find 5 (vref + offset) for the sample and
* 5 vref for the nominal run. The kit cells that the bench hangs on the
* outputs are plain loads here.

.subckt divider VOUT TAP VSS
R1 VOUT TAP 400k
R2 TAP  VSS 100k
.ends divider

.subckt comparator INP INN CLK BELOW ABOVE VDD VSS
BABOVE ABOVE VSS v = {vdd} * (v(INP) > v(INN) + offset * mc_mm_switch ? 1 : 0)
BBELOW BELOW VSS v = {vdd} * (v(INP) < v(INN) + offset * mc_mm_switch ? 1 : 0) * (v(CLK) > {vdd/2} ? 1 : 0)
.ends comparator

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
RA A VGND 1meg
.ends sky130_fd_sc_hd__nand2_1

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
RA A VGND 1meg
.ends sky130_fd_sc_hd__inv_1
