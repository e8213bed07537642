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
