=========================
GWABS plan review results
=========================

1. Findings
===========

The table below lists the faults found in the plan before design work, each with its failing
case, the fix taken into the plan, and the bench or row that covers it. R1 to R9 come from the
first review and S1 from a second reading of the plan. "Not yet covered" names the part that will
cover a finding, and that part stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - ss_cold, 1.35 V: the 5 V transfer PMOS (|Vtp| about 1.1 V) sees only about 1.24 V of boost,
       so a gate held at VIN stops conduction near VIN + 1.07 V and the pump gives a flat 21 to
       24 uA.
     - Each half-cycle pulls the other cap down before that side's precharge turns on, so the
       transfer starts with its gate below VIN. Boost caps at least ten times the precharge gate.
     - ``stage`` bench at ss_cold (VIN 4.09 V, VOUT 5.0 V), and the rows rise_time and vout_mean
       at ss_cold and ss_hot.
   * - R2
     - serious
     - ff_cold, 1.65 V, skipping: a rest state with no cap boosted lets a transfer PMOS conduct
       backward, about 85 mV of VOUT lost at each skip.
     - clkgen rests with both caps up and both precharges off and resumes where it stopped.
     - Row ripple at 1.65 V (``supply``). The skip-entry block bench is not yet built.
   * - R3
     - serious
     - ss_cold, after exit or power-up: a discharge PMOS of W/L 2 holds the 10 uA sink only
       0.3 to 0.5 V below VDD.
     - Discharge PMOS sized for the hold (W/L 60), level shifter checked with that gate as its load.
     - ``shifter`` bench (hold drop and flip at VOUT 5.4 V), rows exit and startup.
   * - R4
     - moderate
     - ss_cold near the trip point: a decision landing after the gate latch closes sends runt
       edges into the phases.
     - A cycle pumps only on a BELOW that is resolved when the gate flop samples it, and the
       half-cycle requests are gated by registered copies.
     - ``compclk`` bench with TAP stepped 3.3 mV a cycle, counting runts.
   * - R5
     - moderate
     - ABOVE settles 0.3 to 2.5 ns after the edge that clocks the ready counter.
     - The sequencer registers ABOVE on the falling edge before counting it.
     - Not yet covered: the sequencer's self-checking bench and the flow's hold slack.
   * - R6
     - moderate
     - Gate delays spread 2.5 to 3.75 times between ss_cold and ff_cold, so 1 ns of non-overlap at
       ff_cold becomes about 3.5 ns at ss_cold.
     - Non-overlap at least 1 ns at ff_cold and at most 3.5 ns at ss_cold.
     - ``compclk`` bench at ss_cold and ff_cold.
   * - R7
     - moderate
     - CI time: ten whole-supply runs, faults aimed at supply rows and a slow trip ramp exceed
       30 minutes.
     - Enable at 0.2 us, faults aimed at short benches, trip by bisection with alterparam.
     - CPU time of one tt supply run, recorded in ``doc/notes/supply_run_time.md``.
   * - R8
     - moderate
     - Metal2 under a pump cap adds 4.3% of bottom-plate capacitance against a 3% budget.
     - No metal2 under the pump caps.
     - Not yet covered: the drawn pump core and its extracted bottom-plate capacitance.
   * - R9
     - moderate
     - A straight-line model fitted away from 5.0 V predicts 20 uA where the pump gives 35 uA.
     - The model takes the smaller of a threshold-limited current and the straight line.
     - Not yet covered: the model and the row model_agreement.
   * - S1
     - serious
     - The supply and model benches include the schematic pump core, so a drawn core with 0.2 pF
       more top-plate capacitance could miss rise time and mean VOUT at ss_cold while every row
       still passes.
     - Once the core is drawn, the supply and model benches simulate the netlist extracted in the
       same run at every corner, and fail when it is missing.
     - Not yet covered: the drawn core (its configuration and layout key).
