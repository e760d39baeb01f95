=========================
GWABS plan review results
=========================

1. Findings
===========

The table below lists the faults found in the plan before design work, each with its failing
case, the fix taken into the plan, and the bench or row that covers it. R1 to R9 come from the
first review and S1 from a second reading of the plan. T1 to T5 come from the review of the plan's
second round, after the first cut missed the rise at ss_cold, and U1 to U5 from the review of its
third round (junctions, every block drawn, margins). W3 to W5 come from the review of its
fourth round (the cap edges with the parasitic bipolars). "Not yet covered" names the part
that will cover a finding, and that part stands in ``signoff/pending`` until it is built. Rows
named here without a configuration are in ``signoff/gwabs.toml``.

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
     - ss_cold, 1.35 V: the 5 V transfer PMOS (threshold about -1.1 V) sees only about 1.24 V of boost,
       so a gate held at VIN stops conduction near VIN + 1.07 V and the pump gives a flat 21 to
       24 uA.
     - Each half-cycle pulls the other cap down before that side's precharge turns on, so the
       transfer starts with its gate below VIN. Boost caps at least ten times the precharge gate.
     - Rows rise_time and vout_mean at ss_cold and ss_hot on the extracted core, and the
       ``corecurve`` and ``coreclk`` benches (core current at six VOUT points). See T1 to T3.
   * - R2
     - serious
     - ff_cold, 1.65 V, skipping: a rest state with no cap boosted lets a transfer PMOS conduct
       backward, about 85 mV of VOUT lost at each skip.
     - clkgen rests with both caps up and both precharges off and resumes where it stopped.
     - Row skip_step at ff_cold (``skip`` bench: -5.5 mV with both caps up at rest, +124 mV
       with a rest that conducts backward), and row ripple at 1.65 V.
   * - R3
     - serious
     - ss_cold, after exit or power-up: a discharge PMOS of W/L 2 holds the 10 uA sink only
       0.3 to 0.5 V below VDD.
     - Discharge PMOS sized for the hold (W/L 60), level shifter checked with that gate as its load.
     - Row hold_drop at ss_cold (``shifter`` bench, 10 uA sink and 1 uA of divider:
       0.013 V), and rows exit and startup.
   * - R4
     - moderate
     - ss_cold near the trip point: a decision landing after the gate latch closes sends runt
       edges into the phases.
     - A cycle pumps only on a BELOW that is resolved when the gate flop samples it, and the
       half-cycle requests are gated by registered copies.
     - Row clk_runts (``compclk``, TAP stepped 3.3 mV a cycle) and row gate_decisions
       (``gate``, BELOW requested one cycle in five), at every corner.
   * - R5
     - moderate
     - ABOVE settles 0.3 to 2.5 ns after the edge that clocks the ready counter.
     - The sequencer registers ABOVE on the falling edge before counting it.
     - Row logic_bench (``tb/sequencer_tb.sv``, above toggling every cycle with comparator
       delays of 0.3 to 2.5 ns, on the RTL and the gate netlist) and row flow_hold, with above
       constrained 0.3 to 2.5 ns after the rising edge: 11.6 ns of setup slack at the slow
       corner and 15.3 ns of hold slack at the fast corner (``doc/notes/flow.md``). The
       zero-delay bench cannot show the race itself, which is the flow's part.
   * - R6
     - moderate
     - Gate delays spread 2.5 to 3.75 times between ss_cold and ff_cold, so 1 ns of non-overlap at
       ff_cold becomes about 3.5 ns at ss_cold.
     - Non-overlap at least 1 ns at ff_cold and at most 3.5 ns at ss_cold.
     - Rows clk_nonoverlap (at least 1 ns) and clk_nonoverlap_max (at most 3.5 ns) at every
       corner: 1.08 ns at ff_cold and 1.64 ns at ss_cold in CI.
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
     - The drawn core (``layout/pump_core.py``) has no metal2 under any MIM cap. Its extraction
       gives 38.4 fF (1.6 %) on each bottom plate and 24.8 fF (1.0 %) on each top plate
       (``doc/notes/pump_core_layout.md``).
   * - R9
     - moderate
     - A straight-line model fitted away from 5.0 V predicts 20 uA where the pump gives 35 uA.
     - The model takes the smaller of a threshold-limited current and the straight line.
     - Row model_agreement at every corner: the model bench fits the extracted core driven by the
       clock generator at VOUT 2.0, 3.0 and 5.5 V and predicts 5.0 V within -7.2 to +1.3 %
       (``doc/notes/model.md``).
   * - S1
     - serious
     - The supply and model benches include the schematic pump core, so a drawn core with 0.2 pF
       more top-plate capacitance could miss rise time and mean VOUT at ss_cold while every row
       still passes.
     - Once the core is drawn, the supply and model benches simulate the netlist extracted in the
       same run at every corner, and fail when it is missing.
     - pump_core has its layout key in ``signoff/gwabs.toml``, so every supply, power-up and core
       bench simulates the netlist extracted in the same run. A run without the GDS stops with
       "there is no file build/gds/pump_core.gds".
   * - T1
     - serious
     - The real clock generator at ss_cold gave a 6.6 ns shortest pulse, 3.1 ns of non-overlap and
       11.9 ns from CLK to PH2, against about 10.6, 1 and 4 ns in the core bench, and the whole
       supply about 20 % less pump current.
     - Clock generator rebuilt from standard-Vt gates with RC-timed delays read by low-Vt
       detectors. At ss_cold in CI: 1.63 ns of non-overlap, 7.34 ns shortest precharge pulse. The
       precharge turns on 5.5 ns after the cap edge (``compclk``).
     - Rows clk_nonoverlap, clk_nonoverlap_max, clk_precharge (at least 6.5 ns) and
       comparator_decision (``compclk``) at every corner. The ``coreclk`` bench (core driven by
       the clock generator) gave 3 to 12 % more than the ideal-phase core bench from 2 to 4.5 V
       (``doc/notes/clkgen_phases.md``).
   * - T2
     - serious
     - The inner nodes V1 to V3 held about 0.1 pF, so a stage handed its charge on only while the
       next stage precharged.
     - A MIM reservoir of 2 pF (two units) on each of V1 to V3. The precharge delay (5.5 ns) was
       chosen on the core driven by the clock generator over VOUT 2 to 5.5 V.
     - ``corecurve`` bench (six VOUT points) and row rise_time at ss_cold.
   * - T3
     - serious
     - The first proposal's levers scaled the current by about 1.3 at most, a rise of about 2.6 us.
     - The steps were taken in order: clock generator, reservoirs and precharge timing, then pump
       caps of 2.39 pF (two 24.3 um units a side). The rise estimate from the core went from 3.27
       to 1.67 us. No transfer-gate boost was needed.
     - Row rise_time at ss_cold and ss_hot on the extracted core: 2.16 us at ss_cold and 1.35 V
       (``doc/notes/pump_ss_cold_rise.md``).
   * - T4
     - serious
     - Ripple was 241 mV at ff_cold and 1.65 V, from a second cycle pumped with VOUT at 5.07 V.
     - The wrong BELOW was the simulation's, not the circuit's: with a 0.5 ns step ngspice stepped
       across the gate's clock edge and flipped its flops against their D input. The supply bench
       caps the step at 0.1 ns, which agrees with 0.05 ns within 1.2 mV of ripple
       (``doc/notes/supply_run_time.md``). Ripple at ff_cold and 1.65 V is 149 mV in CI.
     - Row gate_decisions (``gate`` bench: 0 errors at a 50 ps step, errors at 0.5 ns) and row
       ripple at 1.65 V (``doc/notes/ripple_ff_cold.md``).
   * - T5
     - moderate
     - During the rise a pump node falls below its VIN, forward-biasing the precharge NMOS's n+
       into its p-well, the emitter of a vertical NPN that returns charge from the stage output.
     - None in the circuit. The ordering that fixes R1 pulls each pump node VDD below its level,
       so the junction is forward-biased by design. The extraction models none of the NPN, and
       the datasheet must state the risk.
     - Supply figures nplus_fwd_v and nplus_fwd_rise_v (no row, earlier junction_fwd_v), in
       CI: 1.01 V at ss_cold and 1.35 V, 1.19 V at ff_cold and 1.65 V, both about 0.3 us after
       enable, against the review's aim of about 0.5 V (``doc/notes/junction_record.md``).
       The NPN itself is taken up by U1.
   * - U1
     - serious
     - The kit's npn_05v5 and pnp_05v5 at every pump node cost 18 % of the core current at
       2.0 V and 6 % at 5.0 V at ss_cold (schematic core), most of it through the PNP, whose p+
       junction no run recorded.
     - Record both junction kinds per phase. A bench adds the kit's bipolars to the extracted
       core, at most 5 % lost. Most of the loss flows in the 1 to 2 ns after a cap rises and
       before the other falls. The plate drivers now delay the cap-up edge, which shortens that
       time. No attempt kept the p+ junction off without losing more current than the bipolars
       take (``doc/notes/pump_junctions.md``).
     - Supply figures nplus_fwd_* and pplus_fwd_* per phase in every supply run (no row). Row
       bjt_loss (``bipolar`` bench, extracted core, ff_cold and tt), unmet and listed in
       ``signoff/pending`` with its figures at ff_cold and tt (``doc/notes/bipolar.md``).
   * - U2
     - serious
     - A body switch for the transfer PMOS's n-well gated by the opposite pump node has no gate
       drive in the 1 to 3.5 ns after a cap rises, and none at rest, in a skip, on exit or with
       en low, so the well floats and stage 4 would hold its nodes near 5 V after exit.
     - The switched well of attempt 1 was run with two cross-gated switches and with a third
       from the output gated by VIN. It kept the p+ junction within 0.23 V but cost 34 % of the
       core current through the lost forward body bias, and was not adopted. The well stays on
       the stage output, so every phase has a defined well and the exit path is unchanged.
     - ``stagewell`` bench (well minus node and well minus output in rise, regulation, rest,
       skip, exit and power-up, no row, ``doc/notes/stage_wells.md``); rows exit and startup.
   * - U3
     - serious
     - The review run wired the PNP's base by port name, the lateral collector into the p-well
       is in no kit model, and no supply run held the bipolars, so a rise "with the bipolars"
       had no netlist behind it.
     - The bench takes base and collector from the extracted well nets (the tub found through
       the devices' shared nets) and the emitter count from the drawn diffusion area. ``make
       bipolar`` runs the whole supply at ss_cold and 1.35 V with and without them. The lateral
       path stays unmodelled.
     - ``tests/test_bipolar.py``; ``make bipolar``, recorded in ``doc/notes/bipolar.md``: rise
       2.157 us without and 2.676 us with the bipolars before the cap-up delay, 2.144 and
       2.445 us after it, and exit 0.012 V in all four runs.
   * - U4
     - serious
     - A 20 % margin on device stress is 4.4 V, below VOUT itself. The rise goal of 2.0 us needs
       about a fifth more mean current once the bipolars are counted, and caps of 2.6 pF would
       leave "about 2 pF" and raise the ff_cold ripple towards the 200 mV goal.
     - The stress goal is the 5.3 V budget, the ripple goal 200 mV, and the caps stay at
       2.39 pF. The 2.0 us rise goal was not reached (``doc/notes/pump_junctions.md``, item
       rise_goal in ``signoff/pending``), and the 2.5 us limit gates.
     - Rows rise_time, ripple and device_stress at every corner.
   * - U5
     - moderate
     - CI took 43 min on eight CPUs with ten supply runs in two waves, and more benches were to
       join it, against 30 min and 180 CPU-minutes.
     - The bipolar row runs at its two binding corners only. One extracted typical supply run
       was timed first.
     - Wall and CPU time of the clean-clone CI run (``doc/notes/supply_run_time.md``).
   * - W3
     - serious
     - ss_hot, 1.35 V, VOUT 2.0 V, each junction counted once: ideal phases with a 0.2 ns window
       still lost 29 % (67.0 against 94.8 uA), and stage 1's PNP collectors carried 274 uA
       against about 1 uA in each other stage, so no window reaches that loss.
     - Stage 1 was traced at ss_hot first. A node pulled below VIN fired the NPN into the tub,
       which was on the stage output, and the sagging output left the risen node forward over
       its n-well. The tub is now tied to VIN and the transfer PMOS have an n-well of their own.
     - Trace, cause and fix in ``doc/notes/pump_stage1_ss_hot.md`` (loss 32.4 % with the tub on
       the output and 5.7 % on VIN, schematic, form once); row bjt_loss (``bipolar`` bench,
       both forms); ``make bipolar`` at ss_hot in both forms (``doc/notes/bipolar.md``).
   * - W4
     - moderate
     - The p+ junction at the cap edge includes the transfer's own drain-source drop, so a
       shorter window cannot hold it within 0.4 V. Lifting 2.4 pF by 1.24 V in about 1 ns
       through a W/L of 100 with under 1 V of overdrive needs several hundred millivolts.
     - The window change is judged by bjt_loss and the rise, and the 0.4 V aim stays unmet
       with this reasoning.
     - Junction record of the supply runs, per phase; item pplus_junction in
       ``signoff/pending``.
   * - W5
     - moderate
     - At rest between skipped cycles the up node is not tied to the output through its
       transfer PMOS, which has about 0.9 V of gate drive against a threshold near 1.1 V at
       ss_cold, so in stages 1 to 3 the node stays forward through the skip. The stage bench,
       with no next stage, would show the rest clean.
     - The rest is judged on the core, stage by stage, in the supply run.
     - Skip phase of the supply run's junction record, per stage
       (``doc/notes/junction_record.md``, section 4: at most 0.22 V in CI of eafec0b).
   * - Z1
     - moderate
     - VREF through 10 kOhm alone: trip at 3.95 V. Sequencer cells lack junction and wiring
       capacitance.
     - Datasheet requires 1 pF at VREF and flags the understated clocking current.
     - Datasheet sections 3, 4, 9; no bench.


2. Review of the stage change
=============================

The cap-up delay in the plate drivers (``doc/notes/pump_junctions.md``, attempt 3) changes the
stage's timing, so one reviewer who had no part in it read it with the requirements, the plan,
the change and the figures measured for it, and ran eight simulations of their own on the
schematic and extracted cores with the clock generator. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - The bipolar bench drove the core with ideal phases and a fixed 1.0 ns gap, while the clock
       generator's gap is 1.52 ns at ss_cold, 1.40 ns at ss_hot, 1.16 ns at tt and 1.03 ns at
       ff_cold. With the clock generator the extracted core at ss_cold and 2.0 V lost 17.1 % to
       the bipolars (89.3 against 74.1 uA), against 6.1 % on the ideal phases. At the caps one
       rises 0.74 to 0.92 ns before the other falls.
     - The bench now drives the core from the clock generator, as the model bench does.
     - Row bjt_loss (``bipolar`` bench) at ff_cold and tt, figures at all four corners in
       ``doc/notes/bipolar.md``.
   * - V2
     - moderate
     - bjt_loss still fails at ff_cold and tt (25.1 and 18.9 % on ideal phases, 20.3 % at tt on
       the clock generator). The delay follows the transistor corner while the gap does not, so
       it adds 0.62 ns at ss_cold but only 0.38 ns at tt and 0.25 ns at ff_cold.
     - The change is not counted as closing the row, which stands in ``signoff/pending``.
     - Row bjt_loss.
   * - V3
     - minor
     - The rise with the bipolars at ss_cold and 1.35 V is 2.445 us, 55 ns inside the 2.5 us
       limit and short of the 2.0 us goal, and only ``make bipolar`` records it.
     - Recorded as short of the goal (item rise_goal in ``signoff/pending``).
     - ``make bipolar`` (``doc/notes/bipolar.md``).

The reviewer found no fault in the change itself. Both caps were never low at once (the first
cap was up at least 0.74 ns before the other fell, at every corner, at 2.0 and 5.0 V, and at
ff_cold with 1.35 V). The core's VDD current moved by -2.8 to +1.8 uA, its current at 5.0 V by
less than 0.5 %, and the weak NMOS's threshold spread (11.2 mV sigma) moves the delay by about
20 ps. Rest, skip, exit, power-up and device stress were read from the netlists and not
simulated by the reviewer; the supply, power-up and skip rows cover them in CI.


3. Review of the plate-edge change
==================================

The window set in the stage (architecture section 9.1) changes the architecture, so it was read
twice by reviewers who had no part in it. The first read the plan with the specification before
the stage was built and simulated the plan's form on the schematic core (X1 to X4). The second
read the built stage of commit 58ca56e with the specification and the plan only, and ran 16
simulations of its own on the schematic, with the clock generator driving (Y1 to Y4).

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - serious
     - A window in the stage alone does not bring bjt_loss to 5 % at ss_hot, because most of
       stage 1's loss there does not flow in the window.
     - Stage 1 traced first, and the tub moved to VIN (W3).
     - ``doc/notes/pump_stage1_ss_hot.md``; row bjt_loss at ss_hot.
   * - X2
     - serious
     - ss_hot, VOUT 2.0 V, each junction once: stage 1 lost 41.7 % with the tub on the stage
       output, the NPN drawing from it.
     - The deep n-well and its ring are tied to VIN, and the transfer PMOS sit in an n-well of
       their own on the output.
     - ``doc/notes/pump_stage1_ss_hot.md`` (32.4 % with the tub on the output, 5.7 % on VIN, in
       this project's trace); row bjt_loss (3.8 % at ss_hot in the form once, extracted).
   * - X3
     - moderate
     - With the plan's sizes the window was 0.18 to 0.45 ns over the corners, above the 0.3 ns
       goal at the slow corners.
     - The plate NAND and the second inverter were sized for the window.
     - Rows plate_window (limit 0.5 ns) and plate_window_goal; item plate_window_goal in
       ``signoff/pending`` (0.318 ns at ss_cold, extracted).
   * - X4
     - moderate
     - A set-reset driver has no defined state before the first phase edge, so both plates
       could come up low and let both transfer PMOS conduct backward.
     - Unequal pull-downs in the latch set A down and B up at power-up.
     - The second reviewer's VDD ramps (Y3, DA high at every ramp rate at ff_cold); rows
       startup and startup_gate (power-up with enable low).
   * - Y1
     - serious
     - The layout still drew the three-inverter driver and the tub on VOUT with the transfer
       PMOS inside it, the driver-polarity fault no longer applied, and the bipolar bench took
       each NPN's collector from the transfer PMOS's n-well (VOUT).
     - The core was redrawn (latch, NAND, tub on VIN, transfer PMOS in their own n-well behind
       a VSS guard), the faults were rebased, a gap-timed stage 2 was planted, and each NPN's
       collector is now its p-well's net.
     - ``signoff/pump_core.toml`` (DRC, LVS, faults); fault ``plate_gap_edge`` against row
       plate_window; ``tests/test_bipolar.py``.
   * - Y2
     - minor
     - ss_cold, VOUT 2.0 V: window 0.304 to 0.317 ns over four stages, and 0.305 to 0.313 ns
       over eight mismatch samples (sigma 2 ps), above the 0.3 ns goal.
     - The NAND's series pair went from 4 to 8 um and the second inverter's PMOS from 16 to
       20 um: 0.274 ns on the schematic, 0.318 ns extracted.
     - Row plate_window_goal; item plate_window_goal in ``signoff/pending``.
   * - Y3
     - minor
     - The DC operating point set DA low at tt and ff_cold and high at ss_cold and ss_hot, so
       benches started in a state that a VDD ramp never gives (every ramp gave DA high). The
       rest between skipped cycles holds one cap up and one down, not both up as comments in
       the skip bench, the stage-well bench and the skip_step row said.
     - The model bench starts each latch in its power-up state, and the comments describe the
       rest as the latches leave it.
     - Rows skip_step (the reviewer's own run gave -7.4 mV at ff_cold), startup and
       plate_both_low.
   * - Y4
     - minor
     - ``benches/phase_loads.spice`` still loaded PH1 and PH2 with the old input inverter, 29 %
       less gate width than the NOR inputs.
     - The NOR inputs and the phase lines' new extracted loads are modelled.
     - Rows of the ``gate`` and ``compclk`` benches.

The second reviewer found the order held in every case it ran: both plates never stood below
VDD/2 together at the four corners, over 16 mismatch samples, or with either phase first after
a VDD ramp (100 us, 1 us, 10 ns at ff_cold), except for 1.8 ns during the 10 ns ramp, before
any phase runs. A plate that is up dipped to 1.205 V at worst (ss_cold, 1.35 V), above the
NAND's trip. At VOUT 5.0 V and ss_cold the resting up node stood at most 0.11 V over its well.
At tt and 5.0 V the new stage gave 80.61 uA against 80.90 uA for the old one. Power-up at
ss_cold and the supply rows were not run by the reviewer, and CI covers the supply rows.
