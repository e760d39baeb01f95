* GWABS comparator offset bench: input offset without mismatch, bisected with alterparam
* ----------------------------------------------------------------------------
* offset.sp - comparator offset bench
* ----------------------------------------------------------------------------
.include ip/comparator.spice

.param tck   = 2n
.param vlow  = 0        $ INP less INN, copy with ABOVE held low
.param vhigh = 0        $ INP less INN, copy with ABOVE held high

* ----------------------------------------------------------------------------
* Supply, clock and reference
* ----------------------------------------------------------------------------
VDD     VDD   0  {vdd}
VCK     CK0   0  pulse(0 {vdd} {tck-0.15n} 0.3n 0.3n {0.5/fclk-0.3n} {1/fclk})
VREF    REF0  0  {vref}

* ----------------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------------
* Two copies, ABOVE held low in one and high in the other at the operating
* point. Each is bisected on its own, so the trip found from either held
* state shows any hysteresis, whatever order the bisection takes.
VINL    INL0  0  {vref+vlow}
RINL    INL0  INPL 10k
CINL    INPL  0  1p
RINNL   REF0  INNL 10k
CINNL   INNL  0  1p
RCKL    CK0   CLKL 500
XCMPL   INPL INNL CLKL BELOWL ABOVEL VDD 0 comparator
XLBL    BELOWL VDD 0 0 VDD VDD BELOWNL sky130_fd_sc_hd__nand2_1
XLAL    ABOVEL 0 0 VDD VDD ABOVENL sky130_fd_sc_hd__inv_1

VINH    INH0  0  {vref+vhigh}
RINH    INH0  INPH 10k
CINH    INPH  0  1p
RINNH   REF0  INNH 10k
CINNH   INNH  0  1p
RCKH    CK0   CLKH 500
XCMPH   INPH INNH CLKH BELOWH ABOVEH VDD 0 comparator
XLBH    BELOWH VDD 0 0 VDD VDD BELOWNH sky130_fd_sc_hd__nand2_1
XLAH    ABOVEH 0 0 VDD VDD ABOVENH sky130_fd_sc_hd__inv_1

.ic v(ABOVEL)=0 v(ABOVEH)={vdd}

.tran 50p {tck+2/fclk}

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------
* 10 steps over INN +-10 mV leave 20 uV. ABOVE is read in the middle of the
* CLK-low half after the second decision. An output stuck either way drives
* its trip to an end of the bracket, which fails the row.
.control
save v(VDD) v(CK0) v(ABOVEL) v(ABOVEH)
set low_l = -10m
set high_l = 10m
set low_h = -10m
set high_h = 10m
repeat 10
  let mid_l = ($low_l + $high_l)/2
  let mid_h = ($low_h + $high_h)/2
  set mid_l = $&mid_l
  set mid_h = $&mid_h
  alterparam vlow = $mid_l
  alterparam vhigh = $mid_h
  reset
  run
  let hv = v(VDD)[0]/2
  meas tran rise2 when v(CK0)=hv rise=2
  meas tran fall2 when v(CK0)=hv fall=2
  let tread = 1.5*fall2 - 0.5*rise2
  meas tran above_low find v(ABOVEL) at=tread
  meas tran above_high find v(ABOVEH) at=tread
  if above_low > hv
    set high_l = $mid_l
  else
    set low_l = $mid_l
  end
  if above_high > hv
    set high_h = $mid_h
  else
    set low_h = $mid_h
  end
  destroy all
end
let trip_rise = ($low_l + $high_l)/2
let trip_fall = ($low_h + $high_h)/2
let offset_mv = 500*(trip_rise + trip_fall)
let hysteresis_mv = 1000*(trip_rise - trip_fall)
let trip_rise_mv = 1000*trip_rise
let trip_fall_mv = 1000*trip_fall
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
