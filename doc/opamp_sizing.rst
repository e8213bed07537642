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
cascode gate is vcp from the bias cell. The second stage's NMOS sink is one
composite device of three stacked rows of vbn units (M8 over M9 over M10, 80,
40 and 40 units). The lower rows work in triode, and the stack has about 3.4
times the output resistance of a single row of units. The sink's gates sit
behind a filter (Mr, a long NMOS held on by vdd, with the gate capacitance of
the stack), because the output step otherwise kicks vbn through the sink's
overlap capacitance, and from vbn every bias leg of the stage.

Every current in the op-amp is a whole number of units of the bias cell's
devices, so the fast range runs at eight times the slow range's current and
keeps its ratios.

2 Device sizes
==============

The sizes below are those of the schematic (cells/jesca_opamp.sch). Currents
are for the fast range at tt, read by ``signoff sim signoff/jesca.toml
opamp_op --corner tt``.

.. table:: Devices

   ========  ====  =============================  ===========  ===================================
   Device    Type  Size                           Current      Role
   ========  ====  =============================  ===========  ===================================
   M0        PMOS  8 x (W 8 um, L 0.5 um)         77 uA        tail, eight vbp units
   M1a, M1b  PMOS  W 60 um (6 fingers), L 0.5 um  39 uA each   input pair, bulk on tail
   M3a, M3b  NMOS  10 x (W 16 um, L 2 um)         100 uA each  folding sinks, ten vbn units
   M4a, M4b  NMOS  W 24 um (4 fingers), L 0.5 um  54 uA each   cascodes, M4b is the current buffer
   M5a, M5b  PMOS  W 12 um (2 fingers), L 0.4 um  54 uA each   mirror
   M6a, M6b  PMOS  W 24 um (2 fingers), L 0.5 um  54 uA each   mirror cascodes, gate vcp
   M7        PMOS  W 26 um (2 fingers), L 0.4 um  140 uA       second stage
   M8        NMOS  80 x (W 16 um, L 2 um)         140 uA       output sink, upper row
   M9, M10   NMOS  40 x (W 16 um, L 2 um) each    140 uA       output sink, lower rows (triode)
   Mr        NMOS  W 2 um, L 48 um, gate on vdd   0            sink gate filter
   Cc        MIM   28 um by 28 um                 n/a          1.18 pF at tt, bottom plate on out
   ========  ====  =============================  ===========  ===================================

The stage draws 394 uA in the fast range and 49.8 uA in the slow range at tt
(``signoff sim signoff/jesca.toml supply --corner tt``, schematic op-amp),
against limits of 700 uA and 80 uA.

3 Headroom at o1
================

The first-stage output o1 sits one Vsg of M7 below vdd, and that Vsg must hold
the mirror device and its cascode, each 50 mV beyond its Vdsat. The mirror's
drain voltage is set by vcp: M5 sees the drop of the bias cell's self-cascode
replica (Mdpt), which is 0.36 V in the fast range at ff_hot and only 0.15 V in
the slow range at every corner. M7 is therefore narrow (W 26 um), so that its
Vsg reaches 0.59 V at ff_hot in the fast range, and M5 runs at about the
density of M7 so that o1 rests at o1a.

The least saturation margin over the op-amp's devices is printed by
``signoff sim signoff/jesca.toml opamp_op --corner CORNER`` (extracted
op-amp). The lower stack rows, Mr and the dummies of the input pair are left
out, since they work in triode or carry no current by design.

.. table:: Least Vds - Vdsat over the op-amp's devices (row limit 50 mV)

   =========  ===========  ===================  ===========  =====================
   Corner     Fast range   Device               Slow range   Device
   =========  ===========  ===================  ===========  =====================
   tt         69.4 mV      M5a                  -16.6 mV     M5a
   ss_cold    40.6 mV      M5a                  -21.1 mV     M5a
   ff_hot     -27.3 mV     M6a                  -7.6 mV      M5a
   =========  ===========  ===================  ===========  =====================

Neither row is met. With vcp as it is, a wider M6 lifts the slow-range margin
of M5 (about 30 mV for three times the width) but pushes M6 into triode in the
fast range at ff_hot, and a narrower M7 lowers the second-stage gain. Both rows
are met only when the bias cell holds the mirror near 0.2 V in both ranges.
The DC gain is met with these margins (Section 6).

4 Values read from the netlist
==============================

The small-signal values below were printed by ``signoff sim
signoff/jesca.toml opamp_op --corner CORNER`` on the extracted op-amp, fast
range. The loads are read at 10 MHz by an AC current into the output, Co1 and
the folding node at 100 MHz with the op-amp output at AC ground.

.. table:: Values of the extracted op-amp, fast range

   ======================  =========  =========  =========
   Quantity                tt         ss_cold    ff_hot
   ======================  =========  =========  =========
   gm1                     0.645 mS   0.518 mS   0.777 mS
   gmb                     0.917 mS   0.760 mS   1.077 mS
   gm2                     1.115 mS   0.940 mS   1.351 mS
   Co1                     0.186 pF   0.175 pF   0.207 pF
   Cc                      1.180 pF   1.298 pF   1.063 pF
   Folding node Cx         0.278 pF   0.275 pF   0.292 pF
   CL, sample phase        2.40 pF    2.19 pF    2.23 pF
   CL, amplify phase       5.10 pF    5.53 pF    4.67 pF
   GBW = gm1 / (2 pi Cc)   87.0 MHz   63.5 MHz   116.3 MHz
   gmb / (2 pi Cx)         524 MHz    440 MHz    586 MHz
   ======================  =========  =========  =========

The folding node, DAC switches and wiring included, stays under 0.35 pF, and
its pole gmb / Cx stays above five times the GBW at tt and ss_cold (435 and
318 MHz) and at ff_hot (582 MHz against 586 MHz).

5 Pole pair, damping and Cc
===========================

Equation (10a) gives the natural frequency w0 = sqrt(gm2 gmb / (Co1 CL)) and
equation (10b) the damping z = 1/2 sqrt(gmb Co1 / (gm2 CL)) (1 + CL / Cc). The
values below are computed from the tt column of Section 4.

.. table:: Pole pair from equations (10a) and (10b) at tt

   ==============  ========  ======
   Load            f0        zeta
   ==============  ========  ======
   Sample phase    241 MHz   0.38
   Amplify phase   165 MHz   0.46
   ==============  ========  ======

The damping condition after (10b), gmb > 2 gm1 CL / (CL + Cc), asks for
0.86 mS with the sample-phase load at tt, and gmb is 0.92 mS (gmb / gm1 =
1.42). A ratio of 2 needs a wider M4 or more current. A wider M4 loads the
folding node and o1, and in the loop bench at ff_hot it cost phase margin
(59.4 degrees at W 36 um against 61.0 degrees at W 24 um, schematic).

With K = tan(PM) and gmb / gm1 = 1.42, equation (14) gives the smallest Cc for
a phase margin of the op-amp alone: 0.37 pF for 60 degrees and 0.46 pF for 70
degrees with the sample-phase load at tt. Cc is larger, 1.18 pF, because the
loop's margin is set by the sample-phase feedback network. A scratch copy of
the loop bench that also measured the op-amp's own open-loop phase read -98
degrees at its unity-gain frequency at ff_hot, while the loop's margin was 62
degrees (schematic without wiring), so the x-to-out switch and the x node take
about 20 degrees. Cc therefore sets the unity-gain
frequency at ff_hot, where the constant-gm bias and the bcs capacitor make
gm1 / Cc largest (1.85 times the ss_cold value).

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
   tt         65.4 deg         85.2 deg         75.1 dB    30.0 dB
              (71.2 MHz)       (15.5 MHz)
   ss_cold    77.1 deg         88.9 deg         76.1 dB    30.8 dB
              (51.5 MHz)       (11.5 MHz)
   ff_hot     58.8 deg         83.4 deg         71.5 dB    29.2 dB
              (96.8 MHz)       (20.1 MHz)
   =========  ===============  ===============  =========  ===========

In the slow range the same runs give 85.96, 86.81 and 83.90 dB of DC gain and
at least 72.6 degrees of margin.

The op-amp's own configuration (signoff/jesca_opamp.toml) holds the
open-loop DC gain of the extracted op-amp with its amplify-phase load, biased
by copies of the bias cell's output legs: 69.9 dB (fast, ff_hot) and 73.8 dB
(slow, ss_cold) at worst (``signoff run signoff/jesca_opamp.toml``).

The crossings were run once on the schematic op-amp, from a scratch
configuration with the corners ss, 1.08 V, 70 C with bcs passives and ff,
1.08 V, -10 C with wcs passives (``signoff sim CROSS loop --corner C --at
fast=0,1 --at beta=1.0,0.2``).

.. table:: Loop figures at the crossings, schematic op-amp

   ====================  ==========  ===========  =========  ===========
   Crossing              Range       DC gain      Margin,    Least
                                                  beta 1     margin
   ====================  ==========  ===========  =========  ===========
   ss, 1.08 V, 70 C      fast        52.8 dB      43.8 deg   -131 mV
   ss, 1.08 V, 70 C      slow        81.0 dB      76.1 deg   -13 mV
   ff, 1.08 V, -10 C     fast        76.8 dB      70.2 deg   47 mV
   ff, 1.08 V, -10 C     slow        87.8 dB      84.2 deg   -23 mV
   ====================  ==========  ===========  =========  ===========

At ss, 1.08 V, 70 C in the fast range the four stacked devices of the first
stage do not fit: vcp leaves 0.33 V across M5 and vcn puts the folding node at
0.36 V, so o1 (0.39 V) lies below the drain voltage that M4b needs, and M4b
runs in triode. This case is a listed miss.

7 Settling
==========

The fast-range settling at ss_cold was 116.7 ns in the first cut. With the
stacked output sink and no gate filter it rose to 132.8 ns: the output step
kicked vbn by 10 mV and vbp and vcp followed, with a tail of about 40 ns (a
scratch copy of the bench that saved the bias nodes). With
the filter it is 103.0 ns on the schematic and 103.9 ns with the extracted
op-amp (``signoff sim signoff/jesca.toml settle_fast --corner ss_cold``), a
single exponential with the amplify-phase loop's 14 ns time constant. The
stretch row of 100 ns is missed by 4 ns. A smaller Cc would meet it, at the
cost of the margin at ff_hot (Section 5).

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

   Op-amp layout (layout/jesca_opamp_png.py)

The op-amp's own configuration gives zero DRC errors, an LVS match and the
gain rows above, and its planted fault (Cc drawn with its plates exchanged) is
caught by LVS (``signoff run signoff/jesca_opamp.toml``, 31 s). The cell
measures 39,645 um2 and carries 2.4 pF of extracted wiring capacitance, most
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
