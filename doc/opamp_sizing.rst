=========================================
JESCA op-amp: current-buffer compensation
=========================================

1 Topology
==========

The op-amp is a PMOS-input folded cascode followed by a PMOS common-source
stage. The NMOS cascode M4b is the common-gate current buffer: Cc runs from its
source (net trimn, the folding node) to the output, so the compensation current
reaches the first-stage output o1 through the cascode and there is no
feed-forward path to the output. The paper *Optimized current-buffer
compensation of two-stage CMOS op-amps*, Section II, equations (10a) to (14),
gives the pole pair and the compensation capacitor.

The first-stage load is a wide-swing cascoded PMOS mirror (M5, M6) whose
cascode gate is vcp from the bias cell. The cascodes M6a and M6b sit on wells
of their own, tied to their sources. The second stage's NMOS sink is a
stack on one gate: M8 (80 um by 2 um) over M9, a short and wide row that sits
in triode near 0.06 V and degenerates M8. The stack has about a third of the
output conductance of M8 alone at the output's rest of 0.30 V and about the same
gate area. Its gate line vbo is a quarter-size diode copy of the stack (M8r
over M9r) fed by four vbp units of the op-amp's own (M8s), with no filter, so
the kick of an output step stays on vbo and decays with vbo's own time constant
instead of reaching vbn and the bias legs.

Every current in the op-amp is a whole number of units of the bias cell's
devices, so the fast range runs at eight times the slow range's current and
keeps its ratios.

2 Device sizes
==============

The sizes below are those of the schematic (cells/jesca_opamp.sch). Currents
are for the fast range at tt, read by ``signoff sim signoff/jesca.toml
opamp_op --corner tt --schematic``. The same run on the extracted op-amp finds
no operating point at tt (gmin and source stepping fail), with these sizes and
with the former ones alike.

.. table:: Devices

   ========  ====  ================================  ===========  ===================================
   Device    Type  Size                              Current      Role
   ========  ====  ================================  ===========  ===================================
   M0        PMOS  8 x (W 8 um, L 0.5 um)            77 uA        tail, eight vbp units
   M1a, M1b  PMOS  W 60 um (6 fingers), L 0.5 um     39 uA each   input pair, bulk on tail
   M3a, M3b  NMOS  10 x (W 16 um, L 2 um)            100 uA each  folding sinks, ten vbn units
   M4a, M4b  NMOS  W 36 um (4 fingers), L 0.5 um     49 uA each   cascodes, M4b is the current buffer
   M5a, M5b  PMOS  W 12 um (2 fingers), L 1 um       50 uA each   mirror
   M6a, M6b  PMOS  W 48 um (4 fingers), L 0.5 um     50 uA each   mirror cascodes, gate vcp, bulk on source
   M7        PMOS  W 21 um (2 fingers), L 0.4 um     146 uA       second stage
   M8        NMOS  W 80 um (8 fingers), L 2 um       146 uA       output sink, upper row, out to om
   M9        NMOS  W 120 um (8 fingers), L 0.13 um   146 uA       output sink, lower row in triode, om to vss
   M8r       NMOS  W 20 um (2 fingers), L 2 um       38 uA        gate-line diode, upper row, vbo to bm
   M9r       NMOS  W 30 um (2 fingers), L 0.13 um    38 uA        gate-line lower row in triode, bm to vss
   M8s       PMOS  4 x (W 8 um, L 0.5 um)            38 uA        gate-line source, four vbp units
   Cc        MIM   29 um by 29 um                    n/a          1.27 pF at tt, bottom plate on out
   ========  ====  ================================  ===========  ===================================

The stage draws 454 uA in the fast range and 67.2 uA in the slow range at tt
(``signoff sim signoff/jesca.toml supply --corner tt --schematic -j 1``),
against limits of 700 uA and 80 uA.

3 Headroom at o1
================

The first-stage output o1 sits one Vsg of M7 below vdd. Above o1, that Vsg
must hold the mirror device and its cascode, each 50 mV beyond its Vdsat.
Below o1, the cascode M4b must stand over the folding node, which sits one Vgs
of M4 below vcn. The mirror's drain voltage is set by vcp: M5 sees the drop of
the bias cell's self-cascode replica (Mdpt), which is 0.36 V in the fast range
at ff_hot and only 0.15 V in the slow range at every corner.

At 1.08 V and 70 C in the fast range the lower side is the short one. With M4
at L 0.5 um and M7 at W 26 um, M4b had 91 mV across it against a Vdsat of
158 mV at ss, 1.08 V, 70 C, and the loop lost about 13 dB of first-stage gain
(Section 6). The cascodes are therefore drawn at L 0.25 um. At the same
current the shorter device has a higher threshold and a lower Vdsat, so the
folding node sits lower and M4b gains about 45 mV of margin there, while gmb
rises and the gate area falls. M5 and M7 are also 1.5 times wider than before,
at about the same density, so that o1a and o1 sit higher. The wider M5 lifts
o1a by about 40 mV, but the wider M7 lifts o1 by only about 10 mV. The cascode
M6 gives up the difference. It has about 130 mV to spare at the low supply,
but at ff_hot in the fast range it was already in triode, and it goes further.

The least saturation margin over the op-amp's devices is printed by
``signoff sim signoff/jesca.toml opamp_op --corner CORNER`` (extracted
op-amp), and at the two low-supply crossings by ``signoff sim
crossings/jesca_crossings.toml opamp_op --corner CORNER -j 1``. The tt row
comes from the schematic (``--schematic``), because the extracted op-amp finds
no operating point there. Only the dummies of the input pair are left out,
since they carry no current by design.

.. table:: Least Vds - Vdsat over the op-amp's devices (row limit 50 mV)

   ===========  ===========  ===================  ===========  =====================
   Corner       Fast range   Device               Slow range   Device
   ===========  ===========  ===================  ===========  =====================
   tt           67.2 mV      M6a                  -5.6 mV      M5a
   ss_cold      65.7 mV      M5a                  -11.0 mV     M5a
   ff_hot       -80.9 mV     M6a                  5.7 mV       M5a
   ss_hot_low   -21.5 mV     M4b                  -8.7 mV      M5a
   ff_hot_low   -44.3 mV     M6a                  -1.3 mV      M5a
   ===========  ===========  ===================  ===========  =====================

Neither row is met. Before the change the fast range read 69.4, 40.6 and
-27.3 mV at tt, ss_cold and ff_hot and -66.7 mV (M4b) at ss_hot_low. With vcp
as it is, a wider M6 lifts the slow-range margin of M5 (about 30 mV for three
times the width) but pushes M6 into triode in the fast range at ff_hot. Both
rows are met only when the bias cell holds the mirror near 0.2 V in both
ranges and, at 1.08 V and 70 C, sets vcn about 70 mV lower in the fast range.
The DC gain is met with these margins (Section 6).

4 Values read from the netlist
==============================

The small-signal values below were printed by ``signoff sim
signoff/jesca.toml opamp_op --corner CORNER`` on the extracted op-amp, fast
range, and at the crossings by ``signoff sim crossings/jesca_crossings.toml
opamp_op --corner CORNER -j 1``. The tt column is the schematic's
(``--schematic``), without wiring. The loads are read at 10 MHz by an AC
current into the output, Co1 and the folding node at 100 MHz with the op-amp
output at AC ground. The bench reads Cc from a copy of the capacitor at 28 um
by 28 um, so Cc and Cx below are its figures corrected by the area ratio
841 / 784, which leaves out the edge term.

.. table:: Values of the op-amp, fast range

   ======================  =========  =========  =========  ==========  ==========
   Quantity                tt         ss_cold    ff_hot     ss_hot_low  ff_hot_low
   ======================  =========  =========  =========  ==========  ==========
   gm1                     0.646 mS   0.518 mS   0.777 mS   0.557 mS    0.720 mS
   gmb                     1.013 mS   0.816 mS   1.240 mS   0.900 mS    1.139 mS
   gm2                     1.305 mS   1.098 mS   1.590 mS   1.163 mS    1.471 mS
   Co1                     0.232 pF   0.228 pF   0.279 pF   0.287 pF    0.333 pF
   Cc                      1.266 pF   1.392 pF   1.140 pF   1.393 pF    1.140 pF
   Folding node Cx         0.176 pF   0.262 pF   0.271 pF   0.246 pF    0.256 pF
   CL, sample phase        2.39 pF    2.19 pF    2.22 pF    2.42 pF     2.20 pF
   CL, amplify phase       5.10 pF    5.53 pF    4.67 pF    5.53 pF     4.66 pF
   GBW = gm1 / (2 pi Cc)   81.1 MHz   59.3 MHz   108.4 MHz  63.6 MHz    100.6 MHz
   gmb / (2 pi Cx)         917 MHz    495 MHz    729 MHz    581 MHz     708 MHz
   ======================  =========  =========  =========  ==========  ==========

The folding node, DAC switches and wiring included, stays under 0.35 pF, and
its pole gmb / Cx stays above five times the GBW at every corner of the table
(296 MHz at ss_cold against 495 MHz, 542 MHz at ff_hot against 729 MHz). The
shorter cascode has a smaller gate area than the former one at L 0.5 um (Cx
0.275 and 0.292 pF at ss_cold and ff_hot), so the folding-node pole gained
more than the GBW lost to the larger Cc.

5 Pole pair, damping and Cc
===========================

Equation (10a) gives the natural frequency w0 = sqrt(gm2 gmb / (Co1 CL)) and
equation (10b) the damping z = 1/2 sqrt(gmb Co1 / (gm2 CL)) (1 + CL / Cc). The
values below are computed from the tt column of Section 4.

.. table:: Pole pair from equations (10a) and (10b) at tt

   ==============  ========  ======
   Load            f0        zeta
   ==============  ========  ======
   Sample phase    246 MHz   0.40
   Amplify phase   168 MHz   0.47
   ==============  ========  ======

The damping condition after (10b), gmb > 2 gm1 CL / (CL + Cc), asks for
0.84 mS with the sample-phase load at tt, and gmb is 1.01 mS (gmb / gm1 =
1.57). A ratio of 2 needs a wider M4 or more current. A wider M4 loads the
folding node and o1, and in the loop bench at ff_hot it cost phase margin
(59.4 degrees at W 36 um against 61.0 degrees at W 24 um, both at L 0.5 um,
schematic).

With K = tan(PM) and gmb / gm1 = 1.42 (M4 at L 0.5 um), equation (14) gave
the smallest Cc for a phase margin of the op-amp alone: 0.37 pF for 60 degrees
and 0.46 pF for 70 degrees with the sample-phase load at tt. Cc is larger,
1.27 pF, because the loop's margin is set by the sample-phase feedback
network. A scratch copy of the loop bench that also measured the op-amp's own
open-loop phase read -98 degrees at its unity-gain frequency at ff_hot, while
the loop's margin was 62 degrees (schematic without wiring), so the x-to-out
switch and the x node take about 20 degrees. Cc therefore sets the unity-gain
frequency at ff_hot and at ff, 1.08 V, 70 C, where the constant-gm bias and the
bcs capacitor make gm1 / Cc largest (1.83 times the ss_cold value). Cc was
raised from 28 um to 29 um for the margin at ff, 1.08 V, 70 C (Section 6).

6 Loop results
==============

The loop bench breaks the loop at the op-amp output by Tian's method, with the
capacitor network and the ADC load in place. The figures below come from
``signoff sim signoff/jesca.toml loop --corner CORNER`` with the extracted
op-amp. The second-stage gain is the open-loop gain less the first stage's.

.. table:: Loop figures, extracted op-amp, fast range

   =========  ===============  ===============  =========  ===========
   Corner     Margin, beta 1   Margin, beta     DC gain    Second
              (UGF)            0.2 (UGF)                   stage
   =========  ===============  ===============  =========  ===========
   tt         64.8 deg         85.1 deg         74.6 dB    31.2 dB
              (65.9 MHz)       (14.4 MHz)
   ss_cold    76.5 deg         88.7 deg         76.0 dB    31.9 dB
              (47.6 MHz)       (10.7 MHz)
   ff_hot     58.1 deg         83.1 deg         70.9 dB    30.4 dB
              (88.1 MHz)       (18.6 MHz)
   =========  ===============  ===============  =========  ===========

In the slow range the same runs give 86.18, 83.84 and 84.58 dB of DC gain and
at least 72.9 degrees of margin.

The op-amp's own configuration (signoff/jesca_opamp.toml) holds the
open-loop DC gain of the extracted op-amp with its amplify-phase load, biased
by copies of the bias cell's output legs: 69.5 dB (fast, ff_hot) and 69.6 dB
(slow, ss_cold) at worst (``signoff run signoff/jesca_opamp.toml``). The slow
range lost 4.2 dB there to the shorter cascode, whose output resistance is
lower at one eighth of the current.

The crossings at 1.08 V were run on the extracted op-amp with ``signoff sim
crossings/jesca_crossings.toml loop --corner CORNER -j 1``. The table below
gives the fast range at a feedback factor of 1, where both figures are worst.

.. table:: Loop figures at the 1.08 V, 70 C crossings, fast range

   ==========  ===========  ===========  ===========  ===========
   Crossing    DC gain      Margin       DC gain      Margin
               (former)     (former)
   ==========  ===========  ===========  ===========  ===========
   ss_hot_low  61.7 dB      61.1 deg     68.7 dB      68.2 deg
   ff_hot_low  59.6 dB      47.9 deg     66.3 dB      56.0 deg
   ==========  ===========  ===========  ===========  ===========

The slow range gives 81.7 and 82.1 dB and at least 71.6 degrees there. Each
step of the change was run at both crossings before the sign-off corners. The
steps are listed below, extracted unless marked, with M4 at W 24 um.

.. table:: Steps at the 1.08 V, 70 C crossings, fast range, beta 1

   ===================================  ==============  ==============  ======================
   Sizes                                ss_hot_low      ff_hot_low      Sign-off corners
   ===================================  ==============  ==============  ======================
   M5 W 18 um, M7 W 40 um (schematic)   64.7 dB         63.3 dB,        not run
                                                        53.8 deg
   and M4 L 0.2 um (schematic)          69.7 dB         67.4 dB,        slow gain 65.0 dB at
                                                        57.0 deg        ss_cold (own config)
   and M4 L 0.3 um                      67.9 dB         65.5 dB,        not run
                                                        53.7 deg
   and M4 L 0.25 um                     68.7 dB         66.3 dB,        not run
                                                        54.3 deg
   and Cc 29 um                         68.7 dB,        66.3 dB,        every row held
                                        68.2 deg        56.0 deg
   ===================================  ==============  ==============  ======================

The margin at ff_hot_low is 1.0 degree and the gain 0.3 dB above their rows,
so these two figures have the least room of the design. The other six
crossings of the configuration hold both rows with the same command, at worst
62.3 degrees (ff_cold_low) and 73.1 dB (ff_hot_wcs).

7 Settling
==========

The fast-range settling at ss_cold was 116.7 ns in the first cut. With the
stacked output sink and no gate filter it rose to 132.8 ns: the output step
kicked vbn by 10 mV and vbp and vcp followed, with a tail of about 40 ns (a
scratch copy of the bench that saved the bias nodes). With
the filter it was 103.0 ns on the schematic and 103.9 ns with the extracted
op-amp, a single exponential with the amplify-phase loop's 14 ns time
constant. With Cc at 29 um it is 109.5 ns with the extracted op-amp
(``signoff sim signoff/jesca.toml settle_fast --corner ss_cold -j 1``), against
the row of 150 ns. The stretch row of 100 ns is missed by 9.5 ns. A smaller
Cc would meet it, at the cost of the margin at ff_hot and at ff, 1.08 V, 70 C
(Section 5).

At the two 1.08 V, 70 C crossings the same bench (``signoff sim
crossings/jesca_crossings.toml settle_fast --corner CORNER -j 1``) settles in
98.2 ns (ss_hot_low) and 58.1 ns (ff_hot_low). The stage gain there rose with
the loop's DC gain, from 3.908 to 3.966 and from 3.894 to 3.957, so
ff_hot_low still misses the lower gain limit of 3.96 by 0.003. The droop fell
from 1.88 to 0.67 mV/us and from 2.05 to 0.76 mV/us, still above its row.

8 Layout
========

The layout is written by layout/jesca_opamp.tcl, which places the kit's
devices through Magic's IHP generators and wires them with plain boxes and
vias. Each row of devices carries its own Metal2 buses across the diffusion,
and every net runs on a Metal3 trunk in a channel on the left, where the ports
are labelled. The input pair is two rows of single fingers, cross-coupled
(dummy a b a b a b dummy over dummy b a b a b a dummy) in wells on tail. The
mirror M5a and M5b share one device in the order a b b a, and the folding
sinks share one row of 40 fingers whose drains alternate, so that the fingers
of each side come in pairs. Cc lies left of the trunks with its Metal5 bottom
plate on out.

.. figure:: jesca_opamp_layout.png

   Op-amp layout (layout/layout_png.py)

The op-amp's own configuration gives zero DRC errors, an LVS match and the
gain rows above, and its planted fault (Cc drawn with its plates exchanged) is
caught by LVS (``signoff run signoff/jesca_opamp.toml``, 21 s). The cell
measures 41,452 um2 and carries 2.18 pF of extracted wiring capacitance, most
of it on the sink's gate net vbn8, where it adds to the filter. The stage's
own configuration takes the extracted op-amp for its loop, settle and trim
rows.

9 Trim timing
=============

During the search the op-amp runs open loop as the comparator, and each
decision waits for its output to leave the rail where the previous code left
it. The logic runs at 20 MHz and waits 600 cycles (30 us) a decision in the
fast range and 4,000 cycles (200 us) in the slow range, after a bias wait of
2,000 cycles. A search of eight decisions (six bits and the checks at C - 1
and C + 2) therefore ends after 0.34 ms (fast) or 1.70 ms (slow) from reset.
The waits were fixed from one seed of each range on the first-cut op-amp
(schematic), which took 21 s (fast) and 42 s (slow) with
``signoff sim signoff/jesca.toml trim --corner tt --samples 2 -j 2``.
