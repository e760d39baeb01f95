// ----------------------------------------------------------------------------
// sequencer.sv - enable, start, run and stop of the supply
// ----------------------------------------------------------------------------

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic above,
    output logic run,
    output logic dis,
    output logic ready
);

  typedef enum logic [1:0] {
    OFF   = 2'd0,
    START = 2'd1,
    RUN   = 2'd2,
    STOP  = 2'd3
  } state_t;

  localparam logic [3:0] READY_COUNT = 4'd8;

  state_t     state;
  state_t     state_next;
  logic       stop_done;    // second STOP cycle
  logic       en_meta;
  logic       en_sync;
  logic       above_sample;
  logic [3:0] count;
  logic [3:0] count_next;
  logic       counting;

  // ==========================================================================
  // Input registers
  // ==========================================================================

  // enable synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // The comparator resolves while clk is high, so above is taken on the
  // falling edge and is half a cycle old when the count uses it.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) above_sample <= 1'b0;
    else        above_sample <= above;
  end

  // ==========================================================================
  // State machine
  // ==========================================================================

  always_comb begin
    state_next = state;
    case (state)
      OFF:     if (en_sync)   state_next = START;
      START:                  state_next = RUN;
      RUN:     if (!en_sync)  state_next = STOP;
      STOP:    if (stop_done) state_next = OFF;
      default:                state_next = OFF;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= OFF;
      stop_done <= 1'b0;
    end else begin
      state     <= state_next;
      stop_done <= (state == STOP) && !stop_done;
    end
  end

  // ==========================================================================
  // Ready count
  // ==========================================================================

  // counts from START on and holds at READY_COUNT
  assign counting = (state == START) || (state == RUN);

  always_comb begin
    if (!counting)
      count_next = 4'd0;
    else if (above_sample && (count != READY_COUNT))
      count_next = count + 4'd1;
    else
      count_next = count;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= 4'd0;
    else        count <= count_next;
  end

  // ==========================================================================
  // Outputs
  // ==========================================================================

  // Outputs come straight from flops decoded from the next state, so the
  // clock generator sees run one clock-to-Q after the edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run   <= 1'b0;
      dis   <= 1'b1;
      ready <= 1'b0;
    end else begin
      run   <= (state_next == RUN);
      dis   <= (state_next == OFF);
      ready <= (state_next == RUN) && (count_next == READY_COUNT);
    end
  end

endmodule
