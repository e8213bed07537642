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

The sizes below are those of the schematic (cells/jesca_opamp.sch), which the
layout copies finger for finger. Currents are for the fast range at tt, read
by ``signoff sim signoff/jesca.toml opamp_op --corner tt -j 1`` on the
extracted op-amp.

.. table:: Devices

   ========  ====  ================================  ===========  ===================================
   Device    Type  Size                              Current      Role
   ========  ====  ================================  ===========  ===================================
   M0        PMOS  8 x (W 8 um, L 0.5 um)            72 uA        tail, eight vbp units
   M1a, M1b  PMOS  W 60 um (6 fingers), L 0.5 um     36 uA each   input pair, bulk on tail
   M1c       PMOS  W 80 um (4 fingers), L 0.13 um    none         gate on inn, drain, source and well on vss
   M3a, M3b  NMOS  10 x (W 16 um, L 2 um)            91 uA each   folding sinks, ten vbn units
   M4a, M4b  NMOS  W 36 um (4 fingers), L 0.5 um     50 uA each   cascodes, M4b is the current buffer
   M5a, M5b  PMOS  W 12 um (2 fingers), L 1 um       50 uA each   mirror
   M6a, M6b  PMOS  W 48 um (4 fingers), L 0.5 um     50 uA each   mirror cascodes, gate vcp, bulk on source
   M7        PMOS  W 21 um (2 fingers), L 0.4 um     146 uA       second stage
   M8        NMOS  W 80 um (8 fingers), L 2 um       146 uA       output sink, upper row, out to om
   M9        NMOS  W 120 um (8 fingers), L 0.13 um   146 uA       output sink, lower row in triode, om to vss
   M8r       NMOS  W 20 um (2 fingers), L 2 um       37 uA        gate-line diode, upper row, vbo to bm
   M9r       NMOS  W 30 um (2 fingers), L 0.13 um    37 uA        gate-line lower row in triode, bm to vss
   M8s       PMOS  4 x (W 8 um, L 0.5 um)            37 uA        gate-line source, four vbp units
   Cca, Ccb  MIM   2 x (22 um by 22 um)              n/a          1.46 pF at tt in all, bottom plates on out
   ========  ====  ================================  ===========  ===================================

Cc is drawn as two halves because the kit's generator draws no MIM capacitor
over 30 um a side. M1c holds x's gate current down (Section 7). The extracted
op-amp has 114 MOS instances. The stage draws 454.7 uA in the fast range and
67.4 uA in the slow range at tt (``signoff sim signoff/jesca.toml supply
--corner tt -j 1``), against limits of 700 uA and 80 uA.

3 Headroom at o1
================

The first-stage output o1 sits one Vsg of M7 below vdd, and that Vsg must hold
the mirror device M5b and its cascode M6b, each 50 mV beyond its Vdsat. On the
diode side the same holds for Vsg of M5 over M5a and M6a. vcp sets where the
mirror's drain sits between the two. Vsg of M7 is nearly the same at every
corner (0.63 V in the fast range), while Vdsat of M5 grows from 0.22 V at
ss_cold to 0.35 V at ff_hot, so at ff_hot only about 100 mV remain to share
on the o1 side. The bias cell's vcp leg moves the mirror's drain voltage three
times as far over the corners as the centre of that window does (0.30, 0.39
and 0.49 V at ss_cold, tt and ff_hot against about 0.36, 0.38 and 0.40 V), so
M6b runs into triode at ff_hot.

The least saturation margin is printed by ``signoff sim signoff/jesca.toml
opamp_op --corner CORNER -j 1`` (extracted op-amp). Devices whose drain and
source are one net (the dummies of the input pair and M1c) and the triode rows
M9 and M9r are left out.

.. table:: Least Vds - Vdsat over the op-amp's devices (row limit 50 mV)

   ===========  ===========  ===================  ===========  =====================
   Corner       Fast range   Device               Slow range   Device
   ===========  ===========  ===================  ===========  =====================
   tt           64.5 mV      M8                   81.3 mV      M6b
   ss_cold      54.2 mV      M3a                  52.8 mV      M3a
   ff_hot       -40.1 mV     M6b                  -33.7 mV     M6b
   ===========  ===========  ===================  ===========  =====================

Both rows are missed at ff_hot only. Three changes were tried on the schematic
with the same bench at the three corners. None was kept.

.. table:: Attempts on the saturation rows (schematic, fast / slow range)

   =====================================  ===============  ===============  ===============
   Change                                 tt               ss_cold          ff_hot
   =====================================  ===============  ===============  ===============
   none                                   64.5 / 81.4 mV   54.2 / 52.8 mV   -40.1 / -33.7 mV
   M5 at W 24 um (4 fingers)              41.2 / 46.3 mV   55.7 / 52.9 mV   -97.8 / -71.1 mV
   Mdpt at W 2 um, Mdp's bulk on vdd      -4.8 / 45.4 mV   -10.8 / 32.5 mV  3.3 / 33.0 mV
   M7 at W 14 um                          64.2 / 84.0 mV   53.8 / 52.3 mV   18.4 / -23.6 mV
   =====================================  ===============  ===============  ===============

The wider M5 lowers its Vdsat by about 80 mV and so widens the o1 side's
window, but the mirror's drain stays where vcp puts it and M6a falls into
triode on the diode side. Raising vcp (a wider Mdpt, and Mdp's bulk on vdd)
mends M6b at ff_hot but moves the drain about 100 mV at every corner, so M5
falls into triode at tt and ss_cold. A narrower M7 lowers o1 and mends M6b,
but leaves M6a, which it does not reach, and costs 17 % of gm2. The rows need
a vcp leg whose drop follows Vdsat of M5 and is flat over the corners, plus
a little more room on the o1 side at ff_hot.

4 Values read from the netlist
==============================

The small-signal values below were printed by ``signoff sim
signoff/jesca.toml opamp_op --corner CORNER -j 1`` on the extracted op-amp,
fast range. The loads are read at 10 MHz by an AC current into the output,
Co1 and the folding node at 100 MHz with the op-amp output at AC ground. Cc
is read from copies of its two halves.

.. table:: Values of the op-amp, fast range

   ======================  =========  =========  =========
   Quantity                tt         ss_cold    ff_hot
   ======================  =========  =========  =========
   gm1                     0.617 mS   0.493 mS   0.750 mS
   gmb                     0.985 mS   0.810 mS   1.165 mS
   gm2                     1.035 mS   0.856 mS   1.230 mS
   Co1                     0.228 pF   0.207 pF   0.281 pF
   Cc                      1.459 pF   1.604 pF   1.314 pF
   Folding node Cx         0.185 pF   0.201 pF   0.168 pF
   CL, sample phase        2.46 pF    2.24 pF    2.29 pF
   CL, amplify phase       5.10 pF    5.54 pF    4.67 pF
   GBW = gm1 / (2 pi Cc)   67.3 MHz   48.9 MHz   90.8 MHz
   gmb / (2 pi Cx)         847 MHz    643 MHz    1105 MHz
   Gate-line tau, fast     2.93 ns    3.15 ns    3.02 ns
   Gate-line tau, slow     8.88 ns    10.2 ns    7.89 ns
   ======================  =========  =========  =========

vcn now carries only about 40 fF of decoupling (Section 7), so at these
frequencies it follows the folding node through M4b's gate capacitance, which
no longer loads that node in full. With the former 4 pF on vcn the same runs
read Cx of 0.281, 0.277 and 0.287 pF and Co1 of 0.184, 0.171 and 0.232 pF.
The folding-node pole stays above seven times the GBW at every corner. The
gate line vbo recovers from an output step in about 3 ns (fast) and 10 ns
(slow), against targets of 10 ns and 80 ns.

5 Pole pair, damping and Cc
===========================

Equation (10a) gives the natural frequency w0 = sqrt(gm2 gmb / (Co1 CL)) and
equation (10b) the damping z = 1/2 sqrt(gmb Co1 / (gm2 CL)) (1 + CL / Cc). The
values below are computed from the tt column of Section 4 as read with the
former vcn decoupling (Co1 0.184 pF).

.. table:: Pole pair from equations (10a) and (10b) at tt

   ==============  ========  ======
   Load            f0        zeta
   ==============  ========  ======
   Sample phase    239 MHz   0.36
   Amplify phase   166 MHz   0.42
   ==============  ========  ======

The damping condition after (10b), gmb > 2 gm1 CL / (CL + Cc), asks for
0.77 mS with the sample-phase load at tt, and gmb is 0.985 mS. Equation (14)
gives a far smaller Cc for the op-amp alone than is drawn, because the loop's
margin is set by the sample-phase feedback network: the x-to-out switch and
the x node take about 20 degrees at the unity-gain frequency. Cc therefore
sets the unity-gain frequency at ff_hot, where the constant-gm bias and the
bcs capacitor make gm1 / Cc largest. With the extracted op-amp at ff_hot the
margin at a feedback factor of 1 read 54.3, 56.5, 58.5 and 60.5 degrees for
Cc of 29, 30, 31 and 32 um a side (scratch copies of the bench, vcn with its
former 4 pF), and M1c's gate on x costs about 0.6 degrees. Cc is 968 um2 in
all, the area of a 31.1 um square.

6 Loop results
==============

The loop bench breaks the loop at the op-amp output by Tian's method, with the
capacitor network and the ADC load in place. The figures below come from
``signoff sim signoff/jesca.toml loop --corner tt,ss_cold,ff_hot -j 2`` with
the extracted op-amp.

.. table:: Loop figures, extracted op-amp

   =========  =====  ===============  ===============  =========  ===========
   Corner     Range  Margin, beta 1   Margin, beta     DC gain    Second
                     (UGF)            0.2 (UGF)                   stage
   =========  =====  ===============  ===============  =========  ===========
   tt         fast   67.8 deg         85.8 deg         75.7 dB    29.7 dB
                     (56.0 MHz)       (11.9 MHz)
   tt         slow   81.4 deg         88.3 deg         88.8 dB    37.8 dB
   ss_cold    fast   77.4 deg         88.6 deg         79.7 dB    33.3 dB
                     (38.8 MHz)       (8.8 MHz)
   ss_cold    slow   84.2 deg         89.2 deg         90.5 dB    39.4 dB
   ff_hot     fast   62.1 deg         83.7 deg         68.7 dB    24.9 dB
                     (75.9 MHz)       (15.6 MHz)
   ff_hot     slow   75.8 deg         87.3 deg         83.9 dB    34.8 dB
   =========  =====  ===============  ===============  =========  ===========

Both locked rows are met: at least 62.1 degrees and 68.7 dB, both in the fast
range at ff_hot. The DC gain there is held down by M6b in triode (Section 3).

The op-amp's own configuration (signoff/jesca_opamp.toml) holds the open-loop
DC gain of the extracted op-amp with its amplify-phase load, biased by copies
of the bias cell's output legs: 74.2, 76.8 and 68.5 dB in the fast range and
76.7, 75.4 and 72.7 dB in the slow range at tt, ss_cold and ff_hot (``signoff
run signoff/jesca_opamp.toml -j 2``, which also passes DRC, LVS and its
planted fault). The copy of the vcp leg in that bench had its lower device at
L 1.3 um against 1 um in the bias cell, which put the mirror's drain 0.1 V
lower and read 65.5 dB at ff_hot. It now matches the bias cell.

The crossings at 1.08 V and 70 C were run with ``signoff sim
crossings/jesca_crossings.toml loop --corner ff_hot_low,fs_hot_low,ss_hot_low
-j 2`` on the extracted op-amp. The table gives the fast range at a feedback
factor of 1.

.. table:: Loop figures at the 1.08 V, 70 C crossings, fast range, beta 1

   ==========  ===========  ===========
   Crossing    DC gain      Margin
   ==========  ===========  ===========
   ss_hot_low  71.6 dB      71.5 deg
   ff_hot_low  67.2 dB      61.5 deg
   fs_hot_low  63.9 dB      62.2 deg
   ==========  ===========  ===========

The slow range gives at least 81.8 dB and 74.5 degrees there. At fs_hot_low
the first stage gives 38.5 dB, 4 to 5 dB below the other crossings, and the
loop misses 66 dB by 2.1 dB. The other crossings were not rerun.

7 Settling
==========

The settling figures come from ``signoff sim signoff/jesca.toml settle_fast
--corner tt,ss_cold,ff_hot -j 2`` and the same for settle_slow, extracted
op-amp. The droop is the slope of the output over the last half of the
amplify phase, fitted beside one decaying exponential.

.. table:: Settling, extracted op-amp

   =========  =====  ===========  =======  ============
   Corner     Range  Settling     Gain     Droop
   =========  =====  ===========  =======  ============
   tt         fast   91.1 ns      3.9964   0.035 mV/us
   ss_cold    fast   130.6 ns     3.9970   0.028 mV/us
   ff_hot     fast   66.3 ns      3.9938   0.071 mV/us
   tt         slow   438.2 ns     3.9991   0.008 mV/us
   ss_cold    slow   650.9 ns     3.9993   0.001 mV/us
   ff_hot     slow   309.8 ns     3.9987   0.064 mV/us
   =========  =====  ===========  =======  ============

Every row is met. The fast range at ss_cold settles in 130.6 ns against
150 ns. The larger Cc and M1c's gate on x slowed it from 109.5 ns, so the
stretch row of 100 ns is missed by more than before. At tt the fast-range
operating point is found by source stepping after gmin stepping fails.

In the amplify phase x has no DC path, so any current into x flows onto Cf
(0.45 pF at ff_hot) and the output drifts at I / Cf. A scratch copy of
settle_fast (schematic op-amp) that saved x, o1, vbo and the bias lines through
the phase showed the output drifting 28 uV over the window at ff_hot while x
moved less than 0.4 uV, so charge was flowing into x. The gate current of M1a, printed from
the operating point of opamp_op, is 94 pA at ff_hot, 22 pA at tt and 6 pA at
ss_cold, most of it tunnelling at the gate-to-source overlap, and it accounts
for nearly all of the drift. A narrower or shorter input pair does little,
because Vsg grows and the current with it (W 40 um: 78 pA at ff_hot for 13 %
less gm1). M1c, a PMOS with its gate on inn and everything else on vss, sits
in accumulation at 0.3 V and draws 85, 16 and 3 pA back out of x at ff_hot,
tt and ss_cold. It takes less than M1a gives at every corner, so the residual
keeps one sign.

With the leakage cancelled, freezing one bias line at a time with a 1 uF
capacitor in scratch runs pointed at the recovery of vcn and, through the
bias cell's vbp leg, of vbp and the tail: an output step kicks vcn through
the cascodes M4, and its 4 pF decoupling capacitor stretched the recovery to
tens of ns, into the window. The capacitor is now about 40 fF.

.. table:: Fast-range droop at ff_hot, steps of the change

   ==========================================  ===========  ==============
   Change                                      Netlist      Droop
   ==========================================  ===========  ==============
   none                                        extracted    0.180 mV/us
   none                                        schematic    0.236 mV/us
   M1c at W 60 um                              schematic    0.100 mV/us
   M1c at W 80 um, Cc 968 um2                  extracted    0.111 mV/us
   and vcp held by 1 uF                        extracted    0.111 mV/us
   and vbn held by 1 uF                        extracted    0.085 mV/us
   and vcn held by 1 uF                        extracted    0.066 mV/us
   and vbp held by 1 uF                        extracted    0.063 mV/us
   and Mcdn at 8 um by 10 um (0.9 pF)          extracted    0.109 mV/us
   and Mcdn removed                            extracted    0.060 mV/us
   and Mcdn at 2 um by 2 um (final)            extracted    0.071 mV/us
   ==========================================  ===========  ==============

Without Mcdn the slow-range operating point at ss_cold was not found (the
transient operating point failed), so Mcdn stays at 2 um by 2 um, where it was
found. The smaller capacitor also raised the loop's margin at ff_hot from
58.2 to 62.1 degrees.

8 Layout
========

The layout is written by layout/jesca_opamp.tcl, which places the kit's
devices through Magic's IHP generators and wires them with plain boxes and
vias. Each row of devices carries its own Metal2 buses across the diffusion,
and every net runs on a Metal3 trunk in a channel on the left, where the ports
are labelled. Every device keeps the finger width of the schematic, and a row
holds one finger width. The input pair is two rows of single fingers,
cross-coupled (dummy a b a b a b dummy over dummy b a b a b a dummy) in wells
on tail. The mirror M5a and M5b share one device in the order a b b a, and the
folding sinks share one row of 40 fingers whose drains alternate, so that the
fingers of each side come in pairs. The cascodes M6a and M6b have rows and
wells of their own, on their sources. The output sink, its triode row and the
gate line's two devices take four rows at the bottom, and M8s shares the
tail's row. Cc is drawn as two halves of 22 um, because the kit's MIM
generator in Magic stops at 30 um a side, left of the trunks with their Metal5
bottom plates on out.

.. figure:: jesca_opamp_layout.png

   Op-amp layout (layout/layout_png.py)

The op-amp's own configuration gives zero DRC errors, an LVS match and its
gain rows, and its planted fault (Cc drawn with its plates exchanged) is
caught by LVS (``signoff run signoff/jesca_opamp.toml``). The extracted
netlist has 114 MOS instances against 404 for the stacked sink, and the cell
measures 46,083 um2.

9 Trim timing
=============

During the search the op-amp runs open loop as the comparator, and each
decision waits for its output to leave the rail where the previous code left
it. The logic runs at 20 MHz and waits 600 cycles (30 us) a decision in the
fast range and 4,000 cycles (200 us) in the slow range, after a bias wait of
2,000 cycles. A search of eight decisions (six bits and the checks at C - 1
and C + 2) therefore ends after 0.34 ms (fast) or 1.70 ms (slow) from reset.
The waits were fixed from one seed of each range on the first-cut op-amp
(schematic). The trim bench now runs the logic against the comparator's
static answers, one operating point a trial code, and keeps one transient
search a range for the decision timing. On the lean op-amp each of those two
transient searches ends on the same code as the static search of its sample
(CI run of a42f513).
