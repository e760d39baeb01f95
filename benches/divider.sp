* GWABS divider bench: TAP against VOUT/5 through the VOUT rise, comparator on TAP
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

.tran 50p {tstop + 2n}

.csparam tstop  = {tstop}
.csparam vhalf  = {vdd/2}
.csparam edges  = {floor((tstop - tck + 0.2n)*fclk) + 1}

* ----------------------------------------------------------------------------
* Tap error at the decision instants, referred to VOUT
* ----------------------------------------------------------------------------
* TAP is sampled 0.2 ns before each CLK rising edge at the comparator's pin,
* where the latch decides. The kickback while CLK is high (TAP about 9 mV
* lower at ss_hot) has returned by then. tap_kickback_mv is the largest
* excursion over every instant, and tap_lead_mv and tap_lag_mv are the signed
* extremes at the decisions.
*
* A failed meas keeps its old vector, so each one is preset to a value it
* cannot return and checked. Any miss quits with no figure.
.control
set num_threads=1
save v(VOUT) v(TAP) v(CLK)
run

let t45 = -1
meas tran t45 when v(VOUT)=4.5 rise=1
if t45 < 0
  echo "error: VOUT never reaches 4.5 V"
  quit 1
end

let error = 5*v(TAP) - v(VOUT)
let lead = 0
let lag = 0
let failed = 0
let samples = 0
let edge = 1
let last = 0
while edge <= edges
  let tclk = -1
  meas tran tclk when v(CLK)=$&vhalf rise=$&edge
  if tclk <= last
    let failed = 1
    break
  end
  let last = tclk
  let tsample = tclk - 0.2n
  if (tsample >= t45) & (tsample <= tstop)
    let sample = -1e9
    meas tran sample find error at=$&tsample
    if sample < -1e8
      let failed = 1
      break
    end
    if (samples = 0) | (sample > lead)
      let lead = sample
    end
    if (samples = 0) | (-sample > lag)
      let lag = -sample
    end
    let samples = samples + 1
  end
  let edge = edge + 1
end
if failed
  echo "error: decision instant $&edge not measured"
  quit 1
end
if samples < 10
  echo "error: only $&samples decision instants in the window"
  quit 1
end

let magnitude = abs(error)
let band_max = -1
meas tran band_max max magnitude from=$&t45 to=$&tstop
if band_max < 0
  echo "error: kickback not measured"
  quit 1
end

let tap_error_mv = 1e3*lead
if lag > lead
  let tap_error_mv = 1e3*lag
end
let tap_lead_mv = 1e3*lead
let tap_lag_mv = 1e3*lag
let tap_kickback_mv = 1e3*band_max
echo "tap_error_mv = $&tap_error_mv"
echo "tap_lead_mv = $&tap_lead_mv"
echo "tap_lag_mv = $&tap_lag_mv"
echo "tap_kickback_mv = $&tap_kickback_mv"
.endc
.end
