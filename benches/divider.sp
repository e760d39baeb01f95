* divider - TAP against VOUT/5 through the VOUT rise, comparator on TAP

* ----------------------------------------------------------------------------
* divider.sp - divider tap error through a VOUT ramp
* ----------------------------------------------------------------------------
.include ip/comparator.spice

* 3.8 V/us is the fastest rise seen in a supply run (ff_cold, 1.65 to 4.9 V in
* 0.865 us).
.param vtop   = 5.4
.param slope  = 3.8e6
.param tck    = 2n
.param t0     = 100n
.param tend   = {t0 + (vtop - vdd)/slope}
.param tstop  = {tend + 300n}

* ----------------------------------------------------------------------------
* Supplies and VOUT ramp
* ----------------------------------------------------------------------------
VDD     VDD   0  {vdd}
VRAMP   VR    0  pwl(0 {vdd} {t0} {vdd} {tend} {vtop})
RSRC    VR    VOUT  10

* ----------------------------------------------------------------------------
* Clock and reference
* ----------------------------------------------------------------------------
VCK     CK0   0  pulse(0 {vdd} {tck-0.15n} 0.3n 0.3n {0.5/fclk-0.3n} {1/fclk})
RCK     CK0   CLK  500
CCK     CLK   0  10f

VREF    REF0  0  {vref}
RREF    REF0  INN  10k
CREF    INN   0  1p

* ----------------------------------------------------------------------------
* Divider and its load
* ----------------------------------------------------------------------------
XDIV    VOUT TAP 0 divider
XCMP    TAP INN CLK BELOW ABOVE VDD 0 comparator
XLB     BELOW VDD 0 0 VDD VDD BELOWN sky130_fd_sc_hd__nand2_1
XLA     ABOVE 0 0 VDD VDD ABOVEN sky130_fd_sc_hd__inv_1

.tran 50p {tstop}

.csparam tstop = {tstop}

* ----------------------------------------------------------------------------
* Tap error, referred to VOUT
* ----------------------------------------------------------------------------
* The comparator's kickback is part of the figure. TAP sits about 9 mV lower
* while CLK is high (ss_hot, VOUT at 5.4 V), which alone is +-23 mV at VOUT.
.control
set num_threads=1
save v(VOUT) v(TAP)
run
meas tran t45 when v(VOUT)=4.5 rise=1
let error = abs(5*v(TAP) - v(VOUT))
meas tran error_max max error from=$&t45 to=$&tstop
let tap_error_mv = error_max*1e3
echo "tap_error_mv = $&tap_error_mv"
.endc
.end
