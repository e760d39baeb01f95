# VOUT step at skip entry

## 1. Bench

`benches/skip.sp` runs the clock generator into the pump core through 40 fF of
phase wire each. CLK comes from a pulse source through a clkbuf_4 and 100 Ohm,
RUN is held high through a buf_1, and BELOW comes from a bench source through
a buf_1, shaped as the comparator gives it (high from 1 ns after each CLK rise
until CLK falls). VOUT sits on 20 pF and the 10 uA sink and starts at 4.8 V
with the inner nodes near their operating points. BELOW is asserted for four
cycles and then held low, so the clock generator rests for the remaining 32.

The bench reads only the phase ports and VOUT, so it does not depend on the
clock generator's inner nodes. The last transfer ends when the last cap-down
phase (PH1 or PH2) falls, and that time is the skip entry. The figures are
defined in the following table, with T the clock period and the droop taken
as 10 uA into 20 pF.

| Figure | Definition |
|---|---|
| vend_v | VOUT at skip entry |
| skip_step_mv | VOUT at skip entry minus VOUT 4 T later, less the droop over 4 T |
| skip_rest_mv | the same over 30 T |

A positive figure is charge lost from VOUT beyond the load. Capacitance on
VOUT beyond the 20 pF slows the droop and reads as a negative figure, about
-0.3 mV over 4 T and -2.3 mV over 30 T for each 0.1 pF.

## 2. Results

The figures below come from `signoff sim signoff/gwabs.toml skip --corner C`
(schematic, about 1.4 minutes of CPU a run).

| Corner | vend_v | skip_step_mv | skip_rest_mv |
|---|---|---|---|
| tt | 5.057 | -5.0 | -13.6 |
| ff_cold | 5.199 | -5.5 | -14.8 |

The present clock generator rests with both caps up, and VOUT keeps about
5 mV that the side lifted last still hands over after the skip entry.

## 3. Limit

The row skip_step holds the figure within 20 mV of zero at ff_cold. To show
what it separates, the clock generator was replaced in a copy of the deck by
four pulse sources through buf_8 drivers with the core bench's phase timing,
at ff_cold (plain ngspice, schematic). A rest with both caps up and both
precharges off gave -5.5 mV, the same as the real clock generator. A rest
with both caps down and both precharges on, which leaves every pump node at
its VIN, gave +124 mV over 4 T and +153 mV over 30 T, because each transfer
PMOS then has its gate at VIN and conducts from its output back into the
pump node.
