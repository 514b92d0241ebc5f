// =============================================================================
// trim_reset_tb.sv  Unknown outputs of the trim search after reset
// =============================================================================

`timescale 1ns/1ps

module trim_reset_tb;

  localparam integer MIN_SAMPLES    = 1000;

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

    sampling = 1'b0;
    if (samples < MIN_SAMPLES)
      $fatal(1, "trim_reset_tb: %0d samples, fewer than %0d", samples, MIN_SAMPLES);
    $display("# %0d samples of cal, trim[5:0] and done", samples);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
