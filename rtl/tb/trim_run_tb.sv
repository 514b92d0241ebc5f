// =============================================================================
// trim_run_tb.sv  Trim search on the model, inputs shorted
// =============================================================================

`timescale 1ns/1ps

module trim_run_tb;

  localparam integer WINDOW_CLOCKS = 16384;
  localparam integer STEP_CLOCKS   = 16400;
  localparam integer RESET_CLOCKS  = 4;
  localparam integer LIMIT_CLOCKS  = 200000;

  logic       clk;
  logic       rst_n = 1'b0;
  logic       ready = 1'b1;
  logic       bs, cal, done;
  logic [5:0] trim;

  bhiloop_model model (
    .clk  (clk),
    .cal  (cal),
    .trim (trim),
    .vin  (0.0),
    .bs   (bs)
  );

  trim_search dut (.*);

  // ---------------------------------------------------------------------------
  // Clock and reset
  // ---------------------------------------------------------------------------
  bench_clock clock (.clk(clk));

  initial begin
    repeat (RESET_CLOCKS) @(negedge clk);
    rst_n = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Ones in the last window
  // ---------------------------------------------------------------------------
  // The sample taken at an edge is the decision the controller registers on
  // it, so the sum before an edge is the count of a window ending there.
  logic   history [0:WINDOW_CLOCKS-1];
  integer slot   = 0;
  integer ones   = 0;
  integer ending = 0;
  integer clocks = 0;

  initial
    for (int i = 0; i < WINDOW_CLOCKS; i++)
      history[i] = 1'b0;

  always @(posedge clk) begin
    if (bs !== 1'b0 && bs !== 1'b1)
      $fatal(1, "trim_run_tb: bs unknown at clock %0d", clocks);
    ending        = ones;
    ones          = ones + bs - history[slot];
    history[slot] = bs;
    slot          = (slot + 1) % WINDOW_CLOCKS;
    clocks        = clocks + 1;
  end

  // ---------------------------------------------------------------------------
  // Windows
  // ---------------------------------------------------------------------------
  // Only the first window's end shows as a code change in every search. The
  // others end every 16400 clocks after it, and the last one on the clock
  // before done rises.
  logic [5:0] code       = 6'd32;
  integer     first_end  = -1;
  integer     last_end   = -1;
  integer     windows    = 0;

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      if (^{cal, done} === 1'bx || ^trim === 1'bx)
        $fatal(1, "trim_run_tb: unknown output at clock %0d", clocks);

      if (first_end < 0 && trim !== code)
        first_end = clocks;
      if (first_end >= 0 && !done && (clocks - first_end) % STEP_CLOCKS == 0) begin
        $display("window %0d code %0d count %0d", windows + 1, code, ending);
        windows  = windows + 1;
        last_end = clocks;
      end
      code = trim;

      if (done) begin
        if (last_end != clocks - 1)
          $fatal(1, "trim_run_tb: done at clock %0d, not one after a window end (%0d)", clocks, last_end);
        if (cal !== 1'b0)
          $fatal(1, "trim_run_tb: cal still high with done");
        $display("search_clocks = %0d", clocks);
        $display("trim_code = %0d", trim);
        $finish(0);
      end
    end

    if (clocks > LIMIT_CLOCKS)
      $fatal(1, "trim_run_tb: no done in %0d clocks", LIMIT_CLOCKS);
  end

endmodule
