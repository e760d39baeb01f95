#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py - pump model fitted to the core and clock generator
# ----------------------------------------------------------------------------
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from gwabs import model  # noqa: E402
from gwabs.ngspice import RunError, run_deck  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
FIT_POINTS = (2.0, 3.0, 5.5)    # VOUT, V: one below the knee, two on the line
CHECK_POINT = 5.0
CYCLES = 24
AVERAGE = 4                     # last cycles averaged, and the block before them for the drift
STEP = 100e-12                  # largest time step
T_START = 2e-9                  # first CLK rising edge
V_RISE = 4.9                    # end of the rise, V
DIVIDER = 2.5e-6                # divider current at 5.0 V (2.0 MOhm), taken over the whole rise


def point_name(vout):
    return f"{vout:.1f}".replace(".", "v")


def stage_node(netlist, stage, node):
    """Name of a stage's inner node, in the extracted core or the schematic."""
    if re.search(rf"\bxstage{stage}_{node}\b", netlist, re.IGNORECASE):
        return f"xcore.xstage{stage}_{node}"
    return f"xcore.xstage{stage}.{node}"


def initial_conditions(netlist, vdd, vhold):
    """Inner nodes near their operating point, side A precharged, side B boosted,
    and each plate latch in its power-up state (A down, B up)."""
    step = (vhold - vdd) / 4
    nodes = {f"xcore.v{n}": vdd + n * step for n in (1, 2, 3)}
    for stage in (1, 2, 3, 4):
        vin = vdd + (stage - 1) * step
        nodes[stage_node(netlist, stage, "a")] = vin
        nodes[stage_node(netlist, stage, "b")] = vin + step + 0.1
        nodes[stage_node(netlist, stage, "ga")] = vin
        nodes[stage_node(netlist, stage, "gb")] = vin
        nodes[stage_node(netlist, stage, "da")] = vdd
        nodes[stage_node(netlist, stage, "db")] = 0.0
    return ".ic " + "\n+ ".join(f"v({name})={value:.4f}" for name, value in nodes.items())


def deck(header, netlist_path, vdd, fclk, vhold, cycles=CYCLES, average=AVERAGE, step=STEP,
         saves=(), raw=None):
    with open(netlist_path) as f:
        netlist = f.read()
    period = 1.0 / fclk
    t_stop = T_START + cycles * period
    t_average = T_START + (cycles - average) * period
    t_before = T_START + (cycles - 2 * average) * period
    return f"""* model bench: pump core and clock generator into VOUT held at {vhold} V
.include {header}
.include {netlist_path}

* supplies and held output
* The clock generator and the bench drivers have their own supplies, so
* ivdd is the core alone.
VSUP  VSUP  0    {vdd}
RSUP  VSUP  VDD  0.5
VCLK  VDDK  0    {vdd}
VBEN  VDDB  0    {vdd}
VSS   VSS   0    0
VOUT  VOUT  0    {vhold}

* clock, RUN and BELOW
VCK    CK0   0  pulse(0 {vdd} {T_START} 0.3n 0.3n {0.5 * period - 0.3e-9} {period})
XBCK   CK0   VSS VSS VDDB VDDB CK1 sky130_fd_sc_hd__clkbuf_4
RCK    CK1   CLK  100
CWCK   CLK   VSS  15f      $ wire load, estimate: 80 um of metal2 to three blocks
XBRUN  VDDB  VSS VSS VDDB VDDB RUN   sky130_fd_sc_hd__buf_1
XBBEL  VDDB  VSS VSS VDDB VDDB BELOW sky130_fd_sc_hd__buf_1

* clock generator and core
XCKG  CLK RUN BELOW PH0 PH1 PH2 PH3 VDDK VSS clkgen
XCORE VDD VOUT PH0 PH1 PH2 PH3 VSS pump_core
CWPH0  PH0  VSS 10f    $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted
CWPH1  PH1  VSS 10f    $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted
CWPH2  PH2  VSS 10f    $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted
CWPH3  PH3  VSS 10f    $ wire load, estimate: 50 um of metal2 to the core, whose own lines are extracted

{initial_conditions(netlist, vdd, vhold)}
.save i(vout) i(vsup){"".join(f" v({node})" for node in saves)}
.tran {step:.4g} {t_stop:.6g}

.control
run
{f"write {raw}" if raw else ""}
meas tran iout_avg avg i(vout) from={t_average:.6g} to={t_stop:.6g}
meas tran isup_avg avg i(vsup) from={t_average:.6g} to={t_stop:.6g}
meas tran ibefore_avg avg i(vout) from={t_before:.6g} to={t_average:.6g}
let iout_ua = iout_avg*1e6
let ivdd_ua = -isup_avg*1e6
let ibefore_ua = ibefore_avg*1e6
echo "iout_ua = $&iout_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "ibefore_ua = $&ibefore_ua"
.endc
.end
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def simulate(folder, text):
    try:
        return run_deck(folder, text, ("iout_ua", "ivdd_ua", "ibefore_ua"))
    except RunError as error:
        sys.exit(f"model: {error}")


def main():
    env = os.environ
    work = os.path.abspath(env["SIGNOFF_DIR"])
    header = os.path.abspath(env["SIGNOFF_HEADER"])
    netlist = os.path.abspath(env["SIGNOFF_NETLIST"])
    vdd = float(env["SIGNOFF_VDD"])
    fclk = float(env["SIGNOFF_FCLK"])
    load = float(env["SIGNOFF_ILOAD"]) + DIVIDER
    cload = float(env["SIGNOFF_CLOAD"])

    runs = {}
    for vhold in FIT_POINTS + (CHECK_POINT,):
        folder = os.path.join(work, f"vout_{point_name(vhold)}")
        runs[vhold] = simulate(folder, deck(header, netlist, vdd, fclk, vhold))

    # core figures
    core = runs[CHECK_POINT]["iout_ua"]
    drift = max(abs(run["iout_ua"] - run["ibefore_ua"]) / max(abs(run["iout_ua"]), 1e-3)
                for run in runs.values())
    for vhold in FIT_POINTS:
        print(f"iout_{point_name(vhold)}_ua = {runs[vhold]['iout_ua']:.3f}")
    print(f"drift_pct = {drift * 100:.3f}")
    print(f"ivdd_core_ua = {runs[CHECK_POINT]['ivdd_ua']:.2f}")
    print(f"iout_core_ua = {core:.3f}")

    # A fit that fails leaves the model's figures unprinted, so their rows fail
    # as not measured while the core's figures above are still judged.
    try:
        result = model.fit([(v, runs[v]["iout_ua"] * 1e-6) for v in FIT_POINTS], vdd, fclk)
    except model.ModelError as error:
        print(f"model: no fit: {error}", file=sys.stderr)
        return
    pump = result.pump
    low = FIT_POINTS[0]
    predicted = pump.current(CHECK_POINT) * 1e6

    print(f"rs_kohm = {pump.rs / 1e3:.3f}")
    print(f"k = {pump.k:.4f}")
    print(f"vsw_v = {pump.vsw:.4f}")
    print(f"voc_v = {pump.v_oc:.4f}")
    print(f"knee_v = {pump.knee_v:.4f}")
    print(f"limit_margin_pct = {(pump.line(low) / pump.limit - 1) * 100:.3f}")
    print(f"imean_ua = {model.rise_mean_current(pump.current, vdd, V_RISE, cload, load) * 1e6:.3f}")
    try:
        print(f"rise_model_us = {model.rise_time(pump.current, vdd, V_RISE, cload, load) * 1e6:.4f}")
    except model.NotReached as error:
        print(f"model: no rise: {error}", file=sys.stderr)
    print(f"iout_model_ua = {predicted:.3f}")
    print(f"iout_err_pct = {(predicted - core) / core * 100:.3f}")


if __name__ == "__main__":
    main()
