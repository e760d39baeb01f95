corecurve bench: pump core current against a held VOUT
* ----------------------------------------------------------------------------
* corecurve.sp - pump core current at six held VOUT points
* ----------------------------------------------------------------------------
.include ip/pump_core.spice

.param tper  = '1/fclk'
.param thalf = '0.5/fclk'
.param t0    = 2n
.param tedge = 0.3n
.param ncyc  = 60
.param navg  = 20
.param tstop = 't0 + ncyc*tper'
.param tavg  = 't0 + (ncyc-navg)*tper'
.param vhold = 5.0
.param vstep = '(vhold - vdd)/4'

* supplies and held output
VSUP  VSUP  0    {vdd}
RSUP  VSUP  VDD  0.5
VBUF  VBUF  0    {vdd}
VSS   VSS   0    0
VOUT  VOUT  0    {vhold}

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* The same ideal edges as the core bench: precharge off, 0.5 ns to cap up,
* 1 ns to the other cap down, 3 ns to the other precharge on.
VP0  P0  0  pulse({vdd} 0 {t0}      {tedge} {tedge} {thalf+4.5n-tedge} {tper})
VP1  P1  0  pulse({vdd} 0 {t0+0.5n} {tedge} {tedge} {thalf+1.0n-tedge} {tper})
VP2  P2  0  pulse(0 {vdd} {t0+1.5n} {tedge} {tedge} {thalf-1.0n-tedge} {tper})
VP3  P3  0  pulse(0 {vdd} {t0+4.5n} {tedge} {tedge} {thalf-4.5n-tedge} {tper})

XB0  P0 VSS VSS VBUF VBUF PH0 sky130_fd_sc_hd__buf_8
XB1  P1 VSS VSS VBUF VBUF PH1 sky130_fd_sc_hd__buf_8
XB2  P2 VSS VSS VBUF VBUF PH2 sky130_fd_sc_hd__buf_8
XB3  P3 VSS VSS VBUF VBUF PH3 sky130_fd_sc_hd__buf_8

CWPH0  PH0  VSS 10f    $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted
CWPH1  PH1  VSS 10f    $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted
CWPH2  PH2  VSS 10f    $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted
CWPH3  PH3  VSS 10f    $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
XCORE VDD VOUT PH0 PH1 PH2 PH3 VSS pump_core

* Only the inner nodes start near their operating point, so the deck runs on
* the extracted core as it does on the schematic.
.ic v(xcore.v1)={vdd+vstep} v(xcore.v2)={vdd+2*vstep} v(xcore.v3)={vdd+3*vstep}
.save i(vout)
.tran 50p {tstop}

.csparam tavg  = {tavg}
.csparam tstop = {tstop}

* ----------------------------------------------------------------------------
* Points
* ----------------------------------------------------------------------------
* The mean current into VOUT over the last 20 cycles, in A, at each point
.control
set points = ( 2.0 3.0 4.0 4.5 5.0 5.5 )
let k = 1
foreach name iout_2v0_a iout_3v0_a iout_4v0_a iout_4v5_a iout_5v0_a iout_5v5_a
  set point = $points[$&k]
  alterparam vhold = $point
  reset
  run
  meas tran $name avg i(vout) from=$&tavg to=$&tstop
  destroy all
  let k = k + 1
end
.endc

.end
