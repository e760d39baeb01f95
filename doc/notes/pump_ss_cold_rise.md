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
is not enough for the rise, and the clock generator still uses 3 ns. The
plan's fallback, a boost generator of its own for the transfer PMOS gates, is
an architecture change and must be reviewed before it is built. The rows stay
listed in `signoff/pending` until then.
