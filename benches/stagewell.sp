stagewell bench: pump stage nodes over the transfer PMOS n-well
* ----------------------------------------------------------------------------
* stagewell.sp - pump node forward bias over the n-well
* ----------------------------------------------------------------------------
.include ip/pump_stage.spice

.param tper     = '1/fclk'
.param thalf    = '0.5/fclk'
.param t0       = 2n
.param tedge    = 0.3n
.param tgate    = 0.1n
.param tbound   = 't0 + 1n'
.param tdis     = 'tbound + 27*tper'
.param tfall    = 1u
.param tstop    = 'tdis + tfall + 0.1u'
.param vinrise  = 1.55
.param voutrise = 1.7
.param vinreg   = 4.09
.param voutreg  = 5.0
.param powerup  = 0
.param pumped   = '1 - powerup'

* ----------------------------------------------------------------------------
* Supplies and stage terminals
* ----------------------------------------------------------------------------
* In the power-up run every source stays at 0 until tdis and then ramps to
* VDD over tfall, so that both runs share one set of breakpoints.
VSUP  VSUP  0    pwl(0 {vdd*pumped} {tdis} {vdd*pumped} {tdis+tfall} {vdd})
RSUP  VSUP  VDD  0.5
VBUF  VBUF  0    pwl(0 {vdd*pumped} {tdis} {vdd*pumped} {tdis+tfall} {vdd})
VSS   VSS   0    0

VINS  VINS  0    pwl(0 {vinrise*pumped} {tbound+6*tper} {vinrise*pumped}
+                    {tbound+9*tper} {vinreg*pumped} {tdis} {vinreg*pumped}
+                    {tdis+tfall} {vdd})
VOUTS VOUTS 0    pwl(0 {voutrise*pumped} {tbound+6*tper} {voutrise*pumped}
+                    {tbound+9*tper} {voutreg*pumped} {tdis} {voutreg*pumped}
+                    {tdis+tfall} {vdd})

* neighbours' reservoirs, 2 pF each
* About 250 Ohm, because the stage passes about 150 uA at the rise point, and
* 1.5 kOhm moved VIN and VOUT there by 0.18 V each (tt).
XRIN  VINS  VIN   VSS  sky130_fd_pr__res_high_po w=2.85 l=1
XCI1  VIN   VSS   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCI2  VIN   VSS   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XROUT VOUTS VOUT  VSS  sky130_fd_pr__res_high_po w=2.85 l=1
XCO1  VOUT  VSS   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCO2  VOUT  VSS   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* Rest-to-first-half order at t0, second half at t0 + T/2, as in stage.sp.
VQ0  Q0  0  pulse({vdd} 0 {t0}      {tedge} {tedge} {thalf+4.5n-tedge} {tper})
VQ1  Q1  0  pulse({vdd} 0 {t0+0.5n} {tedge} {tedge} {thalf+1.0n-tedge} {tper})
VQ2  Q2  0  pulse(0 {vdd} {t0+1.5n} {tedge} {tedge} {thalf-1.0n-tedge} {tper})
VQ3  Q3  0  pulse(0 {vdd} {t0+4.5n} {tedge} {tedge} {thalf-4.5n-tedge} {tper})

* clock gate, 1 while pumping
* RUN switches 1 ns into a cycle, where all four pulses are low, so a gated
* cycle is whole and a rest leaves both precharges off.
VRUN RUN 0  pwl(0 0
+ {tbound}             0        {tbound+tgate}         {pumped}
+ {tbound+16*tper}     {pumped} {tbound+16*tper+tgate} 0
+ {tbound+20*tper}     0        {tbound+20*tper+tgate} {pumped}
+ {tbound+22*tper}     {pumped} {tbound+22*tper+tgate} 0
+ {tbound+24*tper}     0        {tbound+24*tper+tgate} {pumped}
+ {tbound+26*tper}     {pumped} {tbound+26*tper+tgate} 0)

BP0  P0  0  v = v(Q0)*v(RUN)
BP1  P1  0  v = v(Q1)*v(RUN)
BP2  P2  0  v = v(Q2)*v(RUN)
BP3  P3  0  v = v(Q3)*v(RUN)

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

* at rest near the rise point, caps up and both nodes full
.ic v(vin)={vinrise*pumped} v(vout)={voutrise*pumped}
+ v(xdut.a)={voutrise*pumped}  v(xdut.b)={voutrise*pumped}
+ v(xdut.ga)={vinrise*pumped}  v(xdut.gb)={vinrise*pumped}
.tran 50p {tstop}

.csparam trise  = {tbound+1*tper}
.csparam tramp  = {tbound+6*tper}
.csparam treg   = {tbound+10*tper}
.csparam trest  = {tbound+16*tper}
.csparam tskip  = {tbound+20*tper}
.csparam texit  = {tbound+26*tper}
.csparam tstop  = {tstop}

* ----------------------------------------------------------------------------
* Forward bias per phase
* ----------------------------------------------------------------------------
* The first cycle of the rise and the ramp to the regulation point are left
* out, being the bench's own start. Each run's figures are destroyed before
* the next, so a failed measure leaves no value behind.
.control
foreach mode 0 1
  alterparam powerup = $mode
  reset
  run

  * The well is the body net of XMPA and XMPB. The stage ties it to its VOUT
  * port, which ngspice names by the bench net, so a well net of its own is
  * probed as v(xdut.NAME) on this line alone.
  let well    = v(vout)
  let nodemax = 0.5*(v(xdut.a) + v(xdut.b) + abs(v(xdut.a) - v(xdut.b)))
  let nodefwd = nodemax - well
  let outfwd  = v(vout) - well

  * window check
  * A measure over an empty window prints 0 instead of failing, so a window
  * out of order or past the end of the run stops the deck.
  compose bounds values 0 $&trise $&tramp $&treg $&trest $&tskip $&texit $&tstop
  let steps = bounds[1,7] - bounds[0,6]
  let tend  = time[length(time) - 1]
  if vecmin(steps) <= 0
    echo "Error: stagewell windows out of order"
    quit 1
  end
  if tend < 0.9999*$&tstop
    echo "Error: stagewell run ended before the last window"
    quit 1
  end

  if $mode = 0
    meas tran vin_rise_v            avg v(vin)  from=$&trise  to=$&tramp
    meas tran vout_rise_v           avg v(vout) from=$&trise  to=$&tramp
    meas tran vin_regulation_v      avg v(vin)  from=$&treg   to=$&trest
    meas tran vout_regulation_v     avg v(vout) from=$&treg   to=$&trest

    meas tran nodefwd_rise_v        max nodefwd from=$&trise  to=$&tramp
    meas tran outfwd_rise_v         max outfwd  from=$&trise  to=$&tramp
    meas tran nodefwd_regulation_v  max nodefwd from=$&treg   to=$&trest
    meas tran outfwd_regulation_v   max outfwd  from=$&treg   to=$&trest
    meas tran nodefwd_rest_v        max nodefwd from=$&trest  to=$&tskip
    meas tran outfwd_rest_v         max outfwd  from=$&trest  to=$&tskip
    meas tran nodefwd_skip_v        max nodefwd from=$&tskip  to=$&texit
    meas tran outfwd_skip_v         max outfwd  from=$&tskip  to=$&texit
    meas tran nodefwd_exit_v        max nodefwd from=$&texit  to=$&tstop
    meas tran outfwd_exit_v         max outfwd  from=$&texit  to=$&tstop
  else
    meas tran nodefwd_powerup_v     max nodefwd from=0        to=$&tstop
    meas tran outfwd_powerup_v      max outfwd  from=0        to=$&tstop
  end

  destroy all
end
.endc

.end
