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
 code[5:0] ─────────────────────►│ 6 bit + ½ │ trimp / trimn        │  │    │
        │                        └───────────┴──────────────────────┘  │    │
        │                                     AND (trim) ◄──────────────┘    │
        └──────────────────────────────────────────┬───────────────────────┘
  jesca_trim (SystemVerilog, 20 MHz): cmp ──► code[5:0], trim, done, fail
```

## 2 Results

The tables below are signoff's own results tables from the CI run of commit d980a5e (`.ci/run` in a clean clone with nothing beside it, with an empty HOME, 27 min 45 s on 8 cores), copied unchanged. The stage's configuration ended in SIGNOFF OPEN, every row and planted fault that it missed being on the pending list, and the configurations of the two drawn cells in SIGNOFF PASS. Three of the stage's four planted faults were caught (the start-up gate, six Cs units against the model, fail left out of the logic's reset); the fourth aims at the logic testbench row, which misses without it, so it cannot be judged. signoff also noted operating points that converged only through ngspice's transient fallback: one dac run at ss_cold, -10 C, whose forcing loop the bench found in balance, the five mismatch samples of the dac rows at -10 C that gave no value, and one hold run of the trim bench (slow range, sample 7), whose forcing loop the bench also found in balance. The stage rows simulate the op-amp extracted from its layout, with the trim DAC and the other blocks from their schematics, so signoff's status column names the schematic. The model rows compare the real-number model with those transistors, the logic rows run the RTL in Icarus Verilog, and the flow rows time the routed gates of the stock flow. Every figure is the worst over the row's corners, temperatures and samples, and rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast range, 0.1 % settling of a 0.4 V output step (transistors) | at most 150 | 110.01 | ns | ss_cold | 54.282 | 110.01 | met on the schematic |
| Slow range, 0.1 % settling of a 0.4 V output step (transistors) | at most 1500 | 1183.5 | ns | ss_cold | 759.61 | 1183.5 | met on the schematic |
| Fast range, 0.1 % settling within 100 ns (stretch) | at most 100 | 110.01 | ns | ss_cold | 54.282 | 110.01 | missed on the schematic (stretch) |
| Closed-loop gain of the whole stage, fast range (transistors) | at least 3.96, at most 4.04 | 3.9804 | V/V | ff_hot | 3.9804 | 3.9852 | met on the schematic |
| Whole stage with trim logic: power-up, search, amplify (transistors) | at most 1 | 0.3919 | % | tt | 0.3919 | 0.3919 | met on the schematic |
| Loop phase margin at feedback factors 1 and 0.2, both ranges (extracted op-amp) | at least 55 | 58.248 | deg | ff_hot beta=1.0 fast=1 | 58.248 | 89.55 | met on the schematic |
| Open-loop DC gain, both ranges (extracted op-amp) | at least 66 | 70.87 | dB | ff_hot beta=0.2 fast=1 | 70.87 | 86.18 | met on the schematic |
| Largest input offset after trim, -10 to 70 C, both ranges, code found at 27 C | at most 1 | 0.45493 | mV | tt fast=1 sample 16 | 0.020501 | 0.45493 | met on the schematic |
| Input offset before trim, both ranges, 27 C (reported) | no limit | 1.7531 | mV | tt fast=0, sigma of 20 samples | 1.6875 | 1.7531 | measured on the schematic (stretch) |
| Supply current, fast range (transistors) | at most 700 | 434.86 | uA | tt | 434.86 | 434.86 | met on the schematic |
| Supply current, slow range (transistors) | at most 80 | 56.426 | uA | tt | 56.426 | 56.426 | met on the schematic |
| Bias start-up after a supply ramp, both ranges (transistors) | at most 5 | 3.0305 | us | ss_cold fast=0 | 0.8522 | 3.0305 | met on the schematic |
| Slow range input-referred noise, 0.5 Hz to 10 MHz, estimate from .noise | at most 150 | 96.874 | uV | ff_hot | 83.66 | 96.874 | met on the schematic (stretch) |
| Model against transistors, 0.1 % settling time, fast range | at most 15 | 2.612 | % | tt | 2.612 | 2.612 | met on the schematic |
| Model against transistors, 0.1 % settling time, slow range | at most 15 | 5.712 | % | tt | 5.712 | 5.712 | met on the schematic |
| Trim logic bench around the model: failed checks | at most 0 | 5 |  | tt | 5 | 5 | missed |
| Trim logic reset test in Icarus: unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim logic, stock OpenROAD flow: routing and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim logic at 20 MHz: worst setup slack, slow and fast corners | at least 0 | 38.047 | ns | tt | 38.047 | 38.047 | met |
| Trim logic at 20 MHz: worst hold slack, slow and fast corners | at least 0 | 0.127 | ns | tt | 0.127 | 0.127 | met |
| Trim DAC, negative end of the trim window, fast range (transistors) | at least 15 | 14.852 | mV | ss_cold temp=70 | 14.852 | 15.465 | missed on the schematic |
| Trim DAC, positive end of the trim window, fast range (transistors) | at least 15 | 15.359 | mV | ss_cold temp=-10 | 15.359 | 16.441 | met on the schematic |
| Trim DAC step referred to the input, fast range (transistors) | at least 0.469, at most 0.5 | 0.49634 | mV | ff_hot temp=70 | 0.47506 | 0.49634 | met on the schematic |
| Trim DAC, negative end of the trim window, slow range (transistors) | at least 15 | 15.033 | mV | ss_cold temp=70 | 15.033 | 15.875 | met on the schematic |
| Trim DAC, positive end of the trim window, slow range (transistors) | at least 15 | 15.226 | mV | tt temp=70 | 15.226 | 15.842 | met on the schematic |
| Trim DAC step referred to the input, slow range (transistors) | at least 0.469, at most 0.5 | 0.49557 | mV | ff_hot temp=-10 | 0.47347 | 0.49557 | met on the schematic |
| Trim DAC, negative end of the trim window, fast range, 20 mismatch samples (transistors) | at least 15 |  | mV |  |  |  | not measured |
| Trim DAC, positive end of the trim window, fast range, 20 mismatch samples (transistors) | at least 15 |  | mV |  |  |  | not measured |
| Trim DAC step referred to the input, fast range, 20 mismatch samples (transistors) | at least 0.469, at most 0.5 |  | mV |  |  |  | not measured |
| Trim DAC, negative end of the trim window, slow range, 20 mismatch samples (transistors) | at least 15 |  | mV |  |  |  | not measured |
| Trim DAC, positive end of the trim window, slow range, 20 mismatch samples (transistors) | at least 15 |  | mV |  |  |  | not measured |
| Trim DAC step referred to the input, slow range, 20 mismatch samples (transistors) | at least 0.469, at most 0.5 |  | mV |  |  |  | not measured |
| DAC reference flat voltage dV at ss, 1.08 V, -10 C (transistors) | at least 15.1, at most 16.05 | 15.796 | mV | ss_cold | 15.796 | 15.796 | met on the schematic |
| Drift of the ADC capacitor over the last half of the amplify phase, fast range (transistors) | at most 0.1 | 0.28276 | mV/us | ss_cold | 0.15979 | 0.28276 | missed on the schematic |
| Drift of the ADC capacitor over the last half of the amplify phase, slow range (transistors) | at most 0.1 | 0.4293 | mV/us | ss_cold | 0.20958 | 0.4293 | missed on the schematic |
| DAC reference flat voltage dV 90 us after a start from zero, fast range (transistors) | at least 15.1, at most 16.05 | 15.796 | mV | ss_cold | 15.552 | 15.796 | met on the schematic |
| Op-amp, least Vds - Vdsat over its devices, fast range (schematic) | at least 50 | -80.82 | mV | ff_hot | -80.82 | 67.11 | missed on the schematic |
| Op-amp, least Vds - Vdsat over its devices, slow range (schematic) | at least 50 | -10.96 | mV | ss_cold | -10.96 | 5.641 | missed on the schematic |
| Bias start-up after a supply ramp at 1.08 V and -10 C, both ranges (transistors) | at most 5 | 2.5965 | us | tt fast=0 temp=-10 vdd=1.08 | 2.0352 | 2.5965 | met on the schematic |

The op-amp alone, extracted, in its own configuration (DRC and LVS clean, planted layout fault caught):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Op-amp alone, open-loop DC gain with the amplify-phase load, fast range | at least 66 | 69.504 | dB | ff_hot | 69.504 | 74.227 | met |
| Op-amp alone, open-loop DC gain with the amplify-phase load, slow range | at least 66 | 69.641 | dB | ss_cold | 69.641 | 77.481 | met |

The trim DAC alone, extracted, in its own configuration (DRC and LVS clean):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trim DAC alone (drawn), step referred to the op-amp input, fast range | at most 0.5 | 0.49638 | mV | ff_hot | 0.47512 | 0.49638 | met |
| Trim DAC alone (drawn), step referred to the op-amp input, slow range | at most 0.5 | 0.48783 | mV | ss_cold | 0.48114 | 0.48783 | met |

The datasheet, doc/datasheet.rst, gives these figures with the main curves, the trim timing and the model. The layouts of the two drawn cells are shown below (layout/layout_png.py).

![Op-amp layout](doc/jesca_opamp_layout.png)

![Trim DAC layout](doc/jesca_trimdac_layout.png)

## 3 Use

The project needs the sign-off command `signoff`, which is installed on the project's machines; only a last line of SIGNOFF PASS is signed off. It also uses xschem, ngspice 45 with Verilator co-simulation, Magic with the kit's IHP technology, Icarus Verilog, Yosys and OpenROAD with the kit's stock flow under `$FLOW_HOME`, ImageMagick for the plots, Python 3 with NumPy, pytest and the klayout module, and the IHP SG13G2 kit under `$PDK_ROOT`.

Run the main bench, fast-range settling at the typical corner:

    make tt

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
