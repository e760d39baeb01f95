// ----------------------------------------------------------------------------
// reset_tb.sv - sequencer outputs known after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb #(
    parameter real CLK_PERIOD_NS = 1.0e9 / 33.0e6,
    parameter real SETTLE_NS     = 5.0       // reset and clock to output in the gate netlist
);

  // ==========================================================================
  // Design under test
  // ==========================================================================

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic en    = 1'bx;
  logic above = 1'bx;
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

  logic clock_running = 1'b0;

  // clock levels held through the reset cases
  logic held_clock [2] = '{1'b1, 1'bx};

  always #(CLK_PERIOD_NS / 2.0) if (clock_running) clk = ~clk;

  // ==========================================================================
  // Unknown outputs
  // ==========================================================================

  // Each output counts once for each case in which it is ever unknown.
  string      case_name;
  logic [2:0] unknown_seen;
  int         samples         = 0;
  int         unknown_outputs = 0;

  task automatic sample_outputs();
    logic [2:0] unknown;

    unknown = {$isunknown(ready), $isunknown(dis), $isunknown(run)};
    samples++;
    for (int i = 0; i < 3; i++)
      if (unknown[i] && !unknown_seen[i]) begin
        unknown_seen[i] = 1'b1;
        unknown_outputs++;
        $display("UNKNOWN %s in case '%s' at %0.1f ns (run dis ready %b%b%b)",
                 i == 0 ? "run" : i == 1 ? "dis" : "ready", case_name, $realtime,
                 run, dis, ready);
      end
  endtask

  task automatic begin_case(input string name);
    case_name    = name;
    unknown_seen = 3'b000;
  endtask

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  task automatic sample_cycles(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #(SETTLE_NS) sample_outputs();
      @(negedge clk);
      sample_outputs();
    end
  endtask

  // Every flop goes unknown, as at power-up, from an unknown enable clocked
  // in with reset released.
  task automatic scramble();
    rst_n = 1'b1;
    en    = 1'bx;
    above = 1'bx;
    repeat (4) @(posedge clk);
  endtask

  task automatic assert_reset();
    #(CLK_PERIOD_NS / 4.0) rst_n = 1'b0;
    repeat (4) #(SETTLE_NS) sample_outputs();
  endtask

  task automatic release_reset(input logic enable);
    #(SETTLE_NS) rst_n = 1'b1;
    en = enable;
    #(SETTLE_NS) sample_outputs();
  endtask

  // The comparator has not resolved before its first clock, so above stays
  // unknown for one cycle after release.
  task automatic run_supply();
    sample_cycles(1);
    above = 1'b0;
    sample_cycles(8);

    en    = 1'b1;
    above = 1'b1;
    sample_cycles(20);
    en = 1'b0;
    sample_cycles(8);
  endtask

  task automatic hold_clock(input logic level);
    @(negedge clk);
    clock_running = 1'b0;
    clk           = level;
  endtask

  task automatic restart_clock();
    #(CLK_PERIOD_NS / 2.0);
    clk           = 1'b0;
    clock_running = 1'b1;
  endtask

  initial begin
    // power-up, clock not started
    begin_case("power-up");
    rst_n = 1'b0;
    repeat (4) #(SETTLE_NS) sample_outputs();
    restart_clock();
    sample_cycles(2);
    release_reset(1'b0);
    run_supply();

    // clock running, en and above unknown
    begin_case("clock running");
    scramble();
    assert_reset();
    sample_cycles(4);
    release_reset(1'b0);
    run_supply();

    // clock stopped low, released before it starts
    begin_case("clock held low");
    scramble();
    hold_clock(1'b0);
    assert_reset();
    #(CLK_PERIOD_NS) sample_outputs();
    release_reset(1'b0);
    restart_clock();
    run_supply();

    // clock stopped high, then unknown until its source starts
    foreach (held_clock[i]) begin
      begin_case(held_clock[i] === 1'bx ? "clock unknown" : "clock held high");
      scramble();
      hold_clock(held_clock[i]);
      assert_reset();
      #(CLK_PERIOD_NS) sample_outputs();
      restart_clock();
      sample_cycles(2);
      release_reset(1'b0);
      run_supply();
    end

    // enable already high at power-up
    begin_case("enable high through reset");
    scramble();
    en    = 1'b1;
    above = 1'bx;
    assert_reset();
    sample_cycles(4);
    release_reset(1'b1);
    run_supply();

    // reset while the supply runs, en held high
    begin_case("reset in RUN");
    en    = 1'b1;
    above = 1'b1;
    repeat (16) @(posedge clk);
    if (ready !== 1'b1) $display("case '%s': ready low before reset", case_name);
    assert_reset();
    sample_cycles(4);
    release_reset(1'b1);
    run_supply();

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
