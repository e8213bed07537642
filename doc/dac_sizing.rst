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
units (Mrt0 to Mrt3, one instance each) feeds two PMOS devices whose gates
sit at dvn and dvp, a flat voltage dV apart. Each side is one device of 48
fingers of 10 um at L 8 um, the current density of M1 at 16 times its length,
so its difference current is a fixed fraction of gm1 dV and the step becomes
a ratio of device sizes times dV. The difference is taken by an NMOS mirror
(Mldb into Mlda), and the excess of the a side flows into the diode Mdo,
which Mdo2 copies into idac at one fifth. The DAC's reference diode (8 units)
takes idac, so Iu is one fortieth of the replica's difference current.

dV is a flat current through Rdv. The flat current is that of a Banba cell
with a kit npn13G2 pair of 32 and 256 instances: Vbe / R1 + dVbe / R0, with
R0 setting the PTAT share near 0.5 at tt, 27 C. An NMOS-input amplifier forces
fx onto fy through three equal PMOS pass devices, the third of which feeds
Rdv and Rcm. Every resistor is rhigh, so dV is a resistor ratio times Vbe and
dVbe. At tt, 27 C the flat current is about 0.5 uA and dV 19.0 mV.

The forcing amplifier's tail (Nft, W 4 um, L 8 um) runs from the core and
carries about 0.8 uA at ss, 1.08 V, -10 C, and vgf carries 12 pF of MIM
capacitance (Cfc). Its loop has two poles, one at vgf and one at fy, and it
crosses over at 46 to 81 kHz with 51 degrees or more of phase margin over
the corners and crossings (Section 5). The pass devices' gate leakage (about
1.2 pA/um2) flows into vgf and must be supplied by an unbalance of the
amplifier, so the pass devices are limited to 360 um2 each and Cfc is a MIM
capacitor rather than a MOS one. Pfa and Pfb
have the pass devices' length at a similar density, so fda follows vgf and
Nfa keeps its drain voltage at low supply.

Plain Newton does not converge from the stage's start, because the
device-internal nodes of the PSP and VBIC models cannot be node-set, so the
dac bench steps gmin at every point. The replica chains of the former design
are gone, and gmin stepping now converges at every corner and crossing run.

2 Device sizes
==============

The sizes below are those of the schematic. Currents are at tt, 27 C.

.. table:: DAC reference devices

   ================  =======  ===============================  =================================================
   Device            Type     Size                             Reason
   ================  =======  ===============================  =================================================
   Q1[31:0]          npn13G2  32 x Nx 1                        Vbe device, one instance a unit, since the kit
                                                               draws 10 % of area mismatch per instance
   Q2[255:0]         npn13G2  256 x Nx 1                       area ratio 8 for dVbe
   R1a, R1b          rhigh    W 1 um, L 1461 um                CTAT share, Vbe / R1
   R0                rhigh    W 2 um, L 328 um                 PTAT share, sets the temperature slope of dV
   Rdv               rhigh    W 16 um, L 458 um                dV, centres the step in the window
   Rcm               rhigh    W 0.5 um, L 186 um               common level of the replica gates near 0.25 V
   Pf1, Pf2, Pf3     PMOS     W 12 um, L 30 um                 pass devices in strong inversion, 360 um2 each
   Nfa, Nfb          NMOS     8 x (W 10 um, L 10 um)           forcing pair
   Nft               NMOS     W 4 um, L 8 um                   tail from the core
   Pfa, Pfb          PMOS     W 8 um, L 30 um                  mirror at the pass devices' length
   Cfc               MIM      W 89 um, L 89 um                 12 pF on vgf, loop compensation
   Mrt0 to Mrt3      PMOS     W 8 um, L 0.5 um each            replica tail, four vbp units as M0's
   Mra, Mrb          PMOS     W 480 um (48 fingers), L 8 um    replica sides, M1's density
   Mlda, Mldb        NMOS     W 64 um (4 fingers), L 40 um     difference mirror
   Mca, Mcb, Mdc     NMOS     W 32 um (4 fingers), L 0.5 um    cascodes from ncasc
   Mdo, Mdo2         NMOS     W 40 um (10 fingers) and 8 um    output mirror, 5 to 1 at equal finger width
                              (2 fingers), L 64 um
   ================  =======  ===============================  =================================================

The slow range's extra tail of the former design (Msx, Mrx) is removed,
because with the single long replica devices the slow step already sits
0.5 to 1.3 % above the fast one.

3 Mismatch budget
=================

The budget is built from each device's own sensitivity. The bias cell, the
trim DAC and the op-amp (schematic netlists) were placed in a scratch deck
with the op-amp in unity gain, so that its output is the input-referred
offset, and the step was read from codes 0 and 63 in both ranges at tt,
27 C. Each device was then moved alone: a MOS device by a 2 mV source in
series with its gate, an npn13G2 group by a 1 mV source in series with its
common emitter (an area change of -3.9 % of the group), and a resistor by 1 %
of its length. Each sensitivity is multiplied by the device's sigma from the
kit's mismatch models, listed below, and the products are summed in squares.

.. table:: Mismatch sigma of the kit's models, per instance

   ===========  ====================================================================
   Device       Sigma
   ===========  ====================================================================
   NMOS         threshold 3.9 mV and current factor 0.5 %, each over sqrt(m W L / um2)
   PMOS         threshold 2.2 mV and current factor 0.33 %, each over sqrt(m W L / um2)
   MOS          W by 4 nm and L by 2 nm for every instance whatever its m or area
   npn13G2      area factor 10 % for every instance whatever its Nx
   rhigh        sheet resistance 5 % over sqrt(W L / um2)
   ===========  ====================================================================

The current-factor, W and L terms are referred to the gate through the
device's gm / Id and added to the threshold term. A group of N npn13G2
instances carries 10 % / sqrt(N) of area sigma. The rhigh figure was checked
on 200 instances of W 0.5 um, L 100 um, which spread by 0.78 % against 0.74 %
from the formula.

The table below lists every device of the reference, the vbp leg, the DAC's
mirror and the op-amp devices that set gm1. Sensitivities are the change of
the step in percent for 1 mV at the gate, or for 1 % of group area or
resistance. The operating points resolve about 0.06 %/mV, so the smallest
entries are upper bounds. Contributions are sigmas of the step in percent.

.. table:: Mismatch budget of the step at tt, 27 C

   =======================================  ==============  =========  ====  ==========  ==========  ====  ====
   Device                                   Size (um)       Sigma      Unit  Sens. fast  Sens. slow  Fast  Slow
   =======================================  ==============  =========  ====  ==========  ==========  ====  ====
   *DAC reference, forcing loop*
   Pf1                                      W 12 L 30       0.116 mV   %/mV  -0.68       -0.60       0.08  0.07
   Pf2                                      W 12 L 30       0.116 mV   %/mV  1.51        1.55        0.18  0.19
   Pf3                                      W 12 L 30       0.116 mV   %/mV  -0.97       -1.03       0.12  0.13
   Nfa                                      W 10 L 10 m 8   0.138 mV   %/mV  -1.01       -1.05       0.14  0.15
   Nfb                                      W 10 L 10 m 8   0.138 mV   %/mV  0.97        1.05        0.14  0.15
   Nft                                      W 4 L 8         0.689 mV   %/mV  0.04        0.04        0.03  0.03
   Pfa                                      W 8 L 30        0.142 mV   %/mV  -0.28       -0.36       0.04  0.05
   Pfb                                      W 8 L 30        0.142 mV   %/mV  0.47        0.38        0.07  0.06
   Q1                                       32 instances    10 % each  %/%   -0.23       -0.26       0.40  0.46
   Q2                                       256 instances   10 % each  %/%   0.20        0.23        0.13  0.14
   R1a                                      W 1 L 1461      0.13 %     %/%   0.35        0.29        0.05  0.04
   R1b                                      W 1 L 1461      0.13 %     %/%   -0.90       -0.77       0.12  0.10
   R0                                       W 2 L 328       0.20 %     %/%   -0.21       -0.49       0.04  0.10
   Rdv                                      W 16 L 458      0.06 %     %/%   0.86        1.02        0.05  0.06
   Rcm                                      W 0.5 L 186     0.54 %     %/%   0.15        -0.02       0.08  0.01
   *DAC reference, replica and mirrors*
   Mrt0                                     W 8 L 0.5       1.100 mV   %/mV  -0.24       -0.56       0.27  0.62
   Mrt1                                     W 8 L 0.5       1.100 mV   %/mV  -0.22       -0.56       0.25  0.62
   Mrt2                                     W 8 L 0.5       1.100 mV   %/mV  -0.14       -0.56       0.16  0.62
   Mrt3                                     W 8 L 0.5       1.100 mV   %/mV  -0.27       -0.56       0.31  0.62
   Mra                                      W 480 L 8       0.036 mV   %/mV  -5.21       -5.36       0.20  0.20
   Mrb                                      W 480 L 8       0.036 mV   %/mV  5.23        5.40        0.20  0.20
   Mldb                                     W 64 L 40       0.077 mV   %/mV  1.98        2.64        0.16  0.20
   Mlda                                     W 64 L 40       0.077 mV   %/mV  -2.14       -2.68       0.17  0.21
   Mcb                                      W 32 L 0.5      0.975 mV   %/mV  0.13        0.13        0.13  0.13
   Mca                                      W 32 L 0.5      0.975 mV   %/mV  0.03        -0.12       0.03  0.12
   Mdc                                      W 32 L 0.5      0.975 mV   %/mV  0.08        -0.08       0.08  0.08
   Mdo                                      W 40 L 64       0.077 mV   %/mV  -0.71       -1.47       0.06  0.11
   Mdc2                                     W 8 L 0.5       1.950 mV   %/mV  0.08        0.03        0.16  0.06
   Mdo2                                     W 8 L 64        0.172 mV   %/mV  0.80        1.52        0.15  0.27
   Pcb                                      W 2 L 0.5       2.200 mV   %/mV  -0.06       0.08        0.13  0.18
   Ncb                                      W 1 L 8         1.379 mV   %/mV  0.04        0.04        0.06  0.06
   *Bias core vbp leg*
   Mrp                                      W 8 L 0.5       1.100 mV   %/mV  0.06        -0.05       0.06  0.06
   Mbp                                      W 16 L 2        0.689 mV   %/mV  0.09        -0.04       0.06  0.03
   *Trim DAC mirror*
   MD                                       W 16 L 10 m 8   0.061 mV   %/mV  2.62        3.12        0.17  0.20
   MU0                                      W 16 L 10       0.174 mV   %/mV  0.03        -0.06       0.01  0.01
   MU1                                      W 16 L 10 m 2   0.123 mV   %/mV  0.02        -0.09       0.00  0.01
   MU2                                      W 16 L 10 m 4   0.087 mV   %/mV  -0.22       -0.19       0.02  0.02
   MU3                                      W 16 L 10 m 8   0.061 mV   %/mV  -0.41       -0.37       0.03  0.02
   MU4                                      W 16 L 10 m 16  0.043 mV   %/mV  -0.54       -0.75       0.02  0.03
   MU5                                      W 16 L 10 m 32  0.031 mV   %/mV  -1.24       -1.50       0.04  0.05
   *Op-amp*
   M0                                       W 8 L 0.5 m 8   0.389 mV   %/mV  0.96        2.27        0.47  0.96
   M1a                                      W 60 L 0.5      0.402 mV   %/mV  0.08        -0.02       0.04  0.01
   M1b                                      W 60 L 0.5      0.402 mV   %/mV  0.10        0.00        0.05  0.00
   Sum, DAC reference, forcing loop                                                                  0.55  0.60
   Sum, DAC reference, replica and mirrors                                                           0.70  1.36
   Sum, bias core vbp leg                                                                            0.09  0.06
   Sum, trim DAC mirror                                                                              0.18  0.21
   Sum, op-amp                                                                                       0.47  0.96
   Sum, all devices                                                                                  1.02  1.78
   =======================================  ==============  =========  ====  ==========  ==========  ====  ====

The budget of 0.57 % is missed in both ranges, by the vbp units more than by
anything else. The op-amp's tail M0 and the replica's tail Mrt are 4 um2
units at L 0.5 um, and the step follows the ratio of their currents at about
gm / Id, which is 13.8 per volt in the fast range and 24.7 per volt in the
slow range, where the units sit in weak inversion. M0 alone gives 0.47 %
(fast) and 0.96 % (slow), and the four Mrt units 0.50 % and 1.24 %. The
replica tail must stay a copy of M0's unit, because a tail of W 32 um, L 2 um
per unit moved the step by 15 % between ss and ff at the same vbp. Without
the vbp units the reference's own devices sum to 0.76 % (fast) and 0.86 %
(slow), led by the 32 instances of Q1 (0.40 % and 0.46 %).

Meeting 0.57 % therefore needs larger vbp units in the op-amp and the bias
cell together (a unit of W 32 um, L 2 um at the same W / L has 16 times the
area and a quarter of the sigma), and either a PTAT source that does not rest
on the npn13G2 area match or several hundred more instances. A pair of two
PMOS devices in weak inversion (W 40 um, L 4 um, and 8 times that, at
100 nA) gave a gate-voltage difference of 57.5 mV at -10 C and 75.4 to
76.0 mV at 70 C over tt, ss, ff, sf and fs, a process spread under 0.4 %,
with 0.28 % of mismatch sigma on 160 um2, so it is the candidate for the next
pass. Every npn13G2 instance costs about as much simulation time as one PSP
instance, and one operating point of the dac bench took 2.0 s with 72
instances against 4.1 s with 288.

4 Process, supply and temperature
=================================

Process and supply move the replica and the input pair together, so they
enter only through the difference in length, Vds and bulk bias between M1
and its replica, and through dV. Temperature enters through dV, whose PTAT
share is set by R0, and through the replica's gain. At a PTAT share of 0.41
the step fell 3.9 % (fast) and 6.4 % (slow) from -10 to 70 C at tt, so R0 was
reduced until the two ranges moved by about +1 % and -1.3 %. The two ranges
differ in their temperature slope by about 2.3 %, which R0 cannot remove.

5 Measured figures
==================

The step at the three sign-off corners, each crossed with -10 and 70 C, was
read by ``signoff sim signoff/jesca.toml dac --corner CORNER --samples 0 -j 2``
(schematic bias cell and DAC, extracted op-amp). The trim ends are the
smaller of the two.

.. table:: Step and trim ends at the corners

   =========  ===========  ===============  ===============  ================
   Corner     Temperature  Step, fast       Step, slow       Least trim end,
                                                             fast (slow)
   =========  ===========  ===============  ===============  ================
   tt         -10 C        0.4785 mV        0.4872 mV        15.30 (15.58) mV
   tt         70 C         0.4838 mV        0.4806 mV        15.48 (15.37) mV
   ss_cold    -10 C        0.4751 mV        0.4914 mV        15.18 (15.70) mV
   ss_cold    70 C         0.4806 mV        0.4820 mV        15.36 (15.41) mV
   ff_hot     -10 C        0.4822 mV        0.4860 mV        15.43 (15.54) mV
   ff_hot     70 C         0.4903 mV        0.4828 mV        15.69 (15.45) mV
   =========  ===========  ===============  ===============  ================

One dac run (eight operating points by gmin stepping) takes 32 to 38 s of
CPU, against about 27 s for the former design and an aim of 15 s.

The crossings were run once by ``python3 crossings/crossings.py --bench dac
--bench dacref --bench dacref_loop --corner NAME`` after ``make netlists``,
with the passives of each crossing as listed in the crossings configuration.
Every crossing gave a figure, ss, 1.08 V, -10 C with bcs resistors included,
which found no operating point with the former reference.

.. table:: Step, trim ends and forcing loop at the crossings

   ====================  ===========  ===========  ================  =========  ======
   Crossing              Step, fast   Step, slow   Least trim end,   dV         Phase
                                                   fast (slow)                  margin
   ====================  ===========  ===========  ================  =========  ======
   fs, 1.08 V, 70 C      0.4787 mV    0.4722 mV    15.30 (15.10) mV  18.83 mV   72.5
   fs, 1.08 V, -10 C     0.4765 mV    0.4845 mV    15.23 (15.49) mV  19.01 mV   56.5
   sf, 1.32 V, -10 C     0.4834 mV    0.4972 mV    15.46 (15.90) mV  19.09 mV   51.0
   sf, 1.08 V, 70 C      0.4811 mV    0.4805 mV    15.39 (15.37) mV  18.89 mV   71.0
   ff, 1.32 V, -10 C     0.4849 mV    0.4913 mV    15.51 (15.71) mV  19.06 mV   54.8
   ss, 1.32 V, -10 C     0.4764 mV    0.4867 mV    15.23 (15.56) mV  18.93 mV   58.8
   ss, 1.08 V, -10 C,    0.4769 mV    0.4889 mV    15.24 (15.63) mV  19.08 mV   61.0
   bcs resistors
   ====================  ===========  ===========  ================  =========  ======

The phase margin is the least of the two ranges, in degrees. fx stays within
1.4 mV of fy at every crossing (dacref bench), against the 2 mV check of the
benches.

The flat voltage and the forcing loop at the sign-off corners are listed
below (``signoff sim signoff/jesca.toml dacref --corner ss_cold``, and the
dacref_start and dacref_loop benches at each corner, both ranges).

.. table:: DAC reference at the corners

   =========  =============  ===================  ==================
   Corner     dV (dacref)    dV 90 us after a     Phase margin,
                             start, slow (fast)   slow (fast)
   =========  =============  ===================  ==================
   tt         n/a            18.94 (18.97) mV     62.8 (62.8) deg
   ss_cold    19.06 mV       19.05 (19.06) mV     52.9 (52.9) deg
   ff_hot     n/a            18.93 (19.01) mV      70.7 (70.7) deg
   =========  =============  ===================  ==================

At ss, 1.08 V, -10 C the pass devices keep 480 mV and fx sits 0.09 mV above
fy. A start from zero settles within 40 us in both ranges.

The reference starts late after a supply ramp, because its start helper
(Nfs2) must pull vgf down against Cfc and the pass devices' gates, about
22 pF in all. At ss, 1.08 V, -10 C fx rises about 3.8 us after the end of a
1 us ramp. The loop's start lifts the core's gate line nb1 by about 2 mV,
where the forcing tail and the helper's pull-ups hang, and the core current
by 5 % for about 0.1 us (a forcing tail of W 1 um moved it little). The startup bench therefore reads 2.86 us (ff_hot),
2.91 us (tt) and 3.90 us (ss_cold) against 5 us, and 2.66 to 3.15 us for
startup_cold_low, where the former reference read 1.2 to 2.0 us. A stronger
helper (Nfs2 W 2 um, L 0.5 um) moved the kick only 0.7 us earlier with a
larger amplitude, and shorter pull-ups started the reference before the core
and held the core near zero until 3 us, so neither was taken. The supply
current at tt is 455.3 uA (fast) and 68.0 uA (slow), against 454.7 and
67.4 uA before.

The mismatch rows take 20 samples at tt at each end of the temperature range
(``signoff sim signoff/jesca.toml dac --corner tt --samples 20 -j 3``). Every
sample gave a figure from gmin stepping.

.. table:: Step over 20 mismatch samples at tt

   ===========  ===========================  ===========================  ================
   Temperature  Step, fast range             Step, slow range             Least trim end,
                                                                          fast (slow)
   ===========  ===========================  ===========================  ================
   -10 C        0.4628 to 0.4854 mV, sigma   0.4615 to 0.5103 mV, sigma   14.79 mV
                1.1 %, 1 outside             2.2 %, 2 outside             (14.71 mV)
   70 C         0.4700 to 0.4898 mV, sigma   0.4606 to 0.4937 mV, sigma   15.03 mV
                1.0 %, none outside          1.6 %, 1 outside             (14.71 mV)
   ===========  ===========================  ===========================  ================

The measured sigmas agree with the budget of Section 3 (1.02 % and 1.78 %
at 27 C), against 1.9 % and 2.5 % for the former reference. The mismatch rows
are still missed: sample 14 gives 0.4628 mV in the fast range at -10 C, and
samples 13 and 14 leave the window in the slow range. The run took 1,688 s of
CPU for 42 runs, about 40 s a run on a shared machine.

6 Attempts
==========

The former reference (a replica of two chains of 16 short segments, one
4 um2 tail, an npn13G2 pair of 8 and 64 instances) held the corners but gave
0.450 to 0.502 mV over 20 samples at tt, with sigmas of 1.9 % (fast) and
2.5 % (slow), after three recorded attempts (JESCA design failures,
Section 24). Its operating points needed gmin stepping from a NaN Newton
start. The rework was made in the steps listed below. Each row names the
change and the figures at that state of the cell (schematic bias cell and
DAC, extracted op-amp, or the scratch deck of Section 3 where noted).

.. table:: Steps of the rework

   ====  ==========================================  =============================  =================================
   No.   Change                                      Figures                        Result
   ====  ==========================================  =============================  =================================
   1     single replica devices at L 8 um, four      scratch deck, tt, 27 C: fx     pass devices' gate leakage
         tail instances, Q1 32 and Q2 256 with a     5 mV above fy                  (about 6 nA on 6,250 um2) unbalanced
         current ratio of 8 (Pf1 eight times Pf2)                                   the forcing amplifier
   2     equal branches (area ratio 8), Pf W 8 um    corners 0.4781 to 0.4935 mV    fx 0.8 to 1.6 mV above fy, close
         L 30 um, MIM Cfc, tail twice, R0 for a      (fast), 0.4843 to 0.4937 mV    to the 2 mV check at ff_hot, 70 C;
         PTAT share near 0.5, extra slow tail off    (slow)                         32 to 37 s of CPU a dac run
   3     tail four times the first, Cfc 12 pF,       corners 0.4768 to 0.4904 mV    fx 2.7 mV above fy at fs, 1.08 V,
         output mirror in units of L 64 um           (fast), 0.4815 to 0.4933 mV    70 C, bcs: Pf's Vsg left Nfb
                                                     (slow)                         90 mV of Vds, no figure
   4     Pf W 12 um L 30 um, Pfa and Pfb W 8 um      corners 0.4751 to 0.4903 mV    corners met; fx within -0.1 to
         L 30 um, Rdv 458 um                         (fast), 0.4806 to 0.4914 mV    1.4 mV of fy over the crossings
                                                     (slow)                         (scratch deck)
   ====  ==========================================  =============================  =================================

Two changes were tried and not taken. A difference mirror at L 80 um and an
output mirror of units at L 32 um each squeezed a cascode out of
saturation at 70 C, and the fast step rose 3 % from -10 to 70 C. A replica
tail of W 32 um, L 2 um per unit carried far less current than M0's unit at
the same vbp, and the step spread by 15 % over process.

6 Layout
========

The DAC is drawn by layout/jesca_trimdac.tcl, which places the kit's devices
through Magic's IHP generators and wires them with plain boxes and vias. The
mirror is one PMOS array of nine generator rows with a unit finger of W 8 um
and L 10 um. Each slot holds one unit as two fingers, and neighbouring slots
share their vdd source stripes. The seven active rows hold eleven slots each,
with 75 units and two dummies at opposite corners.

Bit 0 sits at the centre with bit 1 on either side. The two half units take
two slots each, one in the row above bit 0 and one in the row below, each the
mirror of the other through the centre and each one row and half a slot from
it. Each half unit is two unit devices in series, the upper device's fingers
outside and the lower one's inside. The other slots form pairs symmetric
about the centre, dealt out nearest the centre first, so the centroids of the
diode and of bits 0 to 5 fall on the array centre. Every row ends in a dummy
slot, and a full dummy row lies above and below the array, so 42 of the 117
slots are dummies with gate, source and drain on vdd. The steering switches
and the code and half-unit inverters sit in rows under the array, each device
in its own guard ring, and every net runs to a Metal4 trunk on the left,
where the ports are labelled.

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
