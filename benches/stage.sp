stage bench: one pump stage at the 5.0 V operating point
* ----------------------------------------------------------------------------
* stage.sp - one pump stage at the 5.0 V operating point
* ----------------------------------------------------------------------------
.include ip/pump_stage.spice

.param tper  = '1/fclk'
.param thalf = '0.5/fclk'
.param t0    = 2n
.param tedge = 0.3n
.param ncyc  = 40
.param navg  = 20
.param tstop = 't0 + ncyc*tper'
.param tavg  = 't0 + (ncyc-navg)*tper'

* supplies and held stage terminals
* The phase buffers have their own supply, so ivdd_ua is the stage alone.
VSUP  VSUP  0    {vdd}
RSUP  VSUP  VDD  0.5
VBUF  VBUF  0    {vdd}
VSS   VSS   0    0
VIN   VIN   0    4.09
VOUT  VOUT  0    5.0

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

* ----------------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------------
XDUT VIN VOUT PH0 PH1 PH2 PH3 VDD VSS pump_stage

CWPH0  PH0  VSS 10f    $ wire load, estimate: 50 um of metal2 to one stage
CWPH1  PH1  VSS 10f    $ wire load, estimate: 50 um of metal2 to one stage
CWPH2  PH2  VSS 10f    $ wire load, estimate: 50 um of metal2 to one stage
CWPH3  PH3  VSS 10f    $ wire load, estimate: 50 um of metal2 to one stage

.ic v(xdut.a)=4.09 v(xdut.b)=5.4 v(xdut.ga)=5.4 v(xdut.gb)=4.09
.save i(vout) i(vin) i(vsup) v(ph0) v(ph1) v(ph2) v(ph3)
.tran 50p {tstop}

.meas tran iout_avg avg i(vout) from={tavg} to={tstop}
.meas tran iin_avg  avg i(vin)  from={tavg} to={tstop}
.meas tran isup_avg avg i(vsup) from={tavg} to={tstop}
.meas tran istage_ua param='iout_avg*1e6'
.meas tran ivin_ua   param='-iin_avg*1e6'
.meas tran ivdd_ua   param='-isup_avg*1e6'

.end
