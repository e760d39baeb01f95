* GWABS level shifter flip bench: OUT against its rails with VOUT at 5.4 V
* ----------------------------------------------------------------------------
* flip.sp - level shifter flip with the discharge gate as load
* ----------------------------------------------------------------------------
.include ip/level_shifter.spice
.include ip/discharge.spice

.param vhigh = 5.4

Vsupply vdd 0 {vdd}

* VOUT from 5.4 V through the source resistance
* While OUT is low the load's switch pulls VOUT to about 1.7 V, so the flip to
* high starts there and OUT rises with VOUT.
Vhigh  vhigh_src 0 {vhigh}
Rhigh  vhigh_src vout 10k

* IN through a kit buffer, high from 20 to 120 ns
Vin    in_src 0 pulse(0 {vdd} 20n 0.3n 0.3n 100n 400n)
xinb   in_src 0 0 vdd vdd in_buf sky130_fd_sc_hd__buf_1

xdut   in_buf g vout vdd 0 level_shifter
xload  vout g vdd discharge

* OUT read 95 ns after each input edge
.tran 0.05n 220n
.meas tran out_low_v    find v(g) at=115n
.meas tran out_high_v   find v(g) at=215n
.meas tran low_error_v  param='out_low_v'
.meas tran high_error_v param='vhigh-out_high_v'
.meas tran rail_error_v param='max(low_error_v, high_error_v)'

* time from each input edge to OUT within 0.1 V of its rail
.meas tran in_rise_t    when v(in_buf)={vdd/2} rise=1
.meas tran in_fall_t    when v(in_buf)={vdd/2} fall=1
.meas tran low_t        when v(g)=0.1 fall=1
.meas tran high_t       when v(g)={vhigh-0.1} rise=1 td=120n
.meas tran low_ns       param='(low_t-in_rise_t)*1e9'
.meas tran high_ns      param='(high_t-in_fall_t)*1e9'

* OUTB undershoot as OUT falls
.meas tran outb_min_v   min v(xdut.outb)
.end
