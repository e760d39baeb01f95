# Slow rise at ss_cold, 1.35 V

## 1. Failure

In the CI run of `signoff run signoff/gwabs.toml` on 2026-12-22 (schematic),
the supply at ss_cold and 1.35 V had not reached 4.9 V when the bench
disabled it 3.6 us after enable. VOUT rose at about 1.5 V/us near 2 V and
0.6 V/us near 4.5 V, and stood at 4.75 V at disable. The rows rise_time and
vout_mean miss there (mean 4.38 V over the window). Every other supply point
rose within 2.38 us.

## 2. Cause

This is review finding R1. At ss_cold the 5 V PMOS threshold (about 1.1 V)
is close to the 1.22 V that a pump node gains, so a transfer PMOS conducts
well only while the other pump node is pulled below VIN, in the few
nanoseconds before that node's precharge turns on. The core bench at ss_cold
gives 33 uA into 4.0 V and 24 uA into 5.0 V, against the plan's budget of a
50 uA mean over the rise.

## 3. Attempts

| No. | Change | Result (bench, ss_cold, schematic) |
|---|---|---|
| 1 | Precharge NMOS narrowed from W=10 to W=5, so the other node stays low longer | one stage at the 5.0 V operating point from 28.9 to 31.0 uA (`stage`) |
| 1 | Transfer PMOS widened from W=60 to W=160 | 16.7 uA, worse, because its gate loads the other pump node (`stage`) |
| 2 | Precharge-on delay after the cap edge swept 3, 5, 7 and 9 ns (bench phases) | 31.0, 34.4, 34.7 and 32.5 uA (`stage`) |

The second attempt suggests about 6 ns of precharge delay, worth 12 %. That
was not enough for the rise, with the clock generator still at 3 ns.

## 4. Third attempt: clock generator, reservoirs, precharge timing, caps

The third attempt took four steps in order, each judged on the core over
VOUT 2 to 5.5 V rather than on one stage at 5.0 V. The rise estimate below is
the integral of 23 pF dV / (I(V) - 12.5 uA) from 1.35 to 4.9 V (the load and
the reservoirs' own charge, the sink and the divider), with I below 2.0 V
taken as I(2.0 V).

| Step | Change | Core current at 2.0 / 3.0 / 4.0 / 4.5 / 5.0 V (uA) | Rise estimate (us) | Run |
|---|---|---|---|---|
| 0 | first cut, no reservoirs | 50.2 / 42.3 / 33.3 / 28.7 / 23.9 | 3.27 | core bench, schematic with wire-load estimates |
| 1 | 2 pF MIM reservoir on each of V1 to V3 | 65.5 / 53.6 / 39.6 / 32.9 / 26.4 | 2.47 | `corecurve`, schematic with wire-load estimates |
| 2 | clock generator rebuilt, precharge 5.5 ns after the cap edge | 72.0 / 60.3 / 42.2 / 33.9 / 26.1 | 2.25 | `coreclk`, schematic with wire-load estimates |
| 3 | pump caps from 2.0 to 2.39 pF a side (ideal phases) | 81.8 / 68.4 / 48.4 / 39.6 / 31.2 | 1.85 | core deck with 6 ns precharge delay under `build/`, schematic with wire-load estimates |
| 4 | the same core drawn and extracted (ideal phases, 3 ns delay) | 82.4 / 69.0 / 53.5 / 45.8 / 38.2 | 1.67 | `corecurve`, extracted core |

Step 2 is described in `clkgen_phases.md`. In step 3 a transfer PMOS of W 70
or 36 um instead of 50 um changed the estimate by less than 0.05 us, and a
precharge NMOS of W 10 um instead of 5 um gained nothing, so both stayed. The
extracted core does better than the schematic because the wire-load estimates
of the first cut (80 fF from each top plate) were about three times the
extracted figures (`pump_core_layout.md`).

The whole supply with all four steps and the core extracted from its layout
(`signoff sim signoff/gwabs.toml supply --corner ss_cold --at vdd=1.35`, step
capped at 0.1 ns) reaches 4.9 V 2.158 us after enable, against the
specification's 2.5 us, and regulates with a mean of 4.970 V over the window.
Both rows are met there. The aim of 2.0 us is missed by 0.16 us. The whole
supply rises about 0.5 us slower than the estimate from the extracted core
with ideal phases, and that difference was not broken down further.
The transfer pair stays cross-coupled, as the specification's stage requires,
and no separate gate boost was needed.
