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
| ss_hot_low | 3.046 us at fast=0, met | 131 s | 2050b1b | `signoff sim crossings/jesca_crossings.toml startup --corner ss_hot_low -j 1` |
| ss_hot_high | 2.312 us at fast=0, met | 133 s | 2050b1b | `signoff sim crossings/jesca_crossings.toml startup --corner ss_hot_high -j 1` |
| ff_cold_low | 2.264 us at fast=0, met | 134 s | 2050b1b | `signoff sim crossings/jesca_crossings.toml startup --corner ff_cold_low -j 1` |
| ff_hot_low | 1.304 us at fast=0, met | 128 s | 2050b1b | `signoff sim crossings/jesca_crossings.toml startup --corner ff_hot_low -j 1` |
| ss_cold_bcs | 2.943 us at fast=0, met | 144 s | 2050b1b | `signoff sim crossings/jesca_crossings.toml startup --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 1.226 us at fast=0, met | 127 s | 2050b1b | `signoff sim crossings/jesca_crossings.toml startup --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 2.558 us at fast=0, met | 138 s | 2050b1b | `signoff sim crossings/jesca_crossings.toml startup --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 1.655 us at fast=0, met | 124 s | 2050b1b | `signoff sim crossings/jesca_crossings.toml startup --corner tt_hot_wcs -j 1` |

## 3 Op-amp (loop)

The figures of the loop testbench at each crossing are given below, worst over the row's conditions.

| Crossing | phase_margin (at least 55 deg) | dc_gain (at least 66 dB) | Run time | Commit | Command |
|---|---|---|---|---|---|
| ss_hot_low | 68.21 deg at beta=1.0 fast=1, met | 68.74 dB at beta=0.2 fast=1, met | 83 s | 231c969 | `signoff sim crossings/jesca_crossings.toml loop --corner ss_hot_low -j 1` |
| ss_hot_high | 66.74 deg at beta=1.0 fast=1, met | 73.81 dB at beta=0.2 fast=1, met | 97 s | 231c969 | `signoff sim crossings/jesca_crossings.toml loop --corner ss_hot_high -j 1` |
| ff_cold_low | 62.31 deg at beta=1.0 fast=1, met | 75.2 dB at beta=0.2 fast=1, met | 78 s | 231c969 | `signoff sim crossings/jesca_crossings.toml loop --corner ff_cold_low -j 1` |
| ff_hot_low | 56.03 deg at beta=1.0 fast=1, met | 66.35 dB at beta=0.2 fast=1, met | 57 s | 231c969 | `signoff sim crossings/jesca_crossings.toml loop --corner ff_hot_low -j 1` |
| ss_cold_bcs | 70.85 deg at beta=1.0 fast=1, met | 74.71 dB at beta=0.2 fast=1, met | 59 s | 231c969 | `signoff sim crossings/jesca_crossings.toml loop --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 65.95 deg at beta=1.0 fast=1, met | 73.12 dB at beta=0.2 fast=1, met | 60 s | 231c969 | `signoff sim crossings/jesca_crossings.toml loop --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 65.39 deg at beta=1.0 fast=1, met | 74.81 dB at beta=0.2 fast=1, met | 88 s | 01f6bfb | `signoff sim crossings/jesca_crossings.toml loop --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 66.4 deg at beta=1.0 fast=1, met | 73.69 dB at beta=0.2 fast=1, met | 53 s | 231c969 | `signoff sim crossings/jesca_crossings.toml loop --corner tt_hot_wcs -j 1` |

## 4 Op-amp operating point (opamp_op)

The figures of the opamp_op testbench at each crossing are given below, worst over the row's conditions.

| Crossing | opamp_sat_fast (at least 50 mV) | opamp_sat_slow (at least 50 mV) | Run time | Commit | Command |
|---|---|---|---|---|---|
| ss_hot_low | -21.5 mV, missed | -8.706 mV, missed | 72 s | 231c969 | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ss_hot_low -j 1` |
| ss_hot_high | 49.88 mV, missed | -4.174 mV, missed | 92 s | 231c969 | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ss_hot_high -j 1` |
| ff_cold_low | 71.35 mV, met | -6.321 mV, missed | 82 s | 231c969 | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ff_cold_low -j 1` |
| ff_hot_low | -44.3 mV, missed | -1.356 mV, missed | 64 s | 231c969 | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ff_hot_low -j 1` |
| ss_cold_bcs | 74.93 mV, met | -5.866 mV, missed | 41 s | 231c969 | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | -58.07 mV, missed | -1.98 mV, missed | 41 s | 231c969 | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 82.28 mV, met | -6.142 mV, missed | 87 s | 01f6bfb | `signoff sim crossings/jesca_crossings.toml opamp_op --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | -4.373 mV, missed | -4.399 mV, missed | 39 s | 231c969 | `signoff sim crossings/jesca_crossings.toml opamp_op --corner tt_hot_wcs -j 1` |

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
| ss_hot_low | 97.94 ns, met | 3.966 V/V, met | 0.6011 mV/us, missed | 257 s | 231c969 | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ss_hot_low -j 1` |
| ss_hot_high | 87.09 ns, met | 3.984 V/V, met | 0.2241 mV/us, missed | 246 s | 231c969 | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ss_hot_high -j 1` |
| ff_cold_low | 64.07 ns, met | 3.984 V/V, met | 0.3773 mV/us, missed | 740 s | 231c969 | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ff_cold_low -j 1` |
| ff_hot_low | 57.84 ns, met | 3.957 V/V, missed | 0.73 mV/us, missed | 231 s | 231c969 | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ff_hot_low -j 1` |
| ss_cold_bcs | 77.89 ns, met | 3.983 V/V, met | 0.2499 mV/us, missed | 228 s | 231c969 | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 77.82 ns, met | 3.984 V/V, met | 0.1333 mV/us, missed | 223 s | 231c969 | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 69.66 ns, met | 3.983 V/V, met | 0.326 mV/us, missed | 617 s | 84c201a | `signoff sim crossings/jesca_crossings.toml settle_fast --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 82.48 ns, met | 3.984 V/V, met | 0.1631 mV/us, missed | 227 s | 231c969 | `signoff sim crossings/jesca_crossings.toml settle_fast --corner tt_hot_wcs -j 1` |

## 9 Capacitor network and clock generator, slow range (settle_slow)

The figures of the settle_slow testbench at each crossing are given below, worst over the row's conditions.

| Crossing | settle_slow (at most 1500 ns) | droop_slow (at most 0.1 mV/us) | Run time | Commit | Command |
|---|---|---|---|---|---|
| ss_hot_low | 846.1 ns, met | 0.2996 mV/us, missed | 255 s | 231c969+changes | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ss_hot_low -j 1` |
| ss_hot_high | 831.5 ns, met | 0.2784 mV/us, missed | 251 s | 231c969+changes | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ss_hot_high -j 1` |
| ff_cold_low | 1078 ns, met | 0.3223 mV/us, missed | 217 s | 01f6bfb | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ff_cold_low -j 1` |
| ff_hot_low | 781.9 ns, met | 0.2347 mV/us, missed | 259 s | 231c969 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ff_hot_low -j 1` |
| ss_cold_bcs | 1125 ns, met | 0.37 mV/us, missed | 263 s | 231c969 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 751.7 ns, met | 0.2323 mV/us, missed | 287 s | 231c969 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 1084 ns, met | 0.3369 mV/us, missed | 481 s | ecd2997+changes | `signoff sim crossings/jesca_crossings.toml settle_slow --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 865.2 ns, met | 0.2793 mV/us, missed | 278 s | 231c969 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner tt_hot_wcs -j 1` |

The runs above add up to 134 min of run time.

## 10 Design state

The tables above hold the last run of each testbench at each crossing, with
the commit it ran on. The runs of the reworked op-amp (M4 at L 0.25 um, Cc
29 um) and of the stabilised DAC reference are those of commit 06b7a25 and
later. A line with an older commit is one whose testbench and cells did not
change since, or it is named as such in Section 11. A commit marked
"+changes" is one whose run was made while crossing or testbench files stood
edited and uncommitted, with no cell changed.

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

### 11.2 Op-amp at 1.08 V and 70 C, fast range (mended; gain at ff_hot_low listed)

On the design of cf33121 the loop testbench gave 61.7 dB of DC gain at
ss_hot_low and 59.6 dB with 47.9 degrees of phase margin (beta 1) at
ff_hot_low, against 66 dB and 55 degrees, because the current-buffer cascodes
M4a and M4b ran in triode (Vds 91 mV against a Vdsat of 158 mV at ss_hot_low).
The op-amp was reworked for it (M4 at L 0.25 um, M5 and M7 1.5 times wider,
Cc 29 um, Design failures, Section 28). The loop now meets both rows at every
crossing, with the least room at ff_hot_low (66.35 dB and 56.0 degrees).

The stage gain of the settle_fast testbench at ff_hot_low is 3.957 against
3.96, while the small-signal loop gain there is met. The gain is the slope
between two samples 0.1 V apart at the input, so the op-amp works at two
output levels 0.4 V apart, where the operating point of the loop testbench
does not reach. Which device limits the gain at those levels was not traced.
This is a listed miss. At ss_hot_low the gain is met (3.966).

The saturation margins of the opamp_op lines explain the loop figures and are
not crossing cases of their own. They are missed at the sign-off corners too
(rows opamp_sat_fast and opamp_sat_slow, on the pending list).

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

The droop exceeds 0.1 mV/us at every crossing in both ranges, from 0.13 to
0.73 mV/us in the fast range and from 0.23 to 0.37 mV/us in the slow range.
It is not a case of the crossings alone, since the droop rows of the sign-off
configuration are missed at tt too. Over the last half of each amplify phase
the output moves as a straight ramp. The output step kicks the filtered gate
of the op-amp's output sink (vbn8), whose recovery through the filter moves o1
and x for microseconds (Design failures, Section 27). Settling time is met at
every crossing.

## 12 Open items

The misses of Section 11 are listed below as keys of the project's own, for the
pending list. They gate nothing in CI, since the crossings are run by hand.

| Key | Best figure | Reason |
|---|---|---|
| crossings_gain_ff_hot_low | 3.957 | stage gain 0.1 % short at 1.08 V, 70 C, fast range; the limiting device at the two output levels was not traced |
| crossings_dac_ss_cold_bcs | no figure | the operating point of the dac and dacref testbenches misses the forcing loop's running state; dacref_start reads 15.60 mV there |
| crossings_droop | 0.13 to 0.73 mV/us (fast), 0.23 to 0.37 mV/us (slow) | kick of the output sink's filtered gate; also missed at tt in sign-off |
