// ----------------------------------------------------------------------------
// logic_broken.sv - sequencer that does not compile
// ----------------------------------------------------------------------------
module sequencer (
    input  logic clk,
    output logic run
);
  assign run = clk
endmodule
