// ============================================================================
// jesca_trim_comparator.sv
// Open-loop op-amp as the trim comparator, bench model
// ============================================================================

`timescale 1ns / 1ps

module jesca_trim_comparator #(
  parameter real LSB       = 0.4845e-3,
  parameter real GM1_FAST  = 0.55e-3,
  parameter real GM1_SLOW  = 0.55e-3 / 8.0,
  parameter real CC        = 1.2e-12,
  parameter real A0        = 3981.0,
  parameter real VDD       = 1.2,
  parameter real VCM       = 0.30,
  parameter real RAIL      = 0.05,
  parameter real THRESHOLD = 0.60,
  parameter real STEP      = 20.0
) (
  input  logic       fast,
  input  logic       trim,
  input  logic [5:0] code,
  input  real        offset_fast,
  input  real        offset_slow,
  output logic       cmp,
  output real        out
);

  // --------------------------------------------------------------------------
  // Residual at the op-amp input
  // --------------------------------------------------------------------------

  // Code bits steer to trimp and the half unit sits on trimn while trim is
  // asserted, so the held code cancels half a step more than the searched one.
  function automatic real residual(input int trial, input logic fast_range, input logic trimming);
    real offset;
    offset = fast_range ? offset_fast : offset_slow;
    return offset + (real'(trial) - 31.5 + (trimming ? -0.25 : 0.25)) * LSB;
  endfunction

  // Settled decision of the comparator for one code while trimming
  function automatic logic settles_high(input int trial, input logic fast_range);
    return VCM + A0 * residual(trial, fast_range, 1'b1) > THRESHOLD;
  endfunction

  // Offset at which the settled decision for a code changes
  function automatic real code_level(input int trial, input logic fast_range);
    return (THRESHOLD - VCM) / A0 - (real'(trial) - 31.75) * LSB;
  endfunction

  // --------------------------------------------------------------------------
  // Output integration
  // --------------------------------------------------------------------------

  // Single pole at gm1 / (A0 Cc), stepped exactly for a residual that is
  // constant over one step, and clipped at the rails.
  real target;
  real tau;

  initial out = VDD - RAIL;

  always #(STEP) begin
    tau    = A0 * CC / (fast ? GM1_FAST : GM1_SLOW) * 1e9;
    target = VCM + A0 * residual(code, fast, trim);
    out    = target + (out - target) * $exp(-STEP / tau);
    if (out > VDD - RAIL) out = VDD - RAIL;
    if (out < RAIL)       out = RAIL;
  end

  // AND gate enabled by trim
  assign cmp = trim & (out > THRESHOLD);

endmodule
