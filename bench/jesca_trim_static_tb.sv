// ============================================================================
// jesca_trim_static_tb.sv
// Trim logic against the stage's static comparator answers
// ============================================================================

`timescale 1ns / 1ps

// Each code and half-unit state that the logic presents with trim high is
// printed as "trial CODE HALF1 HALF0", and the run stops until the comparator
// level (0 or 1) arrives on stdin from an operating point of the stage in that
// state. The level then holds until the next state. With trim low the kit AND
// gate holds cmp low, so no operating point is asked for.
module jesca_trim_static_tb;

  localparam realtime PERIOD   = 50ns;
  localparam int      LONGEST  = 200000;
  localparam int      STDIN    = 32'h8000_0000;
  localparam int      STDOUT   = 32'h8000_0001;

  logic       clk;
  logic       rst_n;
  logic       fast;
  logic       cmp;
  logic [5:0] code;
  logic [1:0] half;
  logic       trim;
  logic       done;
  logic       fail;

  logic [7:0] shown;
  int         level;
  int         answers;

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
  // Clock, range and reset
  // --------------------------------------------------------------------------

  initial clk = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    if (!$value$plusargs("fast=%d", level)) begin
      $display("error: no +fast=0 or +fast=1");
      $finish;
    end
    fast  = (level != 0);
    cmp   = 1'b0;
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
  end

  // --------------------------------------------------------------------------
  // Comparator answers
  // --------------------------------------------------------------------------

  // The outputs are read on the falling clock edge, half a cycle after the
  // logic moves them together, so a code and its half units make one trial.
  always @(negedge clk) begin
    if (!rst_n || !trim) begin
      cmp   = 1'b0;
      shown = 'x;
    end else if ({code, half} !== shown) begin
      shown = {code, half};
      $fdisplay(STDOUT, "trial %0d %0d %0d", code, half[1], half[0]);
      $fflush(STDOUT);
      answers = $fscanf(STDIN, "%d", level);
      if (answers != 1) begin
        $display("error: no comparator level for code %0d, half units %b", code, half);
        $finish;
      end
      cmp = (level != 0);
    end
  end

  // --------------------------------------------------------------------------
  // End
  // --------------------------------------------------------------------------

  initial begin
    wait (rst_n === 1'b1);
    fork
      begin
        wait (done === 1'b1);
        $fdisplay(STDOUT, "done %0d %0d %0d %0d", code, half[1], half[0], fail);
      end
      begin
        repeat (LONGEST) @(posedge clk);
        $fdisplay(STDOUT, "error: done did not rise within %0d cycles", LONGEST);
      end
    join_any
    $fflush(STDOUT);
    $finish;
  end

endmodule
