// =============================================================================
// trim_reset_tb.sv  Outputs of the trim search in reset and after it
// =============================================================================

`timescale 1ns/1ps

module trim_reset_tb;

  localparam integer MIN_SAMPLES    = 1000;

  // Edges after a release of rst_n: two in the reset synchroniser, two in the
  // ready synchroniser, the start-up clocks, the uncounted clocks and the
  // first window, whose last edge sets the first new code.
  localparam integer RELEASE_EDGES  = 2;
  localparam integer SYNC_EDGES     = 2;
  localparam integer SETTLE_CLOCKS  = 256;
  localparam integer GAP_CLOCKS     = 16;
  localparam integer WINDOW_CLOCKS  = 16384;
  localparam integer FIRST_CHANGE   = RELEASE_EDGES + SYNC_EDGES + SETTLE_CLOCKS + GAP_CLOCKS + WINDOW_CLOCKS;
  localparam integer SHOWN_ERRORS   = 10;

  logic       clk;
  logic       rst_n = 1'bx;
  logic       ready = 1'bx;
  logic       bs    = 1'bx;
  logic       cal, done;
  logic [5:0] trim;

  trim_search dut (.*);

  // ---------------------------------------------------------------------------
  // Clock
  // ---------------------------------------------------------------------------
  bench_clock clock (.clk(clk));

  // ---------------------------------------------------------------------------
  // Output bits, sampled once reset has taken effect
  // ---------------------------------------------------------------------------
  // Bits 0 to 5 are trim, 6 is cal and 7 is done.
  logic   [7:0] unknown  = '0;
  logic         sampling = 1'b0;
  integer       samples  = 0;

  // ---------------------------------------------------------------------------
  // Output values, against cal 1, trim 32 and done 0
  // ---------------------------------------------------------------------------
  // The reset values are expected while rst_n is low and on the first
  // RELEASE_EDGES edges after it rises. In the case with ready high at the
  // release they are expected up to the edge FIRST_CHANGE, which must set a
  // code other than 32 with cal still high and done low.
  logic   in_reset      = 1'b0;
  logic   ready_release = 1'b0;
  logic   change_seen   = 1'b0;
  integer edges         = -1;
  integer value_errors  = 0;

  always @(rst_n)
    if (rst_n === 1'b0) begin
      in_reset = 1'b1;
      edges    = 0;
    end else if (rst_n === 1'b1) begin
      in_reset = 1'b0;
    end

  always @(posedge clk)
    if (!in_reset && edges >= 0)
      edges++;

  task automatic value_error(input string when, input string what);
    string where;
    value_errors++;
    if (in_reset)
      where = "in reset";
    else
      where = $sformatf("edge %0d after release", edges);
    if (value_errors <= SHOWN_ERRORS)
      $display("value  %0s  %0s  %0s at %0t", when, where, what, $time);
  endtask

  task automatic check_values(input string when);
    logic reset_values;
    reset_values = in_reset || (edges >= 0 && edges <= RELEASE_EDGES) ||
                   (ready_release && edges < FIRST_CHANGE);
    if (reset_values) begin
      if (cal !== 1'b1)
        value_error(when, $sformatf("cal %b, reset value 1", cal));
      if (trim !== 6'd32)
        value_error(when, $sformatf("trim %b, reset value 32", trim));
      if (done !== 1'b0)
        value_error(when, $sformatf("done %b, reset value 0", done));
    end else if (ready_release && edges == FIRST_CHANGE) begin
      change_seen = 1'b1;
      if (cal !== 1'b1)
        value_error(when, $sformatf("cal %b at the first code change, not 1", cal));
      if (trim === 6'd32 || ^trim === 1'bx)
        value_error(when, $sformatf("trim %b at the first code change, not a new code", trim));
      if (done !== 1'b0)
        value_error(when, $sformatf("done %b at the first code change, not 0", done));
    end
  endtask

  task automatic sample(input string when);
    logic [7:0] bits;
    bits = {done, cal, trim};
    samples++;
    for (int i = 0; i < 8; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1 && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("unknown  %0s  bit %0d (%0s) at %0t", when, i,
                 i < 6 ? "trim" : (i == 6 ? "cal" : "done"), $time);
      end
    check_values(when);
  endtask

  always @(negedge clk)
    if (sampling)
      sample("clock");

  // ---------------------------------------------------------------------------
  // Inputs, each clock either unknown or a random level
  // ---------------------------------------------------------------------------
  integer seed = 1;

  function automatic logic level(input integer unknown_in_four);
    integer draw;
    draw = $random(seed) & 3;
    return draw < unknown_in_four ? 1'bx : draw[0];
  endfunction

  task automatic clocks(input integer count, input integer ready_unknown, input integer bs_unknown,
                        input logic ready_high);
    repeat (count) begin
      @(negedge clk);
      #20;
      ready = ready_high ? 1'b1 : level(ready_unknown);
      bs    = level(bs_unknown);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin

    // everything unknown, then rst_n falls between edges
    repeat (3) @(posedge clk);
    #40 rst_n = 1'b0;
    #1  sample("after rst_n fell");
    sampling = 1'b1;

    // reset held while ready and bs are unknown or toggle
    clocks(12, 4, 4, 1'b0);
    clocks(12, 0, 2, 1'b0);

    // release with ready unknown, then ready toggling
    #30 rst_n = 1'b1;
    clocks(20,  4, 4, 1'b0);
    clocks(150, 0, 2, 1'b0);
    clocks(20,  2, 2, 1'b0);

    // ready high through the start-up clocks into the first window, bs toggling
    clocks(400, 0, 0, 1'b1);

    // ready drop and toggles mid-search
    clocks(100, 0, 2, 1'b0);
    clocks(300, 0, 0, 1'b1);

    // second reset between edges while the search runs
    #30 rst_n = 1'b0;
    #1  sample("after rst_n fell");
    clocks(4, 4, 4, 1'b0);
    #30 rst_n = 1'b1;
    clocks(100, 0, 2, 1'b0);
    clocks(100, 0, 0, 1'b1);

    // rst_n pulse shorter than a clock, far from either edge
    @(negedge clk);
    #20 rst_n = 1'b0;
    #1  sample("after rst_n fell");
    #20 rst_n = 1'b1;
    clocks(100, 2, 2, 1'b0);

    // ready already high at the release: the search starts once both
    // synchronisers have passed it, and the first window sets the first code
    #30 rst_n = 1'b0;
    #1  sample("after rst_n fell");
    clocks(4, 0, 2, 1'b1);
    #30 rst_n = 1'b1;
    ready_release = 1'b1;
    clocks(FIRST_CHANGE + 4, 0, 0, 1'b1);

    sampling = 1'b0;
    if (samples < MIN_SAMPLES)
      $fatal(1, "trim_reset_tb: %0d samples, fewer than %0d", samples, MIN_SAMPLES);
    if (!change_seen)
      $fatal(1, "trim_reset_tb: edge %0d after the release with ready high was not sampled", FIRST_CHANGE);
    $display("# %0d samples of cal, trim[5:0] and done", samples);
    $display("reset_value_errors = %0d", value_errors);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
