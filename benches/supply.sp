* GWABS supply bench: enable, regulation and exit
* ----------------------------------------------------------------------------
* supply.sp - whole supply from enable to exit
* ----------------------------------------------------------------------------
.include ip/gwabs.spice
.include build/benches/hv_saves.spice

.param ten   = 0.2u
.param tdis  = 3.8u
.param tedge = 1n

* cell supply, with a little source resistance
Vsupply vdd_cell 0 {vdd}
Rcell   vdd_cell vdd 1

* bench drivers run from their own supply so that VDD current is the IP's alone
Vbench  vbench 0 {vdd}

* clock through a kit buffer and wire
Vclk   clk_src 0 pulse(0 {vdd} 0 0.3n 0.3n {0.5/fclk-0.3n} {1/fclk})
xclkb  clk_src 0 0 vbench vbench clk_buf sky130_fd_sc_hd__clkbuf_4
Rclk   clk_buf clk 100

* enable and reset
Ven    en_src 0 pwl(0 0 {ten-tedge/2} 0 {ten+tedge/2} {vdd} {tdis-tedge/2} {vdd} {tdis+tedge/2} 0)
xenb   en_src 0 0 vbench vbench en_buf sky130_fd_sc_hd__buf_2
Ren    en_buf en 100
Vrst   rst_src 0 pwl(0 0 50n 0 51n {vdd})
xrstb  rst_src 0 0 vbench vbench rst_buf sky130_fd_sc_hd__buf_2
Rrst   rst_buf rst_n 100

* reference with its source impedance
Vref   vref_src 0 {vref}
Rref   vref_src vref 10k
Cref   vref 0 1p

* device under test
xgwabs vdd 0 vout clk vref en rst_n ready gwabs

* ready flag load
xrdy   ready 0 0 vbench vbench ready_out sky130_fd_sc_hd__inv_1

* memory load
Iload  vout 0 {iload}
Cload  vout 0 {cload}

.save v(vout) v(vdd) v(en) i(vsupply)

* The step is capped at 0.1 ns. At 0.5 ns ngspice stepped across CLKD edges
* and flipped the clock generator's flops against their D input, so cycles
* were pumped or skipped against BELOW (ripple 223 mV at ff_cold, 1.65 V).
.control
set filetype=binary
tran 0.5n 5.8u 0 0.1n
write supply.raw
rusage time
.endc
.end
