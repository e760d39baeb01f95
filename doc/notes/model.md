# Pump model

## 1. Equations

`gwabs/model.py` describes the four-stage pump core (N = 4, f = 33 MHz, C =
2.39 pF for each side of a stage) by three parameters that are fitted at each
corner: the slow-switching resistance R_s of one stage, the ratio k and the
voltage V_sw that the switch thresholds take from each lift. The output current
against VOUT is the smaller of two terms:

    I(V) = min( 2 f C (k VDD - V_sw),  (V_oc - V) / (N R_s) ),   V_oc = VDD (1 + N k)

The first term is the threshold limit of the switches, which binds at low VOUT.
The second is the slow-switching line, which binds above the knee. The other
quantities follow from I(V) as listed in the table below.

| Quantity | Equation | Function |
|---|---|---|
| Output current | as above | `Pump.current` |
| Input current | I_VDD = (N + 1) I + 2 N a C VDD f d + I_fixed (a the bottom-plate ratio, d the duty) | `input_current` |
| Rise | C_L dV/dt = I(V) - I_load, from VDD to 4.9 V | `rise_time` |
| Mean current over the rise | I_load + C_L (4.9 V - VDD) / t_rise, or I_load when the rise never ends | `rise_mean_current` |
| Step per pumped cycle | (I - I_load) / (f C_L) | `step_per_cycle` |
| Droop per skipped cycle | I_load / (f C_L) | `droop_per_cycle` |
| Ripple | step (1 + latency in cycles) + droop + 5 x comparator error at its input | `ripple` |
| Mean VOUT | trip + 5 x comparator offset + step / 2 | `mean_vout` |
| Comparator noise sigma (estimate) | white density / sqrt(2 T) for an integration time T | `comparator_noise_sigma` |

The noise function takes the input-referred density from a `.noise` run. A
boxcar integration of length T has a sinc-squared window whose noise bandwidth
is 1 / (2 T). The result is an estimate, because ngspice has no periodic noise
analysis. The rise uses the corner's load (20 pF and 10 uA) plus 2.5 uA of
divider, and it leaves out the reservoirs' own charge.

`tests/test_model.py` checks each equation on a case with a known answer. The
ideal pump at ss_cold (k = 0.92, VDD = 1.35 V, C = 2 pF) gives V_oc = 6.318 V,
N / (2 f C) = 30.3 kOhm and 43.5 uA into 5.0 V. The tests also refit points made
by the model and reject short, garbled or knee-less point sets.

## 2. Model bench

The command bench `model` (`benches/model.py`) writes one deck for each held
VOUT in its run folder. Each deck includes the corner's header and the
netlist that signoff supplies, so the pump core is the netlist extracted from
its layout and the clock generator is its schematic. As in `coreclk`, the
bench clock reaches CLK through a sky130_fd_sc_hd__clkbuf_4 and 100 Ohm, RUN
and BELOW are held high by sky130_fd_sc_hd__buf_1 cells, and each phase carries
10 fF of wire. The core's VDD has its own source, so the VDD current is the
core's alone. The bench prints the figures in the following table.

| Figure | Meaning |
|---|---|
| iout_2v0_ua, iout_3v0_ua, iout_5v5_ua | core current at the fit points |
| iout_core_ua, ivdd_core_ua | core output and VDD current with VOUT held at 5.0 V |
| drift_pct | largest change between the last two 4-cycle blocks of any point |
| rs_kohm, k, vsw_v, voc_v, knee_v | fitted parameters, V_oc and the knee |
| limit_margin_pct | how far the line lies above the limit at 2.0 V |
| imean_ua, rise_model_us | model's mean current over the rise and its rise time |
| iout_model_ua, iout_err_pct | model's current into 5.0 V and its error against the core |

The limit is taken from the point at 2.0 V and the line through the points at
3.0 and 5.5 V. The fit is kept only if the line lies above the limit at 2.0 V
and below it at 3.0 and 5.5 V. If that check fails, or a current is not
positive, the bench prints the core's figures and no model figures, so
`model_agreement` fails as not measured while the core's rows are still judged.
A failed simulation or a missing measure ends the bench with an error.

## 3. Fit points

The core current with the clock generator falls slowly up to about 3 V and
more steeply above, as the following table shows. It comes from the extracted
core and the clock generator schematic, with the bench's deck and settings
(section 5). The 2.0, 3.0, 5.0 and 5.5 V values come from
`signoff sim signoff/gwabs.toml model --corner C`. The 4.0 and 4.5 V values
come from the same deck run with plain ngspice under `build/`, except 4.0 V at
ss_cold, which comes from the bench with an earlier set of fit points.

| VOUT (V) | ss_cold (uA) | ss_hot (uA) | tt (uA) | ff_cold (uA) |
|---|---|---|---|---|
| 2.0 | 89.3 | 100.0 | 139.6 | 187.4 |
| 3.0 | 75.9 | 87.0 | 124.7 | 170.6 |
| 4.0 | 54.5 | 67.6 | 102.0 | 143.7 |
| 4.5 | 45.5 | 56.9 | 90.8 | 130.8 |
| 5.0 | 36.9 | 44.6 | 79.8 | 119.3 |
| 5.5 | 27.7 | 29.9 | 65.7 | 107.2 |

The table below compares three pairs of line points, computed from the curves
above. The error is the line's current at 5.0 V against the core's, and the
margin is how far the line lies above the current at 2.0 V, which must be
positive for the limit to bind there.

| Line points (V) | ss_cold error / margin (%) | ss_hot (%) | tt (%) | ff_cold (%) |
|---|---|---|---|---|
| 3.0 and 5.5 (chosen) | +1.3 / 6.5 | -7.2 / 9.9 | -2.9 / 6.2 | +0.5 / 4.6 |
| 4.0 and 5.5 | -0.6 / 1.1 | -4.7 / 17.8 | -2.6 / 7.7 | +0.1 / 2.7 |
| 4.5 and 5.5 | -0.7 / 0.7 | -2.6 / 24.3 | -2.0 / 10.0 | -0.3 / 1.4 |

Line points close to 5.0 V follow the core best, but at ss_cold they leave the
2.0 V point within about 1 % of the line, where a small change of the circuit
or of the settling would end the fit. The points 3.0 and 5.5 V keep at least
4.6 % of margin at every corner, and their worst error (ss_hot, where the
current falls fastest above 5 V) stays within the row's 10 %. No point is taken
at 5.0 V.

## 4. Results

The table below gives the model bench at each corner, from
`signoff sim signoff/gwabs.toml model --corner C` (extracted core, clock
generator schematic). I_fixed is derived from ivdd_core_ua with a = 0.016 (the
extracted bottom-plate ratio of `pump_core_layout.md`) and d = 1.

| Corner | R_s (kOhm) | k | V_sw (V) | V_oc (V) | Knee (V) | Core at 5.0 V (uA) | Model (uA) | Error (%) | Model rise (us) | I_fixed (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 12.99 | 1.035 | 0.831 | 6.94 | 2.30 | 36.87 | 37.36 | +1.33 | 1.342 | 101 |
| ss_hot | 10.94 | 1.011 | 0.731 | 6.81 | 2.43 | 44.56 | 41.36 | -7.19 | 1.152 | 103 |
| tt | 10.60 | 1.131 | 0.812 | 8.29 | 2.37 | 79.85 | 77.50 | -2.94 | 0.675 | 110 |
| ff_cold | 9.86 | 1.224 | 0.831 | 9.73 | 2.34 | 119.31 | 119.87 | +0.46 | 0.445 | 116 |

The row `model_agreement` is met at all four corners. The fitted k lies above
1, so it is an effective parameter of the line and not the capacitive ratio
C / (C + C_top), which the extraction puts at 0.99. The line is fitted to the
steep upper part of a curved characteristic, and its intercept V_oc lies above
the open-circuit voltage of an ideal pump.

The model's rise at ss_cold (1.34 us) is well short of the whole supply's
2.157 us in CI. The model integrates the held-VOUT currents into 20 pF alone.
Three parts of the difference were estimated with the ss_cold parameters
above, outside the model:

- The reservoirs' own charge. A ladder of four stages, each giving
  min(limit, (V_in + k VDD - V_out) / R_s), with 2 pF on V1 to V3 and
  integrated in time, rises in 1.45 us, 8 % more than the model.
- The cycles from enable to the first pump edge (two synchroniser flops and
  START), about 0.12 us.
- The rest, about 0.55 us, is the transistors' own. In the supply run at
  ss_cold and 1.35 V (CI, extracted core) V2 and V3 lag an even split of
  VOUT - VDD by 0.13 to 0.26 V while VOUT passes 3 to 4.5 V, and the supply
  delivers 62, 53, 38.5 and 34 uA (20 pF dV/dt plus sink and divider) at
  VOUT 2.0, 3.0, 4.0 and 4.5 V, about 30 % below the held-VOUT currents.

No row uses the model's rise. The records (`make records`) use it only for
the spread under mismatch, scaled to the supply run without mismatch. The
ff_cold current into 5.0 V is 119 uA with the clock generator and the
extracted core.

## 5. Run time

The reference is the setting of `corecurve` and `coreclk`: 60 cycles, the
last 20 averaged, and a 50 ps largest step. The bench runs 24 cycles, averages
the last 4, and caps the step at 100 ps. Inner nodes start near their
operating point as in `coreclk` (reservoirs on an even split of VOUT - VDD,
side A precharged and side B boosted).

The table below compares the two at ss_cold, each from
`signoff sim signoff/gwabs.toml model --corner ss_cold` with the bench's
constants set accordingly (extracted core).

| VOUT (V) | Reference (uA) | Bench setting (uA) | Difference (%) |
|---|---|---|---|
| 2.0 | 89.709 | 89.326 | -0.43 |
| 4.0 | 54.554 | 54.536 | -0.03 |
| 5.0 | 36.921 | 36.873 | -0.13 |
| 5.5 | 27.774 | 27.737 | -0.13 |

The reference took 500 s of CPU for the four points, and the bench setting
120 s. Both settings were chosen from plain ngspice runs of the bench
deck under `build/`, at ss_cold and ff_cold, that recorded the current of every
cycle. The step cap moved the current of the 40th cycle by at most 0.05 %
between 50 and 100 ps (2.0 and 5.5 V at both corners), and by 0.47 % at 200 ps
(5.5 V, ss_cold), which saved only a further 25 % of time. The currents settle
from below with a time constant of 3 to 6 cycles, slowest at 2.0 V. The
average of the last 4 of N cycles, against the converged value, is given in
the following table (100 ps).

| Point | 16 cycles (%) | 20 cycles (%) | 24 cycles (%) | 28 cycles (%) |
|---|---|---|---|---|
| ss_cold, 2.0 V | -1.60 | -0.82 | -0.43 | -0.23 |
| ss_cold, 4.0 V | -0.13 | -0.06 | -0.03 | -0.02 |
| ss_cold, 5.0 V | -0.61 | -0.28 | -0.12 | -0.06 |
| ss_cold, 5.5 V | -0.75 | -0.31 | -0.14 | -0.07 |
| ff_cold, 2.0 V | -2.89 | -1.46 | -0.71 | -0.33 |
| ff_cold, 5.5 V | -1.29 | -0.42 | -0.13 | -0.04 |

Starting the pump nodes with both caps up, as the clock generator rests,
settled ff_cold at 5.5 V within 0.3 % in 8 cycles but left ss_cold at 5.0 V
2.6 % high after 16, so the `coreclk` start was kept. The CPU time of each
corner's run, user and system time of the whole `signoff sim` command, is
given below.

| Corner | ss_cold | ss_hot | tt | ff_cold | fault at ss_cold |
|---|---|---|---|---|---|
| CPU (s) | 145 | 133 | 149 | 154 | 136 |

The four corners and one more run at ss_cold for the fault add about
12 CPU-minutes to CI.

## 6. Planted fault

`tests/faults/clkgen_cap_phases.patch` swaps PH1 and PH2 in the clock
generator's port list. Each pump cap then goes down in the other side's half
cycle, and each precharge turns on while its own cap is up. The row
`pump_current_clk` (core current into 5.0 V with the clock generator, at least
25 uA at ss_cold, twice the 10 uA load and the 2.5 uA divider) catches it. The
clean copy gives 36.87 uA. A scratch copy with the patch applied gave
-70.74 uA (`signoff sim signoff/gwabs.toml model --corner ss_cold`, extracted
core), with 45.6, 21.1 and -72.8 uA at 2.0, 3.0 and 5.5 V, so the model could
not be fitted and `model_agreement` had no figure.

Slips of the precharge and enable delays were tried first on the same bench at
ss_cold and were not kept, for the reasons below.

| Slip in ip/clkgen.spice | Core current at 2.0 / 3.0 / 5.5 V (uA) | Outcome |
|---|---|---|
| precharge delay resistor 7 um instead of 70 | 72.9 / 59.9 / 29.6 | the curve loses its knee, so the model cannot be fitted, and 36.4 uA into 5.0 V |
| precharge delay resistor 140 um | 86.1 / 72.4 / 19.6 | fitted, k from 1.035 to 0.94, and 28.6 uA into 5.0 V |
| precharge delay resistor 160 um | 77.9 / 63.7 / 14.2 | 22.0 uA into 5.0 V, but 180 um already loses the knee |
| enable resistor 70 um instead of 17 | 87.3 / not run / 25.4 | 34.6 uA into 5.0 V |

## 7. Not run

The bench was not run with `--schematic`, where the .ic names the schematic's
stage nodes. The records of load regulation and of the yield grid are not
built. The comparator noise function has not been run on a `.noise` result.
