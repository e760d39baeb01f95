core bench: four-stage pump core into VOUT held at 5.0 V
* ----------------------------------------------------------------------------
* core.sp - pump core from VDD into a held VOUT
* ----------------------------------------------------------------------------
.include ip/pump_core.spice

.param tper  = '1/fclk'
.param thalf = '0.5/fclk'
.param t0    = 2n
.param tedge = 0.3n
* 24 cycles with the last 4 averaged at a 0.1 ns step gave the current of 60
* cycles with the last 20 at 50 ps within 0.3 % (ss_cold, ff_cold), in about
* a third of the time.
.param ncyc  = 24
.param navg  = 4
.param tstop = 't0 + ncyc*tper'
.param tavg  = 't0 + (ncyc-navg)*tper'
.param vhold = 5.0
.param vstep = '(vhold - vdd)/4'

* supplies and held output
* The phase buffers have their own supply, so ivdd_ua is the core alone.
VSUP  VSUP  0    {vdd}
RSUP  VSUP  VDD  0.5
VBUF  VBUF  0    {vdd}
VSS   VSS   0    0
VOUT  VOUT  0    {vhold}

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* Rest-to-first-half order at t0, second half at t0 + T/2.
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

* Only the inner nodes start near their operating point, as in corecurve.
.ic v(xcore.v1)={vdd+vstep} v(xcore.v2)={vdd+2*vstep} v(xcore.v3)={vdd+3*vstep}
.save i(vout) i(vsup) v(xcore.v1) v(xcore.v2) v(xcore.v3)
.tran 100p {tstop}

.csparam tavg  = {tavg}
.csparam tstop = {tstop}

* ----------------------------------------------------------------------------
* Current into 5.0 V
* ----------------------------------------------------------------------------
.control
run
meas tran iout_avg avg i(vout) from=$&tavg to=$&tstop
meas tran isup_avg avg i(vsup) from=$&tavg to=$&tstop
meas tran v1_v     avg v(xcore.v1) from=$&tavg to=$&tstop
meas tran v2_v     avg v(xcore.v2) from=$&tavg to=$&tstop
meas tran v3_v     avg v(xcore.v3) from=$&tavg to=$&tstop
let iout_ua = iout_avg*1e6
let ivdd_ua = -isup_avg*1e6
print iout_ua ivdd_ua
.endc

.end
