The trim logic searches the code that cancels the op-amp's input offset. It
runs after rst_n is released and again whenever the synchronized ``fast``
changes. While ``trim`` is high the clock generator holds both phases off, a
switch ties x to vcm, and the op-amp runs open-loop as the comparator. ``cmp``
is its output through an AND gate enabled by ``trim``, high when the trial code
is too large.

The sequence is:

1. ``trim`` is asserted, the code is set to the mid code 32, and the logic
   waits for the bias and the DAC reference.
2. The six bits are decided from the top down. Each decision waits for the
   op-amp output to leave the rail that the previous decision left and cross
   the gate's threshold for a residual of 0.06 mV at ss_cold.
3. The code found, C, is checked at C - 1 (clamped at 0), where ``cmp`` must
   be low, and at C + 2 (clamped at 63), where it must be high. Any other
   answer, such as a stuck comparator of either level or an offset beyond the
   DAC's range, sets ``fail``.
4. C is applied, ``trim`` falls so the half unit moves to its hold side, and
   after one more stage sample ``done`` rises together with ``fail``.

The checks are clamped at codes 0 and 63. While ``trim`` is high the half
unit shifts the DAC by half a step, so the search window reaches about 30.5
steps at one end, and it sits off the held window by the stage's own offset.
An offset near 15 mV at that end reads alike at every code, as a stuck
comparator does, and the search ends at code 0 or 63 with ``fail`` set. With
the model fitted on the present op-amp (offset +0.59 mV in the fast range)
that is the positive end, where an offset of 15.0 mV ends in ``fail`` in the
logic testbench. Through the logic one end of the trim range therefore lies
about half a step short of the DAC's own end of 15 mV (Section 9).

Near a code level the decision takes longest. With the lean op-amp the
output step no longer kicks the output sink's gate, and in the logic
testbench on the stage model (fit of commit 7a04404) a residual 0.05 LSB past
a code level gives the right code in the fast range. In the slow range the
same cases end one code off, which leaves a residual of about 0.55 LSB
(0.27 mV) at 27 C. Neither the fitted kick nor a longer slow
decision wait mends them, and their cause is not traced (JESCA design
failures, Section 52).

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
until ``done`` is high, and a high ``fail`` means that the offset lies outside
the trim range of at least 15 mV either way or that the comparator path is
broken.
