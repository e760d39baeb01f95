# Ripple at ff_cold, 1.65 V

## 1. Failure

At ff_cold and 1.65 V one pump cycle steps VOUT by about 110 mV, and the load
and divider take about 18 mV a period, so one burst of one cycle in six or
seven should give a ripple near 130 mV. The supply bench gave 222.6 mV
(`signoff sim signoff/gwabs.toml supply --corner ff_cold --at vdd=1.65`,
schematic, with the 2 pF reservoirs in the core), and 241 mV in the CI run
before them. The peak came from a second full cycle at 3.43 us, pumped with
VOUT at 5.07 V while the comparator had resolved ABOVE.

## 2. Cause

A copy of the supply deck with TAP, VREF, BELOW, ABOVE, CLK, the comparator's
XP and XN and the clock generator's CLKD, REQ, G1 and G2 saved was run at the
same corner with the same `tran 0.5n` (plain ngspice, schematic, stopped at
3.75 us). It gave the same 222.6 mV. Of the 124 CLKD rising edges, the flops
of the gate took a value other than their D input at three, and G2 also
switched at several CLKD rising edges, which are not its clock edges. The two
that moved VOUT are listed below.

| Time (us) | REQ before the CLKD edge | G1 after it | Effect |
|---|---|---|---|
| 2.336 | high for 1.2 ns | stays low | requested cycle skipped, VOUT falls to 4.92 V |
| 3.426 | below 0.4 mV for the whole period | G1 and G2 both rise | cycle pumped from 5.07 V, VOUT to 5.16 V |

In each case ngspice took one 0.5 ns step across the CLKD edge (from 0.87 to
1.66 V at 3.426 us), and the outputs of the kit's dfxtp_1 flops switched
inside that step. With D held for more than a nanosecond before the edge and
14 ns after it, a flop cannot do that, so the wrong BELOW is an error of the
simulation step and not of the circuit. The other suspects were ruled out in
the same run. VREF stood 4.2 mV above 1.0 V at every CLK edge, from the
comparator's kickback into the 10 kOhm and 1 pF source, and TAP was within
5 mV of VOUT/5 at every decision. Both are the same at every burst, so they
shift the trip point by a fixed amount and cannot pick one burst out. The
comparator's own decisions overlapped by 2 mV in this run (BELOW with TAP -
VREF at -5.5 mV at one edge, ABOVE at -7.6 mV at another), but with the step
capped at 0.1 ns they separate cleanly near -6.7 mV (BELOW at -6.9 mV and
lower, ABOVE at -6.4 mV and higher, 73 edges), so the comparator shows no
hysteresis and its latch suffered from the same coarse step.

The same deck was run with other transient settings, with the results below.

| Setting | Wrong G1 samples | ripple_mv | CPU (min) |
|---|---|---|---|
| `tran 0.5n`, as the bench had it | 3 | 222.6 | 5.5 |
| `tran 0.5n 3.75u 0 0.1n` (step at most 0.1 ns) | 0 | 129.2 | 10.0 |
| `.option trtol=1` | 0 | 130.7 | 14.2 |
| `.option method=gear` | 0 (G2 still moved at 8 edges) | 130.6 | 9.0 |

## 3. Fix

The supply bench now caps the step at 0.1 ns. The circuit is unchanged.

The gate bench (`benches/gate.sp`) shows the mechanism on the clock generator
alone. It drives CLK from a sine source through the kit buffer, so no source
breakpoint falls at the clock edges, requests one cycle in five through
BELOW, and counts half-cycles pumped against the request at the phase ports
(gate_errors, row gate_decisions at 0). With its own 50 ps step it gives 0 at
every corner. The same deck with `.tran 0.5n` gives 4 at ff_cold over 20
cycles (requested cycle 6 skipped, a second half pumped in cycle 15), and 15
over 100 cycles.

The powerup bench still runs with `tran 0.5n` and has the same exposure while
RUN is low.

## 4. Runs

The figures below come from the schematic at ff_cold and 1.65 V.

| Run | Step | ripple_mv | vout_mean_v | t_rise_us | CPU (min) |
|---|---|---|---|---|---|
| `signoff sim signoff/gwabs.toml supply --corner ff_cold --at vdd=1.65` | 0.5 ns | 222.6 | 5.033 | 1.003 | 8.2 |
| same command | 0.1 ns | 129.2 | 5.020 | 1.004 | 18.5 |

The ripple is now one step plus the droop of one period, against a budget of
190 mV. The supply run costs 2.25 times as much CPU, about 18.5 minutes a
point, which CI's ten supply points must absorb.
