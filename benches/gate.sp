* gate - clock generator pumping exactly on the cycles that BELOW requests
* ----------------------------------------------------------------------------
* gate.sp - clock generator gate against a known BELOW pattern
* ----------------------------------------------------------------------------
.include ip/clkgen.spice
.include benches/phase_loads.spice

.param tper  = '1/fclk'
.param t0    = '0.25*tper'
.param tstop = 't0 + 22*tper'    $ 20 cycles counted, one more to finish

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VCLK    VDDK  0    {vdd}
VBENCH  VDDB  0    {vdd}

* ----------------------------------------------------------------------------
* Clock, RUN and BELOW
* ----------------------------------------------------------------------------
* CLK comes from a sine source through the kit buffer, so no source
* breakpoint falls at a clock edge and ngspice chooses its own steps across
* the CLKD edges, as it did in the whole supply.
VCK     CK0   0    sin({0.5*vdd} {0.5*vdd} {fclk} 0 0 -90)
XBCK    CK0   0 0 VDDB VDDB CK1 sky130_fd_sc_hd__clkbuf_4
RCK     CK1   CLK  100
Cw_clk  CLK   0    10f   $ wire load, estimate: 100 um of metal2

XBRUN   VDDB  0 0 VDDB VDDB RUN sky130_fd_sc_hd__buf_1

* BELOW as the comparator gives it, from 1 ns after CLK rises until CLK
* falls, in cycle 1 of every 5
VBL     BL0   0    pulse(0 {vdd} {t0+tper+1n} 0.3n 0.3n {0.5*tper-1.3n} {5*tper})
XBBL    BL0   0 0 VDDB VDDB BELOW sky130_fd_sc_hd__buf_1
Cw_bel  BELOW 0    5f    $ wire load, estimate: 25 um of metal1

* ----------------------------------------------------------------------------
* Clock generator and phase loads
* ----------------------------------------------------------------------------
XCKG    CLK RUN BELOW PH0 PH1 PH2 PH3 VDDK 0 clkgen

XLOAD   PH0 PH1 PH2 PH3 VDDB 0 phase_loads

* The step is capped at 50 ps. Under the 0.5 ns cap that the supply bench
* had, ngspice flipped the kit flops of the gate within one step, with D
* held for many nanoseconds, so cycles were pumped or skipped against BELOW.
.tran 50p {tstop}

.csparam tper  = {tper}
.csparam t0    = {t0}
.csparam vhalf = {0.5*vdd}

* ----------------------------------------------------------------------------
* Pumped cycles against requested cycles
* ----------------------------------------------------------------------------
* A requested cycle k must start one PH2 pulse within half a period of its
* CLK edge and one PH1 pulse in the period after that, and any other cycle
* neither. Rising edges are counted on the samples, so no measure can fail.
.control
save v(ph1) v(ph2)
run

let m = length(time) - 1
let when = time[1,m]
let d = v(ph2) gt $&vhalf
let rise2 = d[1,m] gt d[0,m-1]
let d = v(ph1) gt $&vhalf
let rise1 = d[1,m] gt d[0,m-1]

let errors = 0
let pumped = 0
let requested = 0
let k = 1
repeat 20
  let want = (k - 5*floor(k/5)) eq 1
  let ta = $&t0 + k*$&tper
  let tb = ta + 0.5*$&tper
  let tc = ta + 1.5*$&tper
  let first = floor(mean(rise2*(when ge ta)*(when lt tb))*m + 0.5)
  let second = floor(mean(rise1*(when ge tb)*(when lt tc))*m + 0.5)
  let requested = requested + want
  let pumped = pumped + (first gt 0)
  let errors = errors + abs(first - want) + abs(second - want)
  let k = k + 1
end

echo "requested = $&requested"
echo "pumped = $&pumped"
echo "gate_errors = $&errors"
.endc
.end
