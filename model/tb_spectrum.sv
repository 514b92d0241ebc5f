// =============================================================================
// tb_spectrum.sv  Sine testbench writing the model bitstream
// =============================================================================

`timescale 1ns/1ps

module tb_spectrum;

  localparam real FS_HZ   = 5.12e6;
  localparam real HALF_NS = 97.65625;
  localparam real PI      = 3.14159265358979323846;

  logic       clk;
  logic       cal  = 1'b0;
  logic [5:0] trim = 6'd32;
  real        vin;
  logic       bs;

  bhiloop_model dut (
    .clk  (clk),
    .cal  (cal),
    .trim (trim),
    .vin  (vin),
    .bs   (bs)
  );

  // ---------------------------------------------------------------------------
  // Run settings
  // ---------------------------------------------------------------------------
  real            amplitude_v, tone_hz;
  integer         clocks, skip, file;
  reg [8*256-1:0] out;

  initial begin
    if (!$value$plusargs("amplitude_v=%f", amplitude_v)) $fatal(1, "tb_spectrum: no +amplitude_v=");
    if (!$value$plusargs("tone_hz=%f", tone_hz))         $fatal(1, "tb_spectrum: no +tone_hz=");
    if (!$value$plusargs("clocks=%d", clocks))           $fatal(1, "tb_spectrum: no +clocks=");
    if (!$value$plusargs("skip=%d", skip))               $fatal(1, "tb_spectrum: no +skip=");
    if (!$value$plusargs("out=%s", out))                 $fatal(1, "tb_spectrum: no +out=PATH");
    if (clocks < 1 || skip < 0)                          $fatal(1, "tb_spectrum: bad +clocks= or +skip=");
    file = $fopen(out, "w");
    if (file == 0)                                       $fatal(1, "tb_spectrum: cannot open %0s", out);
  end

  // ---------------------------------------------------------------------------
  // Clock
  // ---------------------------------------------------------------------------
  // Each edge is placed from its absolute time, because a half period of
  // 97.65625 ns rounds to the 1 ps step and would otherwise drift.
  initial begin
    clk = 1'b0;
    for (longint number = 1; ; number++) begin
      #(number * HALF_NS - $realtime);
      clk = ~clk;
    end
  end

  // ---------------------------------------------------------------------------
  // Input sine and bit capture
  // ---------------------------------------------------------------------------
  // Rising edge n samples vin = A*sin(2*pi*f*n/fs). The next value is set 1 ns
  // after the falling edge, away from either edge of the model.
  longint n       = 0;
  longint written = 0;

  initial vin = 0.0;

  always @(negedge clk) begin
    if (n >= skip) begin
      $fdisplay(file, "%b", bs);
      written++;
      if (written == clocks) begin
        $fclose(file);
        $finish;
      end
    end

    n++;
    #1 vin = amplitude_v * $sin(2.0 * PI * tone_hz * n / FS_HZ);
  end

endmodule
