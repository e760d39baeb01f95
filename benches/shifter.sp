* GWABS level shifter bench: flip at high VOUT and hold at VDD
* ----------------------------------------------------------------------------
* shifter.sp - level shifter with the discharge switch as its load
* ----------------------------------------------------------------------------
.include ip/level_shifter.spice
.include ip/discharge.spice

Vsupply vdd 0 {vdd}

* flip with VOUT held at 5.4 V through the load's own switch
Vhigh  vhigh_src 0 5.4
Rhigh  vhigh_src vhigh 10k
Vin    in_src 0 pulse(0 {vdd} 20n 0.3n 0.3n 100n 200n)
xinb   in_src 0 0 vdd vdd in_buf sky130_fd_sc_hd__buf_1
xflip  in_buf gflip vhigh vdd 0 level_shifter
xflipd vhigh gflip vdd discharge

* hold: dis asserted, the memory load pulls VOUT from VDD through the switch
xhold  vdd ghold vhold vdd 0 level_shifter
xholdd vhold ghold vdd discharge
Iload  vhold 0 {iload}
Idiv   vhold 0 1u
Cload  vhold 0 {cload}

.tran 0.05n 400n
.meas tran fall_t   trig v(in_buf) val={vdd/2} rise=1 targ v(gflip) val=0.5   fall=1
.meas tran rise_t   trig v(in_buf) val={vdd/2} fall=1 targ v(gflip) val=5.0   rise=1
.meas tran fall_ns  param='fall_t*1e9'
.meas tran rise_ns  param='rise_t*1e9'
.meas tran outb_min_v min v(xflip.outb)
.meas tran out_min_v  min v(gflip)
.meas tran vhold_v  find v(vhold) at=390n
.meas tran hold_drop_v param='vdd-vhold_v'
.end
