* GWABS discharge hold bench: VOUT returned to VDD and held under load
* ----------------------------------------------------------------------------
* hold.sp - discharge switch at exit, gate from the level shifter
* ----------------------------------------------------------------------------
.include ip/level_shifter.spice
.include ip/discharge.spice
.include ip/divider.spice

Vsupply vdd 0 {vdd}

* dis rises at 20 ns through a kit buffer
Vdis   dis_src 0 pwl(0 0 20n 0 20.3n {vdd})
xdisb  dis_src 0 0 vdd vdd dis_buf sky130_fd_sc_hd__buf_1

xshift dis_buf g vout vdd 0 level_shifter
xdut   vout g vdd discharge

* VOUT starts at 5.4 V, loaded by the memory sink and the divider
.ic v(vout)=5.4
xdiv   vout tap 0 divider
Iload  vout 0 {iload}
Cload  vout 0 {cload}

.tran 0.1n 600n
.meas tran vout_end_v  find v(vout) at=590n
.meas tran vout_mid_v  find v(vout) at=490n
.meas tran hold_drop_v param='vdd-vout_end_v'
.meas tran settle_v    param='vout_mid_v-vout_end_v'

* time from dis to VOUT within 0.1 V of VDD
.meas tran dis_t       when v(dis_buf)={vdd/2} rise=1
.meas tran return_t    when v(vout)={vdd+0.1} fall=1
.meas tran return_ns   param='(return_t-dis_t)*1e9'
.end
