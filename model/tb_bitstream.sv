// =============================================================================
// tb_bitstream.sv  Sine or DC input, model bitstream to a file
// =============================================================================

`timescale 1ns/1ps

module tb_bitstream;

  localparam real FS_HZ   = 5.12e6;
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
  real            dc_v, amplitude_v, tone_hz;
  integer         clocks, skip, file;
  reg [8*256-1:0] out;

  initial begin
    if (!$value$plusargs("dc_v=%f", dc_v))               $fatal(1, "tb_bitstream: no +dc_v=");
    if (!$value$plusargs("amplitude_v=%f", amplitude_v)) $fatal(1, "tb_bitstream: no +amplitude_v=");
    if (!$value$plusargs("tone_hz=%f", tone_hz))         $fatal(1, "tb_bitstream: no +tone_hz=");
    if (!$value$plusargs("clocks=%d", clocks))           $fatal(1, "tb_bitstream: no +clocks=");
    if (!$value$plusargs("skip=%d", skip))               $fatal(1, "tb_bitstream: no +skip=");
    if (!$value$plusargs("out=%s", out))                 $fatal(1, "tb_bitstream: no +out=PATH");
    if (clocks < 1 || skip < 0)                          $fatal(1, "tb_bitstream: bad +clocks= or +skip=");
    file = $fopen(out, "w");
    if (file == 0)                                       $fatal(1, "tb_bitstream: cannot open %0s", out);
    vin = dc_v;
  end

  // ---------------------------------------------------------------------------
  // Clock
  // ---------------------------------------------------------------------------
  bench_clock clock (.clk(clk));

  // ---------------------------------------------------------------------------
  // Input and bit capture
  // ---------------------------------------------------------------------------
  // Rising edge n samples vin = dc + A*sin(2*pi*f*n/fs). The next value is set
  // 1 ns after the falling edge, away from either edge of the model, and the
  // decision of rising edge n is written at the falling edge after it, where
  // the circuit's bench samples bs in phase 2.
  longint n       = 0;
  longint written = 0;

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
    #1 vin = dc_v + amplitude_v * $sin(2.0 * PI * tone_hz * n / FS_HZ);
  end

endmodule
