// ============================================================================
// jesca_trim_tb.sv
// Self-checking testbench of the trim logic around the stage model
// ============================================================================

`timescale 1ns / 1ps

module jesca_trim_tb;

  // --------------------------------------------------------------------------
  // Product timing
  // --------------------------------------------------------------------------

  localparam int      BIAS_WAIT    = 2000;
  localparam int      WAIT_FAST    = 600;
  localparam int      WAIT_SLOW    = 4000;
  localparam int      DONE_DELAY   = 160;
  localparam realtime PERIOD       = 50ns;

  // A change of fast passes two synchronizer flip-flops and the restart
  // register before the bias wait starts again.
  localparam int      SYNC_CYCLES  = 4;
  localparam int      HOLD_CYCLES  = 400;
  localparam real     TRIM_RANGE   = 15.0e-3;

  // Span cases: inside must end in done with the nearest code, beyond in fail
  localparam int      ANY_SPAN     = -1;
  localparam int      INSIDE_SPAN  = 0;
  localparam int      BEYOND_SPAN  = 1;

  typedef enum int {FREE, STUCK_LOW, STUCK_HIGH} mode_t;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       fast;
  logic       cmp;
  logic       cmp_model;
  logic [5:0] code;
  logic [1:0] half;
  logic       trim;
  logic       done;
  logic       fail;
  real        offset_fast;
  real        offset_slow;
  real        out;
  mode_t      mode;

  real        vin       = 0.6;
  real        vref      = 0.6;
  real        vcm       = 0.3;
  logic       stage_clk = 1'b0;

  int         group;
  int         groups;
  int         index;
  int         failures;
  int         cases;
  realtime    event_time;
  realtime    done_time;

  // --------------------------------------------------------------------------
  // Clock, logic and stage model
  // --------------------------------------------------------------------------

  always #(PERIOD / 2) clk = ~clk;

  jesca_trim #(
    .BIAS_WAIT  (BIAS_WAIT),
    .WAIT_FAST  (WAIT_FAST),
    .WAIT_SLOW  (WAIT_SLOW),
    .DONE_DELAY (DONE_DELAY)
  ) dut (
    .clk   (clk),
    .rst_n (rst_n),
    .fast  (fast),
    .cmp   (cmp),
    .code  (code),
    .half  (half),
    .trim  (trim),
    .done  (done),
    .fail  (fail)
  );

  // The stage clock rests low, as in the transistor trim bench, because the
  // logic sees the stage only through cmp while trim is asserted.
  jesca_stage_model stage (
    .vin   (vin),
    .vref  (vref),
    .vcm   (vcm),
    .clk   (stage_clk),
    .fast  (fast),
    .trim  (trim),
    .code  (code),
    .half1 (half[1]),
    .half0 (half[0]),
    .out   (out),
    .cmp   (cmp_model)
  );

  // Case offsets add to the fitted offset of each range, as a mismatch
  // offset does, and follow the range when it changes.
  always @(fast, offset_fast, offset_slow)
    stage.offset_extra = fast ? offset_fast : offset_slow;

  assign cmp = (mode == STUCK_LOW)  ? 1'b0 :
               (mode == STUCK_HIGH) ? 1'b1 : cmp_model;

  always @(posedge done) done_time = $realtime;

  // --------------------------------------------------------------------------
  // Expected outcome
  // --------------------------------------------------------------------------

  function automatic real lsb(input logic range);
    return range ? stage.LSB_FAST : stage.LSB_SLOW;
  endfunction

  // Offset of the stage model with no current from the DAC, case offset included
  function automatic real untrimmed(input logic range);
    return range ? stage.OFFSET_FAST + offset_fast : stage.OFFSET_SLOW + offset_slow;
  endfunction

  // Input offset of the stage model at a trial code and half-unit state
  function automatic real residual(input int trial, input logic [1:0] halves, input logic range);
    return untrimmed(range)
         + lsb(range) * (real'(trial) - 31.5 + 0.5 * (real'(halves[1]) + real'(halves[0]) - 1.0));
  endfunction

  // Input offset at which the settled output meets the logic threshold
  function automatic real threshold(input logic range);
    return (stage.LOGIC_THRESHOLD - vcm) / (range ? stage.A0_FAST : stage.A0_SLOW);
  endfunction

  function automatic logic decides_high(input int trial, input logic [1:0] halves, input logic range);
    case (mode)
      STUCK_LOW:  return 1'b0;
      STUCK_HIGH: return 1'b1;
      default:    return residual(trial, halves, range) > threshold(range);
    endcase
  endfunction

  // Search with settled decisions and both half units low, then the checks at
  // C - 1 and C + 2, or at code 0 with both low and code 63 with both high
  function automatic int expected_code(input logic range);
    int trial;
    trial = 0;
    for (int b = 5; b >= 0; b--) begin
      trial = trial | (1 << b);
      if (decides_high(trial, 2'b00, range)) trial = trial & ~(1 << b);
    end
    return trial;
  endfunction

  function automatic logic expected_fail(input logic range);
    int found;
    found = expected_code(range);
    return decides_high((found == 0) ? 0 : found - 1, 2'b00, range)
         | ~((found >= 62) ? decides_high(63, 2'b11, range) : decides_high(found + 2, 2'b00, range));
  endfunction

  // Held code that leaves the least offset with the half units apart
  function automatic int nearest_code(input logic range);
    int   best;
    real  least;
    best  = 0;
    least = $abs(residual(0, 2'b10, range));
    for (int trial = 1; trial < 64; trial++)
      if ($abs(residual(trial, 2'b10, range)) < least) begin
        best  = trial;
        least = $abs(residual(trial, 2'b10, range));
      end
    return best;
  endfunction

  function automatic realtime search_time(input logic range);
    return (BIAS_WAIT + 8 * (range ? WAIT_FAST : WAIT_SLOW) + DONE_DELAY) * PERIOD;
  endfunction

  // Case offset at which the settled decision for a search code changes
  function automatic real level(input int trial, input logic range);
    return threshold(range) - residual(trial, 2'b00, range) + (range ? offset_fast : offset_slow);
  endfunction

  // Case offset that puts the stage's own offset at a number of steps
  function automatic real steps(input real count, input logic range);
    return count * lsb(range) - (range ? stage.OFFSET_FAST : stage.OFFSET_SLOW);
  endfunction

  // Cases are dealt round the parallel runs of this bench by +group and +groups
  function automatic logic mine;
    index++;
    return (index - 1) % groups == group;
  endfunction

  // --------------------------------------------------------------------------
  // Stimulus steps
  // --------------------------------------------------------------------------

  // Events land 13 ns after a rising edge, away from both clock edges
  task automatic off_edge;
    @(posedge clk);
    #13ns;
  endtask

  task automatic miss(input string what);
    failures++;
    $display("    miss: %s", what);
  endtask

  task automatic apply_reset(input logic range);
    rst_n = 1'b0;
    fast  = range;
    repeat (10) @(posedge clk);
    off_edge();
    rst_n      = 1'b1;
    event_time = $realtime;
  endtask

  task automatic change_range;
    off_edge();
    fast       = ~fast;
    event_time = $realtime;
    repeat (SYNC_CYCLES) @(posedge clk);
    #1ns;
    if (done !== 1'b0 || trim !== 1'b1 || half !== 2'b00)
      miss($sformatf("no restart within %0d cycles of the range change (done %b, trim %b, half %b)",
                     SYNC_CYCLES, done, trim, half));
  endtask

  task automatic await_done(input logic range, output realtime elapsed);
    int limit;
    limit = int'(search_time(range) / PERIOD) + 100;
    for (int cycle = 0; cycle < limit && done !== 1'b1; cycle++) @(negedge clk);
    elapsed = (done === 1'b1 && done_time > event_time) ? done_time - event_time : -1.0;
  endtask

  // --------------------------------------------------------------------------
  // Checks and report
  // --------------------------------------------------------------------------

  task automatic check_search(input string name, input logic range, input realtime elapsed,
                              input int span);
    int         found;
    logic       flagged;
    logic [5:0] held;
    logic [1:0] halves;
    realtime    nominal;
    string      shown;

    cases++;
    found   = expected_code(range);
    flagged = expected_fail(range);
    nominal = search_time(range);

    if (elapsed < 0) shown = "none";
    else             shown = $sformatf("%0.3f", elapsed / 1us);

    $display("%-30s %-4s %8.3f mV  code %2d (%2d)  done %b  fail %b (%b)  %9s us (%9.3f)",
             name, range ? "fast" : "slow", (range ? offset_fast : offset_slow) * 1e3,
             code, found, done, fail, flagged, shown, nominal / 1us);

    if (elapsed < 0) begin
      miss("no rising edge of done after the reset or the range change");
      return;
    end
    if (code !== 6'(found))  miss($sformatf("code %0d, expected %0d", code, found));
    if (fail !== flagged)    miss($sformatf("fail %b, expected %b", fail, flagged));
    if (mode == FREE && $abs(range ? offset_fast : offset_slow) <= TRIM_RANGE && fail !== 1'b0)
      miss("fail asserted inside the trim range of the specification");
    if (trim !== 1'b0)       miss("trim still asserted at done");
    if (half !== 2'b10)      miss($sformatf("half units %b at done, expected 10", half));
    if (span == INSIDE_SPAN && fail !== 1'b0)
      miss("fail asserted for an offset inside the DAC's span of 32 steps");
    if (span == INSIDE_SPAN && code !== 6'(nearest_code(range)))
      miss($sformatf("code %0d held, the nearest is %0d", code, nearest_code(range)));
    if (span == BEYOND_SPAN && fail !== 1'b1)
      miss("no fail for an offset beyond the DAC's span of 32 steps");
    if (elapsed < nominal - PERIOD || elapsed > nominal + SYNC_CYCLES * PERIOD)
      miss($sformatf("done after %0.3f us, expected %0.3f us", elapsed / 1us, nominal / 1us));

    held    = code;
    halves  = half;
    flagged = fail;
    repeat (HOLD_CYCLES) @(posedge clk);
    #1ns;
    if (code !== held || half !== halves || done !== 1'b1 || fail !== flagged || trim !== 1'b0)
      miss("outputs moved after done");
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  task automatic search_case(input string name, input logic range, input real offset,
                             input mode_t cmp_mode, input int span = ANY_SPAN);
    realtime elapsed;
    if (!mine()) return;
    mode        = cmp_mode;
    offset_fast = offset;
    offset_slow = offset;
    apply_reset(range);
    await_done(range, elapsed);
    check_search(name, range, elapsed, span);
  endtask

  // The offsets differ by range, so that a missed restart keeps a code that
  // the checks reject.
  task automatic range_case(input string name, input logic first_range, input logic after_done);
    realtime elapsed;
    if (!mine()) return;
    mode        = FREE;
    offset_fast = 3.0e-3;
    offset_slow = -2.5e-3;
    apply_reset(first_range);

    if (after_done) begin
      await_done(first_range, elapsed);
      check_search({name, " first"}, first_range, elapsed, ANY_SPAN);
    end else begin
      repeat (BIAS_WAIT + 3 * (first_range ? WAIT_FAST : WAIT_SLOW) + 100) @(posedge clk);
    end

    change_range();
    await_done(~first_range, elapsed);
    check_search(name, ~first_range, elapsed, ANY_SPAN);
  endtask

  task automatic reset_case(input string name, input logic range, input real offset);
    realtime elapsed;
    if (!mine()) return;
    mode        = FREE;
    offset_fast = offset;
    offset_slow = offset;
    apply_reset(range);
    repeat (BIAS_WAIT + 4 * (range ? WAIT_FAST : WAIT_SLOW) + 50) @(posedge clk);

    off_edge();
    rst_n = 1'b0;
    #1ns;
    if (code !== 6'd32 || half !== 2'b00 || trim !== 1'b1 || done !== 1'b0 || fail !== 1'b0)
      miss($sformatf("reset in mid-search left code %0d, half %b, trim %b, done %b, fail %b",
                     code, half, trim, done, fail));
    repeat (20) @(posedge clk);
    off_edge();
    rst_n      = 1'b1;
    event_time = $realtime;

    await_done(range, elapsed);
    check_search(name, range, elapsed, ANY_SPAN);
  endtask

  initial begin
    failures = 0;
    cases    = 0;
    index    = 0;
    group    = 0;
    groups   = 1;
    void'($value$plusargs("group=%d", group));
    void'($value$plusargs("groups=%d", groups));
    mode     = FREE;
    rst_n    = 1'b0;
    fast     = 1'b1;

    $display("%-30s %-4s %11s  %-12s  %-6s  %-10s  %-24s", "case", "range", "offset",
             "code (exp)", "done", "fail (exp)", "time to done (nominal)");

    // Offsets near the levels of codes 16 and 48
    for (int r = 1; r >= 0; r--) begin
      search_case("level_16_above", r, level(16, r) + 0.05 * lsb(r), FREE);
      search_case("level_16_below", r, level(16, r) - 0.05 * lsb(r), FREE);
      search_case("halfway_16",     r, level(16, r) - 0.50 * lsb(r), FREE);
      search_case("level_48_above", r, level(48, r) + 0.05 * lsb(r), FREE);
      search_case("level_48_below", r, level(48, r) - 0.05 * lsb(r), FREE);
      search_case("halfway_48",     r, level(48, r) - 0.50 * lsb(r), FREE);
    end

    // Ends of the range
    for (int r = 1; r >= 0; r--) begin
      search_case("offset_plus_14.9",  r,  14.9e-3, FREE);
      search_case("offset_minus_14.9", r, -14.9e-3, FREE);
    end
    search_case("offset_plus_15.0",  1'b1,  15.0e-3, FREE);
    search_case("offset_minus_15.0", 1'b1, -15.0e-3, FREE);
    search_case("beyond_plus_16",    1'b1,  16.0e-3, FREE);
    search_case("beyond_minus_16",   1'b1, -16.0e-3, FREE);

    // Ends of the DAC's span, 32 steps of the fitted step from the stage's
    // offset with no current from the DAC
    for (int r = 1; r >= 0; r--) begin
      search_case("span_plus_31.95",  r, steps( 31.95, r), FREE, INSIDE_SPAN);
      search_case("span_plus_32.05",  r, steps( 32.05, r), FREE, BEYOND_SPAN);
      search_case("span_minus_31.95", r, steps(-31.95, r), FREE, INSIDE_SPAN);
      search_case("span_minus_32.05", r, steps(-32.05, r), FREE, BEYOND_SPAN);
    end

    // Stuck comparator
    search_case("stuck_low",  1'b1, 0.0, STUCK_LOW);
    search_case("stuck_high", 1'b1, 0.0, STUCK_HIGH);

    // Range changes and reset
    range_case("fast_to_slow_after_done", 1'b1, 1'b1);
    range_case("slow_to_fast_after_done", 1'b0, 1'b1);
    range_case("fast_to_slow_mid_search", 1'b1, 1'b0);
    range_case("slow_to_fast_mid_search", 1'b0, 1'b0);
    reset_case("reset_mid_search", 1'b1, 1.0e-3);

    $display("%0d cases run", cases);
    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
