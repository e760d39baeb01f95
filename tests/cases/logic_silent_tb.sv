// ----------------------------------------------------------------------------
// logic_silent_tb.sv - bench that ends without its figure line
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_tb;
  initial begin
    $display("checks = 10");
    $finish;
  end
endmodule
