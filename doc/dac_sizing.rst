==================================
JESCA trim DAC: step reference
==================================

1 Reference design
==================

One code step of the trim DAC moves the input-referred offset by 2 Iu / gm1,
where Iu is the unit current and gm1 the transconductance of one input device.
The window for the step is 0.469 to 0.500 mV in both ranges, so that 32 steps
reach 15 mV at either end of the trim range.

The unit current is made by a replica of the input pair. A tail of four vbp
units feeds two stacks of M1-shaped segments, whose gates sit at dvn and dvp,
a flat voltage dV apart. The stacks carry the current density of M1, so their
difference current is (k / N) gm1 dV, and the step becomes a ratio of device
sizes times dV. The difference is taken by an NMOS mirror (Mldb into Mlda),
and the excess of the a side flows into the diode Mdo, which Mdo2 copies into
idac at one quarter. The DAC's reference diode (8 units) takes idac, so Iu
is one eighth of it. In the slow range a small extra tail (Mrx) lifts the step by 2.5 %, which
puts both ranges in one window.

dV is a flat current through Rdv. The flat current is that of a Banba cell
with a kit npn13G2 pair at an area ratio of 8: Vbe / R1 + dVbe / R0, with R0
setting the PTAT share near 0.38 at tt, 27 C. An NMOS-input amplifier forces
fx onto fy through three equal PMOS pass devices, the third of which feeds
Rdv and Rcm. Every resistor is rhigh, so dV is a resistor ratio times Vbe and
dVbe. At tt, 27 C the flat current is about 410 nA and dV about 15.4 mV.

The forcing amplifier runs from 1/16 of a core unit (about 80 nA) and vgf
carries a MOS capacitor of about 3 pF (Pfc). Its loop has two poles, one at vgf and
one at fy (about 0.3 Mohm against the npn13G2 diffusion capacitance), and the
amplifier's gain must cross over well below the second. With the first
cut's 1.25 uA tail and only the pass-device gates on vgf, the loop crossed
over above the fy pole, and the reference relaxed at about 60 kHz between
zero and 55 mV of dV. In a scratch transient of the bias cell and the DAC at
tt, -10 C, dV now settles within 25 us of a 1 us supply ramp.

2 Device sizes
==============

The sizes below are those of the schematic. Currents are at tt, 27 C.

.. table:: DAC reference devices

   ================  =======  ===============================  =================================================
   Device            Type     Size                             Reason
   ================  =======  ===============================  =================================================
   Q1[7:0]           npn13G2  8 x Nx 1                         Vbe device, one instance a unit, since the kit
                                                               draws 10 % of area mismatch per instance
   Q2[63:0]          npn13G2  64 x Nx 1                        area ratio 8 for dVbe
   R1a, R1b          rhigh    W 0.5 um, L 700 um               CTAT share, Vbe / R1
   R0                rhigh    W 1 um, L 226 um                 PTAT share, sets the temperature slope of dV
   Rdv               rhigh    W 8 um, L 217 um                 dV, centres the step in the window
   Rcm               rhigh    W 0.5 um, L 186 um               common level of the replica gates near 0.25 V
   Pf1, Pf2, Pf3     PMOS     W 8 um, L 20 um                  pass devices, 160 um2 each
   Nfa, Nfb          NMOS     8 x (W 10 um, L 10 um)           forcing pair, 0.14 mV of offset sigma
   Nft               NMOS     W 1 um, L 8 um                   tail, 1/16 of a core unit
   Pfa, Pfb          PMOS     W 1 um, L 24 um                  mirror, holds fda near vgf
   Pfc               PMOS     W 20 um, L 20 um                 3 pF on vgf, loop compensation
   Mrt               PMOS     W 32 um (4 fingers), L 0.5 um    replica tail, four vbp units
   Mrx               PMOS     W 0.8 um (4 fingers), L 0.5 um   slow-range extra tail, switched by Msx
   Mra0 to Mra15     PMOS     16 x (W 480 um, L 0.5 um)        replica a side, series, M1 density
   Mrb0 to Mrb15     PMOS     16 x (W 480 um, L 0.5 um)        replica b side
   Mlda, Mldb        NMOS     W 32 um, L 20 um                 difference mirror
   Mca, Mcb, Mdc     NMOS     W 32 um (4 fingers), L 0.5 um    cascodes from ncasc
   Mdo, Mdo2         NMOS     W 8 um (4 fingers) and W 2 um,   output mirror, 4 to 1 at equal finger width
                              L 16 um
   ================  =======  ===============================  =================================================

3 Error budget of the step
==========================

The window is plus and minus 3.2 % around 0.4845 mV. The plan splits it into
1.5 % for process, supply and temperature and 0.7 % sigma for mismatch, so
that the largest of 20 samples (about 2.3 sigma) stays inside. The budget is
set against the figures below, which come from the runs of Section 4.

.. table:: Error budget of the step against the window

   ==================================  ==============  ==================  ==================
   Part                                Budget          Fast range          Slow range
   ==================================  ==============  ==================  ==================
   Process, supply, temperature        +/- 1.5 %       -1.7 to +2.6 %      -2.2 to +2.4 %
   Mismatch, sigma (-10 C, tt)         0.7 %           1.9 %               2.5 %
   Largest sample against the centre   +/- 3.2 %       -4.8 %              +4.8 %
   ==================================  ==============  ==================  ==================

Process and supply move the replica and the input pair together, so they
enter only through the difference in Vds and bulk bias between M1 and its
replica, and through dV. Temperature enters through dV, whose PTAT share is
set by R0, and through the compression of the replica's output, which grows
as dV / (2 n Ut) falls with temperature. The corners and crossings span 0.4760
to 0.4970 mV (fast) and 0.4740 to 0.4962 mV (slow), so both ranges sit in the
window with 0.6 % of margin at worst (fast range, ff_hot, 70 C), though the
spread is wider than the 1.5 % share. The slow range falls 2.8 % from -10 to 70 C at every corner and
the fast range rises up to 1.7 % at ff_hot, so R0 cannot flatten both.

Mismatch does not. A scratch deck of the bias cell and the DAC alone, with
the kit's mismatch switched off group by group (mm_ok = 0), read the spread
of idac over 10 seeds at tt, -10 C, as listed below for the design of the
first two attempts (Section 5), which differ only in Rdv. idac is not the
step, since mismatch of the bias core and the vbp leg reaches the op-amp's
gm1 too and partly cancels, but the groups rank the contributors. In that
netlist the difference mirror shared the names Mla and Mlb with the PMOS
legs of vbn, so the difference-mirror row and the bias-core row each hold
both.

.. table:: Sigma of idac by device group, scratch deck, first two attempts

   ===============================================  ==========  ==========
   Group (mismatch on, every other group off)       Fast range  Slow range
   ===============================================  ==========  ==========
   Replica tail, extra tail and both stacks          1.32 %      2.59 %
   Difference mirror and its cascodes                1.14 %      1.04 %
   Output mirror (Mdo, Mdo2) and cascodes            0.59 %      1.16 %
   Forcing amplifier, pass devices                   0.51 %      0.52 %
   npn13G2 pair                                      1.48 %      1.52 %
   Resistors                                         0.21 %      0.21 %
   All but the bias core and vbp leg (20 seeds)      2.04 %      3.16 %
   Bias core and vbp leg alone                       3.50 %      5.59 %
   ===============================================  ==========  ==========

The replica tail was a single vbp unit (4 um2, about 1.1 mV of threshold
sigma), and the kit draws 10 % of area mismatch for each npn13G2 instance
whatever its Nx, so two instances of Nx 4 against eight of Nx 8 gave 7.9 %
of area ratio error, or 1.8 mV on the 47 mV of dVbe. The third attempt
therefore makes each group four times larger at the same density and splits
the npn13G2 pair into one instance a unit. The same scratch deck then read
1.16 % (fast) and 1.65 % (slow) for all but the bias core and vbp leg.

4 Measured figures
==================

The step at the three sign-off corners, each crossed with -10 and 70 C, was
read by ``python3 doc/dac_step_plot.py``, which runs ``signoff sim
signoff/jesca.toml dac --corner CORNER --at temp=-10,10,30,50,70 --samples 0
-j 2`` at each corner (schematic bias cell and DAC, extracted op-amp). The
trim ends are the smaller of the two.

.. table:: Step and trim ends at the corners

   =========  ===========  ===============  ===============  ================
   Corner     Temperature  Step, fast       Step, slow       Least trim end,
                                                             fast (slow)
   =========  ===========  ===============  ===============  ================
   tt         -10 C        0.4798 mV        0.4879 mV        15.29 (15.50) mV
   tt         70 C         0.4820 mV        0.4740 mV        15.42 (15.09) mV
   ss_cold    -10 C        0.4760 mV        0.4881 mV        15.14 (15.50) mV
   ss_cold    70 C         0.4768 mV        0.4741 mV        15.13 (15.09) mV
   ff_hot     -10 C        0.4886 mV        0.4962 mV        15.59 (15.78) mV
   ff_hot     70 C         0.4970 mV        0.4818 mV        15.79 (15.38) mV
   =========  ===========  ===============  ===============  ================

The crossings were run once, with the passives of each crossing as listed in
the crossings configuration, by ``signoff sim
crossings/jesca_crossings.toml dac --corner NAME -j 1`` after ``make
netlists`` (schematic op-amp).

.. table:: Step and trim ends at the crossings

   ====================  ===============  ===============  ================
   Crossing              Step, fast       Step, slow       Least trim end,
                                                           fast (slow)
   ====================  ===============  ===============  ================
   ss, 1.08 V, 70 C      0.4768 mV        0.4741 mV        15.13 (15.09) mV
   ss, 1.32 V, 70 C      0.4798 mV        0.4754 mV        15.31 (15.12) mV
   ff, 1.08 V, -10 C     0.4839 mV        0.4951 mV        15.44 (15.74) mV
   ff, 1.08 V, 70 C      0.4890 mV        0.4762 mV        15.27 (15.18) mV
   ====================  ===============  ===============  ================

The flat voltage at ss, 1.08 V, -10 C is read by ``signoff sim
signoff/jesca.toml dacref --corner ss_cold``: dV is 15.80 mV against the
row's 15.1 to 16.05 mV, with 624 mV of Vbe, 0.41 mV between fy and fx, and
456 mV left across the pass devices.

The mismatch rows take 20 samples at tt at each end of the temperature range
(``signoff sim signoff/jesca.toml dac --corner tt --at temp=-10,70 --samples
20 -j 2``). A sample whose operating point leaves the forcing loop off
balance prints no figure, and its rows fail.

.. table:: Step over 20 mismatch samples at tt

   ===========  ================  ===========================  ===========================  ================
   Temperature  Samples with      Step, fast range             Step, slow range             Least trim end,
                figures                                                                     fast (slow)
   ===========  ================  ===========================  ===========================  ================
   -10 C        16 of 20          0.461 to 0.495 mV, sigma     0.463 to 0.508 mV, sigma     11.8 mV
                                  1.9 %, 1 outside             2.5 %, 5 outside             (11.4 mV)
   70 C         not run to the    n/a                          n/a                          n/a
                end
   ===========  ================  ===========================  ===========================  ================

The 70 C half was stopped after two samples to leave time for the corner
runs, so it stands open. Four samples at -10 C (4, 10, 15 and 18) found no
operating point for at least one code: gmin and source stepping failed and
the transient operating point left the forcing loop off balance, even with
the node sets of the bench. The dac mismatch rows are missed.

Figure 1 shows the step against temperature at the three sign-off corners. It
is made by the same run, from the project root after ``make netlists`` and
``make build/layout/jesca_opamp.gds``, and it ran in an empty environment
(PATH, HOME and PDK_ROOT only). ImageMagick's SVG reader dropped every stroke, so
the script draws ImageMagick vector graphics and rasterises them with
``convert``.

.. figure:: dac_step.png

   Figure 1. Step against temperature, both ranges, with the window in grey.

5 Attempts
==========

The cell as found gave a step of 0.551 mV (fast) and 0.487 mV (slow) at tt,
-10 C, and 0.479 and 0.477 mV at tt, 70 C. Its 16 finished mismatch samples
at tt, -10 C spread from 0.185 to 0.493 mV (fast) and 0.450 to 0.520 mV
(slow), with trim ends down to -0.9 mV (``signoff sim signoff/jesca.toml dac
--corner tt --at temp=-10,70 -j 2``, stopped after 16 samples). None of these
figures was an operating point. In half of the operating points gmin and
source stepping failed and ngspice fell back to a transient one. A transient
of the bias cell and the DAC from a supply ramp showed why: the forcing loop
relaxed between zero and 55 mV of dV with a period of about 16 us, since the
start-up kicked it each time it collapsed. With tighter tolerances the
operating point read fx and fy 230 mV apart.

The attempts are listed below. Each row names the change and the figures of
the runs in Section 4 at that state of the cell.

.. table:: Attempts on the step window

   ====  ==========================================  ======================  =============================  ===============================
   No.   Change                                      Corners, fast (slow)    Mismatch at tt, fast (slow)    Result
   ====  ==========================================  ======================  =============================  ===============================
   1     forcing tail 1/16 of a core unit, 3 pF on   0.478 to 0.503 mV       3 samples at -10 C: 0.461      fast range over the window at
         vgf, mirror Pfa/Pfb at W 1 um, L 24 um      (0.482 to 0.496 mV)     to 0.511 mV (0.474 to          ff_hot, 70 C; mismatch far out
                                                                             0.537 mV)
   2     Rdv 218 to 216 um                           0.474 to 0.499 mV       21 of 26 samples: 0.450 to     corners and crossings met;
                                                     (0.478 to 0.491 mV)     0.510 mV, sigma 3.2 % (0.448   five samples without an
                                                                             to 0.533 mV, 4.2 %)            operating point; mismatch out
   3     replica, difference mirror and output       0.476 to 0.497 mV       -10 C, 16 of 20 with           corners and crossings met;
         mirror four times larger, npn13G2 one       (0.474 to 0.496 mV)     figures: 0.461 to 0.495 mV,    mismatch out, 70 C half open
         instance a unit, Rdv 217 um, node sets                              sigma 1.9 % (0.463 to
         in the benches                                                      0.508 mV, 2.5 %)
   ====  ==========================================  ======================  =============================  ===============================

The first attempt also reads 0.34 mV of systematic offset in the forcing
amplifier, against 3.6 mV with the first cut's mirror (W 16 um, L 12 um),
whose Vds stood 0.16 V from that of its diode. The third attempt met a trap
of the kit: an NMOS of W 16 um against one of W 4 um at L 16 um read 33 mV
apart in threshold in weak inversion, so the output mirror divides by four
with equal finger widths (4 fingers of 2 um against one).

The trim-end rows with mismatch include each sample's own offset, about
1.7 mV of sigma, in the window that the bench reports, while 32 steps of at
most 0.500 mV give 16 mV. A sample with more than about 1 mV of own offset
therefore misses 15 mV at one end whatever the step.

6 Layout
========

The DAC is drawn by layout/jesca_trimdac.tcl, which places the kit's devices
through Magic's IHP generators and wires them with plain boxes and vias. The
mirror is one PMOS array of nine generator rows with a unit finger of W 8 um
and L 10 um. Each slot holds one unit as two fingers, and neighbouring slots
share their vdd source stripes. The seven active rows hold eleven slots each,
with 73 units and four corner dummies.

Bit 0 sits at the centre with bit 1 on either side, and the half unit takes
the two slots to their left, balanced by two bit-5 units. The other 66 slots
form 33 pairs symmetric about the centre, dealt out nearest the centre first,
each pair to whichever of the diode and bits 2 to 5 is furthest behind its
share. The centroids of the diode and bits 0 to 4 fall on the array centre.
Bit 5 is off by 0.16 slot (3.3 um) and the half unit by 2.5 slots (52 um).
Every row ends in a dummy slot, and a full dummy row lies above and below the
array, so 44 of the 117 slots are dummies with gate, source and drain on vdd.
The steering switches and code inverters sit in three rows under the array,
each device in its own guard ring, and every net runs to a Metal4 trunk on the
left, where the ports are labelled.

.. figure:: jesca_trimdac_layout.png

   Trim DAC layout (layout/layout_png.py)

The cell measures 318.5 um by 162.9 um (51,868 um2) and carries 3.71 pF of
extracted wiring capacitance. The DAC's own configuration gives zero DRC
errors, an LVS match and the step referred to the input listed below
(``signoff run signoff/jesca_trimdac.toml`` on the stabilised reference of
commit 06b7a25, bias cell and op-amp from their schematics). The stage rows
of the sign-off configuration take the DAC's schematic, because the stage
runs with the extracted DAC were too slow for CI (JESCA design failures,
Section 30).

.. table:: Step referred to the input, extracted DAC (row limit 0.5 mV)

   =========  ==========  ==========
   Corner     Fast range  Slow range
   =========  ==========  ==========
   tt         0.481 mV    0.483 mV
   ss_cold    0.476 mV    0.488 mV
   ff_hot     0.497 mV    0.482 mV
   =========  ==========  ==========
