// =============================================================================
// trim_search.sv  Power-up successive-approximation offset trim
// =============================================================================

module trim_search #(
  parameter int WINDOW_CLOCKS = 16384,
  parameter int SETTLE_CLOCKS = 256,
  parameter int GAP_CLOCKS    = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ready,
  input  logic       bs,
  output logic       cal,
  output logic [5:0] trim,
  output logic       done
);

  localparam int HALF       = WINDOW_CLOCKS / 2;
  localparam int LONGEST    = (WINDOW_CLOCKS > SETTLE_CLOCKS) ? WINDOW_CLOCKS : SETTLE_CLOCKS;
  localparam int TIME_BITS  = $clog2(LONGEST);
  localparam int COUNT_BITS = $clog2(WINDOW_CLOCKS + 1);
  localparam int SPAN_BITS  = $clog2(HALF + 1);

  typedef enum logic [2:0] {
    SETTLE,
    SEARCH,
    FOUND,
    NEXT,
    FINISHED
  } state_t;

  // ---------------------------------------------------------------------------
  // Reset release
  // ---------------------------------------------------------------------------
  // rst_n clears everything at once and is released on a clock edge.
  logic [1:0] reset_stages;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_stages <= 2'b00;
    else        reset_stages <= {reset_stages[0], 1'b1};

  assign reset_n = reset_stages[1];

  // ---------------------------------------------------------------------------
  // Supply and bias valid
  // ---------------------------------------------------------------------------
  // ready comes from the analog side with no timing to clk. The start-up
  // clocks are counted only while it is high, and a drop starts the search
  // again, so no bit taken before the loop has power counts.
  logic [1:0] ready_stages;
  logic       ready_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) ready_stages <= 2'b00;
    else          ready_stages <= {ready_stages[0], ready};

  assign ready_sync = ready_stages[1];

  // ---------------------------------------------------------------------------
  // Bitstream register
  // ---------------------------------------------------------------------------
  // bs changes while the comparator evaluates in phase 1, well after the
  // rising edge, so a rising-edge register takes the previous decision.
  logic bs_sample;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) bs_sample <= 1'b0;
    else          bs_sample <= bs;

  // ---------------------------------------------------------------------------
  // Window arithmetic
  // ---------------------------------------------------------------------------
  state_t                state;
  logic                  gap;
  logic [TIME_BITS-1:0]  clocks;
  logic [COUNT_BITS-1:0] ones;
  logic [SPAN_BITS-1:0]  found_span;
  logic [5:0]            mask;

  logic [COUNT_BITS-1:0] total;
  logic                  positive;
  logic [SPAN_BITS-1:0]  span;
  logic                  settled;
  logic                  gap_end;
  logic                  window_end;
  logic [5:0]            decided;

  assign total    = ones + COUNT_BITS'(bs_sample);
  assign positive = total > COUNT_BITS'(HALF);
  assign span     = SPAN_BITS'(positive ? total - COUNT_BITS'(HALF) : COUNT_BITS'(HALF) - total);

  assign settled    = clocks == TIME_BITS'(SETTLE_CLOCKS - 1);
  assign gap_end    = clocks == TIME_BITS'(GAP_CLOCKS - 1);
  assign window_end = clocks == TIME_BITS'(WINDOW_CLOCKS - 1);

  // A count above half means the offset at the trial code is positive, so the
  // trial bit is dropped. The next bit is set for the following trial.
  assign decided = (positive ? trim & ~mask : trim) | (mask >> 1);

  // ---------------------------------------------------------------------------
  // Search sequence
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= SETTLE;
      gap        <= 1'b1;
      clocks     <= '0;
      ones       <= '0;
      found_span <= '0;
      mask       <= 6'b100000;
      trim       <= 6'd32;
      cal        <= 1'b1;
      done       <= 1'b0;
    end else if (!ready_sync) begin
      state      <= SETTLE;
      gap        <= 1'b1;
      clocks     <= '0;
      ones       <= '0;
      found_span <= '0;
      mask       <= 6'b100000;
      trim       <= 6'd32;
      cal        <= 1'b1;
      done       <= 1'b0;
    end else begin
      case (state)

        // start-up clocks with supply and bias valid, cal high at code 32
        SETTLE: begin
          clocks <= clocks + 1'b1;
          if (settled) begin
            state  <= SEARCH;
            clocks <= '0;
          end
        end

        // one window per bit, then one at the found code and one above it
        SEARCH, FOUND, NEXT: begin
          clocks <= clocks + 1'b1;

          // A new code reaches the registered bitstream about five clocks
          // later (two loop delays and two registers), so the first clocks
          // after each change are left out of the window.
          if (gap) begin
            if (gap_end) begin
              gap    <= 1'b0;
              clocks <= '0;
              ones   <= '0;
            end
          end else begin
            ones <= total;

            if (window_end) begin
              gap    <= 1'b1;
              clocks <= '0;

              case (state)
                SEARCH: begin
                  trim <= decided;
                  mask <= mask >> 1;
                  if (mask[0] && decided == 6'd63)
                    state <= FINISHED;
                  else if (mask[0])
                    state <= FOUND;
                end

                FOUND: begin
                  found_span <= span;
                  trim       <= trim + 1'b1;
                  state      <= NEXT;
                end

                default: begin
                  if (span >= found_span)
                    trim <= trim - 1'b1;
                  state <= FINISHED;
                end
              endcase
            end
          end
        end

        // final code held, input released
        default: begin
          cal  <= 1'b0;
          done <= 1'b1;
        end

      endcase
    end
  end

endmodule
