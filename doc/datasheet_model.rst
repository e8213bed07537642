jesca_stage_model (model/jesca_stage_model.sv) is a real-number SystemVerilog
model that stands in for the jesca_stage transistors in chip simulations. Its
analog ports (vin, vref, vcm, out) are ``real``, and clk, fast, trim,
code[5:0] and cmp are logic. It has no supply pins, so the supply is the
parameter SUPPLY (1.2 V by default).

The model follows the stage's equations. In the sample phase the op-amp runs
in unity gain and Cs takes vin against x. In the amplify phase the charge moves
onto Cf, so the output heads for vcm + 4 (vin - vref) with the loop's finite
gain. The op-amp is a DC gain with the complex pole pair of the
current-buffer equations (w0 and zeta for each load and range), limited by
its slew rates in both directions. Its input offset adds the trim code through
the DAC step, with the half unit steered by ``trim``, and an offset that
follows each output step and recovers with a time constant of its own, the
kick of a bias line. With the lean op-amp the fitted kick is small (table
below). While ``trim`` is high the op-amp runs open-loop
from the rail that the previous code left, and cmp is its output through the
gate threshold, as the trim logic sees it.

The parameters are fitted by ``signoff sim signoff/jesca.toml model --corner
tt`` from block simulations of the extracted op-amp and the DAC, and written
to model/jesca_stage_params.svh, which says so. The fit run on
the design of commit 7a04404 gave the values below.

.. list-table:: Fitted model parameters at tt
   :header-rows: 1

   * - Parameter
     - Fast range
     - Slow range
   * - DC gain
     - 75.7 dB
     - 88.8 dB
   * - Unity-gain frequency
     - 65.2 MHz
     - 13.9 MHz
   * - Pole pair, sample load (f0, zeta)
     - 288 MHz, 0.45
     - 67 MHz, 0.29
   * - Pole pair, amplify load (f0, zeta)
     - 153 MHz, 0.44
     - 42 MHz, 0.25
   * - Slew rate, rising and falling
     - 38.2 and 20.9 V/us
     - 11.1 and 2.9 V/us
   * - DAC step, half unit
     - 0.477 mV, -0.238 mV
     - 0.484 mV, -0.240 mV
   * - Offset after a step, recovery
     - -0.008 mV/V, 5 us
     - -0.37 mV/V, 40 us

The slow range's recovery sits at the fit's upper bound of 40 us: over a
2 us phase the fit sees only a slope, which the droop row holds at
0.008 mV/us at tt.

To use the model, compile it with Icarus Verilog 13 (``iverilog -g2012 -I
model``) in place of the stage. It integrates in fixed steps of 0.05 ns
(fast range), 0.2 ns (slow range) and 1 ns while ``trim`` is high, which the
parameters STEP_FAST_NS, STEP_SLOW_NS and STEP_TRIM_NS change. A mismatch
offset is given by OFFSET_EXTRA, or during a run through the variable
``offset_extra``. The model holds the typical corner only, and has no noise
and no mismatch of its own. Its 0.1 % settling time is compared with the
transistors' at tt by the rows model_fast and model_slow of Section 4.

Long settling sweeps run on the model (``make model-sweep``, with the fit run
on the design of commit 7a04404, swept on commit a9b9fe7). Over steps of
0.05 V to 0.6 V, codes 0, 16, 32, 48 and 63 and both ranges, every one of the
120 cases settled to 0.1 % within the clock phase: 88.9 to 89.3 ns in the
fast range and 424.5 to 457.3 ns in the slow range, longest for the 0.05 V
step. The trim code moves these by less than 0.04 ns and 4.2 ns.

.. figure:: model_sweep.png

   Settling time of the model against step size (``make model-sweep``).
