# Block benches at the crossings

## 1. Corners

The locked corners pair slow transistors with slow passives (ss_cold, ss_hot)
and fast with fast (ff_cold). The crossings that the specification's ranges
also allow are run by `make crossings`, which calls
`signoff run signoff/crossings/gwabs_crossings.toml`. That configuration is
the project's own and is not part of CI. Slow and cold is the locked ss_cold,
which CI runs. The other crossings are given in the following table.

| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| ff_hot | ff | 1.35 | 85 | low | high |
| ss_rlow_1v35 | ss | 1.35 | -20 | low | high |
| ss_rlow_1v65 | ss | 1.65 | -20 | low | high |
| ff_rhigh_1v35 | ff | 1.35 | -20 | high | low |
| ff_rhigh_1v65 | ff | 1.65 | -20 | high | low |

Each block's shortest bench runs once at each of them: `core` (pump core,
VOUT held at 5.0 V), `compclk` (comparator and clock generator), `gate`,
`skip`, `shifter` (level shifter and discharge switch) and `trip` (divider and
comparator, without mismatch). The rows repeat the block rows of
`signoff/gwabs.toml`, and `trip` is held between 4.9 and 5.1 V.

## 2. Results

The figures below come from the run of `make crossings` on 2026-12-23, with
the pump core extracted from its layout and every other block as schematic.
The run ended SIGNOFF PASS, so no block stopped working and no row missed.

| Row | Limit | ff_hot | ss_rlow_1v35 | ss_rlow_1v65 | ff_rhigh_1v35 | ff_rhigh_1v65 |
|---|---|---|---|---|---|---|
| core_current (uA) | at least 20 | 65.76 | 48.14 | 109.0 | 47.77 | 96.34 |
| clk_runts | 0 | 0 | 0 | 0 | 0 | 0 |
| clk_nonoverlap (ns) | at least 1.0 | 1.226 | 1.577 | 1.159 | 1.190 | 1.067 |
| clk_nonoverlap_max (ns) | at most 3.5 | 1.228 | 1.579 | 1.168 | 1.195 | 1.074 |
| clk_precharge (ns) | at least 6.5 | 7.576 | 7.601 | 8.444 | 8.069 | 7.806 |
| comparator_decision (ns) | at most 2.5 | 0.810 | 1.572 | 0.831 | 0.908 | 0.548 |
| gate_decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| skip_step (mV) | -20 to 20 | -4.23 | -4.44 | -5.53 | -4.26 | -5.44 |
| hold_drop (V) | at most 0.1 | 0.0086 | 0.0133 | 0.0064 | 0.0088 | 0.0051 |
| trip (V) | 4.9 to 5.1 | 4.992 | 4.993 | 4.990 | 4.997 | 4.994 |

The thinnest margin is the non-overlap at ff_rhigh_1v65 (1.067 ns against
1.0 ns), about the same as at the locked ff_cold (1.06 ns). The RC that sets
it barely moves between the resistor and capacitor corners, because they
move in opposite directions, and the gates are at their fastest at ff and
1.65 V in both cases.

The whole supply was not run at the crossings.
