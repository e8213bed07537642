// ============================================================================
// jesca_trim.sv
// Successive-approximation offset trim of the op-amp
// ============================================================================

module jesca_trim #(
  parameter int BIAS_WAIT  = 2000,
  parameter int WAIT_FAST  = 600,
  parameter int WAIT_SLOW  = 4000,
  parameter int DONE_DELAY = 160
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fast,
  input  logic       cmp,
  output logic [5:0] code,
  output logic [1:0] half,
  output logic       trim,
  output logic       done,
  output logic       fail
);

  // --------------------------------------------------------------------------
  // Counter width
  // --------------------------------------------------------------------------

  localparam int LONGEST_WAIT  = (WAIT_SLOW > WAIT_FAST) ? WAIT_SLOW : WAIT_FAST;
  localparam int LONGEST_FIXED = (BIAS_WAIT > DONE_DELAY) ? BIAS_WAIT : DONE_DELAY;
  localparam int LONGEST       = (LONGEST_WAIT > LONGEST_FIXED) ? LONGEST_WAIT : LONGEST_FIXED;
  localparam int COUNT_BITS    = $clog2(LONGEST + 1);

  localparam logic [5:0] MID_CODE = 6'b100000;

  // Half units of the trim DAC (half[1] drives half1): both low in the search
  // and the checks, both high to test the positive end at code 63, and on
  // opposite sides to hold the code.
  localparam logic [1:0] HALVES_SEARCH = 2'b00;
  localparam logic [1:0] HALVES_END    = 2'b11;
  localparam logic [1:0] HALVES_HOLD   = 2'b10;

  typedef enum logic [2:0] {
    BIAS_SETTLE,
    SEARCH,
    CHECK_BELOW,
    CHECK_ABOVE,
    RELEASE,
    FINISHED
  } state_t;

  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] decision_wait;
  logic [5:0]            trial;
  logic [5:0]            held;
  logic [5:0]            kept_code;
  logic [5:0]            code_below;
  logic [5:0]            code_above;
  logic [1:0]            halves_above;
  logic                  failed;

  logic fast_meta, fast_sync, fast_last;
  logic cmp_meta, cmp_sync;
  logic restart;

  // --------------------------------------------------------------------------
  // Input synchronizers
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fast_meta <= 1'b0;
      fast_sync <= 1'b0;
      fast_last <= 1'b0;
      cmp_meta  <= 1'b0;
      cmp_sync  <= 1'b0;
    end else begin
      fast_meta <= fast;
      fast_sync <= fast_meta;
      fast_last <= fast_sync;
      cmp_meta  <= cmp;
      cmp_sync  <= cmp_meta;
    end
  end

  // fast_last resets low, so a range that is high at reset release restarts
  // the bias wait once, three cycles in.
  assign restart = fast_sync ^ fast_last;

  // --------------------------------------------------------------------------
  // Next codes
  // --------------------------------------------------------------------------

  always_comb begin
    decision_wait = fast_sync ? COUNT_BITS'(WAIT_FAST - 1) : COUNT_BITS'(WAIT_SLOW - 1);

    // A high output means the trial code is too large
    kept_code  = cmp_sync ? (code & ~trial) : code;
    // Checks at C - 1 and C + 2, or at the DAC's ends of -32 and +32 steps
    code_below   = (kept_code == 6'd0) ? 6'd0 : kept_code - 6'd1;
    code_above   = (held >= 6'd62) ? 6'd63 : held + 6'd2;
    halves_above = (held >= 6'd62) ? HALVES_END : HALVES_SEARCH;
  end

  // --------------------------------------------------------------------------
  // Search sequence
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= BIAS_SETTLE;
      count  <= COUNT_BITS'(BIAS_WAIT - 1);
      trial  <= MID_CODE;
      held   <= MID_CODE;
      failed <= 1'b0;
      code   <= MID_CODE;
      half   <= HALVES_SEARCH;
      trim   <= 1'b1;
      done   <= 1'b0;
      fail   <= 1'b0;
    end else if (restart) begin
      state  <= BIAS_SETTLE;
      count  <= COUNT_BITS'(BIAS_WAIT - 1);
      trial  <= MID_CODE;
      failed <= 1'b0;
      code   <= MID_CODE;
      half   <= HALVES_SEARCH;
      trim   <= 1'b1;
      done   <= 1'b0;
      fail   <= 1'b0;
    end else if (count != '0) begin
      count <= count - 1'b1;
    end else begin
      case (state)
        BIAS_SETTLE: begin
          code  <= MID_CODE;
          trial <= MID_CODE;
          count <= decision_wait;
          state <= SEARCH;
        end

        SEARCH: begin
          if (trial[0]) begin
            held  <= kept_code;
            code  <= code_below;
            state <= CHECK_BELOW;
          end else begin
            code  <= kept_code | (trial >> 1);
            trial <= trial >> 1;
          end
          count <= decision_wait;
        end

        CHECK_BELOW: begin
          failed <= cmp_sync;
          code   <= code_above;
          half   <= halves_above;
          count  <= decision_wait;
          state  <= CHECK_ABOVE;
        end

        // The stage must take one valid sample with the held code before done
        CHECK_ABOVE: begin
          failed <= failed | ~cmp_sync;
          code   <= held;
          half   <= HALVES_HOLD;
          trim   <= 1'b0;
          count  <= COUNT_BITS'(DONE_DELAY - 1);
          state  <= RELEASE;
        end

        RELEASE: begin
          done  <= 1'b1;
          fail  <= failed;
          state <= FINISHED;
        end

        default: state <= FINISHED;
      endcase
    end
  end

endmodule
