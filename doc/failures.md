# JESCA design failures

Each entry is a failure met while designing the stage, with its cause and the fix that was made. Figures name the scratch run or bench that showed them.

## 1 Bias core settled at zero current

The first bias netlist found its operating point with the core at zero (core current 34 pA at tt) even with the start-up branch conducting.

- Cause: the drain of the K = 4 device was drawn on its own net instead of the PMOS diode (vpc), so the beta multiplier had no loop.
- Fix: the drain was joined to vpc. The same operating point then gave 1.84 uA a branch.

## 2 Core current 47 % above its target

With rppd of 71 um the core ran at 1.84 uA a branch against 1.25 uA, and the op-amp pair at 50 uA.

- Cause: the weak-inversion estimate R = n VT ln K / I took n = 1.3; the device sits closer to n = 1.9 at this length.
- Fix: rppd lengthened to 105 um, giving 1.18 uA a branch at tt.

## 3 Slow range unstable at a feedback factor of 1

The op-amp with the first bias had a phase margin of -18 degrees in the slow range (tt, scratch Tian run), while the fast range had 81 degrees.

- Cause: the NMOS mirrors that feed the PMOS references worked at a drain voltage far from their diode's, and the thin-oxide NMOS output conductance is high (intrinsic gain near 20). The tail took 9.4 units instead of 6 in the slow range and the folding sinks too few, so the current buffer ran at gmb = 0.83 gm1, far below the 1.3 gm1 that the current-buffer damping condition needs.
- Fix: the vbp and vcp legs got NMOS cascodes biased from vcn, and the cascode bias became a self-cascode replica that tracks the weak-inversion cascode. The slow-range margin rose to 89 degrees and gmb / gm1 to 1.9.

## 4 Cascode bias wrong in one range

A plain diode for vcn gave a folding node of 0.33 V in the fast range but 0.11 V in the slow range, and a plain PMOS diode for vcp left the mirror devices at 0.08 V in the slow range.

- Cause: a diode in strong inversion moves its gate voltage with current much more than the weak-inversion cascodes that it biases.
- Fix: both cascode biases are self-cascode pairs (a replica over a long triode device), which keep the sink and mirror drain voltages within 0.15 to 0.33 V in both ranges.

## 5 Start-up detector current above 1 % of the core

With its pull-up gate on vss and L = 40 um, the detector drew 143 nA, against 1 % of a core current of 2.35 uA (23.5 nA).

- Cause: a weak always-on pull-up still conducts tens of nanoamperes at 1.2 V.
- Fix: the pull-up gate moved to vcn, which is 0 V only while the bias is off, and L rose to 100 um. The detector then draws 6 nA (fast) and 21 nA (slow) at tt.

## 6 DC gain limited by the NMOS devices

The first op-amp sizing gave 61 dB at tt against the specification's 66 dB.

- Cause: the thin-oxide NMOS devices have an intrinsic gain of 15 to 35 at these drain voltages, whatever the length (gm/gds 20 at L = 0.5 um and 29 at L = 2 um, 0.3 V across the device). The folding sinks and the output sink therefore set both stage gains.
- Fix: sinks at L = 2 um, the PMOS mirror at L = 0.4 um and the cascode at L = 0.5 um give 68 dB (fast) and 75 dB (slow) at tt. At ff, 1.32 V, 70 C the fast range still reaches only 59 dB in scratch runs, so the dc_gain row stays open; a cascoded folding sink is the next step.
