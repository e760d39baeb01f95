#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trip.py - VOUT trip point of divider and comparator
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from gwabs.ngspice import RunError, bench_setting, run_deck  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
VOUT_LOW = 4.7          # bracket, V
VOUT_HIGH = 5.3
STEPS = 10              # 0.6 V / 2^10 = 0.6 mV
CYCLES = 4              # clock periods per step
T_START = 2e-9          # first CLK rising edge


def deck(header, netlist, vdd, vref, fclk, nominal):
    period = 1.0 / fclk
    # ABOVE is read in the middle of the CLK-low half after the last decision
    t_read = T_START + (CYCLES - 1) * period + 0.75 * period
    t_stop = t_read + 1e-9
    nominal_line = ".param mc_mm_switch=0\n" if nominal else ""
    return f"""* divider and comparator trip point
.include {header}
{nominal_line}.include {netlist}

.param vset = {(VOUT_LOW + VOUT_HIGH) / 2}

* supplies and reference
VDD     VDD   0  {vdd}
VOUT    VOUT  0  {{vset}}
VREF    REF0  0  {vref}
RREF    REF0  INN  10k
CREF    INN   0  1p

* clock through its driver impedance
VCK     CK0   0  pulse(0 {vdd} {T_START - 0.15e-9} 0.3n 0.3n {0.5 * period - 0.3e-9} {period})
RCK     CK0   CLK  500
CCK     CLK   0  10f

* blocks and their loads
XDIV    VOUT TAP 0 divider
XCMP    TAP INN CLK BELOW ABOVE VDD 0 comparator
XLB     BELOW VDD 0 0 VDD VDD BELOWN sky130_fd_sc_hd__nand2_1
XLA     ABOVE 0 0 VDD VDD ABOVEN sky130_fd_sc_hd__inv_1

.tran 50p {t_stop}

.control
save v(ABOVE) v(TAP)
set hv = {vdd / 2}

* Each run opens a new plot, so results are carried in variables.

* bracket
alterparam vset = {VOUT_LOW}
reset
run
meas tran above_low find v(ABOVE) at={t_read}
set bracket_low = $&above_low
alterparam vset = {VOUT_HIGH}
reset
run
meas tran above_high find v(ABOVE) at={t_read}
set bracket_high = $&above_high
echo "bracket_low = $bracket_low"
echo "bracket_high = $bracket_high"

* bisection
set low = {VOUT_LOW}
set high = {VOUT_HIGH}
repeat {STEPS}
  let mid = ($low + $high)/2
  set mid = $&mid
  alterparam vset = $mid
  reset
  run
  meas tran above_mid find v(ABOVE) at={t_read}
  if above_mid > $hv
    set high = $mid
  else
    set low = $mid
  end
  destroy all
end
let trip = ($low + $high)/2
echo "trip_result = $&trip"
.endc
.end
"""


def run(work, name, text):
    try:
        return run_deck(os.path.join(work, name), text,
                        ("bracket_low", "bracket_high", "trip_result"))
    except RunError as error:
        sys.exit(f"trip: {error}")


def main():
    work, header, netlist = (bench_setting(name) for name in ("dir", "header", "netlist"))
    vdd, vref, fclk = (bench_setting(name) for name in ("vdd", "vref", "fclk"))

    trips = {}
    for name, nominal in (("sample", False), ("nominal", True)):
        values = run(work, name, deck(header, netlist, vdd, vref, fclk, nominal))
        # ABOVE must be low at the bottom of the bracket and high at the top
        if not (values["bracket_low"] < vdd / 2 < values["bracket_high"]):
            sys.exit(f"trip: {name} run does not bracket the trip point "
                     f"(ABOVE {values['bracket_low']:.3f} V at {VOUT_LOW} V, "
                     f"{values['bracket_high']:.3f} V at {VOUT_HIGH} V)")
        trips[name] = values["trip_result"]

    print(f"trip_v = {trips['sample']:.4f}")
    print(f"trip_nominal_v = {trips['nominal']:.4f}")
    print(f"shift_mv = {(trips['sample'] - trips['nominal']) * 1000:.2f}")


if __name__ == "__main__":
    main()
