// =============================================================================
// bench_clock.sv  5.12 MHz testbench clock without drift
// =============================================================================

`timescale 1ns/1ps

module bench_clock (
  output logic clk
);

  localparam real HALF_NS = 97.65625;

  // Each edge is placed from its absolute time, because a half period of
  // 97.65625 ns rounds to the 1 ps step and would otherwise drift.
  initial begin
    clk = 1'b0;
    for (longint number = 1; ; number++) begin
      #(number * HALF_NS - $realtime);
      clk = ~clk;
    end
  end

endmodule
