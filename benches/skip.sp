* skip - clock generator and pump core, VOUT step at entry into a skip
* ----------------------------------------------------------------------------
* skip.sp - VOUT step when the clock generator rests
* ----------------------------------------------------------------------------
.include ip/pump_core.spice
.include ip/clkgen.spice

.param tper   = '1/fclk'
.param t0     = 5n
.param nrun   = 4
.param nshort = 4
.param nlong  = 30
.param tstop  = 't0 + (nrun + nlong + 2)*tper'
.param vstart = 4.8
.param vstep  = '(vstart - vdd)/4'

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The bench drivers have their own source, so VDD feeds the IP alone.
VSUP    VSUP  0    {vdd}
RSUP    VSUP  VDD  1
VBENCH  VDDB  0    {vdd}

* ----------------------------------------------------------------------------
* Clock, RUN and BELOW
* ----------------------------------------------------------------------------
VCK     CK0   0    pulse(0 {vdd} {t0-0.15n} 0.3n 0.3n {0.5*tper-0.3n} {tper})
XBCK    CK0   0 0 VDDB VDDB CK1 sky130_fd_sc_hd__clkbuf_4
RCK     CK1   CLK  100
Cw_clk  CLK   0    10f   $ wire load, estimate: 100 um of metal2

XBRUN   VDDB  0 0 VDDB VDDB RUN sky130_fd_sc_hd__buf_1

* BELOW is shaped as the comparator gives it: high from 1 ns after each CLK
* rise until CLK falls, for the first four cycles, then low.
VBL     BL0   0    pwl(0 0
+ {t0+0*tper+1n} 0 {t0+0*tper+1.3n} {vdd} {t0+0*tper+0.5*tper} {vdd} {t0+0*tper+0.5*tper+0.3n} 0
+ {t0+1*tper+1n} 0 {t0+1*tper+1.3n} {vdd} {t0+1*tper+0.5*tper} {vdd} {t0+1*tper+0.5*tper+0.3n} 0
+ {t0+2*tper+1n} 0 {t0+2*tper+1.3n} {vdd} {t0+2*tper+0.5*tper} {vdd} {t0+2*tper+0.5*tper+0.3n} 0
+ {t0+3*tper+1n} 0 {t0+3*tper+1.3n} {vdd} {t0+3*tper+0.5*tper} {vdd} {t0+3*tper+0.5*tper+0.3n} 0
+ )
XBBL    BL0   0 0 VDDB VDDB BELOW sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Clock generator and pump core
* ----------------------------------------------------------------------------
XCLK    CLK RUN BELOW PH0 PH1 PH2 PH3 VDD 0 clkgen
XCORE   VDD VOUT PH0 PH1 PH2 PH3 0 pump_core

CWPH0   PH0   0    10f   $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted
CWPH1   PH1   0    10f   $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted
CWPH2   PH2   0    10f   $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted
CWPH3   PH3   0    10f   $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted
CWRUN   RUN   0    5f    $ wire load, estimate: 25 um of metal1
CWBEL   BELOW 0    5f    $ wire load, estimate: 25 um of metal1

* memory load
Iload   VOUT  0    {iload}
Cload   VOUT  0    {cload}

* Start at rest near the operating point: side A lifted and full, side B
* transferred, both precharge gates at VIN.
.ic v(vout)={vstart}
+ v(xcore.v1)={vdd+vstep} v(xcore.v2)={vdd+2*vstep} v(xcore.v3)={vdd+3*vstep}
+ v(xcore.xstage1.a)={vdd+0.9*vdd}         v(xcore.xstage1.b)={vdd+vstep}
+ v(xcore.xstage2.a)={vdd+vstep+0.9*vdd}   v(xcore.xstage2.b)={vdd+2*vstep}
+ v(xcore.xstage3.a)={vdd+2*vstep+0.9*vdd} v(xcore.xstage3.b)={vdd+3*vstep}
+ v(xcore.xstage4.a)={vdd+3*vstep+0.9*vdd} v(xcore.xstage4.b)={vstart}
+ v(xcore.xstage1.ga)={vdd}         v(xcore.xstage1.gb)={vdd}
+ v(xcore.xstage2.ga)={vdd+vstep}   v(xcore.xstage2.gb)={vdd+vstep}
+ v(xcore.xstage3.ga)={vdd+2*vstep} v(xcore.xstage3.gb)={vdd+2*vstep}
+ v(xcore.xstage4.ga)={vdd+3*vstep} v(xcore.xstage4.gb)={vdd+3*vstep}

.tran 50p {tstop}

.csparam tper   = {tper}
.csparam nshort = {nshort}
.csparam nlong  = {nlong}
.csparam droop  = {iload/cload}
.csparam vhalf  = {0.5*vdd}

* ----------------------------------------------------------------------------
* Step at skip entry
* ----------------------------------------------------------------------------
* The last transfer ends when the last cap-down phase (PH1 or PH2) falls.
* The load's own droop, 10 uA into 20 pF, is taken off, so a rest in which no
* transfer PMOS conducts backward reads near zero.
.control
save v(vout) v(ph1) v(ph2)
run

meas tran tend1 when v(ph1)=$&vhalf fall=LAST
meas tran tend2 when v(ph2)=$&vhalf fall=LAST
let tend = tend1
if tend2 > tend1
  let tend = tend2
end
let tshort = tend + $&nshort*$&tper
let tlong  = tend + $&nlong*$&tper
meas tran vend_v   find v(vout) at=$&tend
meas tran vshort_v find v(vout) at=$&tshort
meas tran vlong_v  find v(vout) at=$&tlong

let skip_step_mv = (vend_v - vshort_v - $&droop*$&nshort*$&tper)*1e3
let skip_rest_mv = (vend_v - vlong_v - $&droop*$&nlong*$&tper)*1e3
let skip_entry_us = tend*1e6
echo "vend_v = $&vend_v"
echo "skip_entry_us = $&skip_entry_us"
echo "skip_step_mv = $&skip_step_mv"
echo "skip_rest_mv = $&skip_rest_mv"
.endc
.end
