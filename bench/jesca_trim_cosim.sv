// ============================================================================
// jesca_trim_cosim.sv
// d_cosim top with the 20 MHz logic clock
// ============================================================================

`timescale 1ns / 1ps

// Override the waits at compile time with iverilog -P jesca_trim_cosim.WAIT_SLOW=3000
// or with -GWAIT_SLOW=3000 for Verilator. The shims take the ports in declaration
// order, inputs before outputs and each vector from its MSB, so code[5] is the first
// d_out bit and half[1] the seventh.
module jesca_trim_cosim #(
  parameter int BIAS_WAIT  = 2000,
  parameter int WAIT_FAST  = 600,
  parameter int WAIT_SLOW  = 4000,
  parameter int DONE_DELAY = 160
) (
  input  logic       rst_n,
  input  logic       fast,
  input  logic       cmp,
  output logic [5:0] code,
  output logic [1:0] half,
  output logic       trim,
  output logic       done,
  output logic       fail
);

  localparam realtime HALF_PERIOD = 25ns;

  logic clk;

  // --------------------------------------------------------------------------
  // Logic clock
  // --------------------------------------------------------------------------

  // The shim holds rst_n low from before time zero, so the reset acts on the
  // first rising edge at 25 ns and d_cosim drives every output low until then.
  initial clk = 1'b0;

  always #(HALF_PERIOD) clk = ~clk;

  // --------------------------------------------------------------------------
  // Trim logic
  // --------------------------------------------------------------------------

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

endmodule
