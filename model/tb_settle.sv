// ============================================================================
// tb_settle.sv
// Model settling run on the settle benches' stimulus
// ============================================================================

`timescale 1ns / 1ps

module tb_settle;

  parameter real   PERIOD_NS = 400.0;
  parameter int    FAST      = 1;
  parameter int    PERIODS   = 7;
  parameter real   VREF      = 0.6;
  parameter real   STEP_HIGH = 0.1;
  parameter real   STEP_LOW  = 0.05;
  parameter real   SUPPLY    = 1.2;
  parameter int    CODE      = 32;
  parameter string RECORD    = "model_settle.txt";

  real        vin, vref, vcm, out;
  logic       clk;
  logic       fast;
  logic       trim;
  logic [5:0] code;
  logic       half1;
  logic       half0;
  logic       cmp;

  jesca_stage_model #(.SUPPLY(SUPPLY)) dut (
    .vin   (vin),
    .vref  (vref),
    .vcm   (vcm),
    .clk   (clk),
    .fast  (fast),
    .trim  (trim),
    .code  (code),
    .half1 (half1),
    .half0 (half0),
    .out   (out),
    .cmp   (cmp)
  );

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  // The transistor benches ramp clk over 1 ns from PERIOD/2 and vin over 2 ns
  // from PERIOD/2 + 20 ns, so the edges here sit at the middle of those ramps.
  initial begin
    vref  = VREF;
    vcm   = 0.3;
    vin   = VREF + STEP_LOW;
    clk   = 1'b0;
    fast  = FAST[0];
    trim  = 1'b0;
    code  = CODE[5:0];
    half1 = 1'b1;
    half0 = 1'b0;
  end

  initial begin
    #(PERIOD_NS / 2.0 + 0.5);
    forever begin
      clk = ~clk;
      #(PERIOD_NS / 2.0);
    end
  end

  initial begin
    #(PERIOD_NS / 2.0 + 21.0);
    forever begin
      vin = (vin > VREF + STEP_LOW) ? VREF + STEP_LOW : VREF + STEP_HIGH;
      #(PERIOD_NS);
    end
  end

  // --------------------------------------------------------------------------
  // Record
  // --------------------------------------------------------------------------

  integer file;
  real    interval;

  initial begin
    file     = $fopen(RECORD, "w");
    interval = FAST ? dut.STEP_FAST_NS : dut.STEP_SLOW_NS;
    forever begin
      #(interval);
      if ($realtime <= PERIOD_NS * PERIODS)
        $fdisplay(file, "%.4f %.3f %.7f", $realtime, clk ? SUPPLY : 0.0, out);
    end
  end

  initial begin
    #(PERIOD_NS * PERIODS + 0.001);
    $fclose(file);
    $finish;
  end

endmodule
