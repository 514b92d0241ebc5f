// =============================================================================
// tb_dc.sv  DC input testbench writing the model bitstream
// =============================================================================

`timescale 1ns/1ps

module tb_dc;

  localparam real HALF_NS = 97.65625;

  logic       clk;
  real        vin;
  logic       bs;

  bhiloop_model dut (
    .clk  (clk),
    .cal  (1'b0),
    .trim (6'd32),
    .vin  (vin),
    .bs   (bs)
  );

  // ---------------------------------------------------------------------------
  // Run settings
  // ---------------------------------------------------------------------------
  integer         clocks, file;
  reg [8*256-1:0] out;

  initial begin
    if (!$value$plusargs("dc_v=%f", vin))   $fatal(1, "tb_dc: no +dc_v=");
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "tb_dc: no +clocks=");
    if (!$value$plusargs("out=%s", out))    $fatal(1, "tb_dc: no +out=PATH");
    if (clocks < 1)                         $fatal(1, "tb_dc: bad +clocks=");
    file = $fopen(out, "w");
    if (file == 0)                          $fatal(1, "tb_dc: cannot open %0s", out);
  end

  // ---------------------------------------------------------------------------
  // Clock and bit capture
  // ---------------------------------------------------------------------------
  // Edges are placed from their absolute times, as a half period of
  // 97.65625 ns rounds to the 1 ps step. The decision of rising edge n is
  // written at the falling edge after it, as the circuit's bench samples it
  // in phase 2.
  initial begin
    clk = 1'b0;
    for (longint number = 1; ; number++) begin
      #(number * HALF_NS - $realtime);
      clk = ~clk;
    end
  end

  integer written = 0;

  always @(negedge clk) begin
    $fdisplay(file, "%b", bs);
    written++;
    if (written == clocks) begin
      $fclose(file);
      $finish;
    end
  end

endmodule
