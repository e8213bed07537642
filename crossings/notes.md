## 10 Design state

Every run above simulated the cells, the op-amp layout and the stage netlist of
commit cf33121, the merged main with the reworked op-amp and the new DAC
reference. Later commits named in the tables changed only the startup
testbench, bench/measure.py, the new dacref_start testbench and the crossings
files. A commit marked "+changes" is one whose run was made while those files
stood edited and uncommitted, with no cell changed. The bias cell's DAC
reference is being reworked at the same time on another branch, so the DAC
figures are those of cf33121.

## 11 Failing cases

### 11.1 Start-up at 1.08 V and -10 C (mended, own row)

With the startup testbench of cf33121, two crossings gave no start-up figure.
The bench read 10 us, the end of its record, at ff_cold_low in both ranges and
at tt_cold_bcs in the fast range, because its target core current was 0.24 nA
and 0.37 nA. The target came from an operating point with the start-up device
opened by alter. At these crossings neither gmin nor source stepping
converged, and the transient fallback of ngspice settled on the zero state of
the core. The transients of the same runs started the core to 2.25 uA
(ff_cold_low) and 2.18 uA (tt_cold_bcs), with the start-up branch under 0.5 %
of it. This is the failure of finding D7 of the first-cut review. On cf33121
it no longer aborts with "timestep too small", but it still gives no figure.

The table below gives those runs, made with the bench of cf33121.

| Crossing | startup (at most 5 us) | Target core current | Commit | Command |
|---|---|---|---|---|
| ff_cold_low | 10 us at fast=0 and fast=1, missed | 0.24 nA and 0.27 nA | cf33121 | `signoff sim crossings/jesca_crossings.toml startup --corner ff_cold_low -j 2` |
| tt_cold_bcs | 10 us at fast=1, missed | 2.175 uA and 0.37 nA | cf33121 | `signoff sim crossings/jesca_crossings.toml startup --corner tt_cold_bcs -j 2` |

The bench was mended, not the circuit. The target is now taken from a
transient in which the full supply is applied at once, a bench switch ties the
start-up device's gate to vss after 5 us, and the core current is read at
15 us. The start-up device then carries 6 fA at ff_cold_low, and the core moves
by less than 0.25 % between 10 and 15 us at every crossing. Where the old
operating point did converge, the two targets agree within 0.05 % (for example
2.2318 and 2.2313 uA at ss_hot_low, fast=0). bench/measure.py refuses a target
below 0.5 uA, so a core left at its zero state gives no figure rather than a
time. All eight crossings now give a figure, the worst being 3.03 us at
ss_hot_low (Section 2).

The planted fault that opens the start-up device's drain (the fault patch
startup_open) was run on a copy of commit 8c90353 with the patch applied
(`signoff sim signoff/jesca.toml startup --corner tt -j 1`). The core left its
zero state without the start-up device and met the row, in 3.15 us with the
mended bench (2.17 us at fast=1) and in 4.13 us with the bench of cf33121
(fast=0, the only range run). That fault is therefore not caught at tt by
either bench. Removing the 100 pS node shunt from the mended bench did not
change this (3.19 us at fast=0), and the path by which the core leaves zero
was not traced. A core that starts within 5 us meets the row, so the bench
can't fail it without a different fault. It was replaced by the fault
startup_gate_vdd (the start-up device's gate on vdd, so the branch never turns
off), which fails the row at every corner (Design failures, Section 26).

The case is kept as the row startup_cold_low of the sign-off configuration.
It runs the startup testbench at 1.08 V and -10 C in both ranges at the
corners tt and ff_hot, through `at`. At ff_hot that is exactly the crossing
ff_cold_low. At tt it is tt_cold_bcs with typical passives, because the
sign-off corners carry no bcs resistors at tt. At tt the row reads 2.57 us
(fast=0) and 2.40 us (fast=1), and the startup row 2.27 us (`signoff sim
signoff/jesca.toml startup --corner tt -j 1`, commit 9ade360). At ff_hot it
reads 2.25 us, the figure of the crossing ff_cold_low, and the startup row
1.17 us (`signoff sim signoff/jesca.toml startup --corner ff_hot -j 2`,
commit 49398c2). The row adds
four runs of the startup testbench, about 2 to 3 min of CI with two in
parallel.

### 11.2 Op-amp at 1.08 V and 70 C, fast range (listed miss)

The loop testbench gives 61.7 dB of DC gain at ss_hot_low and 59.6 dB with
47.9 degrees of phase margin (beta 1) at ff_hot_low, against 66 dB and
55 degrees. The opamp_op runs at the same crossings show the current-buffer
cascodes M4a and M4b in triode. M4b has a Vds of 91 mV against a Vdsat of
158 mV at ss_hot_low, and 93 mV against 169 mV at ff_hot_low (device table of
the opamp_op run of Section 4). At 1.08 V and 70 C the four stacked devices of
the first stage do not fit below o1, so the first-stage gain falls from about
45 dB to 31 to 33 dB, as the op-amp sizing note (Section 6) found for the
schematic. A mend needs the op-amp's stack or the bias cell's vcn and vcp,
which this work does not change, so the case is a listed miss.

The settle_fast gain at the same crossings (3.908 at ss_hot_low and 3.894 at
ff_hot_low, against 3.96) follows from that loss of loop gain and is part of
the same miss.

The saturation margins of Section 4 explain the loop figures and are not
crossing cases of their own. The slow-range margin is missed by 11 to 18 mV at
the PMOS mirror M5a at every crossing, as at the sign-off corners (op-amp
sizing note, Section 3). In the fast range, M6a has 11 mV too little at
ff_hot_wcs and the margin is 45 to 49 mV at tt_hot_wcs and ss_cold_bcs, while
the loop figures there are met.

### 11.3 DAC reference and trim DAC (mended, own row; one listed miss)

On the design of cf33121 the fast-range window fell to 7.72 mV at ff_cold_low
and to 8.50 mV at tt_cold_bcs, with steps of 0.359 and 0.267 mV, and after a
start from zero the reference's forcing loop stayed near a low-current state
at seven of the eight crossings (dV 0.03 to 1.4 mV after 40 us). The loop
oscillated, so its operating points were snapshots of the swing (Design
failures, Section 22). With the loop stabilised, the dac, dacref and
dacref_start lines of Sections 5 to 7 were run again on the present design.
Every DAC figure is met at seven crossings, and dV after a start from zero
lies between 15.37 and 15.78 mV at all eight. The start from zero is kept as
the row dac_flat_start of the sign-off configuration, at every corner, read
90 us after the start, before the trim logic ends its bias wait.

At ss_cold_bcs the dac and dacref benches give no figure. Their operating
point does not find the forcing loop's running state and the balance check
ends the run, while the transient start of dacref_start reaches 15.60 mV
there. This is a listed miss of the operating-point benches, not of the
circuit.

### 11.4 Droop on the ADC capacitor (listed miss)

The droop exceeds 0.1 mV/us at every crossing in both ranges, from 0.31 to
2.05 mV/us in the fast range and from 0.21 to 0.29 mV/us in the slow range.
It is not a case of the crossings alone. At the sign-off corner tt the fast
range reads 0.777 mV/us (`signoff sim signoff/jesca.toml settle_fast --corner
tt -j 1`, commit 9ade360, cells of cf33121), so the droop_fast row of the
sign-off configuration is missed there too. Over the last half of each
amplify phase the output moves as a straight ramp, not as the end of a
settling tail. In the fast range the ramp grows as the loop's DC gain falls,
to 1.9 and 2.1 mV/us at ss_hot_low and ff_hot_low with 60 to 62 dB, and in
the slow range, where the gain is above 80 dB, it stays near 0.25 mV/us. The
source of the ramp was not traced. Settling time and gain are met at every
crossing except the gain at ss_hot_low and ff_hot_low (Section 11.2).

## 12 Open items

The misses of Section 11 are listed below as keys of the project's own, for the
pending list. They gate nothing in CI, since the crossings are run by hand.

| Key | Best figure | Reason |
|---|---|---|
| crossings_loop_ss_hot_low | 61.7 dB | first-stage cascode M4b in triode at 1.08 V, 70 C, fast range |
| crossings_loop_ff_hot_low | 59.6 dB, 47.9 deg | first-stage cascode M4b in triode at 1.08 V, 70 C, fast range |
| crossings_dac_ff_cold_low | 7.72 mV, 0.359 mV | DAC reference at a low-current state, dV 6.97 mV |
| crossings_dac_tt_cold_bcs | 8.50 mV, 0.267 mV | DAC reference at a low-current state, dV 1.32 mV |
| crossings_dacref_start | 14.0 mV at ff_hot_wcs, 0.03 to 1.4 mV elsewhere | forcing loop of the DAC reference not started 40 us after a start from zero, also at tt (1.12 mV) |
| crossings_dac_ss_hot_low | 14.95 mV | step 0.471 mV with a mid-code offset of 0.10 mV |
| crossings_dacref_tt_hot_wcs | 15.08 mV | dV 18 uV below the flat-voltage row |
| crossings_droop | 0.31 mV/us (fast), 0.21 mV/us (slow) | linear ramp in the amplify phase; also 0.777 mV/us at tt in sign-off |
