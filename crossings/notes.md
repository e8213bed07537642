## 10 Design state

The tables above hold the last run of each testbench at each crossing, with
the commit it ran on. Every line is a run of the lean op-amp (single output
sink on its triode row, diode gate line, replica cascode legs, Cc of 1.46 pF)
with the start-up detector of the bias core and the dac window measured from
its zero, commit f43b34c or later. The crossings fs_hot_low, fs_cold_low,
sf_cold_high and sf_hot_low take the kit's skewed process corners, and
ff_cold_high_wcs and ss_cold_high_bcs the fast and slow processes at the
opposite supply and passive extremes. A commit marked "+changes" is one whose
run was made while crossing or testbench files stood edited and uncommitted,
with no cell changed.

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

### 11.2 Op-amp at the hot, low-supply crossings (one listed miss)

The lean op-amp meets the loop's rows at every crossing but one, with the
least phase margin at ff_hot_low (61.5 degrees) and the least DC gain there
(67.2 dB) among the met lines. At fs_hot_low, NMOS fast and PMOS slow at
1.08 V and 70 C, the DC gain is 63.9 dB against 66 dB in the fast range,
because the first stage gives only 38.5 dB with the cascodes near triode.
A wider second stage (M7 at W 24 um) mended it (66.6 dB) but cut the phase
margin at ff_hot to 55.9 degrees, so M7 stays at W 21 um and the case is a
listed miss (Design failures, Section 48). The stage gain there is 3.980, and
the stage gain of the former design at ff_hot_low (3.957) is now 3.989.

The saturation margins of the opamp_op lines are missed at the hot crossings
as at ff_hot (rows opamp_sat_fast and opamp_sat_slow, on the pending list,
Design failures, Section 47).

### 11.3 DAC reference and trim DAC (listed misses)

The dac lines are those of the present reference, which is reworked with the
trim. With the window measured from its zero, every figure is met at nine of
the fourteen crossings. The misses are the step at the skewed corners and at
the fast cold corner: 0.4684 mV (fast) and 14.98 to 15.00 mV at the window's
ends at sf_hot_low, 0.4658 mV (slow) and 14.90 to 14.92 mV at fs_hot_low,
0.5002 mV (slow) at sf_cold_high and 0.5072 mV (slow) at ff_cold_high_wcs,
where dV reads 16.10 mV against 16.05 mV in the dacref and dacref_start lines.

At ss_cold_bcs the dac, dacref and dacref_loop benches give no figure. Gmin
stepping lands on the forcing loop's running state (dV 15.596 mV), but fx sits
2.12 mV above fy, outside the benches' 2 mV balance check: the forcing pair
has only 49 to 61 mV across drain and source there and the loop gives 28 to
32 dB (Design failures, Section 43). dacref_start reaches its design value
there from zero.

### 11.4 Droop on the ADC capacitor (mended)

With the filtered sink gate the droop exceeded 0.1 mV/us at every crossing.
With the lean op-amp it is met at every crossing in both ranges, at most
0.081 mV/us (slow range, ff_hot_low). A droop near zero is printed as it
stands (as_printed in both configurations), so the slow-range lines under
0.01 mV/us give a figure.

## 12 Open items

The misses of Section 11 are listed below as keys of the project's own, for
the pending list. They gate nothing in CI, since the crossings are run by
hand.

| Key | Best figure | Reason |
|---|---|---|
| crossings_gain_fs_hot_low | 63.9 dB | first stage near triode at fs, 1.08 V, 70 C, fast range; a wider M7 costs the phase margin at ff_hot |
| crossings_opamp_sat | -88.3 to 44.5 mV | the saturation rows are missed at the hot crossings as at ff_hot |
| crossings_dac_skew | 0.4658 to 0.5072 mV | the DAC step at sf_hot_low, fs_hot_low, sf_cold_high and ff_cold_high_wcs, with the present reference |
| crossings_dac_ss_cold_bcs | no figure | the forcing loop holds fx 2.12 mV off fy at ss_cold_bcs |
