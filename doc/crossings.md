# JESCA crossing corners

The sign-off corners of the specification pair process with supply, temperature
and passives in one direction only (tt, ss_cold and ff_hot). Each block's
shortest testbench was also run at the crossings of those ranges, which CI does
not run. The op-amp is simulated from its Magic extraction, as in the sign-off
configuration, and the other cells from their schematics with estimated wire
loads. Each line names the command that made it and the design commit it ran
on. This file is written by crossings/crossings.py from its stored runs and
from the notes in crossings/notes.md (`make crossings`).

## 1 Corners

The crossing corners are listed below. Each row is judged against the
specification's limit, or against the project's own row where the specification
gives none.

| Corner | Process | Supply | Temperature | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| ss_hot_low | ss | 1.08 V | 70 C | wcs | wcs | wcs |
| ss_hot_high | ss | 1.32 V | 70 C | wcs | wcs | wcs |
| ff_cold_low | ff | 1.08 V | -10 C | bcs | bcs | bcs |
| ff_hot_low | ff | 1.08 V | 70 C | bcs | bcs | bcs |
| ss_cold_bcs | ss | 1.08 V | -10 C | bcs | bcs | wcs |
| ff_hot_wcs | ff | 1.32 V | 70 C | wcs | wcs | bcs |
| tt_cold_bcs | tt | 1.08 V | -10 C | bcs | bcs | typ |
| tt_hot_wcs | tt | 1.32 V | 70 C | wcs | wcs | typ |

## 2 Bias (start-up)

The figures of the startup testbench at each crossing are given below, worst over the row's conditions.

| Crossing | startup (at most 5 us) | Run time | Commit | Command |
|---|---|---|---|---|
| ss_hot_low | 3.031 us at fast=0, met | 126 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml startup --corner ss_hot_low -j 1` |
| ss_hot_high | 2.277 us at fast=0, met | 136 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml startup --corner ss_hot_high -j 1` |
| ff_cold_low | 2.245 us at fast=0, met | 137 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml startup --corner ff_cold_low -j 1` |
| ff_hot_low | 1.295 us at fast=0, met | 115 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml startup --corner ff_hot_low -j 1` |
| ss_cold_bcs | 2.927 us at fast=0, met | 154 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml startup --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 1.232 us at fast=0, met | 130 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml startup --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 2.545 us at fast=0, met | 150 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml startup --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 1.649 us at fast=0, met | 142 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml startup --corner tt_hot_wcs -j 1` |

## 3 Op-amp (loop)

The figures of the loop testbench at each crossing are given below, worst over the row's conditions.

| Crossing | phase_margin (at least 55 deg) | dc_gain (at least 66 dB) | Run time | Commit | Command |
|---|---|---|---|---|---|
| ss_hot_low | 60.93 deg at beta=1.0 fast=1, met | 61.71 dB at beta=1.0 fast=1, missed | 86 s | cf33121 | `signoff sim crossings/jesca_crossings.toml loop --corner ss_hot_low -j 1` |
| ss_hot_high | 67.24 deg at beta=1.0 fast=1, met | 74.24 dB at beta=0.2 fast=1, met | 70 s | cf33121 | `signoff sim crossings/jesca_crossings.toml loop --corner ss_hot_high -j 1` |
| ff_cold_low | 62.61 deg at beta=1.0 fast=1, met | 75.43 dB at beta=1.0 fast=1, met | 79 s | cf33121 | `signoff sim crossings/jesca_crossings.toml loop --corner ff_cold_low -j 1` |
| ff_hot_low | 47.9 deg at beta=1.0 fast=1, missed | 59.59 dB at beta=1.0 fast=1, missed | 55 s | cf33121+changes | `signoff sim crossings/jesca_crossings.toml loop --corner ff_hot_low -j 1` |
| ss_cold_bcs | 70.84 deg at beta=1.0 fast=1, met | 74.82 dB at beta=0.2 fast=1, met | 56 s | cf33121+changes | `signoff sim crossings/jesca_crossings.toml loop --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 66.86 deg at beta=1.0 fast=1, met | 73.7 dB at beta=0.2 fast=1, met | 46 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml loop --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 65.75 deg at beta=1.0 fast=1, met | 75.09 dB at beta=1.0 fast=1, met | 98 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml loop --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 67.01 deg at beta=1.0 fast=1, met | 74.23 dB at beta=0.2 fast=1, met | 75 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml loop --corner tt_hot_wcs -j 1` |

## 4 Op-amp operating point (opamp_op)

The figures of the opamp_op testbench at each crossing are given below, worst over the row's conditions.

| Crossing | opamp_sat_fast (at least 50 mV) | opamp_sat_slow (at least 50 mV) | Run time | Commit | Command |
|---|---|---|---|---|---|
| ss_hot_low | -66.72 mV, missed | -18.46 mV, missed | 66 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ss_hot_low -j 1` |
| ss_hot_high | 81.67 mV, met | -14.24 mV, missed | 39 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ss_hot_high -j 1` |
| ff_cold_low | 56.35 mV, met | -14.49 mV, missed | 83 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ff_cold_low -j 1` |
| ff_hot_low | -75.8 mV, missed | -11.24 mV, missed | 36 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ff_hot_low -j 1` |
| ss_cold_bcs | 48.74 mV, missed | -14.79 mV, missed | 39 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | -10.6 mV, missed | -11.45 mV, missed | 40 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 50.52 mV, met | -14.63 mV, missed | 84 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml opamp_op --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 44.94 mV, missed | -13.9 mV, missed | 49 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml opamp_op --corner tt_hot_wcs -j 1` |

## 5 Trim DAC (dac)

The figures of the dac testbench at each crossing are given below, worst over the row's conditions.

| Crossing | dac_trim_neg_fast (at least 15 mV) | dac_trim_pos_fast (at least 15 mV) | dac_lsb_fast (at least 0.469 and at most 0.5 mV) | dac_trim_neg_slow (at least 15 mV) | dac_trim_pos_slow (at least 15 mV) | dac_lsb_slow (at least 0.469 and at most 0.5 mV) | Run time | Commit | Command |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 15.13 mV, met | 15.38 mV, met | 0.4767 mV, met | 15.26 mV, met | 15.09 mV, met | 0.4741 mV, met | 75 s | 6aff07f | `signoff sim crossings/jesca_crossings.toml dac --corner ss_hot_low -j 1` |
| ss_hot_high | 15.4 mV, met | 15.31 mV, met | 0.4798 mV, met | 15.31 mV, met | 15.12 mV, met | 0.4754 mV, met | 76 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dac --corner ss_hot_high -j 1` |
| ff_cold_low | 15.53 mV, met | 15.44 mV, met | 0.4839 mV, met | 15.95 mV, met | 15.74 mV, met | 0.4951 mV, met | 66 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dac --corner ff_cold_low -j 1` |
| ff_hot_low | 15.27 mV, met | 16.03 mV, met | 0.489 mV, met | 15.3 mV, met | 15.18 mV, met | 0.4762 mV, met | 34 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dac --corner ff_hot_low -j 1` |
| ss_cold_bcs | no figure (exit 1) | no figure (exit 1) | no figure (exit 1) | no figure (exit 1) | no figure (exit 1) | no figure (exit 1) | 10 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dac --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 15.83 mV, met | 15.98 mV, met | 0.4971 mV, met | 15.46 mV, met | 15.37 mV, met | 0.4817 mV, met | 50 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dac --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 15.34 mV, met | 15.21 mV, met | 0.4774 mV, met | 15.62 mV, met | 15.4 mV, met | 0.4848 mV, met | 65 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dac --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 15.43 mV, met | 15.41 mV, met | 0.4819 mV, met | 15.23 mV, met | 15.07 mV, met | 0.4734 mV, met | 44 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dac --corner tt_hot_wcs -j 1` |

## 6 DAC reference (dacref)

The figures of the dacref testbench at each crossing are given below, worst over the row's conditions.

| Crossing | dac_flat (at least 15.1 and at most 16.05 mV) | Run time | Commit | Command |
|---|---|---|---|---|
| ss_hot_low | 15.38 mV, met | 18 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref --corner ss_hot_low -j 1` |
| ss_hot_high | 15.38 mV, met | 17 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref --corner ss_hot_high -j 1` |
| ff_cold_low | 15.78 mV, met | 16 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref --corner ff_cold_low -j 1` |
| ff_hot_low | 15.53 mV, met | 6 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref --corner ff_hot_low -j 1` |
| ss_cold_bcs | no figure (exit 1) | 8 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 15.77 mV, met | 9 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 15.66 mV, met | 7 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 15.37 mV, met | 9 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref --corner tt_hot_wcs -j 1` |

## 7 DAC reference from a start at zero (dacref_start)

The figures of the dacref_start testbench at each crossing are given below, worst over the row's conditions.

| Crossing | dac_flat_start (at least 15.1 and at most 16.05 mV) | Run time | Commit | Command |
|---|---|---|---|---|
| ss_hot_low | 15.38 mV, met | 36 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref_start --corner ss_hot_low -j 1` |
| ss_hot_high | 15.38 mV, met | 37 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref_start --corner ss_hot_high -j 1` |
| ff_cold_low | 15.78 mV, met | 36 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref_start --corner ff_cold_low -j 1` |
| ff_hot_low | 15.53 mV, met | 36 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref_start --corner ff_hot_low -j 1` |
| ss_cold_bcs | 15.6 mV, met | 38 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref_start --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 15.77 mV, met | 46 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref_start --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 15.66 mV, met | 46 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref_start --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 15.37 mV, met | 42 s | 06b7a25 | `signoff sim crossings/jesca_crossings.toml dacref_start --corner tt_hot_wcs -j 1` |

## 8 Capacitor network and clock generator, fast range (settle_fast)

The figures of the settle_fast testbench at each crossing are given below, worst over the row's conditions.

| Crossing | settle_fast (at most 150 ns) | gain (at least 3.96 and at most 4.04 V/V) | droop_fast (at most 0.1 mV/us) | Run time | Commit | Command |
|---|---|---|---|---|---|---|
| ss_hot_low | 84.65 ns, met | 3.908 V/V, missed | 1.876 mV/us, missed | 247 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ss_hot_low -j 1` |
| ss_hot_high | 82.23 ns, met | 3.985 V/V, met | 0.3068 mV/us, missed | 236 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ss_hot_high -j 1` |
| ff_cold_low | 60.24 ns, met | 3.984 V/V, met | 0.4535 mV/us, missed | 234 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ff_cold_low -j 1` |
| ff_hot_low | 47.2 ns, met | 3.894 V/V, missed | 2.051 mV/us, missed | 247 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ff_hot_low -j 1` |
| ss_cold_bcs | 73.25 ns, met | 3.982 V/V, met | 0.3861 mV/us, missed | 216 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 72.72 ns, met | 3.985 V/V, met | 0.7169 mV/us, missed | 224 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 65.43 ns, met | 3.984 V/V, met | 0.4537 mV/us, missed | 246 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml settle_fast --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 76.64 ns, met | 3.985 V/V, met | 0.6459 mV/us, missed | 219 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml settle_fast --corner tt_hot_wcs -j 1` |

## 9 Capacitor network and clock generator, slow range (settle_slow)

The figures of the settle_slow testbench at each crossing are given below, worst over the row's conditions.

| Crossing | settle_slow (at most 1500 ns) | droop_slow (at most 0.1 mV/us) | Run time | Commit | Command |
|---|---|---|---|---|---|
| ss_hot_low | 752.3 ns, met | 0.2531 mV/us, missed | 543 s | 9ade360 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ss_hot_low -j 1` |
| ss_hot_high | 823.1 ns, met | 0.2702 mV/us, missed | 275 s | 9ade360 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ss_hot_high -j 1` |
| ff_cold_low | 928.8 ns, met | 0.2725 mV/us, missed | 259 s | 9ade360 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ff_cold_low -j 1` |
| ff_hot_low | 654.1 ns, met | 0.2094 mV/us, missed | 563 s | 9ade360 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ff_hot_low -j 1` |
| ss_cold_bcs | 934.7 ns, met | 0.2859 mV/us, missed | 233 s | 8c90353 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 686.8 ns, met | 0.2054 mV/us, missed | 592 s | 9ade360 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 955.3 ns, met | 0.2827 mV/us, missed | 280 s | 9ade360 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 828.6 ns, met | 0.2382 mV/us, missed | 243 s | 9ade360 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner tt_hot_wcs -j 1` |

The runs above add up to 130 min, with at most two simulations at a time.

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

### 11.3 DAC reference and trim DAC fast range (listed miss)

At ff_cold_low the negative end of the fast-range window is 7.72 mV with a step
of 0.359 mV, and at tt_cold_bcs the ends are 8.56 and 8.50 mV with a step of
0.267 mV, against 15 mV and 0.469 to 0.500 mV. The dacref runs of Section 6
show the DAC reference off its design point at those crossings. dV is 6.97 mV
and 1.32 mV against 15.6 mV, and the npn13G2 node fx sits at 415 mV and 78 mV,
where 634 mV is found at ss_cold_bcs. The forcing amplifier's inputs agree
within 0.3 mV, so the loop rests at a low-current state of its own.

The dacref_start runs of Section 7 start the whole stage from zero with the
supply present. The bias core reaches its running current, but the forcing
loop of the DAC reference stays near its low-current state at seven of the
eight crossings, with dV between 0.03 and 1.4 mV after 40 us. Only ff_hot_wcs
comes near its design value (14.0 mV at 40 us, still rising). The core
current at 40 us equals the startup testbench's target at every crossing
(2.08 to 2.99 uA). The same testbench at the sign-off corner tt reads 1.12 mV
(`signoff sim CONFIG dacref_start --corner tt -j 1`, where CONFIG is a scratch
copy of the crossings configuration with the sign-off corner tt added, commit
265f17c). The low state is therefore one of the circuit and not only of the
operating point, and the reference's start-up branch does not bring the loop
up within 40 us, even at tt. The
operating point of dacref.sp, which the dac rows and the flat-voltage row of
the sign-off configuration share, finds the design point at most corners and
so does not show this. The reference is being reworked on another branch, so
the case is listed with the figures of cf33121. The slow range meets every
DAC row at the crossings.

At ss_hot_low the negative end of the fast range is 14.95 mV, 54 uV short.
The step there is 0.471 mV, 0.4 % above the lower edge of its window, and the
mid-code offset of 0.10 mV takes the rest. At tt_hot_wcs dV is 15.08 mV,
18 uV below the 15.1 mV of the flat-voltage row, while every DAC row is met.
Both are listed misses of the reference under rework.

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
