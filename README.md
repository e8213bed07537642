# JESCA

JESCA is a switched-capacitor gain stage of +4 and ADC driver for the ECG and PPG front end of a wearable chip, in IHP SG13G2 at 1.2 V (1.08 V to 1.32 V, -10 C to 70 C). It samples its input in one clock phase and drives a gain of four onto the 4 pF sampling capacitor of an ADC in the other. The pin `fast` selects the fast range (multiplexed bursts, 0.1 % settling in 150 ns) or the slow range (continuous logging under 80 uA). At power-up and after every change of range, SystemVerilog logic trims the op-amp offset by a successive-approximation search, with the open-loop op-amp as its comparator.

## 1 Block diagram

```
            vref  vcm                                   jesca_stage
  vin ──┬─────────────────────────────────────────────────────────────────┐
        │   ┌──────────────┐ p1,p1e,p2   ┌───────────────────────────┐      │
  clk ──┼──►│ jesca_clkgen │────────────►│ jesca_capnet              │      │
        │   └──────▲───────┘  tr         │ Cs 4 x 0.5 pF, Cf 0.5 pF   ├─x─┐  │
  trim ─┼──────────┤                     └───────────────────────────┘   │  │
        │   ┌──────┴───────┐ vbp vbn vcp vcn ┌──────────────────────┐    │  │
  fast ─┼──►│ jesca_bias   │────────────────►│ jesca_opamp          │◄───┘  │
        │   │ constant gm  │ idac            │ PMOS pair, NMOS      ├──┬────┼──► out ──► ADC (p2 switch, 4 pF)
        │   └──────┬───────┘     ┌──────────►│ cascode = buffer, Cc │  │    │
        │          └────────────►│ trimdac   │ PMOS second stage    │  │    │
 code, half ────────────────────►│ 6 bit+2x½ │ trimp / trimn        │  │    │
        │                        └───────────┴──────────────────────┘  │    │
        │                                     AND (trim) ◄──────────────┘    │
        └──────────────────────────────────────────┬───────────────────────┘
  jesca_trim (SystemVerilog, 20 MHz): cmp ──► code[5:0], half[1:0], trim, done, fail
```

## 2 Results

The present design, with the two half units, the reworked DAC reference and the drawn DAC in every stage bench, passed CI in the run of commit b37abf7 (`.ci/run` in a clean clone beside the shared folder, with an empty HOME, exit 0, 37 min 21 s of wall time) with the stage's configuration in SIGNOFF OPEN, but used 218.8 CPU minutes against the project's 120 (pending row ci_cpu_minutes); its run on commit 4a13951 had exited 1 (JESCA design failures, Sections 63 and 64), and its results tables are not copied here yet. The tables below are signoff's own results tables from the CI run of commit a42f513, the design before them (`.ci/run` in a clean clone beside the shared folder, with an empty HOME, 15 min 41 s of wall time and 116.2 CPU minutes on 8 cores, measured by `/usr/bin/time`), copied unchanged. The stage's configuration ended in SIGNOFF OPEN, every row and planted fault that it missed being on the pending list, and the configurations of the two drawn cells in SIGNOFF PASS. Three of the stage's four planted faults were caught (the start-up gate, six Cs units against the model, fail left out of the logic's reset). The fourth aims at the logic testbench row, which misses without it, so it cannot be judged. No operating point came from ngspice's transient fallback. The stage rows simulate the op-amp extracted from its layout, with the trim DAC and the other blocks from their schematics, so signoff's status column names the schematic. The open-loop DC gain row is taken with the output at its rest level, vcm; at 1.08 V and 70 C, in the fast range, the op-amp's small-signal DC gain is below 66 dB at the top of the 0.4 V step (0.70 V) and lower above it, so the datasheet gives the output range as that step (JESCA datasheet, Section 3). The two offset rows come from the stage with the op-amp extracted, not from the schematic that the specification names for these runs, although their status reads "measured on the schematic"; on the schematic the spread before trim is larger, because the kit draws a width and a length deviation once per device instance and the extracted op-amp has every finger as an instance of its own. The noise row is an estimate from .noise of the frozen amplify phase: it leaves out the op-amp noise sampled onto x at the end of each sample phase, which folds into the band. The model rows compare the real-number model with those transistors, the logic rows run the RTL in Icarus Verilog, and the flow rows time the routed gates of the stock flow. Every figure is the worst over the row's corners, temperatures and samples, and rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast range, 0.1 % settling of a 0.4 V output step (transistors) | at most 150 | 130.63 | ns | ss_cold | 66.314 | 130.63 | met on the schematic |
| Slow range, 0.1 % settling of a 0.4 V output step (transistors) | at most 1500 | 650.89 | ns | ss_cold | 309.81 | 650.89 | met on the schematic |
| Fast range, 0.1 % settling within 100 ns (stretch) | at most 100 | 130.63 | ns | ss_cold | 66.314 | 130.63 | missed on the schematic (stretch) |
| Closed-loop gain of the whole stage, fast range (transistors) | at least 3.96, at most 4.04 | 3.9938 | V/V | ff_hot | 3.9938 | 3.997 | met on the schematic |
| Whole stage with trim logic: power-up, search, amplify (transistors) | at most 1 | 0.0893 | % | tt | 0.0893 | 0.0893 | met on the schematic |
| Loop phase margin at feedback factors 1 and 0.2, both ranges (extracted op-amp) | at least 55 | 62.106 | deg | ff_hot beta=1.0 fast=1 | 62.106 | 89.177 | met on the schematic |
| Open-loop DC gain, both ranges (extracted op-amp) | at least 66 | 68.725 | dB | ff_hot beta=0.2 fast=1 | 68.725 | 90.526 | met on the schematic |
| Largest input offset after trim, -10 to 70 C, both ranges, code found at 27 C | at most 1 | 0.44528 | mV | tt fast=1 sample 17 | 0.0183 | 0.44528 | met on the schematic |
| Input offset before trim, both ranges, 27 C (reported) | no limit | 0.75589 | mV | tt fast=0, sigma of 20 samples | 0.65848 | 0.75589 | measured on the schematic (stretch) |
| Supply current, fast range (transistors) | at most 700 | 454.74 | uA | tt | 454.74 | 454.74 | met on the schematic |
| Supply current, slow range (transistors) | at most 80 | 67.44 | uA | tt | 67.44 | 67.44 | met on the schematic |
| Bias start-up after a supply ramp, both ranges (transistors) | at most 5 | 1.5839 | us | ss_cold fast=0 | 1.1817 | 1.5839 | met on the schematic |
| Slow range input-referred noise, 0.5 Hz to 10 MHz, estimate from .noise | at most 150 | 94.918 | uV | ff_hot | 80.491 | 94.918 | met on the schematic (stretch) |
| Model against transistors, 0.1 % settling time, fast range | at most 15 | 2.303 | % | tt | 2.303 | 2.303 | met on the schematic |
| Model against transistors, 0.1 % settling time, slow range | at most 15 | 2.82 | % | tt | 2.82 | 2.82 | met on the schematic |
| Trim logic bench around the model: failed checks | at most 0 | 3 |  | tt | 3 | 3 | missed |
| Trim logic reset test in Icarus: unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim logic, stock OpenROAD flow: routing and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim logic at 20 MHz: worst setup slack, slow and fast corners | at least 0 | 38.047 | ns | tt | 38.047 | 38.047 | met |
| Trim logic at 20 MHz: worst hold slack, slow and fast corners | at least 0 | 0.127 | ns | tt | 0.127 | 0.127 | met |
| Trim DAC, negative end of the trim window, fast range (transistors) | at least 15 | 15.147 | mV | ss_cold temp=70 | 15.147 | 15.591 | met on the schematic |
| Trim DAC, positive end of the trim window, fast range (transistors) | at least 15 | 15.114 | mV | ss_cold temp=-10 | 15.114 | 15.587 | met on the schematic |
| Trim DAC step referred to the input, fast range (transistors) | at least 0.469, at most 0.5 | 0.47287 | mV | ss_cold temp=70 | 0.47287 | 0.48716 | met on the schematic |
| Trim DAC, negative end of the trim window, slow range (transistors) | at least 15 | 15.209 | mV | ss_cold temp=70 | 15.209 | 15.938 | met on the schematic |
| Trim DAC, positive end of the trim window, slow range (transistors) | at least 15 | 15.186 | mV | ss_cold temp=70 | 15.186 | 15.919 | met on the schematic |
| Trim DAC step referred to the input, slow range (transistors) | at least 0.469, at most 0.5 | 0.49777 | mV | ff_hot temp=-10 | 0.47492 | 0.49777 | met on the schematic |
| Trim DAC, negative end of the trim window, fast range, 20 mismatch samples (transistors) | at least 15 | 14.64 | mV | tt temp=-10 sample 1 | 14.64 | 15.461 | missed on the schematic |
| Trim DAC, positive end of the trim window, fast range, 20 mismatch samples (transistors) | at least 15 | 14.652 | mV | tt temp=70 sample 3 | 14.652 | 15.455 | missed on the schematic |
| Trim DAC step referred to the input, fast range, 20 mismatch samples (transistors) | at least 0.469, at most 0.5 | 0.45829 | mV | tt temp=70 sample 3 | 0.45829 | 0.48304 | missed on the schematic |
| Trim DAC, negative end of the trim window, slow range, 20 mismatch samples (transistors) | at least 15 | 14.411 | mV | tt temp=70 sample 1 | 14.411 | 16.05 | missed on the schematic |
| Trim DAC, positive end of the trim window, slow range, 20 mismatch samples (transistors) | at least 15 | 14.405 | mV | tt temp=70 sample 1 | 14.405 | 16.073 | missed on the schematic |
| Trim DAC step referred to the input, slow range, 20 mismatch samples (transistors) | at least 0.469, at most 0.5 | 0.45025 | mV | tt temp=70 sample 1 | 0.45025 | 0.50191 | missed on the schematic |
| DAC reference flat voltage dV at ss, 1.08 V, -10 C (transistors) | at least 15.1, at most 16.05 | 15.793 | mV | ss_cold | 15.793 | 15.793 | met on the schematic |
| Drift of the ADC capacitor over the last half of the amplify phase, fast range (transistors) | at most 0.1 | 0.07104 | mV/us | ff_hot | 0.02756 | 0.07104 | met on the schematic |
| Drift of the ADC capacitor over the last half of the amplify phase, slow range (transistors) | at most 0.1 | 0.06436 | mV/us | ff_hot | 0.00051 | 0.06436 | met on the schematic |
| DAC reference flat voltage dV 90 us after a start from zero, both ranges (transistors) | at least 15.1, at most 16.05 | 15.793 | mV | ss_cold fast=1 | 15.367 | 15.793 | met on the schematic |
| Phase margin of the DAC reference's forcing loop, both ranges (transistors) | at least 45 | 71.637 | deg | ss_cold fast=0 | 71.637 | 80.996 | met on the schematic |
| Op-amp, least Vds - Vdsat over its devices, fast range (extracted op-amp) | at least 50 | -40.13 | mV | ff_hot | -40.13 | 64.54 | missed on the schematic |
| Op-amp, least Vds - Vdsat over its devices, slow range (extracted op-amp) | at least 50 | -33.75 | mV | ff_hot | -33.75 | 81.35 | missed on the schematic |
| Bias start-up after a supply ramp at 1.08 V and -10 C, both ranges (transistors) | at most 5 | 2.0085 | us | ff_hot fast=1 temp=-10 vdd=1.08 | 1.037 | 2.0085 | met on the schematic |

The op-amp alone, extracted, in its own configuration (DRC and LVS clean, planted layout fault caught):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Op-amp alone, open-loop DC gain with the amplify-phase load, fast range | at least 66 | 68.459 | dB | ff_hot | 68.459 | 76.751 | met |
| Op-amp alone, open-loop DC gain with the amplify-phase load, slow range | at least 66 | 72.713 | dB | ff_hot | 72.713 | 76.701 | met |

The trim DAC alone, extracted, in its own configuration (DRC and LVS clean):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trim DAC alone (drawn), step referred to the op-amp input, fast range | at most 0.5 | 0.4872 | mV | ff_hot | 0.473 | 0.4872 | met |
| Trim DAC alone (drawn), step referred to the op-amp input, slow range | at most 0.5 | 0.48889 | mV | ss_cold | 0.48267 | 0.48889 | met |

CI prints the CPU time of each bench from its run folders (doc/cpu_table.py). The same run gave the table below. The remaining 8 CPU minutes of the run went to the netlists, the co-simulation library, the layouts, the tests and the kit-rule script. Planted faults rerun their rows and are listed apart.

| Bench | Runs | CPU minutes |
|---|---:|---:|
| jesca/trim | 40 | 29.5 |
| jesca/dac | 46 | 23.9 |
| jesca/settle_slow | 3 | 8.1 |
| jesca/startup | 10 | 6.2 |
| jesca/model | 1 | 5.7 |
| jesca/stage | 1 | 5.2 |
| jesca/faults/startup_gate_vdd/run/startup | 6 | 4.8 |
| jesca/logic | 1 | 2.9 |
| jesca/settle_fast | 3 | 2.7 |
| jesca/faults/trim_fail_not_reset/run/logic | 1 | 2.5 |
| jesca/faults/cs_units_doubled/run/model | 1 | 2.5 |
| jesca/flow | 1 | 2.4 |
| jesca/faults/trim_restart_rising_only/run/logic | 1 | 2.4 |
| jesca/dacref_start | 6 | 2.0 |
| jesca/supply | 1 | 1.8 |
| jesca/loop | 12 | 1.7 |
| jesca/opamp_op | 3 | 1.5 |
| jesca_trimdac/dac_step | 3 | 1.5 |
| jesca/dacref_loop | 6 | 0.3 |
| jesca/noise | 3 | 0.2 |
| jesca_opamp/opamp_gain | 3 | 0.1 |
| jesca/dacref | 1 | 0.1 |
| Total | 153 | 108.0 |

The datasheet, doc/datasheet.rst, gives these figures with the main curves, the trim timing and the model. The layouts of the two drawn cells are shown below (layout/layout_png.py).

![Op-amp layout](doc/jesca_opamp_layout.png)

![Trim DAC layout](doc/jesca_trimdac_layout.png)

## 3 Use

The project needs the sign-off command `signoff`, which is installed on the project's machines; only a last line of SIGNOFF PASS is signed off. It also uses xschem, ngspice 45 with Verilator co-simulation, Magic with the kit's IHP technology, Icarus Verilog, Yosys and OpenROAD with the kit's stock flow under `$FLOW_HOME`, ImageMagick for the plots, Python 3 with NumPy, pytest and the klayout module, and the IHP SG13G2 kit under `$PDK_ROOT`.

Run the main bench, fast-range settling at the typical corner:

    make tt

It prints the bench's figures and rows and exits 0 when the bench ran, a missed row included, and fails only when the bench gave no figure.

Run the tests (measurement and kit-rule tests, the kit-rule script on both layouts, then the sign-off of every configuration in signoff/, as CI does):

    make test

`make layout` writes the two drawn cells into build/layout, `make flow` runs the trim logic through the kit's stock OpenROAD flow into build/flow, `make model-sweep` runs the long settling sweeps on the real-number model, and `make crossings` runs the short benches at the crossing corners by hand (doc/crossings.md). Items that are not met or not built yet are listed, with their reasons, in signoff/pending, which CI prints. The datasheet is doc/datasheet.rst.

## 4 Files

The table below lists where the design lives.

| Path | Content |
|---|---|
| cells/ | xschem schematics and symbols of the five leaf cells |
| netlist/jesca_stage.spice | hand-written hierarchy of the stage |
| rtl/jesca_trim.sv | offset-trim logic |
| model/ | real-number SystemVerilog model of the stage, its fit and its generated parameters |
| tb/ | trim logic testbench and reset test in Icarus Verilog |
| flow/ | settings, constraints and run script of the stock OpenROAD flow for the trim logic |
| layout/ | Magic scripts of the op-amp and trim DAC, the kit-rule script and the layout picture scripts |
| bench/ | ngspice benches, the co-simulation wrapper and the measurement script |
| signoff/ | sign-off configurations of the stage and of the two drawn cells, the locked limits and the pending list |
| crossings/ | configuration and script of the runs at the crossing corners, made by hand with `make crossings` |
| doc/ | datasheet, op-amp and trim DAC sizing notes, crossings table, design review table, design failures, plots and their scripts |
| tests/ | measurement and kit-rule tests, planted faults |
