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
| fs_hot_low | fs | 1.08 V | 70 C | bcs | bcs | bcs |
| fs_cold_low | fs | 1.08 V | -10 C | wcs | wcs | wcs |
| sf_cold_high | sf | 1.32 V | -10 C | wcs | wcs | wcs |
| sf_hot_low | sf | 1.08 V | 70 C | bcs | bcs | bcs |
| ff_cold_high_wcs | ff | 1.32 V | -10 C | wcs | wcs | wcs |
| ss_cold_high_bcs | ss | 1.32 V | -10 C | bcs | bcs | bcs |

## 2 Bias (start-up)

The figures of the startup testbench at each crossing are given below, worst over the row's conditions.

| Crossing | startup (at most 5 us) | Run time | Commit | Command |
|---|---|---|---|---|
| ss_hot_low | 1.19 us at fast=0, met | 124 s | f43b34c | `signoff sim crossings/jesca_crossings.toml startup --corner ss_hot_low -j 1` |
| ss_hot_high | 1.242 us at fast=1, met | 108 s | f43b34c | `signoff sim crossings/jesca_crossings.toml startup --corner ss_hot_high -j 1` |
| ff_cold_low | 2.024 us at fast=1, met | 96 s | f43b34c | `signoff sim crossings/jesca_crossings.toml startup --corner ff_cold_low -j 1` |
| ff_hot_low | 0.9881 us at fast=1, met | 93 s | f43b34c | `signoff sim crossings/jesca_crossings.toml startup --corner ff_hot_low -j 1` |
| ss_cold_bcs | 1.444 us at fast=0, met | 108 s | f43b34c | `signoff sim crossings/jesca_crossings.toml startup --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 1.426 us at fast=0, met | 82 s | f43b34c | `signoff sim crossings/jesca_crossings.toml startup --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 1.148 us at fast=0, met | 98 s | f43b34c | `signoff sim crossings/jesca_crossings.toml startup --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 1.36 us at fast=0, met | 115 s | f43b34c | `signoff sim crossings/jesca_crossings.toml startup --corner tt_hot_wcs -j 1` |
| fs_hot_low | 0.9794 us at fast=0, met | 112 s | f43b34c | `signoff sim crossings/jesca_crossings.toml startup --corner fs_hot_low -j 1` |
| fs_cold_low | 1.32 us at fast=0, met | 101 s | f43b34c | `signoff sim crossings/jesca_crossings.toml startup --corner fs_cold_low -j 1` |
| sf_cold_high | 1.719 us at fast=1, met | 109 s | f43b34c | `signoff sim crossings/jesca_crossings.toml startup --corner sf_cold_high -j 1` |
| sf_hot_low | 0.8893 us at fast=0, met | 93 s | f43b34c | `signoff sim crossings/jesca_crossings.toml startup --corner sf_hot_low -j 1` |
| ff_cold_high_wcs | 1.523 us at fast=1, met | 92 s | f43b34c | `signoff sim crossings/jesca_crossings.toml startup --corner ff_cold_high_wcs -j 1` |
| ss_cold_high_bcs | 1.992 us at fast=1, met | 104 s | f43b34c | `signoff sim crossings/jesca_crossings.toml startup --corner ss_cold_high_bcs -j 1` |

## 3 Op-amp (loop)

The figures of the loop testbench at each crossing are given below, worst over the row's conditions.

| Crossing | phase_margin (at least 55 deg) | dc_gain (at least 66 dB) | Run time | Commit | Command |
|---|---|---|---|---|---|
| ss_hot_low | 71.48 deg at beta=1.0 fast=1, met | 71.63 dB at beta=1.0 fast=1, met | 88 s | f43b34c | `signoff sim crossings/jesca_crossings.toml loop --corner ss_hot_low -j 1` |
| ss_hot_high | 70.36 deg at beta=1.0 fast=1, met | 73.97 dB at beta=1.0 fast=1, met | 80 s | f43b34c | `signoff sim crossings/jesca_crossings.toml loop --corner ss_hot_high -j 1` |
| ff_cold_low | 64.45 deg at beta=1.0 fast=1, met | 76.64 dB at beta=0.2 fast=1, met | 59 s | f43b34c | `signoff sim crossings/jesca_crossings.toml loop --corner ff_cold_low -j 1` |
| ff_hot_low | 61.53 deg at beta=1.0 fast=1, met | 67.18 dB at beta=0.2 fast=1, met | 54 s | f43b34c | `signoff sim crossings/jesca_crossings.toml loop --corner ff_hot_low -j 1` |
| ss_cold_bcs | 73.02 deg at beta=1.0 fast=1, met | 78.2 dB at beta=1.0 fast=1, met | 68 s | f43b34c | `signoff sim crossings/jesca_crossings.toml loop --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 69.45 deg at beta=1.0 fast=1, met | 71.62 dB at beta=0.2 fast=1, met | 63 s | f43b34c | `signoff sim crossings/jesca_crossings.toml loop --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 67 deg at beta=1.0 fast=1, met | 77.39 dB at beta=0.2 fast=1, met | 69 s | f43b34c | `signoff sim crossings/jesca_crossings.toml loop --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 70.12 deg at beta=1.0 fast=1, met | 72.9 dB at beta=0.2 fast=1, met | 64 s | f43b34c | `signoff sim crossings/jesca_crossings.toml loop --corner tt_hot_wcs -j 1` |
| fs_hot_low | 62.2 deg at beta=1.0 fast=1, met | 63.86 dB at beta=0.2 fast=1, missed | 83 s | f43b34c | `signoff sim crossings/jesca_crossings.toml loop --corner fs_hot_low -j 1` |
| fs_cold_low | 73.1 deg at beta=1.0 fast=1, met | 78.62 dB at beta=1.0 fast=1, met | 87 s | f43b34c | `signoff sim crossings/jesca_crossings.toml loop --corner fs_cold_low -j 1` |
| sf_cold_high | 71.28 deg at beta=1.0 fast=1, met | 82.52 dB at beta=0.2 fast=1, met | 80 s | f43b34c | `signoff sim crossings/jesca_crossings.toml loop --corner sf_cold_high -j 1` |
| sf_hot_low | 62.09 deg at beta=1.0 fast=1, met | 68.41 dB at beta=0.2 fast=1, met | 56 s | f43b34c | `signoff sim crossings/jesca_crossings.toml loop --corner sf_hot_low -j 1` |
| ff_cold_high_wcs | 71.44 deg at beta=1.0 fast=1, met | 81.1 dB at beta=0.2 fast=1, met | 70 s | f43b34c | `signoff sim crossings/jesca_crossings.toml loop --corner ff_cold_high_wcs -j 1` |
| ss_cold_high_bcs | 66.28 deg at beta=1.0 fast=1, met | 80.83 dB at beta=1.0 fast=1, met | 63 s | f43b34c | `signoff sim crossings/jesca_crossings.toml loop --corner ss_cold_high_bcs -j 1` |

## 4 Op-amp operating point (opamp_op)

The figures of the opamp_op testbench at each crossing are given below, worst over the row's conditions.

| Crossing | opamp_sat_fast (at least 50 mV) | opamp_sat_slow (at least 50 mV) | Run time | Commit | Command |
|---|---|---|---|---|---|
| ss_hot_low | -23.79 mV, missed | 56.19 mV, met | 82 s | f43b34c | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ss_hot_low -j 1` |
| ss_hot_high | 39.68 mV, missed | 55.86 mV, met | 66 s | f43b34c | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ss_hot_high -j 1` |
| ff_cold_low | 79.55 mV, met | 76.85 mV, met | 54 s | f43b34c | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ff_cold_low -j 1` |
| ff_hot_low | -31.34 mV, missed | -22.45 mV, missed | 43 s | f43b34c | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ff_hot_low -j 1` |
| ss_cold_bcs | 64.56 mV, met | 62.44 mV, met | 66 s | f43b34c | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | -18.02 mV, missed | -26.92 mV, missed | 48 s | f43b34c | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 72.48 mV, met | 70.15 mV, met | 54 s | f43b34c | `signoff sim crossings/jesca_crossings.toml opamp_op --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 27.25 mV, missed | 15.99 mV, missed | 46 s | f43b34c | `signoff sim crossings/jesca_crossings.toml opamp_op --corner tt_hot_wcs -j 1` |
| fs_hot_low | -88.28 mV, missed | 44.48 mV, missed | 53 s | f43b34c | `signoff sim crossings/jesca_crossings.toml opamp_op --corner fs_hot_low -j 1` |
| fs_cold_low | 61.19 mV, met | 61.06 mV, met | 50 s | f43b34c | `signoff sim crossings/jesca_crossings.toml opamp_op --corner fs_cold_low -j 1` |
| sf_cold_high | 70.49 mV, met | 70.05 mV, met | 55 s | f43b34c | `signoff sim crossings/jesca_crossings.toml opamp_op --corner sf_cold_high -j 1` |
| sf_hot_low | -39.08 mV, missed | -1.004 mV, missed | 51 s | f43b34c | `signoff sim crossings/jesca_crossings.toml opamp_op --corner sf_hot_low -j 1` |
| ff_cold_high_wcs | 82.59 mV, met | 77.09 mV, met | 49 s | f43b34c | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ff_cold_high_wcs -j 1` |
| ss_cold_high_bcs | 62.74 mV, met | 75.1 mV, met | 56 s | f43b34c | `signoff sim crossings/jesca_crossings.toml opamp_op --corner ss_cold_high_bcs -j 1` |

## 5 Trim DAC (dac)

The figures of the dac testbench at each crossing are given below, worst over the row's conditions.

| Crossing | dac_trim_neg_fast (at least 15 mV) | dac_trim_pos_fast (at least 15 mV) | dac_lsb_fast (at least 0.469 and at most 0.5 mV) | dac_trim_neg_slow (at least 15 mV) | dac_trim_pos_slow (at least 15 mV) | dac_lsb_slow (at least 0.469 and at most 0.5 mV) | Run time | Commit | Command |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 15.15 mV, met | 15.12 mV, met | 0.4729 mV, met | 15.21 mV, met | 15.19 mV, met | 0.4749 mV, met | 83 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dac --corner ss_hot_low -j 1` |
| ss_hot_high | 15.2 mV, met | 15.19 mV, met | 0.475 mV, met | 15.25 mV, met | 15.24 mV, met | 0.4764 mV, met | 73 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dac --corner ss_hot_high -j 1` |
| ff_cold_low | 15.37 mV, met | 15.34 mV, met | 0.4799 mV, met | 15.89 mV, met | 15.86 mV, met | 0.4961 mV, met | 62 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dac --corner ff_cold_low -j 1` |
| ff_hot_low | 15.43 mV, met | 15.41 mV, met | 0.4818 mV, met | 15.29 mV, met | 15.28 mV, met | 0.4776 mV, met | 54 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dac --corner ff_hot_low -j 1` |
| ss_cold_bcs | no figure (exit 1) | no figure (exit 1) | no figure (exit 1) | no figure (exit 1) | no figure (exit 1) | no figure (exit 1) | 142 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dac --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 15.66 mV, met | 15.66 mV, met | 0.4894 mV, met | 15.42 mV, met | 15.41 mV, met | 0.4817 mV, met | 49 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dac --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 15.18 mV, met | 15.15 mV, met | 0.4739 mV, met | 15.55 mV, met | 15.52 mV, met | 0.4855 mV, met | 55 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dac --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 15.24 mV, met | 15.23 mV, met | 0.4761 mV, met | 15.19 mV, met | 15.18 mV, met | 0.4744 mV, met | 37 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dac --corner tt_hot_wcs -j 1` |
| fs_hot_low | 15.11 mV, met | 15.07 mV, met | 0.4715 mV, met | 14.92 mV, missed | 14.9 mV, missed | 0.4658 mV, missed | 48 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dac --corner fs_hot_low -j 1` |
| fs_cold_low | 15.32 mV, met | 15.28 mV, met | 0.4782 mV, met | 15.76 mV, met | 15.72 mV, met | 0.4918 mV, met | 67 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dac --corner fs_cold_low -j 1` |
| sf_cold_high | 15.45 mV, met | 15.43 mV, met | 0.4825 mV, met | 16.02 mV, met | 15.99 mV, met | 0.5002 mV, missed | 53 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dac --corner sf_cold_high -j 1` |
| sf_hot_low | 15 mV, missed | 14.98 mV, missed | 0.4684 mV, missed | 15.24 mV, met | 15.23 mV, met | 0.4761 mV, met | 42 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dac --corner sf_hot_low -j 1` |
| ff_cold_high_wcs | 15.7 mV, met | 15.69 mV, met | 0.4905 mV, met | 16.24 mV, met | 16.22 mV, met | 0.5072 mV, missed | 46 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dac --corner ff_cold_high_wcs -j 1` |
| ss_cold_high_bcs | 15.15 mV, met | 15.13 mV, met | 0.4732 mV, met | 15.46 mV, met | 15.43 mV, met | 0.4826 mV, met | 53 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dac --corner ss_cold_high_bcs -j 1` |

## 6 DAC reference (dacref)

The figures of the dacref testbench at each crossing are given below, worst over the row's conditions.

| Crossing | dac_flat (at least 15.1 and at most 16.05 mV) | Run time | Commit | Command |
|---|---|---|---|---|
| ss_hot_low | 15.38 mV, met | 14 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref --corner ss_hot_low -j 1` |
| ss_hot_high | 15.38 mV, met | 13 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref --corner ss_hot_high -j 1` |
| ff_cold_low | 15.77 mV, met | 11 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref --corner ff_cold_low -j 1` |
| ff_hot_low | 15.51 mV, met | 9 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref --corner ff_hot_low -j 1` |
| ss_cold_bcs | no figure (exit 1) | 14 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 15.75 mV, met | 13 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 15.66 mV, met | 13 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 15.36 mV, met | 10 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref --corner tt_hot_wcs -j 1` |
| fs_hot_low | 15.2 mV, met | 15 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref --corner fs_hot_low -j 1` |
| fs_cold_low | 15.88 mV, met | 16 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref --corner fs_cold_low -j 1` |
| sf_cold_high | 15.91 mV, met | 15 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref --corner sf_cold_high -j 1` |
| sf_hot_low | 15.26 mV, met | 14 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref --corner sf_hot_low -j 1` |
| ff_cold_high_wcs | 16.1 mV, missed | 13 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref --corner ff_cold_high_wcs -j 1` |
| ss_cold_high_bcs | 15.63 mV, met | 11 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref --corner ss_cold_high_bcs -j 1` |

## 7 DAC reference from a start at zero (dacref_start)

The figures of the dacref_start testbench at each crossing are given below, worst over the row's conditions.

| Crossing | dac_flat_start (at least 15.1 and at most 16.05 mV) | Run time | Commit | Command |
|---|---|---|---|---|
| ss_hot_low | 15.34 mV at fast=0, met | 112 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_start --corner ss_hot_low -j 1` |
| ss_hot_high | 15.34 mV at fast=0, met | 110 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_start --corner ss_hot_high -j 1` |
| ff_cold_low | 15.77 mV at fast=1, met | 98 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_start --corner ff_cold_low -j 1` |
| ff_hot_low | 15.31 mV at fast=0, met | 91 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_start --corner ff_hot_low -j 1` |
| ss_cold_bcs | 15.6 mV at fast=1, met | 88 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_start --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 15.75 mV at fast=1, met | 73 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_start --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 15.66 mV at fast=1, met | 83 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_start --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 15.25 mV at fast=0, met | 76 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_start --corner tt_hot_wcs -j 1` |
| fs_hot_low | 15.16 mV at fast=0, met | 72 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_start --corner fs_hot_low -j 1` |
| fs_cold_low | 15.88 mV at fast=1, met | 69 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_start --corner fs_cold_low -j 1` |
| sf_cold_high | 15.91 mV at fast=1, met | 68 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_start --corner sf_cold_high -j 1` |
| sf_hot_low | 15.13 mV at fast=0, met | 53 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_start --corner sf_hot_low -j 1` |
| ff_cold_high_wcs | 16.1 mV at fast=1, missed | 71 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_start --corner ff_cold_high_wcs -j 1` |
| ss_cold_high_bcs | 15.63 mV at fast=1, met | 77 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_start --corner ss_cold_high_bcs -j 1` |

## 8 dacref_loop

The figures of the dacref_loop testbench at each crossing are given below, worst over the row's conditions.

| Crossing | dac_forcing_pm (at least 45 deg) | Run time | Commit | Command |
|---|---|---|---|---|
| ss_hot_low | 76.83 deg at fast=0, met | 13 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_loop --corner ss_hot_low -j 1` |
| ss_hot_high | 74.94 deg at fast=0, met | 11 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_loop --corner ss_hot_high -j 1` |
| ff_cold_low | 76.78 deg at fast=0, met | 15 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_loop --corner ff_cold_low -j 1` |
| ff_hot_low | 82.19 deg at fast=0, met | 13 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_loop --corner ff_hot_low -j 1` |
| ss_cold_bcs | no figure (exit 1) | 16 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_loop --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 75.16 deg at fast=0, met | 16 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_loop --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 79.49 deg at fast=0, met | 11 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_loop --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 75.06 deg at fast=0, met | 15 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_loop --corner tt_hot_wcs -j 1` |
| fs_hot_low | 86.62 deg at fast=0, met | 11 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_loop --corner fs_hot_low -j 1` |
| fs_cold_low | 74.56 deg at fast=0, met | 14 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_loop --corner fs_cold_low -j 1` |
| sf_cold_high | 67.4 deg at fast=0, met | 13 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_loop --corner sf_cold_high -j 1` |
| sf_hot_low | 82.08 deg at fast=0, met | 9 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_loop --corner sf_hot_low -j 1` |
| ff_cold_high_wcs | 67.26 deg at fast=0, met | 16 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_loop --corner ff_cold_high_wcs -j 1` |
| ss_cold_high_bcs | 75.28 deg at fast=0, met | 19 s | f43b34c | `signoff sim crossings/jesca_crossings.toml dacref_loop --corner ss_cold_high_bcs -j 1` |

## 9 Capacitor network and clock generator, fast range (settle_fast)

The figures of the settle_fast testbench at each crossing are given below, worst over the row's conditions.

| Crossing | settle_fast (at most 150 ns) | gain (at least 3.96 and at most 4.04 V/V) | droop_fast (at most 0.1 mV/us) | Run time | Commit | Command |
|---|---|---|---|---|---|---|
| ss_hot_low | 118.7 ns, met | 3.993 V/V, met | 0.01719 mV/us, met | 139 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ss_hot_low -j 1` |
| ss_hot_high | 105.2 ns, met | 3.996 V/V, met | 0.02486 mV/us, met | 128 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ss_hot_high -j 1` |
| ff_cold_low | 77.54 ns, met | 3.996 V/V, met | 0.03208 mV/us, met | 102 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ff_cold_low -j 1` |
| ff_hot_low | 72.77 ns, met | 3.989 V/V, met | 0.03826 mV/us, met | 101 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ff_hot_low -j 1` |
| ss_cold_bcs | 92.94 ns, met | 3.997 V/V, met | 0.03691 mV/us, met | 91 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 94.55 ns, met | 3.995 V/V, met | 0.04254 mV/us, met | 94 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 83.75 ns, met | 3.996 V/V, met | 0.03372 mV/us, met | 100 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_fast --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 99.57 ns, met | 3.996 V/V, met | 0.0429 mV/us, met | 229 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_fast --corner tt_hot_wcs -j 1` |
| fs_hot_low | 77.02 ns, met | 3.98 V/V, met | 0.01777 mV/us, met | 101 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_fast --corner fs_hot_low -j 1` |
| fs_cold_low | 118.8 ns, met | 3.997 V/V, met | 0.03347 mV/us, met | 106 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_fast --corner fs_cold_low -j 1` |
| sf_cold_high | 105.2 ns, met | 3.998 V/V, met | 0.03598 mV/us, met | 157 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_fast --corner sf_cold_high -j 1` |
| sf_hot_low | 77.29 ns, met | 3.99 V/V, met | 0.03555 mV/us, met | 93 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_fast --corner sf_hot_low -j 1` |
| ff_cold_high_wcs | 99.19 ns, met | 3.998 V/V, met | 0.03416 mV/us, met | 87 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ff_cold_high_wcs -j 1` |
| ss_cold_high_bcs | 78.54 ns, met | 3.998 V/V, met | 0.03572 mV/us, met | 140 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_fast --corner ss_cold_high_bcs -j 1` |

## 10 Capacitor network and clock generator, slow range (settle_slow)

The figures of the settle_slow testbench at each crossing are given below, worst over the row's conditions.

| Crossing | settle_slow (at most 1500 ns) | droop_slow (at most 0.1 mV/us) | Run time | Commit | Command |
|---|---|---|---|---|---|
| ss_hot_low | 565.9 ns, met | 0.00184 mV/us, met | 84 s | 1a56026 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ss_hot_low -j 1` |
| ss_hot_high | 505 ns, met | 0.00157 mV/us, met | 101 s | 1a56026 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ss_hot_high -j 1` |
| ff_cold_low | 375.8 ns, met | 0.03655 mV/us, met | 107 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ff_cold_low -j 1` |
| ff_hot_low | 344.2 ns, met | 0.08094 mV/us, met | 113 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ff_hot_low -j 1` |
| ss_cold_bcs | 436.3 ns, met | 0.00032 mV/us, met | 94 s | 1a56026 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ss_cold_bcs -j 1` |
| ff_hot_wcs | 457.1 ns, met | 0.06018 mV/us, met | 97 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ff_hot_wcs -j 1` |
| tt_cold_bcs | 401.6 ns, met | 0.01652 mV/us, met | 93 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_slow --corner tt_cold_bcs -j 1` |
| tt_hot_wcs | 478.2 ns, met | 0.02025 mV/us, met | 151 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_slow --corner tt_hot_wcs -j 1` |
| fs_hot_low | 350.1 ns, met | 0.00497 mV/us, met | 100 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_slow --corner fs_hot_low -j 1` |
| fs_cold_low | 586.8 ns, met | 0.00145 mV/us, met | 103 s | 1a56026 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner fs_cold_low -j 1` |
| sf_cold_high | 540.1 ns, met | 0.01276 mV/us, met | 117 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_slow --corner sf_cold_high -j 1` |
| sf_hot_low | 361 ns, met | 0.03234 mV/us, met | 109 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_slow --corner sf_hot_low -j 1` |
| ff_cold_high_wcs | 502.2 ns, met | 0.03065 mV/us, met | 158 s | f43b34c | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ff_cold_high_wcs -j 1` |
| ss_cold_high_bcs | 379.5 ns, met | 0.00023 mV/us, met | 77 s | 1a56026 | `signoff sim crossings/jesca_crossings.toml settle_slow --corner ss_cold_high_bcs -j 1` |

The runs above add up to 146 min of run time.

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
