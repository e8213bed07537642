=======================================
JESCA op-amp: current-buffer compensation
=======================================

1 Topology
==========

The op-amp is a PMOS-input folded cascode followed by a PMOS common-source
stage. The NMOS cascode M4b is the common-gate current buffer: Cc runs from its
source (net trimn, the folding node) to the output, so the compensation current
reaches the first-stage output o1 through the cascode and there is no
feed-forward path to the output. The paper *Optimized current-buffer
compensation of two-stage CMOS op-amps*, Section II, equations (10a) to (14),
gives the pole pair and the compensation capacitor.
Device sizes and their reasons are in the schematic (cells/jesca_opamp.sch).

2 Values read from the netlist
==============================

The small-signal values below were printed by
``signoff sim signoff/jesca.toml opamp_op --corner tt`` (fast range, schematic
netlists with estimated wire loads). The loads are read at 10 MHz by an AC
current into the output, and Co1 at 100 MHz with the op-amp output at AC ground.

.. table:: Values at tt, fast range

   ===================  =========  ==========================================
   Quantity             Value      Note
   ===================  =========  ==========================================
   gm1                  0.533 mS   each input device, 29.3 uA
   gmb                  0.859 mS   cascode M4b, the current buffer
   gm2                  1.515 mS   M7, 142 uA
   Co1                  0.252 pF   first-stage output o1
   CL, sample phase     2.39 pF    Cs, x node and input pair (feedback 1)
   CL, amplify phase    5.10 pF    ADC capacitor, its switch, Cf in series
   Cc                   1.18 pF    cap_cmim, 28 um by 28 um
   ===================  =========  ==========================================

3 Pole pair and damping
=======================

Equation (10a) gives the natural frequency w0 = sqrt(gm2 gmb / (Co1 CL)) and
equation (10b) the damping z = 1/2 sqrt(gmb Co1 / (gm2 CL)) (1 + CL / Cc). The
left half-plane zero sits at gmb / (2 pi Cc) = 116 MHz, and the GBW is
gm1 / (2 pi Cc) = 72 MHz.

.. table:: Pole pair from equations (10a) and (10b)

   ==============  ========  ======  ====================================
   Load            f0        zeta    Real part against the GBW
   ==============  ========  ======  ====================================
   Sample phase    234 MHz   0.37    87 MHz, 1.2 times the GBW
   Amplify phase   160 MHz   0.45    71 MHz, 5.4 times the loop's 13 MHz
   ==============  ========  ======  ====================================

The real part of the pair is z w0 = gmb (CL + Cc) / (2 CL Cc). Keeping it above
the unity-gain frequency of the loop is the condition that the paper places
after (10b): gmb > 2 gm1 CL / (CL + Cc), which is 0.71 mS for the sample phase.
gmb is 0.859 mS (gmb / gm1 = 1.61, near the paper's ratio of 2, which would
cost another 40 uA of cascode current in each branch).

4 Compensation capacitor
========================

With K = tan(PM) and gmb / gm1 = 1.61, equation (14) gives the smallest Cc for a
phase margin. It is 0.44 pF for 70 degrees with the sample-phase load and
0.63 pF with the amplify-phase load. Cc is set larger, at 1.18 pF, so that the
GBW is 72 MHz at tt and about 60 MHz at ss, 1.08 V, -10 C, as the
specification asks, and so that the margin covers the x-to-out switch, whose
on-resistance with the 2.4 pF of the sample phase adds a pole near 60 MHz.

5 Loop results
==============

The loop bench (``signoff sim signoff/jesca.toml loop --corner tt``) breaks the
loop at the op-amp output by Tian's method, with the capacitor network and the
ADC load in place.

.. table:: Loop figures at tt

   ==============  ============  =========  ==========  ===========
   Range           Phase         UGF        Margin      DC gain
   ==============  ============  =========  ==========  ===========
   fast            sample        59.1 MHz   71.0 deg    68.1 dB
   fast            amplify       12.7 MHz   86.6 deg    67.9 dB
   slow            sample        13.5 MHz   85.1 deg    76.1 dB
   slow            amplify       2.4 MHz    88.2 deg    76.0 dB
   ==============  ============  =========  ==========  ===========

The amplify-phase loop gives a closed-loop time constant of
1 / (2 pi 12.7 MHz) = 12.5 ns in the fast range, or 86 ns for 6.9 time
constants (0.1 %).

6 Trim timing
=============

During the search the op-amp runs open loop as the comparator, and each
decision waits for its output to leave the rail where the previous code left
it. The logic runs at 20 MHz and waits 600 cycles (30 us) a decision in the
fast range and 4,000 cycles (200 us) in the slow range, after a bias wait of
2,000 cycles. A search of eight decisions (six bits and the checks at C - 1
and C + 2) therefore ends after 0.34 ms (fast) or 1.70 ms (slow) from reset.

One seed of each range was timed with
``signoff sim signoff/jesca.toml trim --corner tt --samples 2 -j 2`` on this
machine's cores, one ngspice thread a run. Every search ended with done high
and fail low.

.. table:: Trim bench time for one seed, search and hold runs together

   ======  ==========  ==========================  ========================
   Range   Wall time   Codes found (two seeds)     Largest trimmed offset
   ======  ==========  ==========================  ========================
   fast    21 s        26, 31                      0.196 mV
   slow    42 s        27, 32                      0.319 mV
   ======  ==========  ==========================  ========================

The trimmed-offset row runs 20 seeds in two ranges at the typical corner,
which is 40 searches and about 21 CPU minutes, inside the budget of one CPU
minute a search.
