* GWABS power-up bench: VDD ramp with enable low
* ----------------------------------------------------------------------------
* powerup.sp - VOUT after power-up with the discharge switch on
* ----------------------------------------------------------------------------
.include ip/gwabs.spice

* cell supply ramps in 1 us, reset is released 0.4 us after it settles
Vsupply vdd_cell 0 pwl(0 0 0.1u 0 1.1u {vdd})
Rcell   vdd_cell vdd 1

* bench drivers follow the cell supply
xclkb  clk_src 0 0 vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_4
Vclk   clk_src 0 pulse(0 {vdd} 0 0.3n 0.3n {0.5/fclk-0.3n} {1/fclk})
Rclk   clk_buf clk 100
Ven    en 0 0
Vrst   rst_src 0 pwl(0 0 1.5u 0 1.501u {vdd})
xrstb  rst_src 0 0 vdd vdd rst_buf sky130_fd_sc_hd__buf_2
Rrst   rst_buf rst_n 100

* reference comes up with the supply
Vref   vref_src 0 pwl(0 0 0.1u 0 1.1u {vref})
Rref   vref_src vref 10k
Cref   vref 0 1p

xgwabs vdd 0 vout clk vref en rst_n ready gwabs
xrdy   ready 0 0 vdd vdd ready_out sky130_fd_sc_hd__inv_1

Iload  vout 0 {iload}
Cload  vout 0 {cload}

.tran 0.5n 3.6u
.meas tran vout_end  find v(vout) at=3.5u
.meas tran vdd_end   find v(vdd)  at=3.5u
.meas tran vout_dv_v param='abs(vout_end-vdd_end)'

* discharge gate from the level shifter, once VDD has settled
.meas tran gate_max_v max  v(xgwabs.g) from=1.2u to=3.5u
.meas tran gate_v     find v(xgwabs.g) at=3.5u
.end
