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

## 7 Cascode biases kicked by the output step

In the first settle runs the fast-range output step pulled vcn and vcp through the gate-drain capacitance of the op-amp cascodes, and their recovery showed as a slow tail inside the settling window.

- Cause: the self-cascode bias legs are high-impedance nodes carrying a few microamperes, and a small decoupling capacitor only stretched the recovery.
- Fix: 4 pF MOS decoupling capacitors on vcn and vcp in jesca_bias, which make the kick smaller rather than slower. The settle benches of the CI run give the result at each corner.

## 8 Slow start of vcn at ss, -10 C

With the vcn leg fed from vbp, the startup bench at ss_cold took about 10 us for the op-amp biases to reach their final values, against the 5 us row.

- Cause: the vbp leg's cascode is biased from vcn, so vcn waited on vbp and vbp on vcn, and the loop started only through leakage.
- Fix: the vcn leg is fed from the core like vbn. The startup bench at ss_cold then gave 2.96 us (slow range) and 2.77 us (fast range).

## 9 Start-up detector current at ff, 70 C

After the fix of Section 5 the detector still drew 1.01 % of the core current at ff_hot in the startup bench, against the 1 % limit of the start-up check.

- Cause: one 100 um pull-up device leaks more at 70 C and 1.32 V than its gate drive suggests.
- Fix: the pull-up became two 100 um devices in series, both gated by vcn. In the startup bench at ff_hot the detector then settles at 0.50 % of the core (slow range) and 0.10 % (fast range), at the end of the 100 us ramp.

## 10 Bistable latch in an operating point

The trim hold is ended by the clock generator's flip-flop, and an operating point can't tell which of its two stable states the latch holds, so an offset read from `op` with the held code could be taken in the wrong phase.

- Cause: an operating point keeps no state of a latch, and ngspice settles on whichever solution its iteration reaches.
- Fix: the trim bench reads the held code's offset from short transients that start the clock high and drop it, so the hold ends at the start of a sample phase as in operation.

## 11 Parameters pasted into behavioural sources

The code pins of the trim bench are B-sources that mix the logic's outputs and the held code through parameters (for example 1 - holdphase times v(b5)).

- Cause: ngspice's numparam pastes a parameter's value into a B-source as text, so an unbracketed expression loses its grouping.
- Fix: every parameter inside a B-source expression is bracketed.

## 12 Trim DAC step out of its window at the corners

The first DAC reference (mirrors of W 0.615 um and 2.58 um, L 2 um, from the core) gave an LSB of 0.493 mV (fast) and 0.487 mV (slow) at tt, but 0.360 and 0.309 mV at ss_cold and 0.649 and 0.673 mV at ff_hot (dac bench at each corner). The trim range at ss_cold was 11.4 mV (fast) and 9.7 mV (slow), against 15 mV.

- Cause: the LSB is 2 Iu / gm1. The core current moves to 0.71 and 1.39 times its typical value at ss_cold and ff_hot, and narrow short mirrors follow it, while gm1 moves only to 0.80 and 1.20 (fast) or 0.75 and 1.31 (slow).
- Fix, first attempt: long narrow reference mirrors whose current ratio to the core falls from ss_cold to ff_hot (Mia W 1.29 um L 6.5 um, Mib 4 x W 1.85 um L 9.5 um). The dac bench met every figure except the slow-range LSB at ss_cold, 0.503 mV.
- Fix, second attempt: Mia narrowed to 1.275 um, which moves the slow-range LSB down by 1.3 %. The dac bench then gave 0.478 to 0.498 mV (fast) and 0.483 to 0.495 mV (slow) over the three corners, with both ends of the trim range beyond 15.1 mV. The window is 0.476 to 0.500 mV, so the fast range keeps about 2 uV of margin at tt and ss_cold, and mismatch of the reference mirrors is not yet run.

## 13 DC gain lost when hot

The first cut gave 60.0 dB of loop DC gain at ff_hot (fast range, feedback factor 0.2) and 64.8 dB at ss, 1.08 V, 70 C, against 66 dB (loop bench, schematic).

- Cause: at ff_hot o1 sat at 0.83 V, so the PMOS mirror cascode had only 0.14 V across it and its side's output resistance fell from 1.16 Mohm to 0.09 Mohm. The second stage gave 24 dB, set by a single row of thin-oxide NMOS sink units.
- Fix, first attempt: a stacked output sink, a narrower second-stage device (W 26 um) so that its Vsg holds the mirror and cascode at ff_hot, the current buffer at ten sink units and Cc 27 um. The gain rose, but the output step kicked the sink's gate (Section 14).
- Fix, second attempt: the sink became three stacked rows (80, 40 and 40 units), about 3.4 times the output resistance of one row, behind a gate filter. The extracted op-amp gives 75.1, 76.1 and 71.5 dB at tt, ss_cold and ff_hot, with a second stage of 29.2 to 30.8 dB (`signoff sim signoff/jesca.toml loop --corner CORNER`).

## 14 Output step kicked the sink bias

With the stacked output sink the fast-range settling at ss_cold rose from 116.7 ns to 132.8 ns (settle_fast bench, schematic).

- Cause: the output step couples through the overlap capacitance of the wide sink into vbn by about 10 mV, and vbp and vcp follow it, with a tail of about 40 ns (a scratch copy of the bench that saved the bias nodes).
- Fix: the sink's gates sit behind a filter (Mr, a long NMOS held on by vdd, with the gate capacitance of the stack). Settling at ss_cold is then 103.0 ns on the schematic and 103.9 ns with the extracted op-amp (`signoff sim signoff/jesca.toml settle_fast --corner ss_cold`).

## 15 Fast settling stretch row missed by 4 ns

The stretch row asks 100 ns at every corner, and the extracted op-amp settles in 103.9 ns at ss_cold.

- Cause: Cc (28 um by 28 um, 1.18 pF at tt) is set by the phase margin at ff_hot and a feedback factor of 1 (58.8 degrees, extracted), where the constant-gm bias and the bcs capacitor make gm1 / Cc largest, 1.85 times its ss_cold value.
- Attempts: Cc 27 um (first attempt of Section 13) and 28 um. A wider current buffer (W 36 um against 24 um) for better damping cost phase margin at ff_hot (59.4 against 61.0 degrees, schematic) through the load on the folding node.
- The stretch row gates nothing and stands on the pending list with 103.9 ns.

## 16 Saturation margin of the PMOS mirror

The op-amp's least Vds - Vdsat must stay above 50 mV in both ranges at every corner. The extracted op-amp gives 69.4, 40.6 and -27.3 mV in the fast range (tt, ss_cold, ff_hot) and -16.6, -21.1 and -7.6 mV in the slow range (`signoff sim signoff/jesca.toml opamp_op --corner CORNER`), on M5a or M6a.

- Cause: the mirror's drain voltage is set by vcp from the bias cell's self-cascode replica, which gives 0.36 V in the fast range at ff_hot and only 0.15 V in the slow range at every corner. The second stage's Vsg at o1 must hold the mirror device and its cascode.
- Attempts: a wider cascode M6 lifts the slow-range margin of M5 by about 30 mV for three times the width but pushes M6 into triode in the fast range at ff_hot. A narrower second-stage device lowers the second-stage gain. Both rows need the bias cell to hold the mirror drain near 0.2 V in both ranges.

## 17 Fast range at ss, 1.08 V, 70 C

At this crossing the fast-range loop gives 52.8 dB of DC gain and a phase margin of 43.8 degrees at a feedback factor of 1 (scratch crossing configuration, schematic op-amp, `signoff sim CROSS loop --corner C`).

- Cause: the four stacked devices of the first stage do not fit in 1.08 V when hot. vcp leaves 0.33 V across M5 and vcn puts the folding node at 0.36 V, so o1 (0.39 V) lies below the drain voltage that M4b needs, and the current buffer runs in triode.
- This case is a listed miss, with the mirror headroom of Section 16.

## 18 Startup bench target at the core's zero state

At ff, 1.08 V, -10 C with bcs passives and at tt, 1.08 V, -10 C with bcs resistors, the startup bench read 10 us, its full length, because its target current was 0.24 to 0.37 nA (`signoff sim crossings/jesca_crossings.toml startup --corner ff_cold_low -j 2`, design of cf33121). The first cut's bench had aborted at the same crossing with a time step too small at vcm.

- Cause: the target came from an operating point with the start-up device opened by alter. That operating point did not converge there, and ngspice's fallback landed on the core's zero state, so the bench compared a running core with a dead one.
- Fix: the target is read at 15 us from a transient in which a bench switch holds the start-up device's gate low after 5 us. Where the old operating point converged, both targets agree within 0.05 %. The measurement script refuses a target below 0.5 uA. The startup bench now gives a figure at every crossing, at most 3.03 us (ss, 1.08 V, 70 C), and the row startup_cold_low holds 1.08 V and -10 C at tt and ff_hot.

## 19 Trim DAC layout: dummies counted as a device

The first LVS run of the drawn DAC found 31 PMOS devices in the layout against 30 in the schematic (`signoff run signoff/jesca_trimdac.toml --only lvs`).

- Cause: the dummy fingers at the row ends had their gates on idac, so the extractor merged them into the mirror.
- Fix: the array rows' gates are no longer joined across the dummies, whose gate, source and drain all sit on vdd.

## 20 Trim DAC layout: generator vias shorted the buses

KLayout's DRC flagged V1.c1 and M2.c1 across the unit array before LVS ran.

- Cause: the IHP device generator puts source and drain vias on every stripe by default, which joined the Metal2 buses of the array.
- Fix: the units are placed with `viasrc 0 viadrn 0`, and the script places its own vias on the stripes of each net. Metal1 pads on the small steering devices were enlarged against M1.d.

## 21 Drawn trim DAC still carried its wire loads

LVS of the drawn DAC refused the schematic's three estimated wire-load capacitors (cparasitic on idac, trimp and trimn).

- Cause: once a block is drawn, its wiring comes from extraction, so the schematic estimate is both doubled and absent from the layout.
- Fix: the wire loads were removed from the schematic. `signoff run signoff/jesca_trimdac.toml` then passes DRC, LVS and both step rows in 41 s.

## 22 DAC reference forcing loop oscillated

With the first version of the replica reference (JESCA trim DAC, Section 1), the dac figures first seemed to sit in the window, but the forcing loop oscillated: dV swung between 0 and 55 mV about every 16 us, and about half of the bench's operating points fell back to an unsettled transient solution. The drawn DAC's own bench showed the same swing on xbias.dvp after 40 to 200 us, and a start from zero left dV at 0.03 to 1.4 mV at most crossings (`signoff sim crossings/jesca_crossings.toml dacref_start --corner C -j 1`, design of cf33121). The reference of Section 12 is replaced by this one.

- Cause: the loop crossed over above the pole at node fy, and the forcing amplifier carried a built-in offset of 3.6 mV because its mirror's drain voltages were 0.16 V apart.
- Fix: the amplifier's tail was cut to 1/16 of a core unit with about 3 pF on its output, and its mirror became W 1 um, L 24 um (0.34 mV of built-in offset). The dac benches end without figures if the loop is more than 2 mV off balance. After a start from zero, dV reads 15.80 mV at ss_cold, 90 us after the start, having overshot to 38 mV at 20 us (`signoff sim signoff/jesca.toml dacref_start --corner ss_cold -j 1`), and the row dac_flat_start now holds it at every corner, before the trim logic's bias wait of 100 us ends.

## 23 Output mirror of the DAC reference at 1:8 instead of 1:4

- Cause: at L 16 um the kit's threshold depends on width, and devices of W 16 um and W 4 um differ by 33 mV.
- Fix: both sides of the output mirror use equal finger widths (W 8 um in four fingers against W 2 um).

## 24 Trim DAC step over mismatch samples

The step holds its window at every corner, crossing and temperature (fast 0.4760 to 0.4970 mV, slow 0.4740 to 0.4962 mV, `python3 doc/dac_step_plot.py`), but not over the 20 mismatch samples at tt. The budget is 0.7 % sigma.

- Cause: the replica, the npn13G2 pair and the difference mirror of the reference. The kit gives each npn13G2 instance 10 % of area mismatch whatever its size, and the first replica tail was a single vbp unit of 4 um2.
- First attempt: the loop fix of Section 22, Rdv 218 um. The fast range at ff_hot, 70 C read 0.503 mV, over the window.
- Second attempt: Rdv 216 um. 21 of 26 samples gave figures, with a sigma of 3.2 % (fast) and 4.2 % (slow).
- Third attempt: replica, its mirrors and the output mirror four times larger at the same density, the npn13G2 pair split into one instance a unit, Rdv 217 um. At -10 C, 16 of 20 samples gave figures: fast 0.461 to 0.495 mV (sigma 1.9 %, one outside), slow 0.463 to 0.508 mV (sigma 2.5 %, five outside). The other four samples found no operating point even with node sets for the loop. The 70 C half was not run to the end.
- The mismatch rows stay pending with these figures (JESCA trim DAC, Sections 3 to 5).

## 25 Duplicate instance names in the bias cell

- Cause: Mla and Mlb named both the PMOS devices of the vbn leg and the replica's NMOS loads, so a mismatch scan by device name read both groups as one.
- Fix: the loads are Mlda and Mldb.

## 26 Planted start-up fault no longer caught

The planted fault that opens the start-up device's drain met the startup row at tt (3.15 us with the mended bench, `signoff sim signoff/jesca.toml startup --corner tt -j 1` on a patched copy), because the core leaves its zero state unaided there.

- Cause: a beta-multiplier core that starts from leakage within 5 us meets the row, so an open start-up device is no failure the bench can see at tt.
- Fix: the fault became the start-up device's gate wired to vdd instead of the detector output, so the branch never turns off. The startup and startup_cold_low rows read 10 us at every corner in both ranges, with the branch carrying 33 % of the core current at tt. A first version, the detector's pull-down gate on vss, left runs that aborted with a time step too small when the bench's switch cut su at 5 us, so it was dropped.

## 27 Droop on the ADC capacitor from the output sink's gate

The droop rows ask at most 0.1 mV/us. With the stacked output sink the settle benches read 0.777 mV/us (fast range) and 0.279 mV/us (slow range) at tt (`signoff sim signoff/jesca.toml settle_fast --corner tt -j 1`, and settle_slow), and 0.31 to 2.05 mV/us at the crossings.

- Cause: every output step kicks vbn8, the filtered gate of the output sink, by 15 to 20 mV through the overlap capacitance of its 80 out-side fingers, and vbn8 recovers over microseconds through the filter's 2u/48u device. The changing sink current moves o1 by 9 to 13 mV/us, which moves x through the first-stage gain, and the kick reaches vbp and vcp through vbn, so the input pair's gate capacitance pushes 0.1 to 0.25 nA into x. Scratch copies of the bench read 0.063 mV/us with vbn8 held by 1 nF, 0.439 mV/us with ideal bias sources and 7.23 mV/us with the filter shorted. The ADC switch, its reset device, vcm and vref contribute almost nothing.
- Not fixed. A replica stack driving vbn8 from a low impedance met the rows at most corners but was not taken (Section 39), and the droop rows stand on the pending list.

## 28 Op-amp cascode in triode at 1.08 V and 70 C

At the crossings ss and ff, 1.08 V, 70 C the fast-range loop gave 61.7 dB and 59.6 dB of DC gain, with 47.9 degrees of margin at ff (`signoff sim crossings/jesca_crossings.toml loop --corner ss_hot_low -j 1`, and ff_hot_low, extracted op-amp). M4b had a Vds of 91 mV against a Vdsat of 158 mV.

- Cause: the folding node sits at vcn less the cascode's Vgs, and o1 at vdd less the second stage's Vsg. A wider second stage lifts o1 only a little, so at 1.08 V the four stacked devices of the first stage do not fit.
- First attempt: M5 and M7 1.5 times wider (schematic). 64.7 dB and 63.3 dB with 53.8 degrees, still missed.
- Second attempt: in addition M4 at L 0.2 um, for a lower Vdsat at the same current. 69.7 dB and 67.4 dB with 57.0 degrees, but the op-amp's own slow-range gain fell to 64.97 dB at ss_cold (`signoff run signoff/jesca_opamp.toml`), so it was not kept. L 0.3 um missed the crossings (67.9 dB, 65.5 dB with 53.7 degrees).
- Third attempt, kept: M4 at L 0.25 um, M5 W 18 um, M7 W 40 um and Cc 29 um. The crossings give 68.7 dB with 68.2 degrees and 66.3 dB with 56.0 degrees, the sign-off corners 64.8 to 76.5 degrees and 70.9 to 76.0 dB (extracted), and the op-amp's own configuration passes with 69.5 dB (fast, ff_hot) and 69.6 dB (slow, ss_cold). The cost is the stretch row (109.5 ns at ss_cold) and the mirror cascode's saturation margin at ff_hot (-80.9 mV on M6a), which needs vcp reworked in the bias cell.

## 29 Operating points of the static benches without the DAC reference's state

With the stabilised reference, opamp_op found no operating point at tt on the extracted op-amp, and the loop testbench none at tt, 1.08 V, -10 C with bcs passives in the fast range at a feedback factor of 1 (`signoff sim crossings/jesca_crossings.toml loop --corner tt_cold_bcs -j 1`). Source stepping failed and the transient fallback did not settle.

- Cause: the forcing loop of the DAC reference gives Newton more than one basin. The dac benches already set its nodes, but the stage shared by the static benches did not.
- Fix: the node sets of the forcing loop moved into the shared static stage, and the dac benches still check the loop's balance. The settle, supply, stage and trim benches got the same node sets, after the settle benches too found no operating point at that crossing; settle_fast there then reads 69.7 ns and a gain of 3.983. Both runs then converge: opamp_op at tt gives 67.1 mV (fast) and -5.6 mV (slow) of saturation margin, and the loop at that crossing 65.4 degrees and 74.8 dB.

## 30 Stage runs with the extracted trim DAC too slow for CI

With both drawn cells extracted in the stage rows, the first CI run with both drawn cells (commit fbf36d8) had run one settle_fast transient at tt for 25 min of CPU without finishing, where the same bench had taken about 4 min with the schematic DAC, and the trim searches ran 4 to 8 min a seed. CI was stopped there.

- Cause: not traced. Shortened copies of the bench (0.4 us of the 2.8 us) gave 44 s with the schematic DAC and the forcing loop's node sets, 97 s with the schematic DAC and no node sets, and had not finished after 6 min with the extracted DAC. Without node sets, the operating point with the extracted DAC fails at tt.
- Workaround: the stage rows take the schematic DAC, and the extracted DAC is signed off in its own configuration. The item stands on the pending list.

## 31 Node sets taken as the start of a uic transient

In the CI run of b97f2bc the row dac_flat_start read 7.12 mV at ff_hot, 90 us after a start from zero, against 15.60 mV before the forcing loop's node sets were put into the shared static stage (`signoff sim signoff/jesca.toml dacref_start --corner ff_hot -j 1`).

- Cause: ngspice took the node sets as the initial state of dacref_start's uic transient, so the bench no longer started from zero, and from that state the loop came up slowly.
- Fix: the node sets moved into their own file (bench/forcing_nodeset.spice), which the operating-point benches include and dacref_start does not. The same run then reads 15.86 mV at 20 us and 15.60 mV at 90 us at ff_hot.

## 32 CI over its 30 minutes

The CI run of b97f2bc took 34 min 36 s on 8 cores, 31.5 min of it in the sign-off of the stage. Its run folders give the CPU time of each bench: trim 6,700 s (40 searches), dac 3,200 s (46 runs), settle_fast and settle_slow 1,750 s, stage 1,035 s, startup 630 s, supply 254 s, and about 450 s for the rest.

- Cause: the settle, supply and startup benches fixed a maximum time step (0.1 ns and 1 ns in the settle benches, 0.2 ns and 2 ns in supply, 10 ns in startup), about 28,000 steps a settle run where the time-step control needs far fewer. Every fast-range operating point of the dac bench failed dynamic and then true gmin stepping before source stepping found it, about 10 s each. The trim searches ran to a fixed stop time, 97 us (fast range) and 200 us (slow range) past done.
- Fix: maximum steps of 0.5 ns and 5 ns in the settle benches, 1 ns and 10 ns in supply, 25 ns and 100 ns in startup. The fast-range operating points of the dac bench go straight to source stepping. The trim search stops once done is high.
- The figures hold: settle_fast 110.006 ns at ss_cold against 110.033 ns with a droop of 0.2828 mV/us as before, settle_slow 1183.51 ns against 1183.52 ns, the supply current 434.86 and 56.426 uA against 434.875 and 56.426 uA, startup at tt 2.2856 and 2.0609 us against 2.2848 and 2.0512 us, the dac figures at tt within 1 uV, and the trim codes of samples 1 to 7 unchanged (`signoff sim signoff/jesca.toml BENCH --corner C -j 1`, for each bench, with the CI run's figures). One run took 128 s against 357 s (settle_fast), 88 s against 251 s (settle_slow), 99 s against 254 s (supply), 23 s against 80 s (dac at tt) and 163 s against 257 s (trim, slow range).

## 33 Trim hold run with no operating point

In the CI run of b97f2bc the trim bench found no operating point for the hold runs of sample 7 in the slow range, so the row offset_trimmed had no figure there. The search itself had ended with code 31 and done.

- Cause: the hold runs start from an operating point with the clock high and the code held, which Newton misses. For this sample dynamic gmin stepping, true gmin stepping and then source stepping failed, and the transient fallback stopped with a time step too small.
- Fix: the trim bench goes straight to source stepping (option gminsteps=0), which finds the operating point at 27, -10 and 70 C. Sample 7 then reads 0.206 mV after trim (`signoff sim signoff/jesca.toml trim --corner tt --samples 7 --at fast=0 -j 5`), and samples 1 to 6 keep their codes and figures within 5 uV.
- Straight source stepping put some mismatch samples of the dac bench's slow range off the forcing loop's balance (samples 4 and 12 at -10 C), where gmin stepping had found the balanced state. The dac bench therefore keeps the default in the slow range, and each hold run of the trim bench now checks that the forcing loop holds fx on fy within 2 mV, ending without figures if it does not. Over 20 samples the dac bench then gives figures for 35 of 40 runs, against 33 in the CI run of b97f2bc (`signoff sim signoff/jesca.toml dac --corner tt --samples 20 -j 3`).

## 34 Straight source stepping at other samples and corners

The CI run of 15a12af, with the source stepping of Sections 32 and 33, took 27 min 45 s but ended in SIGNOFF FAIL. The trim hold runs of samples 10 (-10 C) and 20 in the slow range found no operating point, and the dac bench at ss_cold, -10 C landed off the forcing loop's balance in the fast range, where gmin stepping had found the balanced state.

- Cause: neither continuation method finds every one of these operating points. In the trim hold runs the clock is high, so the trim hold latch is bistable, and in the state with the phases running x floats in the amplify phase, with only leakage to set it.
- Fix, trim bench: the default methods again, with node sets that put the hold latch in its hold state, as the search leaves it, and 1 pS on every node as in the other operating-point benches. Hold-only copies of the runs of samples 7, 10 and 20 then converge at 27, -10 and 70 C with the mid code (0.210, 0.086 and 0.245 mV after trim), and `signoff sim signoff/jesca.toml trim --corner tt --samples 7 --at fast=0 -j 4` gives the codes of the CI run for samples 1 to 7.
- Fix, dac bench: the fast range still starts with source stepping, and a point that lands off the balance is taken again with gmin stepping. ss_cold then gives 15.046 mV (fast, -10 C) as in the CI run of b97f2bc.
- The trim search also takes steps of up to 0.5 us, against 0.1 us. The codes and figures of samples 1 and 2 in both ranges are unchanged, and the runs take 90 to 104 s (slow range) and 71 to 74 s (fast range) against about 200 s and 95 s (`signoff sim signoff/jesca.toml trim --corner tt --samples 2 -j 4`).

## 35 Model without the slow tail of the output step

The first fit of the real-number model gave a slow-range settling time of 374 ns against 1008 ns on the transistors at tt, an error of 62.9 % against 15 % (`signoff sim signoff/jesca.toml model --corner tt`).

- Cause: the transistor stage keeps a tail of -0.67 mV at 500 ns after the step, which takes about 1 us to fall under the 0.4 mV band. It is the kick of the output sink's filtered gate vbn8 (Section 27), which the pole pair of the loop does not hold. A 10 Mohm resistor across Cf in the fit's block transient also drifted the output by about 0.1 V/us and hid the tail.
- Fix: the model carries an input offset that follows each output step and recovers with its own time constant, fitted from a 0.4 V step of the op-amp in its amplify loop (-1.08 mV/V over 4.9 us in the fast range, -0.82 mV/V over 1.4 us in the slow range), and the fit's resistor became a switch that opens 1 ns into the transient. The errors are 2.7 % (fast) and 5.7 % (slow).
- The slow-range settling of 1008 ns at tt, against the plan's 384 ns, is therefore set by the same kick as the droop rows, and settle_slow keeps a margin of about 1.5 against its 1.5 us.

## 36 Planted model fault too close to its limit

- First attempt: a fifth unit in Cs gave a model error of 15.5 % against the 15 % limit, too close to catch for certain.
- Second attempt: six units with a 0.6 V block step in the fit drove the block transient into the rail, so the model moved with the fault (134 ns).
- Kept: six units with a 0.4 V block step. The transistor stage settles in 112.8 ns against 75.4 ns, the model in 79.2 ns, and model_fast reads 29.8 %.

## 37 Stage model state lost to unknown inputs

With the fitted model, the trim logic's testbench ran for minutes without a result, and a small testbench that set fast and trim at time zero read NaN on the model's output for the whole run.

- Cause: before reset the logic drives trim unknown, and the model chose its gain, step and rates with trim and fast as conditions. An unknown condition gave a zero DC gain, whose division put NaN into the integrated state for good.
- Fix: the integration reads trim and fast as known levels, an unknown counting as low. The small testbench then reads 14 uV at the output, and the logic testbench ends in 94 s.

## 38 Trim logic testbench: decisions near a level and the end of the range

The logic testbench misses 5 of its 27 cases against the stage model at its tt fit (`signoff sim signoff/jesca.toml logic --corner tt`). level_16_below and level_48_above (fast range) end one code off, offset_minus_14.9 (both ranges) and offset_minus_15.0 (fast range) end in `fail`.

- Cause of the first two: the model's comparator approaches its final level through the pole of its finite DC gain (A0 / wu, 11.2 us at tt, fast range), and the kick of the output sink's gate (Section 27) follows the output's slope and slows that approach about 3.5 times (wu K tau is 2.5). A residual 0.05 LSB past the gate threshold then crosses it after 65 to 75 us, against a decision wait of 30 us. In scratch runs of the testbench (fast range, tt fit) residuals of 0.10 and 0.15 LSB past a level gave the neighbouring code and 0.20 to 0.30 LSB the right one, so the decision band is 0.072 to 0.096 mV against the 0.06 mV of the offset budget.
- Cause of the other three: while `trim` is high the half unit shifts the DAC by half a step, so code 63 corrects at most 30.5 steps plus the model's offset, 14.66 mV at the fitted step of 0.480 mV. An offset of -14.9 mV therefore reads low at every code, exactly as a stuck-low comparator does, and the check at C + 2 cannot tell the two apart. The 63 steps of the search span 30.24 mV, so the search window must be centred within about 0.1 mV to reach 14.9 mV at both ends, while the held window, half a step away, must hold 15 mV at every corner. Both cannot hold with a 6-bit DAC and a step of at most 0.5 mV.
- First attempt: longer fast-range decisions in a scratch copy of the testbench (WAIT_FAST 700, 800, 1,000, 1,100, 1,200 and 1,300 cycles still missed both level cases, 1,500 and 2,000 passed them). 1,500 cycles add 360 us to every fast-range search, which the stage bench (19 minutes of CI on one core) and the 20 fast-range trim runs cannot take within CI's 30 minutes, and the transistors at ss_cold would need longer still. Not taken.
- Second attempt: the DAC window moved by half a step (a fixed half unit, as a shift of the model's offset by 0.5 LSB in a scratch copy of the parameters), run on the ten end-of-range cases (±14.9 mV in both ranges, ±15.0 mV in both ranges, ±16 mV fast). offset_minus_14.9 and offset_minus_15.0 then pass in the slow range but still fail in the fast range, and offset_plus_14.9 (fast) ends at code 0 instead of 1: 3 misses against 5 on the same cases with the committed parameters. The held window's positive end in the slow range would fall from 15.23 mV to about 14.99 mV (CI run of 9d2a4d9). Not taken.
- Third attempt: the op-amp's droop remedy of Section 39. With the sink's gate line driven from a replica the fitted kick fell from -1.08 to 0.07 mV/V (fast range), and level_16_below and level_48_above found their codes at the 600-cycle wait: 3 misses of 27 (`sh tb/run_logic.sh` with the fit run on the design of commit 1c75dcc). The remedy was not taken (Section 39), so the two cases stay missed.
- The other three cases are out of reach by the analysis above, with a 6-bit DAC, a step of at most 0.5 mV and the half-unit search. All five stay pending.

## 39 Droop remedy tried: the sink's gate line from a replica stack

The kick of Section 27 came from the gate filter of the output sink. A cascode on the sink does not fit: at the output's rest of 0.30 V, M8's drain sits at 0.244 V with a Vdsat of 0.098 V, and a cascode over a saturated sink needs about 2 x (0.10 + 0.05) V. The attempt drove the gate line vbn8 from a low impedance instead: the filter Mr is removed, and vbp units feed a diode-connected replica of the sink stack, so the kick no longer reaches vbn and clears within the fast amplify phase. Figures are droop at ss_cold on the settle benches (`signoff sim signoff/jesca.toml settle_fast --corner ss_cold --schematic`, and settle_slow), schematic unless said.

- 4 vbp units into a quarter-scale replica: slow 0.0038 mV/us, fast 0.799 mV/us. The kick fell to about 3.4 mV but recovered with a time constant of about 40 ns, inside the measured part of the phase.
- 8 units into a half-scale replica: fast 0.322 mV/us. Scratch runs holding vcp or vbp with 1 nF moved nothing, so vbn8 alone caused it.
- 12 and 16 units: fast 0.105 and 0.045 mV/us.
- 16 units into a full replica: met on the schematic (0.090 mV/us at tt), but the extracted op-amp read 0.1075 mV/us at tt. A 14-unit feed, to bring the sink current back, read 0.116 mV/us.
- Best: 18 units into a 20-unit replica (100, 50 and 50 fingers, commit da32cf9), because one vbp unit carries about 1.12 sink units. Extracted op-amp: fast 0.0837, 0.0403 and 0.202 mV/us at tt, ss_cold and ff_hot, slow 0.0036, 0.0040 and 0.044 mV/us. The slow range settles in 560 ns at ss_cold against 1183 ns, because the tail of the bias recovery is gone. Supply current at tt rose to 615 uA (fast) and 77.4 uA (slow), and the op-amp's area from 41,452 to 67,527 um2.
- A replica drawn with 16 um or 32 um fingers, to cut the extracted device count, dropped the phase margin at ff_hot (fast range, feedback factor 1) to 55.0 and 51.4 degrees.
- Still missed: fast-range droop of 0.202 mV/us at ff_hot. x hardly moves there and the drift is the same after both step sizes, so a leakage into x at 70 C is the likely cause. Before, the kick drifted the other way and partly cancelled it (0.160 mV/us).
- Not taken. CI on that design (commit c5a8101, in a clean clone) took the stage's configuration alone 35 minutes (spec 1,830 s, faults 274 s) against about 25 before: the extracted op-amp grew by about 217 devices, the trim runs took 2.4 minutes each and the stage run 24 minutes. The same run lost the dac bench's operating point at ss_cold, -10 C, and the fit under the planted Cs fault found no slow-range settling step, so that fault was not judged. With the remedy, the stage's gain error at tt fell from 0.39 % to 0.10 %, and the slow range settled in 560 ns at ss_cold against 1183 ns. The design was reverted to the filtered gate, and the droop rows stay pending. A replica with fewer devices that holds the phase margin at ff_hot would let it be taken.

## 40 Start-up branch left on at ff, 1.32 V, -10 C

At ff, 1.32 V, -10 C with wcs resistors and capacitors, slow range, the core ran at 1.95 uA while the start-up branch still carried 22 nA, 1.1 % of the core, at the end of every record, so the startup row read 10 us, the end of its record (drawn-design review, F10).

- Cause: the pull-up of the start-up gate (Mpu, Mpu2) was gated by vcn, which sits low in the slow range. At 1.32 V that left about 0.8 V of source-gate voltage, and the pull-up was only outweighed by Mpd, not cut off.
- Fix: the pull-up takes its gate from a detector node, run. Mrs, a copy of a core PMOS unit on vpc, feeds Mrl, a 0.15 um by 100 um NMOS that sinks 50 to 250 nA, so run is low while the core is off and sits within a few mV of vdd once it runs. The branch then carries 0.02 % of the core or less, and that crossing starts in 2.74 us (slow) and 2.37 us (fast) (`signoff sim crossings/jesca_crossings.toml startup --corner ff_cold_high_wcs -j 2`). The start at tt is slower, 3.33 us against 2.27 us, because the pull-up now stops near a tenth of the core current.

## 41 Forcing loop's start helper gated from vpc

With the start helper of the DAC reference's forcing loop (Pfs1, Pfs2) moved off vcn onto vpc, gmin and source stepping both failed in the fast range at ss, 1.08 V, -10 C. The transient fallback landed with fx and fy both near 3 mV, the loop's off state, which passed the bench's 2 mV balance check, and the dac bench printed a step of 9e-5 mV.

- Cause: gated from vpc, the helper's pull-up follows the core's PMOS gate and is strongest while Newton's first iterations hold the core near zero, which steers the forcing loop into its off state.
- Fix: the helper is gated from nb1, and every dac and dacref operating point must also hold fx above 0.3 V. Gmin stepping converges again (8 s for the stage).

## 42 Source stepping first in the fast range of the dac bench

The dac bench went straight to source stepping in the fast range (Section 34). At ss, 1.08 V, -10 C that failed every time, and the fallback landed off the balance (fx 0.66 V, dV 42 to 47 mV) before the gmin retry.

- Fix: gmin stepping first in both ranges, straight source stepping only as the retry of a point that lands off balance, and `optran 1 1 1 0 10u 0`, so that a point which no stepping finds fails the run at once instead of taking the transient fallback. Every point then converges by gmin stepping at tt, ss_cold and ff_hot at -10 and 70 C, at fs_cold_low and sf_cold_high, and in two mismatch samples at tt, with figures equal in every printed digit.

## 43 Newton's first step from the DAC reference's replica chains

From the node sets, Newton gave NaN within its first iterations, even on the bias cell alone and even with no node sets at all.

- Cause: the two chains of 16 triode devices in the replica (Mra, Mrb, bulk on rt) with Pcb, Ncb and Mcb. With node sets on all 30 inner chain nodes at their solution, Newton converges in 0.4 s, but a uniform setting or a ramp of 1 mV a node still gives NaN, so the chain nodes must start within a few millivolts of their solution, closer than fixed node sets hold over process and supply.
- Not mended in the circuit. The replica is reworked for its mismatch in a later step. Gmin stepping finds every point (Section 42).
- Tried and not taken: the code bits and the range from one swept source, so that a `dc` sweep continues from the first point. On the bias cell alone it works. On the stage each segment failed once and fell back to gmin stepping for steps of 0.05 to 1 code, and the run cost stayed at 22 to 27 s.

## 44 Whole-stage run stopped at done

The stage run stopped advancing at 368.12 us as done rose, with d_cosim printing "XSPICE time is behind vtime", until its 30-minute limit on one machine, while it finished on another (drawn-design review, F3).

- Cause: when the logic changes an output inside an analog step longer than the d_cosim model's 10 ps delay, d_cosim asks ngspice to cut the step back to just after the edge. With the stage clock running, ngspice rejected that cut step and retried at an earlier time, so Verilator had already run past an edge that the analog time had not reached, and neither can undo a step. Which steps are rejected depends on rounding, so it differs between machines.
- Fix: once the stage clock runs, ngspice takes a breakpoint 5 ps after every rising edge of the logic clock, so no cut is needed, and the run goes in chunks of 2,000 steps and fails if a chunk moves time by less than 10 ns. The clock starts 1.5 periods before trim is released and the run ends 1.8 us after done. The old design then ran in 8.4 CPU minutes against 19.3, with a gain error of 0.3915 % against 0.3919 % and code 32, with no "behind" message.
- Tried and not taken: breakpoints from reset onwards tripled the run (98,000 points, 13 CPU minutes). Steps of 0.5 us in the search ended in "Timestep too small" at a decision, on the DAC reference's HBT, so the search keeps 20 ns steps.

## 45 Trim search on static answers

The 40 transient trim searches cost 134 CPU minutes in CI (drawn-design review, E5).

- Fix: the logic's RTL runs in Icarus and gets the comparator level of each trial code from an ngspice operating point of the stage at that code, with trim high, from one ngspice process in pipe mode. The found code is held at 27, -10 and 70 C by operating points. The first sample of each range also runs the full co-simulated transient search, and the run fails unless it ends on the same code.
- Failures met on the way: operating points without node sets fell back to a transient point that returned NaN after minutes, so the node sets of every node come from one power-up transient of the same sample, and ngspice's transient fallback is cut to 2 ns and counted as a failure. With the former op-amp the fast-range sample-phase points failed every stepping method even from their own converged state, so that range held its code in short power-up transients. In chunks with `stop when v(done)` the transient search jumped back in time at done, so it keeps a plain run with its own time limit.
- Four runs at tt (two samples a range) took 6.8 CPU minutes against 14.6 on the former op-amp, with the same codes as the transient searches.

## 46 Output sink behind a gate filter

The drawn op-amp's output sink was 160 units of 16 um by 2 um in three stacked rows behind a 2 um by 48 um gate filter, about 5,100 um2 of gate. Every output step kicked the sink's gate by 15 to 20 mV, which recovered over microseconds: droop of 0.16 to 0.28 mV/us (fast) and 0.21 to 0.43 mV/us (slow), a slow-range step still 0.22 mV short 1.5 us into the phase at ss_cold, and 320 of the extracted op-amp's 404 MOS instances (drawn-design review, F1 and F3).

- Fix: the sink M8 (80 um by 2 um, 8 fingers) stands on a short, wide triode row M9 (120 um by 0.13 um) with the same gate, and its gate line vbo is a diode-connected quarter copy of the pair (M8r over M9r) fed by four vbp units of the op-amp's own, with no filter. The gate line's time constant is 2.9 to 3.2 ns (fast) and 7.9 to 10.2 ns (slow) at the three corners (opamp_op, extracted op-amp), and the extraction has 114 MOS instances.
- A single sink held only about 25 dB, and with it the loop read 66.4 dB at tt (fast range), on the row. A lower row at L 2 um damped the sink too little (about 34 uS of output conductance). The short triode row cuts the sink's output conductance from about 61 to about 22 uS at tt for the same gate area.
- The same-gate stack leaves little room for M8: with out at rest near 0.30 V, M8's Vdsat stays at 0.15 to 0.22 V whatever its width, and every extra dB from the stack costs M8 margin. Wider upper rows (120 um and 160 um at L 2 um) read 25 to 42 mV of margin on M8 at tt, ff and ss in a bench of the sink alone, so the row was kept at 80 um.

## 47 Cascode bias legs over range and corner

The self-cascode vcp left the mirror's drain 0.36 V below vdd at ff_hot in the fast range and 0.15 V in the slow range: -80.8 mV of saturation margin on M6a (fast, ff_hot) and -11.0 mV on M5a (slow, ss_cold) (drawn-design review, F2).

- A leg scaled by 8 with the range starves the slow range: a self-cascode gives about n Ut ln(ratio) in weak inversion but grows with overdrive in strong inversion, while the kit's vdss has a floor of 0.12 to 0.15 V. Mixing a fixed current of core units into the legs (vcn three units in both ranges and five more in the fast range, vcp one more unit through Mcpx in both ranges) raised M3 from 22 to 78 mV in the slow range at tt.
- Replica legs (Mdn a copy of an M4 finger, Mdp of M6 with its bulk on its source) meet both rows at tt (64.5 and 81.3 mV, extracted) and ss_cold (54.2 and 52.8 mV), but not at ff_hot (-40.1 mV fast and -33.8 mV slow, M6b).
- Cause at ff_hot: on the mirror's diode side Vsg5 = Vsd5 + Vsd6a, so the headroom to share is Vsg5 - vdss5 - vdss6, which must reach 100 mV for 50 mV on each. In the slow range at ff_hot Vsg5 is near 0.35 V against a vdss floor of 0.12 to 0.15 V a device, and a mirror dense enough for the slow range squeezes M4 and M3 below o1 at 1.08 V in the fast range, with the range's current ratio of 8.
- Attempts (schematic, least margin fast and slow at tt, ss_cold and ff_hot): M5 at W 24 um, 41/46, 56/53 and -98/-71 mV. Mdpt at W 2 um with Mdp's bulk on vdd, -5/45, -11/32 and 3/33 mV. M7 at W 14 um, 64/84, 54/52 and 18/-24 mV. None was kept. The rows need a vcp leg whose drop follows Vdsat of M5 and stays flat over corners: the present leg puts the mirror's drain 0.30, 0.39 and 0.49 V below vdd against about 0.36, 0.38 and 0.40 V wanted. Both rows stay pending.

## 48 Cascodes and second stage at 1.08 V and 70 C

- M4 at L 0.5 um (for first-stage gain) pushed the cascodes into triode at ss, 1.08 V, 70 C: M4b at -35 mV and 65.7 dB, because the folding node rose with the new replica. Widening Mdt from 1.7 to 2.2 um lowered the folding node and gave 70.3 dB there.
- At fs, 1.08 V, 70 C the loop read 59.4 dB and 53.8 degrees with M4 in triode. M7 at W 24 um mended it (66.6 dB, 58.4 degrees) but cut the margin at ff_hot to 55.9 degrees. M7 stays at W 21 um to hold the locked phase-margin row, which leaves that crossing at 63.9 dB (fast range, pending).
- PMOS fingers wider than about 20 um raise |Vth| by about 0.15 V in the kit's model. A copy of M6 drawn as 2 fingers of 24 um read margins 40 to 80 mV off from the schematic's 12 um fingers, so the layout keeps the schematic's finger widths.

## 49 Droop from the input pair's gate current

With the new sink the fast-range droop at ff_hot was still 0.18 mV/us on the extracted op-amp (0.236 on the schematic), against 0.1 mV/us.

- Cause: M1a's gate tunnelling current, mostly at the gate-to-source overlap (94, 22 and 6 pA at ff_hot, tt and ss_cold), charges the floating x node in the amplify phase. Narrowing the pair does little, because Vsg rises with it.
- Fix: M1c, a PMOS of 80 um by 0.13 um with its gate on inn and drain, source and well on vss, draws 85, 16 and 3 pA back out of x, always less than M1a gives, so the residual keeps one sign.
- A second share came from vcn's 4 pF decoupling device: the output step kicks vcn through the cascodes, and vbp and the tail follow into x through Cgs, with a recovery of tens of ns inside the droop window. Holding single bias lines with 1 uF in scratch runs read 0.111 (vcp), 0.085 (vbn), 0.066 (vcn) and 0.063 mV/us (vbp). Mcdn at 2 um by 2 um (about 40 fF) gives 0.071 mV/us at ff_hot and raised the margin there from 58.2 to 62.1 degrees. Mcdn removed altogether lost the slow-range operating point at ss_cold (transient fallback, time step too small), a fragility whose cause was not traced.
- Cc grew to 1.46 pF (two halves of 22 um, because Magic's MIM generator stops at 30 um a side) for the margin at ff_hot. The fast settling at ss_cold is 130.6 ns against 150 ns, so the stretch row of 100 ns moved further off (110 ns before).

## 50 Gain bench's bias copy apart from the bias cell

The op-amp's own configuration read 65.5 dB at ff_hot (fast range) against 66 dB. Its bench biases the op-amp from copies of the bias cell's legs, and the copy of vcp's lower device was L 1.3 um against 1 um in the cell, so the mirror's drain sat about 0.1 V lower. With the copy matched the bench reads 68.5 dB.

## 51 Trim window moved by the op-amp's own offset

With the lean op-amp the dac bench read an offset of 0.50 to 0.83 mV at the mid code in the fast range (0.37 to 0.41 mV slow), and with the window's ends measured from zero dac_trim_pos_fast fell to 14.52 mV at ss_cold, 70 C (`signoff sim signoff/jesca.toml dac --corner tt,ss_cold,ff_hot --samples 0 -j 6`), while its negative end rose to 15.75 mV.

- Cause: the bench measured the window from zero, so the op-amp's systematic offset, which the trim cancels like any other, moved the window (drawn-design review, F5).
- Fix: each end is measured from the offset at zero differential current from the DAC, the mean of codes 31 and 32, which the bench prints on its own as off_zero. At tt the ends are then 15.25 and 15.23 mV (fast) and 15.21 and 15.20 mV (slow) at worst over -10 and 70 C.

## 52 Logic testbench: slow-range cases near a level after the refit

With the model refitted on the lean op-amp, level_16_below and level_48_above pass in the fast range, where the kick of Section 27 had slowed them, but miss in the slow range, one code off (`signoff sim signoff/jesca.toml logic --corner tt`).

- Not the fitted kick: with KICK_SLOW set to zero in a scratch copy of the parameters both still miss. Not the decision wait: with WAIT_SLOW at 5,000 cycles in a scratch copy of the testbench and the RTL both still miss.
- The fit moved the slow range's DC gain from 20,400 to 27,500 and its unity-gain frequency from 97.9 to 87.6 Mrad/s (Cc grew to 1.46 pF). The cause is not traced, and both cases stay listed as misses.

## 53 Planted faults that crashed instead of failing their rows

The CI run of f680719 (clean clone beside the shared folder, 15 min 12 s, 111.6 CPU minutes) ended in SIGNOFF FAIL on two planted faults, whose benches stopped with errors rather than failing their rows, and a crash is no catch.

- cs_units_doubled: with six Cs units the stage amplifies by 6, so its two input steps give 0.6 V and 0.3 V, and the smaller one reached 0.75 of the nominal 0.4 V, where the settling measurement counted it as a full step and found no smaller step beside the last full one. Fix: full steps are judged against the largest step recorded (bench/measure.py, with a known-answer test at a gain of 6). The fault then reads 33.2 % (fast) and 33.4 % (slow) against 15 % (`signoff sim signoff/jesca.toml model --corner tt` on a patched copy).
- startup_gate_vdd: with the start-up device held on, the 1 us ramp of the startup bench stopped with "Timestep too small" on the DAC reference's HBT at ss_cold, fast range off. Fix: that record takes steps of at most 5 ns against 25 ns. The patched copy then reads 10 us in both rows at ss_cold, and the design's own figures move by at most 0.02 us (startup_cold_low 2.0085 us against 2.0237 us at ff_hot).

## 54 KLU in the operating-point and long transient benches

To keep CI within its 120 CPU minutes, the dac, startup, supply and stage benches use ngspice's KLU solver. A dac run took 27 s against 38 s, with every printed figure equal at ss_cold and ff_hot, and the stage run 247 s with the same gain error (0.0893 %).

- Not taken in the trim bench: with KLU the static search stopped on "singular matrix" at its operating points (codes 48 and 36 at tt), which Sparse 1.3 solves.
- Not taken in the settle benches: the fast range's droop at tt moved from 0.0345 to 0.0442 mV/us, a slope of a few microvolts over the window, so the row keeps the solver it was met with. The noise bench keeps Sparse 1.3 too, because KLU breaks .noise.

## 55 Amplify-phase phase dip of the loop plot

The loop plot of the datasheet showed the amplify phase's phase dipping to about -130 degrees near 15 kHz (slow range) and -105 degrees (fast range) before it returned to -90 degrees, which the drawn-design review read as a doublet of the sink's gate line (F1). The lean op-amp's plot (CI run of a42f513) shows the same dip.

- Cause: the loop bench's 10 Mohm resistor from out to x, which sets the operating point of the floating x node, turns the feedback factor from 1 at DC to 0.185 between about 6 kHz (with Cs, Cf and x) and 32 kHz (with Cf), a pole and zero of the bench, not of the op-amp. In a scratch copy of the bench with 1 Gohm the amplify-phase phase at tt (slow range) falls smoothly to -89.0 degrees at 15 kHz against -131.4 degrees with 10 Mohm, and the margins and DC gains are unchanged (`signoff sim signoff/jesca.toml loop --corner tt -j 4` on the copy).
- Not changed: with 1 Gohm the leakage into x at 70 C, a few picoamperes after the gate-current cancellation, would move the operating point by millivolts, so the bench keeps 10 Mohm and the plot keeps the dip, named as the bench's.

## 56 Stage runs with the extracted trim DAC: the stalled run of Section 30 traced

Section 30's settle_fast run at tt, with both drawn cells extracted on commit fbf36d8, had not finished after 25 CPU minutes. Shortened copies of that bench on fbf36d8 (the first 0.4 us of the 2.8 us record, `signoff sim` on a scratch configuration holding only the copy) gave the figures below.

| DAC | Maximum step | Time points | Transient CPU |
|---|---|---|---|
| schematic | 0.5 ns | 1,032 | 12.8 s |
| extracted | 0.5 ns | 1,032 | 84.6 s |
| schematic | 0.1 ns | 4,179 | 38.5 s |
| extracted | 0.1 ns | 4,182 | 241.9 s |

- Cause: no node of the drawn DAC holds the time step, since both DACs take the same time points. The bench of fbf36d8 fixed a maximum step of 0.1 ns, about 28,000 points a run, and with the 404-MOS op-amp of that commit each point cost 6.6 times as much with the extracted DAC (262 MOS instances, 88 of them dummies on vdd) as with its schematic, so the whole run needed about 30 CPU minutes.
- Fix: the settle benches let the time-step control choose the step since Section 32, and the lean op-amp has 114 MOS instances (Section 46). On the present design the first 0.8 us at tt take 2,248 points with the extracted DAC against 2,245 with the schematic, at 1.9 times the CPU a point (20.2 s against 10.7 s), and KLU does not change that (19.0 s). Whole settle_fast runs with the extracted DAC take 98 s (tt), 138 s (ss_cold) and 120 s (ff_hot), and settle_slow 141 s at tt, against 344 s with the schematic DAC (`signoff sim signoff/jesca.toml settle_fast --corner C -j 1`). Every stage bench now simulates both drawn cells.

## 57 Settle benches' operating points on the extracted trim DAC

With the extracted trim DAC in the stage, gmin stepping fails on the settle benches' operating point in the slow range at every corner and in the fast range at tt and ss_cold, and source stepping then finds it, except at ss_cold. In the slow range at tt the failed gmin stepping took about 350 of 450 CPU seconds (`signoff sim signoff/jesca.toml settle_slow --corner tt -j 1`).

- Fix: settle_slow starts with source stepping (`.option gminsteps=0`), which gives the same point as before at every corner, and its run at tt takes 71 s with the same figures. settle_fast keeps gmin stepping, because at ff_hot, where gmin stepping converges, source stepping lands on a point whose droop reads 0.0625 against 0.0730 mV/us.
- Other cuts with the same figures: the settle records end after the last phase that is read (2.41 and 24.1 us), with largest steps of 2 ns and 10 ns; one startup run gives both the zero-state record and the target; dacref_start and supply take longer largest steps. The figures move by at most 0.007 us (start-up), 3.9 ns (slow settling at ff_hot), 0.0001 (gain) and 0.0018 mV/us (droop), and these benches' CI share falls from about 43.5 to 25.9 CPU minutes on the extracted DAC (each bench at tt, ss_cold and ff_hot, `/usr/bin/time signoff sim signoff/jesca.toml BENCH --corner C -j 1`).

## 58 Trim DAC step over mismatch samples: the reference reworked from a budget

After Section 24, the mismatch budget of the step was built first (JESCA trim DAC, Section 3): each device of the reference, the DAC's mirror and the devices that set gm1 moved alone on the schematic, times its sigma from the kit's mismatch models, summed in squares. It put the former reference at 1.9 % (fast) and 2.5 % (slow), as measured, against 0.57 %.

- Fourth attempt, the rework: one long replica device a side (48 fingers of 10 um at L 8 um, the density of M1 at 16 times its length) in place of the two chains of 16 short segments, which also ends the NaN Newton start; four separate vbp units in the replica tail; an npn13G2 pair of 32 and 256 instances; pass devices of W 12 um, L 30 um in strong inversion; a 12 pF MIM capacitor on vgf; longer difference and output mirrors; dV 19.0 mV. Over 20 samples at tt the step reads 0.4628 to 0.4898 mV (fast, sigma 1.0 to 1.1 %, 1 of 40 outside) and 0.4606 to 0.5103 mV (slow, sigma 1.6 to 2.2 %, 3 of 40 outside), against a budget of 1.02 % and 1.78 % (`signoff sim signoff/jesca.toml dac --corner tt --samples 20 -j 3`, schematic DAC). Every sample gives a figure without the transient fallback, and the corners, the crossings (ss, 1.08 V, -10 C with bcs resistors included) and the forcing loop's rows hold.
- Why it still misses: the largest terms are the op-amp tail M0 (0.47 % and 0.96 %) and the replica's tail units (0.50 % and 1.24 %), both made of 4 um2 vbp units whose current ratio the step follows at gm/Id of 13.8 and 24.7 per volt, and the Vbe group Q1 (0.40 % and 0.46 %). A replica tail of 32u/2u units spread the step by 15 % over process. Larger vbp units in the drawn op-amp and the bias cell together, and a PMOS PTAT pair in weak inversion (0.28 % of mismatch and under 0.4 % of spread over tt, ss, ff, sf and fs in a scratch deck), are the next levers. The rows stay pending with these figures.
- On the way: the pass devices' gate current (about 1.2 pA/um2 into vgf, 6,250 um2 with a MOS capacitor) put fx 5 mV off fy, so the branches are equal at 360 um2 each and the capacitor is a MIM one; pass devices at W/L 0.27 left the forcing pair 90 mV of drain-source voltage at fs, 1.08 V, 70 C (fx 2.66 mV above fy), and a mirror of W 4 um, L 24 um left fx 2.7 mV below fy at ss, 1.08 V, -10 C, bcs; a difference mirror at L 80 um and output units at L 32 um pushed a cascode out of saturation at 70 C. The dacref bench's gmin stepping at fs, 1.08 V, -10 C, wcs ran over 3 minutes with Sparse 1.3 and takes 7 s with KLU.
- Cost: the start helper must now charge about 22 pF on vgf, so the bias starts in 2.9 to 3.9 us against 1.2 to 2.0 us before, within the 5 us row; the 288 npn13G2 instances take about half of each operating point of the stage.

## 59 Logic testbench: the span's ends in the fast range

With two half units the logic tests exactly -32 steps at code 0 (halves 00) and +32 steps at code 63 (halves 11). In the fast range span_plus_32.05 ends in done without fail and span_minus_31.95 ends in fail (`signoff sim signoff/jesca.toml logic --corner tt`).

- Cause: the comparator trips at an input of (0.6 V - 0.3 V) / A0, 49 uV at the fitted DC gain of the fast range, 0.10 of a step of 0.4765 mV, so the span that the logic confirms runs from +32.10 to -31.90 steps of the stage's offset at zero DAC current. No DAC state lies between, so the logic cannot make up for it. In the slow range the term is 0.023 of a step.
- Not changed: a comparator threshold within 0.05 of a step of the op-amp's balance needs about 82 dB of DC gain in the trim. Both cases stay listed as misses.

## 60 Logic testbench: slow-range cases near a level traced

Section 52's slow-range misses (level_16_below, level_48_above) and span_minus_31.95 in the slow range end one code off or in fail.

- Cause: the model comparator's time constant A0 / wu is 27,504 / 87.6 Mrad/s = 314 us (208 us before the refit of Section 52), and a residual of 0.05 of a step past a level needs about 0.65 of it, 205 us, from the far rail, against a wait of 4,000 cycles (200 us). Section 52's longer wait did not mend them because the kick was then fitted as -0.37 mV/V, the slow range's droop of about 0.02 mV/us taken for a tail, which slowed the model's comparator about 2.3 times. The kick fit now has a drift term, and the kick is about 0.8 uV/V (fast) and -0.3 uV/V (slow).
- With WAIT_SLOW at 5,000 cycles in a scratch copy the two level cases pass, and span_minus_31.95 (13 uV past the threshold) passes at 7,000. All three lie inside the 0.06 mV decision band of the offset budget, so the wait is kept and the cases stay listed as misses.

## 61 Trim bench: the release with two half units, and its time

With the two half units the trim bench's power-up transient stopped on "timestep too small" at vcm in 2 of 40 samples at the trim release, and in 10 of 40 with half1 raised 2 us later.

- Fix: the power-up transient stops in the search state at 60 us, before the release, and the hold points start from a converged operating point. The transient hold kept as the fallback raises half1 at 99.5 us.
- Time: the later hold points start from the first one's node voltages and converge by Newton in about 0.4 s against 2 to 5 s, and gmin stepping runs with a factor of up to 1,000. The bench took 17.5 CPU minutes for its 40 runs on a loaded machine against 29.5 in CI before, with the same figures for the same samples (`signoff sim signoff/jesca.toml trim --corner tt -j 2`).

## 62 No operating point at code 63 with the drawn DAC

With the drawn DAC in the stage the dac bench found no operating point at code 63 in the slow range at tt, -10 C: dynamic and true gmin stepping and source stepping all failed, with KLU and with Sparse 1.3, while the same point converges with the DAC's schematic (a scratch deck of that point alone, `signoff sim` on a scratch configuration). Leaving out the extraction's 88 dummies did not help.

- Cause: not traced. The extraction has the same topology as the schematic with each finger on its own, and it differs only in device count and junction areas.
- Fix: the dac bench takes its four codes from one transient a range, starting from the operating point at code 0 and stepping to 31, 32 and 63 every 20 us, the method of the DAC's own dac_step bench. Each offset must move by less than 2 uV over the last 10 us of its step. At tt, 70 C the figures equal those of the operating points within 0.02 uV of the step (0.48388 and 0.48085 mV), and a run takes about 29 s against 32 to 38 s for eight operating points (`signoff sim signoff/jesca.toml dac --corner tt --samples 0 -j 2`).

## 63 CI with the drawn DAC and the reworked reference: model bench time-out and CPU

The CI run of 7046b29 (clean clone beside the shared folder, empty HOME, 8 cores) ended its stage sign-off in ERROR after 45.6 min: the model bench had not finished after 30 minutes, so model_fast and model_slow got no figure. Its fast-range transistor settle run was still running (`build/signoff/jesca/spec/model/tt/settle_fast`), while the settle_fast bench on the same stage, with the same stimulus, steps and operating-point path, took about 3 CPU minutes a corner. The run of 6fb1bcc, with the model's former 0.5 ns steps, had run the same deck for 17 CPU minutes when it was stopped. The run was stopped during the planted faults, whose model fault reruns that bench.

- Cause: not traced. The model's deck differs from the bench only in saving p2 and in including the kit's standard cells for the AND gate.
- Workaround: the model bench stops after 3 minutes, and model_fast, model_slow and the model fault stand on the pending list.
- CPU: the same run's stage benches used 164 CPU minutes before the model bench and the faults (trim 65.4, dac 31.5, stage 12.9, loop 11.0, settle_fast 9.7, settle_slow 9.3, startup 8.5, `python3 doc/cpu_table.py build/signoff`), against 120 for all of CI. Every stage bench now carries the drawn DAC's 262 MOS instances and the reference's 288 npn13G2 instances, about 1.9 times the device evaluations a point of the former stage. Fewer npn13G2 instances (Section 58 puts the 8 and 64 pair's Q1 at about 0.8 % of step sigma) and fewer dummies in the drawn DAC are the levers; neither was taken in this run.

## 64 CI run of 4a13951: not green

The CI run of 4a13951 (clean clone beside the shared folder, empty HOME, 8 cores, 34 min of wall time) exited 1. Its CPU table gives 168.3 CPU minutes for the benches (trim 64.4, dac 29.8, stage 12.3, loop 10.2, startup 8.0 and 7.3 for its fault), against 120 for all of CI.

- settle_fast at tt had not finished after 30 minutes, so settle_fast, gain and droop_fast got no figure there; in the run of 7046b29 the same run on the same stage finished in about 4 minutes. This is the hang of the model bench's fast-range settle run (Section 63), which uses the same deck, and its cause is not traced. Both settle benches also started an operating point from ngspice's transient fallback, which signoff notes.
- The dac bench gave no figure in 9 of its 40 mismatch runs: in 7 the output still moved by more than 2 uV over the last 10 us of a code step (5.4 uV at code 63 in the slow range at -10 C, sample 1, read from the run's measurements, so the drawn DAC's step has a slow tail there), and in 2 the forcing loop was off balance (Section 62's transient method).
- The trim DAC's own configuration stopped with SIGNOFF ERROR, because its output folder already held a DRC traceback (a missing extra.log of the KLayout deck) written at the start of the stage configuration's run, which now checks the drawn DAC as one of its cells.
