The trim logic searches the code that cancels the op-amp's input offset. It
runs after rst_n is released and again whenever the synchronized ``fast``
changes. While ``trim`` is high the clock generator holds both phases off, a
switch ties x to vcm, and the op-amp runs open-loop as the comparator. ``cmp``
is its output through an AND gate enabled by ``trim``, high when the trial code
is too large.

The trim DAC carries two half units besides its six bits, steered by
``half1`` and ``half0``. In steps of the code, its correction is
C - 31.5 + (half1 + half0 - 1) / 2, so the half units decide where the code's
steps fall. The states used are listed below.

.. list-table:: Half-unit states of the trim DAC
   :header-rows: 1

   * - half[1:0]
     - When
     - Correction
   * - 00
     - Search, and the checks below 32 steps
     - C - 32 steps
   * - 11
     - Check above the found code when it passes code 63
     - +32 steps at code 63
   * - 10
     - Code held, after the search
     - C - 31.5 steps

The sequence is:

1. ``trim`` is asserted, the code is set to the mid code 32 with both half
   units low, and the logic waits for the bias and the DAC reference.
2. The six bits are decided from the top down. Each decision waits for the
   op-amp output to leave the rail that the previous decision left and cross
   the gate's threshold for a residual of 0.06 mV at ss_cold. With both half
   units low, the code found is the one whose held correction lies nearest
   the offset.
3. The code found, C, is checked at C - 1 (code 0 at C = 0, which is -32
   steps), where ``cmp`` must be low, and at C + 2, where it must be high.
   Where C + 2 passes 63 the check runs at code 63 with both half units
   high, +32 steps. A stuck comparator of either level, or an offset beyond
   32 steps, sets ``fail``.
4. C is applied with the half units apart, ``trim`` falls, and after one
   more stage sample ``done`` rises together with ``fail``.

The held window is 31.5 steps each way from the offset at zero DAC current,
and a held code corrects an offset up to half a step beyond it, so the span
is 32 steps at both ends, 15.0 mV at the least step of 0.469 mV. The
comparator trips where the op-amp's output crosses the gate's threshold,
0.3 V above its balance, which in the fast range is about 0.10 of a step of
input (0.3 V over a DC gain near 6,000). The span that the logic confirms
therefore runs from +32.10 to -31.90 steps in the fast range, and in the
logic testbench an offset of -31.95 steps ends in ``fail`` and one of +32.05
steps in ``done`` (JESCA design failures, Section 59). In the slow range the
term is 0.02 of a step.

Near a code level the decision takes longest. In the slow range the model's
comparator has a time constant of about 314 us, and a residual of 0.05 of a
step past a level needs about 205 us from the far rail, against a decision
wait of 200 us, so those cases in the logic testbench end one code off
(Section 60). They lie inside the 0.06 mV decision band of the offset
budget.

The waits are parameters of jesca_trim, counted in cycles of the 20 MHz
clock. The times below follow from them.

.. list-table:: Trim timing at 20 MHz
   :header-rows: 1

   * - Step
     - Cycles
     - Fast range
     - Slow range
   * - Bias wait (BIAS_WAIT)
     - 2,000
     - 100 us
     - 100 us
   * - One decision (WAIT_FAST, WAIT_SLOW)
     - 600 or 4,000
     - 30 us
     - 200 us
   * - Six bits and two checks
     - 8 decisions
     - 240 us
     - 1,600 us
   * - Release to done (DONE_DELAY)
     - 160
     - 8 us
     - 8 us
   * - Reset release to done
     -
     - 348 us
     - 1,708 us

A range change restarts the whole sequence, including the bias wait, because
the bias currents change by 8. The stage must not be used for conversions
until ``done`` is high, and a high ``fail`` means that the offset lies beyond the
DAC's span of 32 steps or that the comparator path is broken.
