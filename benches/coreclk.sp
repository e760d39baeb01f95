coreclk bench: pump core driven by the clock generator into a held VOUT
* ----------------------------------------------------------------------------
* coreclk.sp - pump core and clock generator into a held VOUT
* ----------------------------------------------------------------------------
.include ip/pump_core.spice
.include ip/clkgen.spice

.param tper  = '1/fclk'
.param t0    = 2n
.param ncyc  = 60
.param navg  = 20
.param tstop = 't0 + ncyc*tper'
.param tavg  = 't0 + (ncyc-navg)*tper'
.param vhold = 2.0
.param vstep = '(vhold - vdd)/4'

* supplies and held output
* The clock generator and the bench drivers have their own supplies, so
* ivdd_ua is the core alone.
VSUP  VSUP  0    {vdd}
RSUP  VSUP  VDD  0.5
VCLK  VDDK  0    {vdd}
VBEN  VDDB  0    {vdd}
VSS   VSS   0    0
VOUT  VOUT  0    {vhold}

* ----------------------------------------------------------------------------
* Clock, RUN and BELOW
* ----------------------------------------------------------------------------
VCK    CK0   0  pulse(0 {vdd} {t0} 0.3n 0.3n {0.5*tper-0.3n} {tper})
XBCK   CK0   VSS VSS VDDB VDDB CK1 sky130_fd_sc_hd__clkbuf_4
RCK    CK1   CLK  100
CWCK   CLK   VSS  15f      $ wire load, estimate: 80 um of metal2 to three blocks

XBRUN  VDDB  VSS VSS VDDB VDDB RUN   sky130_fd_sc_hd__buf_1
XBBEL  VDDB  VSS VSS VDDB VDDB BELOW sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Clock generator and core
* ----------------------------------------------------------------------------
XCKG  CLK RUN BELOW PH0 PH1 PH2 PH3 VDDK VSS clkgen
XCORE VDD VOUT PH0 PH1 PH2 PH3 VSS pump_core

CWPH0  PH0  VSS 10f    $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted
CWPH1  PH1  VSS 10f    $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted
CWPH2  PH2  VSS 10f    $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted
CWPH3  PH3  VSS 10f    $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted

* Start near the operating point with side A precharged and side B boosted,
* as the clock generator leaves them at rest.
.ic v(xcore.v1)={vdd+vstep} v(xcore.v2)={vdd+2*vstep} v(xcore.v3)={vdd+3*vstep}
+ v(xcore.xstage1.a)={vdd}         v(xcore.xstage1.b)={vdd+vstep+0.1}
+ v(xcore.xstage2.a)={vdd+vstep}   v(xcore.xstage2.b)={vdd+2*vstep+0.1}
+ v(xcore.xstage3.a)={vdd+2*vstep} v(xcore.xstage3.b)={vdd+3*vstep+0.1}
+ v(xcore.xstage4.a)={vdd+3*vstep} v(xcore.xstage4.b)={vhold+0.1}
+ v(xcore.xstage1.ga)={vdd}         v(xcore.xstage1.gb)={vdd}
+ v(xcore.xstage2.ga)={vdd+vstep}   v(xcore.xstage2.gb)={vdd+vstep}
+ v(xcore.xstage3.ga)={vdd+2*vstep} v(xcore.xstage3.gb)={vdd+2*vstep}
+ v(xcore.xstage4.ga)={vdd+3*vstep} v(xcore.xstage4.gb)={vdd+3*vstep}
.save i(vout) i(vsup) i(vclk)
.tran 50p {tstop}

.csparam tavg  = {tavg}
.csparam tstop = {tstop}

* ----------------------------------------------------------------------------
* Runs from 2.0 to 5.5 V
* ----------------------------------------------------------------------------
.control
let vlist = vector(6)
let vlist[0] = 2.0
let vlist[1] = 3.0
let vlist[2] = 4.0
let vlist[3] = 4.5
let vlist[4] = 5.0
let vlist[5] = 5.5
let iout = vector(6)
let isup = vector(6)
let k = 0
repeat 6
  let vnow = vlist[k]
  alterparam vhold = $&vnow
  reset
  run
  meas tran iavg avg i(vout) from=$&tavg to=$&tstop
  meas tran savg avg i(vsup) from=$&tavg to=$&tstop
  let iout[k] = iavg*1e6
  let isup[k] = -savg*1e6
  destroy all
  let k = k + 1
end

let iclk_2v0_ua = iout[0]
let iclk_3v0_ua = iout[1]
let iclk_4v0_ua = iout[2]
let iclk_4v5_ua = iout[3]
let iclk_5v0_ua = iout[4]
let iclk_5v5_ua = iout[5]
let iout_ua = iout[4]
let ivdd_ua = isup[4]
echo "iclk_2v0_ua = $&iclk_2v0_ua"
echo "iclk_3v0_ua = $&iclk_3v0_ua"
echo "iclk_4v0_ua = $&iclk_4v0_ua"
echo "iclk_4v5_ua = $&iclk_4v5_ua"
echo "iclk_5v0_ua = $&iclk_5v0_ua"
echo "iclk_5v5_ua = $&iclk_5v5_ua"
echo "iout_ua = $&iout_ua"
echo "ivdd_ua = $&ivdd_ua"
.endc

.end
