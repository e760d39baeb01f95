#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py - comparator noise estimate from .noise
# ----------------------------------------------------------------------------
# ngspice has no periodic noise analysis and its devices are silent in
# transient, so the figure is an estimate: the input-referred density from
# .noise at the integration bias, over the integration window of a decision.
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from gwabs.model import comparator_noise_spectrum  # noqa: E402
from gwabs.ngspice import RunError, bench_setting, run_deck  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
VOUT_BIAS = 5.0         # VOUT held near the trip point, V
DP_FALL = 0.3           # DP and DN below VDD at the noise bias, V
LATCH_FALL = 0.1        # XP, XN common-mode fall that ends integration, of VDD
T_START = 2e-9          # first CLK rising edge
CYCLE = 3               # decision timed in this cycle
F_LOW = 1e3             # noise band, Hz
F_HIGH = 1e11


def blocks(vdd, vref):
    return f"""
* supplies and reference
VDD     VDD   0  {vdd}
VREF    REF0  0  {vref}
RREF    REF0  INN  10k
CREF    INN   0  1p

* blocks and their loads
XDIV    VOUT TAP 0 divider
XCMP    TAP INN CLK BELOW ABOVE VDD 0 comparator
XLB     BELOW VDD 0 0 VDD VDD BELOWN sky130_fd_sc_hd__nand2_1
XLA     ABOVE 0 0 VDD VDD ABOVEN sky130_fd_sc_hd__inv_1
"""


def window_deck(header, netlist, vdd, vref, fclk):
    period = 1.0 / fclk
    t_edge = T_START + (CYCLE - 1) * period
    return f"""* comparator integration window
.include {header}
.include {netlist}
{blocks(vdd, vref)}
VOUT    VOUT  0  {VOUT_BIAS}

* clock through its driver impedance
VCK     CK0   0  pulse(0 {vdd} {T_START - 0.15e-9} 0.3n 0.3n {0.5 * period - 0.3e-9} {period})
RCK     CK0   CLK  500
CCK     CLK   0  10f

.tran 10p {t_edge + 0.5 * period}

.control
save v(CLK) v(XCMP.XP) v(XCMP.XN)
run
let common = (v(XCMP.XP) + v(XCMP.XN))/2
meas tran t_clk when v(CLK)={vdd / 2} rise={CYCLE}
meas tran t_latch when common={vdd * (1 - LATCH_FALL)} fall={CYCLE}
let t_int = t_latch - t_clk
echo "t_int_result = $&t_int"
.endc
.end
"""


def noise_deck(header, netlist, vdd, vref):
    return f"""* comparator noise at the integration bias
.include {header}
.include {netlist}
* KLU has no noise analysis
.option sparse
{blocks(vdd, vref)}
VOUT    VOUT  0  dc {VOUT_BIAS} ac 1

* CLK held high through its driver impedance
VCK     CK0   0  {vdd}
RCK     CK0   CLK  500

* DP and DN held part-way down their integration fall. The sense sources
* carry the pair's currents to noiseless CCVS outputs.
VDP     DPF   0        {vdd - DP_FALL}
VDPS    DPF   XCMP.DP  0
VDN     DNF   0        {vdd - DP_FALL}
VDNS    DNF   XCMP.DN  0
HP      HP    0  VDPS  1e4
HN      HN    0  VDNS  1e4

.control
op
let ratio = v(VOUT)/v(TAP)
echo "ratio_result = $&ratio"
let i_pair = i(VDPS)
echo "pair_result = $&i_pair"
noise v(HP,HN) VOUT dec 20 {F_LOW} {F_HIGH}
setplot noise1
wrdata density.txt inoise_spectrum
.endc
.end
"""


def run(work, name, text, keys):
    folder = os.path.join(work, name)
    try:
        return folder, run_deck(folder, text, keys)
    except RunError as error:
        sys.exit(f"noise: {error}")


def read_density(path):
    """Return (frequency, density) from an ngspice wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        sys.exit(f"noise: cannot read {path}: {error}")
    if table.shape[1] < 2 or len(table) < 10:
        sys.exit(f"noise: {path} holds no noise spectrum")
    return table[:, 0], table[:, 1]


def main():
    work, header, netlist = (bench_setting(name) for name in ("dir", "header", "netlist"))
    vdd, vref, fclk = (bench_setting(name) for name in ("vdd", "vref", "fclk"))

    _, timing = run(work, "window", window_deck(header, netlist, vdd, vref, fclk),
                    ("t_int_result",))
    t_int = timing["t_int_result"]
    if not 0 < t_int < 0.5 / fclk:
        sys.exit(f"noise: integration time {t_int:.3g} s is outside the CLK-high half")

    folder, bias = run(work, "noise", noise_deck(header, netlist, vdd, vref),
                       ("ratio_result", "pair_result"))
    frequency, density = read_density(os.path.join(folder, "density.txt"))

    sigma_vout = comparator_noise_spectrum(frequency, density, t_int)
    sigma_input = sigma_vout / bias["ratio_result"]

    print(f"integration_ns = {t_int * 1e9:.3f}")
    print(f"pair_current_ua = {abs(bias['pair_result']) * 1e6:.2f}")
    print(f"density_nv = {np.interp(1e8, frequency, density) * 1e9 / bias['ratio_result']:.2f}")
    print(f"noise_uv = {sigma_input * 1e6:.1f}")
    print(f"noise_vout_uv = {sigma_vout * 1e6:.1f}")


if __name__ == "__main__":
    main()
