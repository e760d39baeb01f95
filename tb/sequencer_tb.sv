// ----------------------------------------------------------------------------
// sequencer_tb.sv - self-checking sequencer bench around a loop model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_tb #(
    parameter real CLK_PERIOD_NS  = 1.0e9 / 33.0e6,
    parameter real VDD_V          = 1.5,
    parameter real VREF_V         = 1.0,
    parameter real DIVIDER_RATIO  = 5.0,
    parameter real OFFSET_V       = 2.0e-3,
    parameter real COMPARE_MIN_NS = 0.3,
    parameter real COMPARE_MAX_NS = 2.5,
    parameter real RUN_SAMPLE_NS  = 3.0,     // clkgen gate takes run and BELOW
    parameter real PHASE_DELAY_NS = 4.0,     // CLK to the first pump phase
    parameter real PUMP_CURRENT_A = 40.0e-6,
    parameter real LOAD_CURRENT_A = 10.0e-6,
    parameter real LOAD_CAP_F     = 20.0e-12,
    parameter real DISCHARGE_OHM  = 10.0e3,
    parameter real DIODE_DROP_V   = 0.6,
    parameter real STEP_NS        = 0.5,
    parameter real ENABLE_SKEW_NS = 12.0,    // en changes this long after CLK
    parameter real READY_VOUT_V   = 4.85
);

  localparam int READY_SAMPLES = 8;
  localparam int MESSAGES      = 5;         // printed failures per check

  // ==========================================================================
  // Design under test
  // ==========================================================================

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic en    = 1'b0;
  logic above = 1'b0;
  wire  run;
  wire  dis;
  wire  ready;

  sequencer dut (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .above(above),
      .run  (run),
      .dis  (dis),
      .ready(ready)
  );

  always #(CLK_PERIOD_NS / 2.0) clk = ~clk;

  // ==========================================================================
  // Checks
  // ==========================================================================

  typedef enum int {
    CHECK_REFERENCE,
    CHECK_READY_COUNT,
    CHECK_RESET_DIS,
    CHECK_ENTRY_GAP,
    CHECK_EXIT_GAP,
    CHECK_OVERLAP,
    CHECK_DISABLE,
    CHECK_PUMP_DIS,
    CHECK_READY_VOUT,
    CHECK_KINDS
  } check_t;

  int checks   = 0;
  int failures = 0;
  int kind_failures [CHECK_KINDS];

  task automatic check(input check_t kind, input logic ok, input string message);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      kind_failures[kind]++;
      if (kind_failures[kind] <= MESSAGES)
        $display("FAIL %s at %0.1f ns: %s", kind.name(), $realtime, message);
    end
  endtask

  // ==========================================================================
  // Comparator and clock generator gate
  // ==========================================================================

  typedef enum int {SOURCE_LOOP, SOURCE_LOW, SOURCE_HIGH, SOURCE_TOGGLE, SOURCE_RANDOM} source_t;

  source_t     source       = SOURCE_LOW;
  logic        toggle_state = 1'b0;
  logic [15:0] lfsr         = 16'hACE1;
  real         vout_v       = VDD_V - LOAD_CURRENT_A * DISCHARGE_OHM;
  logic        pumping      = 1'b0;
  int          decisions    = 0;

  function automatic logic next_decision();
    case (source)
      SOURCE_LOOP:   return (vout_v / DIVIDER_RATIO) > (VREF_V + OFFSET_V);
      SOURCE_HIGH:   return 1'b1;
      SOURCE_TOGGLE: begin
        toggle_state = !toggle_state;
        return toggle_state;
      end
      SOURCE_RANDOM: begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        return lfsr[0];
      end
      default:       return 1'b0;
    endcase
  endfunction

  // Five delays from the fastest to the slowest corner, so a pattern with a
  // period of two cycles meets each of them at both levels.
  function automatic real compare_delay_ns(input int index);
    return COMPARE_MIN_NS + (COMPARE_MAX_NS - COMPARE_MIN_NS) * (index % 5) / 4.0;
  endfunction

  always @(posedge clk) begin : comparator_gate
    logic decision;
    logic pump_cycle;

    decisions++;
    decision = next_decision();
    above <= #(compare_delay_ns(decisions)) decision;

    #(RUN_SAMPLE_NS);
    pump_cycle = (run === 1'b1) && !decision;
    #(PHASE_DELAY_NS - RUN_SAMPLE_NS);
    pumping = pump_cycle;
  end

  // ==========================================================================
  // Output node
  // ==========================================================================

  // The discharge PMOS is a resistor to VDD, and the switch's drain diode
  // clamps VOUT one drop below VDD.
  always #(STEP_NS) begin : output_node
    real current_a;

    current_a = -LOAD_CURRENT_A;
    if (pumping) current_a = current_a + PUMP_CURRENT_A;
    if (dis === 1'b1) current_a = current_a + (VDD_V - vout_v) / DISCHARGE_OHM;
    vout_v = vout_v + current_a * STEP_NS * 1.0e-9 / LOAD_CAP_F;
    if (vout_v < VDD_V - DIODE_DROP_V) vout_v = VDD_V - DIODE_DROP_V;

    if (pumping)
      check(CHECK_PUMP_DIS, dis === 1'b0, "pump clocked with the discharge switch on");
  end

  // ==========================================================================
  // Reference model
  // ==========================================================================

  typedef enum int {MODEL_OFF, MODEL_START, MODEL_RUN, MODEL_STOP} model_state_t;

  model_state_t model_state;
  int           model_stop_cycles;
  int           model_count;
  logic         model_en_meta;
  logic         model_en_sync;
  logic         model_above;
  logic         model_run;
  logic         model_dis;
  logic         model_ready;

  always @(negedge clk or negedge rst_n)
    if (!rst_n) model_above <= 1'b0;
    else        model_above <= above;

  always @(posedge clk or negedge rst_n) begin : model
    model_state_t next_state;
    int           next_count;

    if (!rst_n) begin
      model_state       <= MODEL_OFF;
      model_stop_cycles <= 0;
      model_count       <= 0;
      model_en_meta     <= 1'b0;
      model_en_sync     <= 1'b0;
      model_run         <= 1'b0;
      model_dis         <= 1'b1;
      model_ready       <= 1'b0;
    end else begin
      next_state = model_state;
      case (model_state)
        MODEL_OFF:   if (model_en_sync)          next_state = MODEL_START;
        MODEL_START:                             next_state = MODEL_RUN;
        MODEL_RUN:   if (!model_en_sync)         next_state = MODEL_STOP;
        MODEL_STOP:  if (model_stop_cycles == 1) next_state = MODEL_OFF;
      endcase

      if (model_state == MODEL_START || model_state == MODEL_RUN)
        next_count = model_count + ((model_above && model_count < READY_SAMPLES) ? 1 : 0);
      else
        next_count = 0;

      model_en_meta     <= en;
      model_en_sync     <= model_en_meta;
      model_state       <= next_state;
      model_stop_cycles <= (model_state == MODEL_STOP) ? model_stop_cycles + 1 : 0;
      model_count       <= next_count;
      model_run         <= (next_state == MODEL_RUN);
      model_dis         <= (next_state == MODEL_OFF);
      model_ready       <= (next_state == MODEL_RUN) && (next_count == READY_SAMPLES);
    end
  end

  // ==========================================================================
  // Monitor
  // ==========================================================================

  // The outputs are read at the falling edge, after the rising edge that
  // launched them has settled in the gate netlist too.
  logic monitoring     = 1'b0;
  logic previous_run   = 1'b0;
  logic previous_dis   = 1'b1;
  logic previous_ready = 1'b0;
  int   edge_count     = 0;
  int   enables        = 0;
  int   ready_rises    = 0;
  int   counted_ones   = 0;
  int   ones_at_edge   = 0;
  int   dis_fall_edge  = 0;
  int   run_fall_edge  = 0;
  int   en_fall_edge   = -1;
  logic previous_en    = 1'b0;

  always @(posedge clk) begin
    edge_count++;
    ones_at_edge = counted_ones;
    if (previous_en === 1'b1 && en === 1'b0) en_fall_edge = edge_count;
    previous_en = en;
  end

  always @(negedge clk) if (monitoring) begin
    check(CHECK_REFERENCE,
          run === model_run && dis === model_dis && ready === model_ready,
          $sformatf("run dis ready %b%b%b, model %b%b%b", run, dis, ready,
                    model_run, model_dis, model_ready));

    check(CHECK_READY_COUNT, ready === (run === 1'b1 && ones_at_edge >= READY_SAMPLES),
          $sformatf("ready %b with run %b after %0d counted above samples",
                    ready, run, ones_at_edge));

    check(CHECK_OVERLAP, !(run === 1'b1 && dis === 1'b1), "run and dis high together");

    // entry
    if (previous_dis === 1'b1 && dis === 1'b0) begin
      dis_fall_edge = edge_count;
      enables++;
    end
    if (previous_run === 1'b0 && run === 1'b1)
      check(CHECK_ENTRY_GAP, edge_count - dis_fall_edge >= 1 && dis === 1'b0,
            $sformatf("run rose %0d cycles after dis fell", edge_count - dis_fall_edge));

    // exit
    if (previous_run === 1'b1 && run === 1'b0) begin
      run_fall_edge = edge_count;
      check(CHECK_DISABLE,
            en_fall_edge >= 0 && edge_count - en_fall_edge >= 2 && edge_count - en_fall_edge <= 3
            && ready === 1'b0,
            $sformatf("run fell with ready %b, %0d edges after en was taken low", ready,
                      en_fall_edge < 0 ? -1 : edge_count - en_fall_edge));
    end
    if (previous_dis === 1'b0 && dis === 1'b1)
      check(CHECK_EXIT_GAP, run_fall_edge > dis_fall_edge && edge_count - run_fall_edge >= 1,
            $sformatf("dis rose %0d cycles after run fell", edge_count - run_fall_edge));

    if (previous_ready === 1'b0 && ready === 1'b1) begin
      ready_rises++;
      if (source == SOURCE_LOOP) begin
        check(CHECK_READY_VOUT, vout_v >= READY_VOUT_V,
              $sformatf("ready with VOUT at %0.3f V", vout_v));
        $display("ready at %0.1f ns with VOUT at %0.3f V", $realtime, vout_v);
      end
    end

    // count of above samples since dis fell
    if (dis !== 1'b0 || previous_dis === 1'b1) counted_ones = 0;
    if (dis === 1'b0 && above === 1'b1) counted_ones++;

    previous_run   = run;
    previous_dis   = dis;
    previous_ready = ready;
  end

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
  endtask

  task automatic set_enable(input logic value);
    @(posedge clk);
    #(ENABLE_SKEW_NS) en = value;
  endtask

  task automatic enable_for(input int cycles, input int settle);
    set_enable(1'b1);
    wait_cycles(cycles);
    set_enable(1'b0);
    wait_cycles(settle);
  endtask

  task automatic enable_pulse(input real offset_ns, input real width_ns);
    @(posedge clk);
    #(offset_ns) en = 1'b1;
    #(width_ns) en = 1'b0;
    wait_cycles(12);
  endtask

  // Pulses that end clear of the next edge are never seen. The others are
  // taken for one cycle, which gives one RUN cycle.
  real pulse_offsets [8] = '{3.0, 24.0, 10.0, 2.0, 28.0, 15.0, 1.5, 28.5};
  real pulse_widths  [8] = '{5.0, 10.0, 25.0, 27.0, 4.0, 14.0, 20.0, 3.0};

  initial begin
    // reset
    repeat (3) @(negedge clk)
      check(CHECK_RESET_DIS, dis === 1'b1 && run === 1'b0 && ready === 1'b0,
            $sformatf("run dis ready %b%b%b in reset", run, dis, ready));
    #(5.0) rst_n = 1'b1;
    monitoring = 1'b1;
    repeat (6) @(negedge clk)
      check(CHECK_RESET_DIS, dis === 1'b1 && run === 1'b0 && ready === 1'b0,
            $sformatf("run dis ready %b%b%b after reset, en low", run, dis, ready));

    // rise, regulation and exit with the loop
    source = SOURCE_LOOP;
    enable_for(150, 70);

    // above always high
    source = SOURCE_HIGH;
    enable_for(20, 6);

    // above toggling every cycle, both phases
    for (int phase = 0; phase < 2; phase++) begin
      source       = SOURCE_TOGGLE;
      toggle_state = phase[0];
      enable_for(30, 6);
    end

    // above with gaps
    source = SOURCE_RANDOM;
    repeat (3) enable_for(40, 6);

    // enable dropped before and around the eighth sample
    source = SOURCE_HIGH;
    for (int hold = 1; hold <= 12; hold++) enable_for(hold, 6);

    // enable dropped mid-rise with the loop
    source = SOURCE_LOOP;
    set_enable(1'b1);
    wait_cycles(40);
    $display("en dropped at %0.1f ns with VOUT at %0.3f V", $realtime, vout_v);
    set_enable(1'b0);
    wait_cycles(70);

    // enable back during STOP
    source = SOURCE_HIGH;
    for (int gap = 1; gap <= 6; gap++) begin
      enable_for(14, gap);
      enable_for(14, 6);
    end

    // enable pulses shorter than a cycle
    source = SOURCE_LOW;
    for (int i = 0; i < 8; i++) enable_pulse(pulse_offsets[i], pulse_widths[i]);

    for (check_t kind = CHECK_REFERENCE; kind < CHECK_KINDS; kind = kind.next())
      if (kind_failures[kind] > 0)
        $display("%s: %0d failed", kind.name(), kind_failures[kind]);
    $display("%0d starts, ready rose %0d times", enables, ready_rises);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
