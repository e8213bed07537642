// ============================================================================
// jesca_stage_model.sv
// Real-number model of the JESCA gain stage
// ============================================================================

`timescale 1ns / 1ps

module jesca_stage_model #(
  parameter real SUPPLY       = 1.2,
  parameter real OFFSET_EXTRA = 0.0,
  parameter real STEP_FAST_NS = 0.05,
  parameter real STEP_SLOW_NS = 0.2,
  parameter real STEP_TRIM_NS = 1.0
) (
  input  real        vin,
  input  real        vref,
  input  real        vcm,
  input  logic       clk,
  input  logic       fast,
  input  logic       trim,
  input  logic [5:0] code,
  input  logic       half1,
  input  logic       half0,
  output real        out,
  output logic       cmp
);

  `include "jesca_stage_params.svh"

  // --------------------------------------------------------------------------
  // Capacitor network and clock generator, as drawn
  // --------------------------------------------------------------------------

  localparam real CS = 2.0e-12;
  localparam real CF = 0.5e-12;
  localparam real CX = 0.2e-12;

  // p2 rose 3.1 ns after the clk edge in the transistor settle runs at tt;
  // the other edges keep the order of the drawn generator
  localparam real P1E_OFF_NS = 1.0;
  localparam real P1_OFF_NS  = 2.0;
  localparam real P2_ON_NS   = 3.1;
  localparam real P2_OFF_NS  = 1.0;
  localparam real P1_ON_NS   = 2.1;

  localparam real LOGIC_THRESHOLD = SUPPLY / 2.0;

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------

  // offset_extra is a variable so that a bench can move the input offset
  // during a run through a hierarchical assignment.
  real offset_extra = OFFSET_EXTRA;

  real x;
  real first_stage;
  real slope;
  real charge;
  real plate;
  real offset;
  real kick;

  logic p1  = 1'b1;
  logic p1e = 1'b1;
  logic p2  = 1'b0;
  logic hold = 1'b0;

  initial begin
    out         = 0.0;
    x           = 0.0;
    first_stage = 0.0;
    slope       = 0.0;
    charge      = 0.0;
    plate       = 0.0;
    kick        = 0.0;
  end

  // --------------------------------------------------------------------------
  // Clock generator
  // --------------------------------------------------------------------------

  // A trim pulse of any length holds both phases off until the next falling
  // clk edge that sees trim low, as the latches of the drawn generator do.
  always @(trim or negedge clk)
    if (trim)
      hold = 1'b1;
    else if (!clk)
      hold = 1'b0;

  wire sample_wanted  = !clk && !hold;
  wire amplify_wanted =  clk && !hold;

  always @(sample_wanted) begin
    if (sample_wanted) begin
      p1  <= #(P1_ON_NS) 1'b1;
      p1e <= #(P1_ON_NS) 1'b1;
    end else begin
      p1e <= #(P1E_OFF_NS) 1'b0;
      p1  <= #(P1_OFF_NS)  1'b0;
    end
  end

  always @(amplify_wanted)
    p2 <= #(amplify_wanted ? P2_ON_NS : P2_OFF_NS) amplify_wanted;

  // --------------------------------------------------------------------------
  // Parameter sets
  // --------------------------------------------------------------------------

  function automatic real pick(input logic fast_range, input logic amplify,
                               input real fast_sample, input real fast_amplify,
                               input real slow_sample, input real slow_amplify);
    if (fast_range)
      return amplify ? fast_amplify : fast_sample;
    return amplify ? slow_amplify : slow_sample;
  endfunction

  function automatic real limit(input real value, input real low, input real high);
    if (value < low)
      return low;
    if (value > high)
      return high;
    return value;
  endfunction

  // --------------------------------------------------------------------------
  // Integration
  // --------------------------------------------------------------------------

  real step;
  bit  in_trim, fast_range, upper_half, lower_half;
  real dc_gain, unity_gain, natural, damping;
  real slew_up, slew_down, rail_low, rail_high;
  real difference, rate, accel, previous;

  // Unknown range, trim or half inputs, as before a reset, count as low, so
  // that they never put an unknown value into the integrated state.
  initial forever begin
    in_trim    = (trim === 1'b1);
    fast_range = (fast === 1'b1);
    upper_half = (half1 === 1'b1);
    lower_half = (half0 === 1'b1);
    step = in_trim ? STEP_TRIM_NS : (fast_range ? STEP_FAST_NS : STEP_SLOW_NS);
    #(step);
    step = step * 1.0e-9;

    // op-amp for the present range and load
    dc_gain    = fast_range ? A0_FAST : A0_SLOW;
    unity_gain = fast_range ? WU_FAST : WU_SLOW;
    natural    = pick(fast_range, p2, W0_FAST_SAMPLE, W0_FAST_AMPLIFY, W0_SLOW_SAMPLE, W0_SLOW_AMPLIFY);
    damping    = pick(fast_range, p2, ZETA_FAST_SAMPLE, ZETA_FAST_AMPLIFY, ZETA_SLOW_SAMPLE, ZETA_SLOW_AMPLIFY);
    slew_up    = fast_range ? SLEW_UP_FAST   : SLEW_UP_SLOW;
    slew_down  = fast_range ? SLEW_DOWN_FAST : SLEW_DOWN_SLOW;
    rail_low   = fast_range ? RAIL_LOW_FAST  : RAIL_LOW_SLOW;
    rail_high  = fast_range ? RAIL_HIGH_FAST : RAIL_HIGH_SLOW;

    // input offset with the trim DAC, in steps C - 31.5 + (half1 + half0 - 1) / 2
    offset = (fast_range ? OFFSET_FAST : OFFSET_SLOW)
           + (fast_range ? LSB_FAST : LSB_SLOW)
             * ($itor(code) - 32.0 + 0.5 * (real'(upper_half) + real'(lower_half)))
           + offset_extra + kick;

    // inverting input: tied to vcm in a trim, to out in p1, else set by the
    // charge on x with the bottom plate of Cs on vin, on vref or floating
    if (p1)
      plate = vin;
    else if (p2)
      plate = vref;

    if (in_trim)
      x = vcm;
    else if (p1e)
      x = out;
    else
      x = (charge + CS * plate + CF * out) / (CS + CF + CX);

    charge = CS * (x - plate) + CX * x + CF * (x - out);

    // dominant pole: integrator at gm1 / Cc with finite DC gain
    difference  = vcm - x + offset;
    rate        = unity_gain * (difference - (first_stage - vcm) / dc_gain);
    rate        = limit(rate, -slew_down, slew_up);
    first_stage = limit(first_stage + rate * step, rail_low, rail_high);

    // complex pole pair of the current buffer, semi-implicit Euler. In a trim
    // the output follows the first stage directly, because the pair lies far
    // above the comparator's integration and the longer step would not hold it.
    previous = out;
    if (in_trim) begin
      out   = first_stage;
      slope = 0.0;
    end else begin
      accel = natural * natural * (first_stage - out) - 2.0 * damping * natural * slope;
      slope = limit(slope + accel * step, -slew_down, slew_up);
      out   = limit(out + slope * step, rail_low, rail_high);
      if (out == rail_low || out == rail_high)
        slope = 0.0;
    end

    // An output step disturbs the op-amp's filtered bias, which shifts the
    // input offset in proportion to the step and recovers over microseconds.
    kick = kick + (fast_range ? KICK_FAST : KICK_SLOW) * (out - previous)
         - kick * step / (fast_range ? KICK_TIME_FAST : KICK_TIME_SLOW);
  end

  // --------------------------------------------------------------------------
  // Comparator output
  // --------------------------------------------------------------------------

  // The kit AND gate passes out only while trim is asserted.
  always @(out or trim)
    cmp = trim && (out > LOGIC_THRESHOLD);

endmodule
