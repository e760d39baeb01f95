* compclk - comparator and clock generator, input stepped through the trip point

* ----------------------------------------------------------------------------
* compclk.sp - comparator and clock generator bench
* ----------------------------------------------------------------------------
.include ip/comparator.spice
.include ip/clkgen.spice
.include benches/phase_loads.spice

.param tck   = 2n
.param tstop = {tck+40/fclk}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Each block has its own source, so its current is read alone. The bench
* drivers, the phase loads and the decision comparator sit on VBENCH.
VCOMP   VDDC  0  {vdd}
VCLK    VDDK  0  {vdd}
VBENCH  VDDB  0  {vdd}

* ----------------------------------------------------------------------------
* Clock, RUN and reference
* ----------------------------------------------------------------------------
VCK     CK0   0  pulse(0 {vdd} {tck-0.15n} 0.3n 0.3n {0.5/fclk-0.3n} {1/fclk})
RCK     CK0   CK1  50
XBCK    CK1   0 0 VDDB VDDB CLK sky130_fd_sc_hd__buf_4
Cw_clk  CLK   0  10f   $ wire load, estimate: 100 um of metal2 to both blocks

XBRUN   VDDB  0 0 VDDB VDDB RUN sky130_fd_sc_hd__buf_1

VREF    REF0  0  {vref}
RREF    REF0  INN  10k
CREF    INN   0  1p

* ----------------------------------------------------------------------------
* Input staircase
* ----------------------------------------------------------------------------
* 3.3 mV per clock period from 0.97 V to 1.03 V and back. Each step is placed
* 3 ns into the CLK-low half. The source impedance stands in for the divider
* tap (its 2.5 pF of speed-up caps).
VINP    INP0  0  pwl(0 0.97
+ {tck+2.5/fclk+3n} 0.9700  {tck+2.5/fclk+3.5n} 0.9733
+ {tck+3.5/fclk+3n} 0.9733  {tck+3.5/fclk+3.5n} 0.9766
+ {tck+4.5/fclk+3n} 0.9766  {tck+4.5/fclk+3.5n} 0.9799
+ {tck+5.5/fclk+3n} 0.9799  {tck+5.5/fclk+3.5n} 0.9832
+ {tck+6.5/fclk+3n} 0.9832  {tck+6.5/fclk+3.5n} 0.9865
+ {tck+7.5/fclk+3n} 0.9865  {tck+7.5/fclk+3.5n} 0.9898
+ {tck+8.5/fclk+3n} 0.9898  {tck+8.5/fclk+3.5n} 0.9931
+ {tck+9.5/fclk+3n} 0.9931  {tck+9.5/fclk+3.5n} 0.9964
+ {tck+10.5/fclk+3n} 0.9964  {tck+10.5/fclk+3.5n} 0.9997
+ {tck+11.5/fclk+3n} 0.9997  {tck+11.5/fclk+3.5n} 1.0030
+ {tck+12.5/fclk+3n} 1.0030  {tck+12.5/fclk+3.5n} 1.0063
+ {tck+13.5/fclk+3n} 1.0063  {tck+13.5/fclk+3.5n} 1.0096
+ {tck+14.5/fclk+3n} 1.0096  {tck+14.5/fclk+3.5n} 1.0129
+ {tck+15.5/fclk+3n} 1.0129  {tck+15.5/fclk+3.5n} 1.0162
+ {tck+16.5/fclk+3n} 1.0162  {tck+16.5/fclk+3.5n} 1.0195
+ {tck+17.5/fclk+3n} 1.0195  {tck+17.5/fclk+3.5n} 1.0228
+ {tck+18.5/fclk+3n} 1.0228  {tck+18.5/fclk+3.5n} 1.0261
+ {tck+19.5/fclk+3n} 1.0261  {tck+19.5/fclk+3.5n} 1.0294
+ {tck+20.5/fclk+3n} 1.0294  {tck+20.5/fclk+3.5n} 1.0261
+ {tck+21.5/fclk+3n} 1.0261  {tck+21.5/fclk+3.5n} 1.0228
+ {tck+22.5/fclk+3n} 1.0228  {tck+22.5/fclk+3.5n} 1.0195
+ {tck+23.5/fclk+3n} 1.0195  {tck+23.5/fclk+3.5n} 1.0162
+ {tck+24.5/fclk+3n} 1.0162  {tck+24.5/fclk+3.5n} 1.0129
+ {tck+25.5/fclk+3n} 1.0129  {tck+25.5/fclk+3.5n} 1.0096
+ {tck+26.5/fclk+3n} 1.0096  {tck+26.5/fclk+3.5n} 1.0063
+ {tck+27.5/fclk+3n} 1.0063  {tck+27.5/fclk+3.5n} 1.0030
+ {tck+28.5/fclk+3n} 1.0030  {tck+28.5/fclk+3.5n} 0.9997
+ {tck+29.5/fclk+3n} 0.9997  {tck+29.5/fclk+3.5n} 0.9964
+ {tck+30.5/fclk+3n} 0.9964  {tck+30.5/fclk+3.5n} 0.9931
+ {tck+31.5/fclk+3n} 0.9931  {tck+31.5/fclk+3.5n} 0.9898
+ {tck+32.5/fclk+3n} 0.9898  {tck+32.5/fclk+3.5n} 0.9865
+ {tck+33.5/fclk+3n} 0.9865  {tck+33.5/fclk+3.5n} 0.9832
+ {tck+34.5/fclk+3n} 0.9832  {tck+34.5/fclk+3.5n} 0.9799
+ {tck+35.5/fclk+3n} 0.9799  {tck+35.5/fclk+3.5n} 0.9766
+ {tck+36.5/fclk+3n} 0.9766  {tck+36.5/fclk+3.5n} 0.9733
+ {tck+37.5/fclk+3n} 0.9733  {tck+37.5/fclk+3.5n} 0.9700
+ )
RINP    INP0  INP  1k
CINP    INP   0  2.5p

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
XCMP    INP INN CLK BELOW ABOVE VDDC 0 comparator
XCKG    CLK RUN BELOW PH0 PH1 PH2 PH3 VDDK 0 clkgen
XLAB    ABOVE 0 0 VDDB VDDB ABOVEN sky130_fd_sc_hd__inv_1

* phase loads
XLOAD   PH0 PH1 PH2 PH3 VDDB 0 phase_loads

* ----------------------------------------------------------------------------
* Decision time
* ----------------------------------------------------------------------------
* A second comparator sees INN - 1 mV. Both of its inputs have the same
* 10 kOhm and 1 pF, so the kickback does not add to the 1 mV.
VDN     DN0   0  {vref-1m}
RDN     DN0   DINP 10k
CDN     DINP  0  1p
RDR     REF0  DINN 10k
CDR     DINN  0  1p
XDEC    DINP DINN CLK DBELOW DABOVE VDDB 0 comparator
XLDB    DBELOW VDDB 0 0 VDDB VDDB DBELOWN sky130_fd_sc_hd__and2_1

.tran 50p {tstop}

.control
save v(CLK) v(PH0) v(PH1) v(PH2) v(PH3) v(DBELOW) v(VDDK) i(VCOMP) i(VCLK)
run

let vsup = v(VDDK)[0]
let hv = vsup/2

* ----------------------------------------------------------------------------
* Currents over 38 whole periods
* ----------------------------------------------------------------------------
meas tran icomp avg i(VCOMP) from=2n to=1.1535u
meas tran iclk avg i(VCLK) from=2n to=1.1535u
let icomp_ua = -icomp*1e6
let iclk_ua = -iclk*1e6

* ----------------------------------------------------------------------------
* Pulse widths and runts
* ----------------------------------------------------------------------------
* Edges are counted on the samples first, so every measure below exists.
let minw = 1
let runts = 0
foreach ph PH0 PH1 PH2 PH3
  let d = v($ph) gt hv
  let m = length(d) - 1
  let d0 = d[0,m-1]
  let d1 = d[1,m]
  let nrise = mean(d1 gt d0)*m
  let nfall = mean(d0 gt d1)*m
  let first = d[0]
  let k = 1
  repeat 100
    if k > nrise
      break
    end
    meas tran tr when v($ph)=$&hv rise=$&k
    let kf = k + first
    if kf <= nfall
      meas tran tf when v($ph)=$&hv fall=$&kf
      let w = tf - tr
      if w < minw
        let minw = w
      end
      if w < 5e-9
        let runts = runts + 1
      end
    end
    let k = k + 1
  end
  let k = 1
  repeat 100
    if k > nfall
      break
    end
    meas tran tf when v($ph)=$&hv fall=$&k
    let kr = k + 1 - first
    if kr <= nrise
      meas tran tr when v($ph)=$&hv rise=$&kr
      let w = tr - tf
      if w < minw
        let minw = w
      end
      if w < 5e-9
        let runts = runts + 1
      end
    end
    let k = k + 1
  end
end
let min_pulse_ns = minw*1e9

* ----------------------------------------------------------------------------
* Non-overlap and clock-to-phase
* ----------------------------------------------------------------------------
* Each cap-down edge is paired with the last cap-up edge of the other side
* before it. Gaps under 10 ns are back-to-back half cycles, longer ones start
* from rest.
let gapmin = 1
let gapmax = 0
let c2pmax = 0
meas tran tc1 when v(CLK)=$&hv rise=1

* PH1 falling to PH2 rising
let d = v(PH2) gt hv
let m = length(d) - 1
let nrise = mean(d[1,m] gt d[0,m-1])*m
meas tran tf1 when v(PH1)=$&hv fall=1
let k = 1
repeat 100
  if k > nrise
    break
  end
  meas tran tr when v(PH2)=$&hv rise=$&k
  if tr > tf1
    meas tran tf when v(PH1)=$&hv fall=LAST to=$&tr
    let gap = tr - tf
    if gap < gapmin
      let gapmin = gap
    end
    if gap < 10e-9
      if gap > gapmax
        let gapmax = gap
      end
    end
  end
  if tr > tc1
    meas tran tc when v(CLK)=$&hv rise=LAST to=$&tr
    let c2p = tr - tc
    if c2p > c2pmax
      let c2pmax = c2p
    end
  end
  let k = k + 1
end

* PH2 falling to PH1 rising
let d = v(PH1) gt hv
let nrise = mean(d[1,m] gt d[0,m-1])*m
meas tran tf2 when v(PH2)=$&hv fall=1
let k = 1
repeat 100
  if k > nrise
    break
  end
  meas tran tr when v(PH1)=$&hv rise=$&k
  if tr > tf2
    meas tran tf when v(PH2)=$&hv fall=LAST to=$&tr
    let gap = tr - tf
    if gap < gapmin
      let gapmin = gap
    end
    if gap < 10e-9
      if gap > gapmax
        let gapmax = gap
      end
    end
  end
  let k = k + 1
end
let nonoverlap_ns = gapmin*1e9
let nonoverlap_max_ns = gapmax*1e9
let clk_to_phase_ns = c2pmax*1e9

* ----------------------------------------------------------------------------
* Precharge pulses and delays
* ----------------------------------------------------------------------------
* Each precharge rise is paired with the last rise of the same side's cap
* phase before it, and each precharge fall with the next fall of that cap
* phase after it.
let prewmin = 1
let predmin = 1
let predmax = 0
let offmin = 1
let side = 0
repeat 2
  let p = 3
  let q = 2
  if side > 0
    let p = 0
    let q = 1
  end
  let d = v(PH$&p) gt hv
  let m = length(d) - 1
  let nrise = mean(d[1,m] gt d[0,m-1])*m
  let nfall = mean(d[0,m-1] gt d[1,m])*m
  let first = d[0]
  let k = 1
  repeat 100
    if k > nrise
      break
    end
    meas tran tr when v(PH$&p)=$&hv rise=$&k
    meas tran tc when v(PH$&q)=$&hv rise=LAST to=$&tr
    let w = tr - tc
    if w < predmin
      let predmin = w
    end
    if w > predmax
      let predmax = w
    end
    let kf = k + first
    if kf <= nfall
      meas tran tf when v(PH$&p)=$&hv fall=$&kf
      let w = tf - tr
      if w < prewmin
        let prewmin = w
      end
    end
    let k = k + 1
  end
  let k = 1
  repeat 100
    if k > nfall
      break
    end
    meas tran tf when v(PH$&p)=$&hv fall=$&k
    meas tran tu when v(PH$&q)=$&hv fall=1 from=$&tf
    let w = tu - tf
    if w < offmin
      let offmin = w
    end
    let k = k + 1
  end
  let side = side + 1
end
let min_precharge_ns = prewmin*1e9
let precharge_delay_ns = predmin*1e9
let precharge_delay_max_ns = predmax*1e9
let off_to_up_ns = offmin*1e9

* ----------------------------------------------------------------------------
* Decision time, third clock period
* ----------------------------------------------------------------------------
meas tran tc3 when v(CLK)=$&hv rise=3
meas tran tb3 when v(DBELOW)=$&hv rise=1 from=$&tc3
let decision_ns = (tb3 - tc3)*1e9

echo "min_pulse_ns = $&min_pulse_ns"
echo "runts = $&runts"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "clk_to_phase_ns = $&clk_to_phase_ns"
echo "min_precharge_ns = $&min_precharge_ns"
echo "precharge_delay_ns = $&precharge_delay_ns"
echo "precharge_delay_max_ns = $&precharge_delay_max_ns"
echo "off_to_up_ns = $&off_to_up_ns"
echo "decision_ns = $&decision_ns"
echo "icomp_ua = $&icomp_ua"
echo "iclk_ua = $&iclk_ua"
.endc
.end
