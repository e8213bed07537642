// ============================================================================
// jesca_trim_reset_tb.sv
// Reset test of the trim logic with unknown inputs
// ============================================================================

`timescale 1ns / 1ps

module jesca_trim_reset_tb;

  localparam realtime PERIOD   = 50ns;
  localparam int      RELEASES = 8;
  localparam int      RUN      = 40000;

  logic       clk;
  logic       rst_n;
  logic       fast;
  logic       cmp;
  logic [5:0] code;
  logic [1:0] half;
  logic       trim;
  logic       done;
  logic       fail;

  logic       clock_on;
  logic       inputs_known;
  int         unknowns;
  int         samples;
  int         completions;
  int         fast_hold;
  integer     seed;

  // --------------------------------------------------------------------------
  // Logic under test
  // --------------------------------------------------------------------------

  jesca_trim dut (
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

  // --------------------------------------------------------------------------
  // Inputs
  // --------------------------------------------------------------------------

  function automatic int below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  // The clock is unknown until clock_on, then runs at 20 MHz
  initial begin
    clk = 1'bx;
    wait (clock_on === 1'b1);
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // cmp toggles every few nanoseconds to microseconds, off the clock grid
  always begin
    #(below(1500) + 7);
    if (inputs_known) cmp = below(2);
    else              cmp = 1'bx;
  end

  // fast changes at random after fast_hold, so that some searches are cut short
  always begin
    #(fast_hold * 1ns + below(97));
    if (inputs_known) fast = below(2);
    else              fast = 1'bx;
  end

  // --------------------------------------------------------------------------
  // Output monitor
  // --------------------------------------------------------------------------

  // Outputs are sampled from 1 ns after the reset edge, both while reset is
  // asserted and after release, on both clock edges and on every change.
  logic armed;

  always @(negedge rst_n) begin
    armed = 1'b0;
    #1ns armed = 1'b1;
  end

  task automatic sample(input string where);
    if (armed !== 1'b1) return;
    samples++;
    // Icarus 13 returns 1 from $isunknown on a concatenation of known bits,
    // so the reduction XOR stands in for it.
    if ((^{code, half, trim, done, fail}) === 1'bx) begin
      unknowns++;
      if (unknowns <= 10)
        $display("unknown output at %0.1f ns (%s): code %b half %b trim %b done %b fail %b rst_n %b",
                 $realtime, where, code, half, trim, done, fail, rst_n);
    end
  endtask

  always @(posedge clk) #1ns sample("after rising edge");
  always @(negedge clk) sample("falling edge");
  always @(code, half, trim, done, fail) #0 sample("output change");

  always @(posedge done) completions++;

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    seed         = 20261;
    unknowns     = 0;
    samples      = 0;
    completions  = 0;
    armed        = 1'b0;
    clock_on     = 1'b0;
    inputs_known = 1'b0;
    fast         = 1'bx;
    cmp          = 1'bx;
    rst_n        = 1'bx;
    fast_hold    = 200;

    #5ns  rst_n = 1'b0;
    #200ns clock_on = 1'b1;

    for (int release_index = 0; release_index < RELEASES; release_index++) begin
      // unknown inputs for the first part of the reset, then known toggling
      inputs_known = 1'b0;
      fast         = 1'bx;
      cmp          = 1'bx;
      repeat (5 + below(20)) @(posedge clk);
      inputs_known = 1'b1;
      fast         = below(2);
      cmp          = below(2);

      // release at a random phase, with fast held for 2.5 ms on even
      // releases so that those searches run to done
      fast_hold = (release_index % 2) ? 3000 : 2500000;
      repeat (3 + below(5)) @(posedge clk);
      #(below(50));
      rst_n = 1'b1;

      repeat (RUN) @(posedge clk);
      #(below(50));
      rst_n = 1'b0;
    end

    $display("%0d releases, %0d samples, %0d searches to done", RELEASES, samples, completions);
    $display("logic.reset_unknowns = %0d", unknowns);
    // A count above zero fails the row that reads it; a run that reaches no
    // done cannot give a count, so it stops with an error.
    if (unknowns != 0)    $display("unknown outputs after reset");
    if (completions == 0) $fatal(1, "no search reached done, so the test did not cover every state");
    $finish;
  end

endmodule
