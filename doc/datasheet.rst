=============================================================
JESCA: switched-capacitor gain stage of 4 and ADC driver
=============================================================

1 Description
=============

JESCA amplifies its input by 4 onto the 4 pF sampling capacitor of an ADC in
the ECG and PPG front end of a wearable chip. It is built in IHP SG13G2 and
runs from one supply of 1.08 V to 1.32 V over -10 C to 70 C. The stage samples
vin on four unit capacitors (Cs, 2 pF) in the sample phase, with the op-amp in
unity gain, and transfers the charge onto one unit capacitor (Cf, 0.5 pF) in
the amplify phase, so the output moves by 4 (vin - vref) from vcm.

The pin ``fast`` selects one of two ranges. The fast range settles to 0.1 % of a
0.4 V step within 150 ns at a 2.5 MHz clock for multiplexed bursts. The slow
range settles within 1.5 us at 250 kHz and takes under 80 uA for continuous
logging. The range pin scales every bias current by 8 and changes no device,
so the op-amp keeps its ratios and its compensation in both ranges.

The stage contains five transistor blocks and one logic block.

.. list-table:: Blocks of the stage
   :header-rows: 1

   * - Block
     - Function
   * - jesca_bias
     - Constant-gm beta multiplier with start-up branch, and the trim DAC's
       reference from an input-pair replica driven by a flat voltage
   * - jesca_opamp
     - PMOS-input folded cascode whose NMOS cascode is the current buffer of
       Cc, PMOS common-source second stage (drawn)
   * - jesca_trimdac
     - 6-bit binary current DAC into the first-stage load, with two half
       units steered by ``half1`` and ``half0`` (drawn)
   * - jesca_capnet
     - cap_cmim Cs and Cf with transmission-gate switches
   * - jesca_clkgen
     - Non-overlapping two-phase clock generator with early phase and trim
       hold
   * - jesca_trim
     - Successive-approximation offset trim in SystemVerilog, 20 MHz

At power-up, and whenever ``fast`` changes, jesca_trim searches the 6-bit trim
code with the open-loop op-amp as its comparator, and holds the code found.

2 Pins
======

The stage's pins are listed below. The clock and the trim logic's clock come
from the chip.

.. list-table:: Pins of jesca_stage
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - vin
     - input
     - Signal, sampled on Cs in the sample phase
   * - vref
     - input
     - Reference on Cs's bottom plate in the amplify phase
   * - vcm
     - input
     - Op-amp input common mode and output reset level, 0.30 V
   * - clk
     - input
     - Stage clock, high for the amplify phase (p2)
   * - fast
     - input
     - Range select, high for the fast range
   * - trim
     - input
     - From jesca_trim, high while a search runs: both phases are held off
       and x is tied to vcm
   * - code5 .. code0
     - input
     - Trim code from jesca_trim
   * - half1, half0
     - input
     - Half units of the trim DAC from jesca_trim, each steered to trimp
       when high and to trimn when low
   * - out
     - output
     - Stage output, drives the ADC's sampling switch and capacitor
   * - cmp
     - output
     - Comparator output to jesca_trim, the op-amp output through an AND
       gate enabled by ``trim``
   * - p1, p2, p2b
     - output
     - Phases for the ADC's sampling switch

.. list-table:: Pins of jesca_trim
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - 20 MHz logic clock
   * - rst_n
     - input
     - Asynchronous reset, low active, released after the supply ramp
   * - fast
     - input
     - Range select, synchronized by two flip-flops; a change starts a new
       search
   * - cmp
     - input
     - Comparator from the stage, synchronized by two flip-flops
   * - code[5:0]
     - output
     - Trim code
   * - half[1:0]
     - output
     - Half units of the trim DAC: 00 in the search, 11 for the check at
       code 63, 10 once the code is held
   * - trim
     - output
     - High from reset or a range change until the held code is applied
   * - done
     - output
     - Asserted when the search has ended
   * - fail
     - output
     - Asserted with done when the check of the found code fails

3 Operating conditions
======================

The stage is specified under the conditions below. Every row of Section 4 is
simulated with the bench sources behind real impedances (vin 500 ohm, vref
50 ohm, vcm 200 ohm, clk 1 kohm, with cap_cmim decoupling on vref and vcm).

.. list-table:: Operating conditions
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.08 V to 1.32 V
   * - Temperature
     - -10 C to 70 C
   * - vcm
     - 0.30 V
   * - Output range
     - 0.30 V to 0.70 V: the 0.4 V step from vcm on which Section 4 is
       measured
   * - Load
     - ADC sampling switch (transmission gate on p2) and 4 pF cap_cmim,
       reset to vcm in p1
   * - Stage clock
     - 2.5 MHz (fast range) or 250 kHz (slow range), 50 % duty
   * - Logic clock
     - 20 MHz

The sign-off corners are tt (1.2 V, 27 C, typical passives), ss_cold (ss,
1.08 V, -10 C, wcs passives) and ff_hot (ff, 1.32 V, 70 C, bcs passives). The
crossings of these ranges (ss at 70 C, ff at 1.08 V, the skewed processes fs
and sf at their hard extremes, each process with the opposite passives) were
run outside CI, and their table is kept in the
project's crossing corners record.

The open-loop DC gain row of Section 4 is taken with the output at its rest
level, vcm. At 1.08 V and 70 C, in the fast range, the op-amp's small-signal
DC gain is below 66 dB at the top of the step (0.70 V), and lower above it:
there the second stage's PMOS M7 has under 0.4 V across it, and both stages
lose gain near the top of the swing.

4 Electrical characteristics
============================

The tables of this section, like the open items of Section 9, come from
the CI run of a42f513, on the design before the two half units and the
reworked DAC reference, when the stage rows still took the trim DAC from its
schematic; every stage bench of the present design simulates the drawn DAC
extracted, and the pending list (signoff/pending, printed by CI) holds the
present open items.

The open-loop DC gain row is taken with the output at its rest level, vcm;
Section 3 gives how the gain falls at the top of the step at 1.08 V and
70 C.

The two offset rows, and Figure 4, come from the stage with the op-amp
extracted, not from the schematic that the specification names for these
runs, although signoff's status column reads "measured on the schematic".
On that design's schematic the spread before trim is larger: the kit draws a
width and a length deviation once per device instance, not scaled with area,
and the extracted op-amp has every finger as an instance of its own, so those
terms average out over its fingers.

The noise row is an estimate from .noise of the amplify phase as a frozen
circuit, with the reset of x as a noiseless resistor. It leaves out the
op-amp noise sampled onto x at the end of each sample phase, which every
amplify phase carries and which folds into the band.

.. include:: datasheet_results.rst

5 Typical characteristics
=========================

The curves below come from the runs of the sign-off named under each figure,
drawn by doc/datasheet_plots.py. Figure 1 shows the settling error on the ADC
capacitor after the amplify edge for the 0.4 V step, at tt and at ss_cold,
the slowest corner.

.. figure:: settle.png

   Figure 1. Settling on the ADC capacitor, both ranges (|RUN|).

Figure 2 shows the loop gain of the op-amp in its sample loop (feedback
factor 1) and its amplify loop (feedback factor about 0.2) at tt, broken at
the output by Tian's method. The amplify loop's phase dips near 15 kHz
because the testbench sets the floating x node with a 10 Mohm resistor across
Cf, which raises the feedback factor towards 1 below about 30 kHz. The dip
belongs to the testbench, not to the op-amp.

.. figure:: loop.png

   Figure 2. Loop gain and phase at tt, both ranges (|RUN|).

Figure 3 shows the trim DAC's step referred to the input against temperature
at the three process corners, from the dac testbench at five temperatures.

.. figure:: dac_step.png

   Figure 3. Trim DAC step against temperature (doc/dac_step_plot.py).

Figure 4 shows the input offset of the 20 mismatch samples at tt before trim
(mid code, 27 C, with its sign) and the magnitude after the code found at
27 C, the largest of 27, -10 and 70 C.

.. figure:: offset.png

   Figure 4. Offset before and after trim, with the op-amp extracted, not on
   the schematic, where the spread before trim is larger (|RUN|).

Figure 5 compares the real-number model with the transistors on the same
0.4 V step at tt.

.. figure:: model.png

   Figure 5. Model against transistors (|RUN|).

6 Trim sequence and timing
==========================

.. include:: datasheet_trim.rst

7 Model
=======

.. include:: datasheet_model.rst

8 Layout
========

The op-amp and the trim DAC are drawn in Magic from short Tcl scripts that
place the kit's devices through Magic's IHP device generators. The op-amp's
input pair is common-centroid and cross-coupled with dummies, its mirror and
folding sinks are interleaved, and Cc's bottom plate is on out. The DAC's bits
are interleaved around the centre with dummies at the edges. Both cells pass
the kit's DRC and LVS in their own sign-off configurations, and the project's
kit-rule script measures LU.b and the wide-metal spacing rules on both.

.. figure:: jesca_opamp_layout.png

   Op-amp layout (layout/layout_png.py).

.. figure:: jesca_trimdac_layout.png

   Trim DAC layout (layout/layout_png.py).

9 Open items
============

The table below is the pending list at the CI run of a42f513, on the design
before the two half units and the reworked DAC reference; the present open
items are those of the pending list (signoff/pending), which CI prints. A
figure that is not yet met, and every part not yet built, stands in that
list with its reason, and the datasheet does not claim it.

.. include:: datasheet_open.rst
