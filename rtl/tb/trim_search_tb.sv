// =============================================================================
// trim_search_tb.sv  Self-checking trim search on the model
// =============================================================================

`timescale 1ns/1ps

// =============================================================================
// Checker of one controller
// =============================================================================
module trim_search_check #(
  parameter int SETTLE_CLOCKS = 256,
  parameter int WINDOW_CLOCKS = 16384,
  parameter int GAP_CLOCKS    = 16,
  parameter int HOLD_CLOCKS   = 512
) (
  input logic       clk,
  input logic       rst_n,
  input logic       ready,
  input logic       bs,
  input logic       cal,
  input logic [5:0] trim,
  input logic       done
);

  // The bs register makes the bit taken on the last gap edge the first one
  // that a window counts.
  localparam int SYNC_CLOCKS  = 2;
  localparam int HALF         = WINDOW_CLOCKS / 2;
  localparam int STEP         = GAP_CLOCKS + WINDOW_CLOCKS;
  localparam int FIRST_SAMPLE = SYNC_CLOCKS + SETTLE_CLOCKS + GAP_CLOCKS - 1;
  localparam int LATE_CLOCKS  = 3 * STEP;

  // check kinds, each counted once
  localparam int UNKNOWN = 0;
  localparam int CAL     = 1;
  localparam int DONE    = 2;
  localparam int CODE    = 3;
  localparam int STARTUP = 4;
  localparam int WRAP    = 5;
  localparam int HOLD    = 6;
  localparam int LENGTH  = 7;
  localparam int KINDS   = 8;

  logic [KINDS-1:0] failed   = '0;
  integer           failures = 0;
  logic             finished = 1'b0;
  logic             armed    = 1'b0;
  string            scope;

  initial scope = $sformatf("%m");

  // ---------------------------------------------------------------------------
  // Reference search
  // ---------------------------------------------------------------------------
  // k counts the edges from the first one that sees ready high. The DUT sees
  // ready through two flops, so a drop takes effect on the third low edge and
  // the reference keeps its schedule until then.
  integer     k          = -1;
  integer     low_edges  = SYNC_CLOCKS + 1;
  integer     window     = 0;
  integer     windows    = 8;
  integer     count      = 0;
  integer     found_span = 0;
  integer     done_edge  = -1;
  integer     counts [0:7];
  logic [5:0] trials [0:7];
  logic [5:0] code       = 6'd32;
  logic [5:0] mask       = 6'b100000;
  integer     start;

  function automatic integer distance(input integer ones);
    return (ones > HALF) ? ones - HALF : HALF - ones;
  endfunction

  always @(posedge clk) begin
    if (rst_n !== 1'b1)
      armed = 1'b1;
    low_edges = (ready === 1'b1) ? 0 : low_edges + 1;

    if (low_edges > SYNC_CLOCKS) begin
      k          = -1;
      window     = 0;
      windows    = 8;
      count      = 0;
      done_edge  = -1;
      code       = 6'd32;
      mask       = 6'b100000;
    end else begin
      k = k + 1;
      if (window < windows) begin
        start = FIRST_SAMPLE + STEP * window;
        if (k >= start && k < start + WINDOW_CLOCKS && bs === 1'b1)
          count = count + 1;

        if (k == start + WINDOW_CLOCKS) begin
          counts[window] = count;
          trials[window] = code;

          // successive approximation
          if (window < 6) begin
            if (count > HALF)
              code = code & ~mask;
            code = code | (mask >> 1);
            mask = mask >> 1;
            if (window == 5 && code == 6'd63)
              windows = 6;

          // rounding, lower code on a tie
          end else if (window == 6) begin
            found_span = distance(count);
            code       = code + 1'b1;
          end else if (distance(count) >= found_span) begin
            code = code - 1'b1;
          end

          window = window + 1;
          count  = 0;
          if (window == windows)
            done_edge = k + 1;
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Output checks, half a clock after each edge
  // ---------------------------------------------------------------------------
  logic [5:0] last_trim     = 6'd32;
  integer     dut_done_edge = -1;
  logic       done_expected;

  task automatic fail(input integer kind, input string message);
    if (!failed[kind]) begin
      failed[kind] = 1'b1;
      failures     = failures + 1;
      $display("check failed  %0s  edge %0d after ready  %0s", scope, k, message);
    end
  endtask

  always @(negedge clk) begin
    if (armed && !finished) begin

      // unknown bits
      if (cal !== 1'b0 && cal !== 1'b1)
        fail(UNKNOWN, "cal unknown");
      if (done !== 1'b0 && done !== 1'b1)
        fail(UNKNOWN, "done unknown");
      // The bit loop runs only when the reduction flags an unknown bit,
      // because on every clock it doubled the run time.
      if (^trim === 1'bx)
        for (int i = 0; i < 6; i++)
          if (trim[i] !== 1'b0 && trim[i] !== 1'b1)
            fail(UNKNOWN, $sformatf("trim[%0d] unknown", i));

      // against the reference
      done_expected = done_edge >= 0 && k >= done_edge;
      if (trim !== code)
        fail(CODE, $sformatf("trim %0d, reference %0d", trim, code));
      if (done !== done_expected)
        fail(DONE, $sformatf("done %b, reference %b", done, done_expected));
      if (cal !== !done_expected)
        fail(CAL, $sformatf("cal %b, reference %b", cal, !done_expected));

      // code changes
      if (trim !== last_trim) begin
        if ((last_trim == 6'd63 && trim == 6'd0) || (last_trim == 6'd0 && trim == 6'd63))
          fail(WRAP, $sformatf("trim stepped from %0d to %0d", last_trim, trim));
        if (low_edges > SYNC_CLOCKS + 1 || (low_edges <= SYNC_CLOCKS && k < SYNC_CLOCKS + SETTLE_CLOCKS))
          fail(STARTUP, $sformatf("trim moved to %0d within the start-up clocks", trim));
        if (dut_done_edge >= 0)
          fail(HOLD, $sformatf("trim moved to %0d after done", trim));
      end
      last_trim = trim;

      // end of the search
      if (low_edges > SYNC_CLOCKS)
        dut_done_edge = -1;
      else if (done === 1'b1 && dut_done_edge < 0)
        dut_done_edge = k;

      if (dut_done_edge >= 0 && k >= dut_done_edge + HOLD_CLOCKS) begin
        if (dut_done_edge != done_edge)
          fail(LENGTH, $sformatf("done rose %0d edges after ready, reference %0d", dut_done_edge, done_edge));
        finished = 1'b1;
      end else if (done_edge >= 0 && dut_done_edge < 0 && k > done_edge + LATE_CLOCKS) begin
        fail(LENGTH, $sformatf("no done by edge %0d after ready, reference %0d", k, done_edge));
        finished = 1'b1;
      end
    end
  end

endmodule

// =============================================================================
// Testbench
// =============================================================================
module trim_search_tb;

  localparam real    HALF_NS       = 97.65625;
  localparam real    RANGE_V       = 15e-3;
  localparam real    COUNT_ERROR_V = 0.08e-3;
  localparam integer RESET_CLOCKS  = 4;
  localparam integer BEFORE_READY  = 100;
  localparam integer STUCK_CLOCKS  = 255;
  localparam integer DROP_EDGE     = 20000;
  localparam integer DROP_CLOCKS   = 50;
  localparam integer LIMIT_CLOCKS  = 300000;
  localparam integer WINDOW_CLOCKS = 16384;

  logic       clk;
  logic       clk_twin;
  logic       rst_n       = 1'b0;
  logic       ready       = 1'b0;
  logic       twin_on     = 1'b0;
  logic       stuck_on    = 1'b0;
  logic       stuck_level = 1'b0;
  logic       stuck_all   = 1'b0;
  logic       last_63     = 1'b0;
  logic       drop_on     = 1'b0;

  logic       bs_model, bs_main, cal_main, done_main;
  logic       bs_twin, cal_twin, done_twin;
  logic [5:0] trim_main, trim_twin;

  // ---------------------------------------------------------------------------
  // Loop and controller
  // ---------------------------------------------------------------------------
  bhiloop_model model (
    .clk  (clk),
    .cal  (cal_main),
    .trim (trim_main),
    .vin  (0.0),
    .bs   (bs_model)
  );

  assign bs_main = stuck_on ? stuck_level : bs_model;

  trim_search dut (
    .clk   (clk),
    .rst_n (rst_n),
    .ready (ready),
    .bs    (bs_main),
    .cal   (cal_main),
    .trim  (trim_main),
    .done  (done_main)
  );

  trim_search_check check (
    .clk   (clk),
    .rst_n (rst_n),
    .ready (ready),
    .bs    (bs_main),
    .cal   (cal_main),
    .trim  (trim_main),
    .done  (done_main)
  );

  // ---------------------------------------------------------------------------
  // Twin with a clean bitstream
  // ---------------------------------------------------------------------------
  // The twin's model reads the same file and seed, so it follows the main one
  // bit for bit as long as both controllers drive the same cal and trim. It is
  // clocked only in the cases with bs stuck during start-up.
  assign clk_twin = clk & twin_on;

  bhiloop_model model_twin (
    .clk  (clk_twin),
    .cal  (cal_twin),
    .trim (trim_twin),
    .vin  (0.0),
    .bs   (bs_twin)
  );

  trim_search dut_twin (
    .clk   (clk_twin),
    .rst_n (rst_n),
    .ready (ready),
    .bs    (bs_twin),
    .cal   (cal_twin),
    .trim  (trim_twin),
    .done  (done_twin)
  );

  trim_search_check check_twin (
    .clk   (clk_twin),
    .rst_n (rst_n),
    .ready (ready),
    .bs    (bs_twin),
    .cal   (cal_twin),
    .trim  (trim_twin),
    .done  (done_twin)
  );

  // ---------------------------------------------------------------------------
  // Clock
  // ---------------------------------------------------------------------------
  bench_clock clock (.clk(clk));

  // ---------------------------------------------------------------------------
  // Case
  // ---------------------------------------------------------------------------
  // vectors, not strings: Icarus compares string variables wrongly in case items
  reg [8*32-1:0] case_name, scenario;

  initial begin
    if (!$value$plusargs("case=%s", case_name))    $fatal(1, "trim_search_tb: no +case=NAME");
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "trim_search_tb: no +scenario=NAME");
    if (scenario == "normal") begin
    end else if (scenario == "last_trial_63") begin
      last_63 = 1'b1;
    end else if (scenario == "stuck_high") begin
      twin_on     = 1'b1;
      stuck_on    = 1'b1;
      stuck_level = 1'b1;
    end else if (scenario == "stuck_low") begin
      twin_on     = 1'b1;
      stuck_on    = 1'b1;
      stuck_level = 1'b0;
    end else if (scenario == "stuck_high_all") begin
      stuck_on    = 1'b1;
      stuck_level = 1'b1;
      stuck_all   = 1'b1;
    end else if (scenario == "ready_drop") begin
      drop_on = 1'b1;
    end else begin
      $fatal(1, "trim_search_tb: unknown scenario %0s", scenario);
    end
  end

  // ---------------------------------------------------------------------------
  // Reset, ready, stuck bitstream, ready drop
  // ---------------------------------------------------------------------------
  // ready and its drop are placed 20 ns after a falling edge, with no timing
  // to the clock the synchroniser would care about.
  initial begin
    repeat (RESET_CLOCKS) @(negedge clk);
    rst_n = 1'b1;
    repeat (BEFORE_READY) @(negedge clk);
    #20 ready = 1'b1;

    if (stuck_on && !stuck_all) begin
      repeat (STUCK_CLOCKS) @(posedge clk);
      @(negedge clk);
      stuck_on = 1'b0;
    end

    if (drop_on) begin
      repeat (DROP_EDGE) @(posedge clk);
      @(negedge clk);
      #20 ready = 1'b0;
      repeat (DROP_CLOCKS) @(negedge clk);
      #20 ready = 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Twin comparison
  // ---------------------------------------------------------------------------
  logic twin_failed = 1'b0;

  always @(negedge clk)
    if (twin_on && check.armed && !twin_failed &&
        {cal_main, trim_main, done_main} !== {cal_twin, trim_twin, done_twin}) begin
      twin_failed = 1'b1;
      $display("check failed  stuck bitstream  edge %0d after ready  cal %b trim %0d done %b, clean twin cal %b trim %0d done %b",
               check.k, cal_main, trim_main, done_main, cal_twin, trim_twin, done_twin);
    end

  // ---------------------------------------------------------------------------
  // Result
  // ---------------------------------------------------------------------------
  integer failures;
  real    residual_v;
  logic   result_failed;

  initial begin
    #1;
    wait (check.finished && (!twin_on || check_twin.finished));
    #1;

    // residual inside the range, end code outside it
    residual_v    = model.offset + ($itor(trim_main) - 32.0) * model.trim_step;
    result_failed = 1'b0;
    if (stuck_all) begin
      // Every window counts all its clocks as ones, which reads as the
      // largest positive offset, so every trial bit is dropped.
      if (trim_main !== 6'd0) begin
        result_failed = 1'b1;
        $display("check failed  end code %0d with bs stuck high, not 0", trim_main);
      end
      for (int w = 0; w < check.windows; w++)
        if (check.counts[w] != WINDOW_CLOCKS && !result_failed) begin
          result_failed = 1'b1;
          $display("check failed  window %0d count %0d with bs stuck high, not %0d",
                   w, check.counts[w], WINDOW_CLOCKS);
        end
    end else if (model.offset > RANGE_V || model.offset < -RANGE_V) begin
      if (trim_main !== (model.offset > 0.0 ? 6'd0 : 6'd63)) begin
        result_failed = 1'b1;
        $display("check failed  end code %0d beyond the trim range", trim_main);
      end
    end else if (residual_v > 0.5 * model.trim_step + COUNT_ERROR_V ||
                 residual_v < -(0.5 * model.trim_step + COUNT_ERROR_V)) begin
      result_failed = 1'b1;
      $display("check failed  residual %.4f mV above %.4f mV", residual_v * 1e3,
               (0.5 * model.trim_step + COUNT_ERROR_V) * 1e3);
    end

    // The case must end the successive approximation with a rejected trial
    // at code 63, where the trial code (63) and the decided code (62) differ.
    if (last_63 && (check.windows < 6 || check.trials[5] !== 6'd63 || check.counts[5] <= WINDOW_CLOCKS / 2)) begin
      result_failed = 1'b1;
      $display("check failed  last trial at code %0d count %0d, not a rejected trial at code 63",
               check.trials[5], check.counts[5]);
    end

    // same counts with and without the stuck bitstream
    if (twin_on && !twin_failed)
      for (int w = 0; w < check.windows; w++)
        if (check.counts[w] != check_twin.counts[w] && !twin_failed) begin
          twin_failed = 1'b1;
          $display("check failed  stuck bitstream  window %0d count %0d, clean twin %0d",
                   w, check.counts[w], check_twin.counts[w]);
        end

    failures = check.failures + (twin_on ? check_twin.failures : 0) + twin_failed + result_failed;

    $write("# windows, trial code:count");
    for (int w = 0; w < check.windows; w++)
      $write(" %0d:%0d", check.trials[w], check.counts[w]);
    $write("\n");
    $display("case %-12s %-14s offset_mv %8.3f  code %2d  residual_mv %7.3f  clocks %6d  %0s",
             case_name, scenario, model.offset * 1e3, trim_main, residual_v * 1e3,
             check.dut_done_edge, failures == 0 ? "pass" : "FAIL");
    $display("bench_failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #(LIMIT_CLOCKS * 2.0 * HALF_NS);
    $fatal(1, "trim_search_tb: case %0s not finished in %0d clocks", case_name, LIMIT_CLOCKS);
  end

endmodule
