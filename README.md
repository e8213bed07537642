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

The table below gives each row of the specification from the CI run of commit 9fd21e4 (`.ci/run` in a clean clone, 4 min 47 s on 8 cores), which ended in SIGNOFF OPEN. Every figure is the worst over the row's corners (tt, ss_cold and ff_hot unless noted) and mismatch samples, simulated on the schematic netlists with estimated wire loads. Nothing is drawn or extracted yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| settle_fast, 0.1 % on the 4 pF ADC capacitor | at most 150 ns | 116.7 ns | ss_cold | met |
| settle_slow | at most 1500 ns | 658.6 ns | ff_hot | met |
| settle_fast_100 (stretch) | at most 100 ns | 116.7 ns | ss_cold | missed |
| gain | 3.96 to 4.04 | 3.984 | ff_hot | met |
| stage_tt, whole stage with the trim logic | at most 1 % | 0.176 % | tt | met |
| phase_margin | at least 55 deg | 64.0 deg | ff_hot, fast, beta 1 | met |
| dc_gain | at least 66 dB | 60.0 dB | ff_hot, fast, beta 0.2 | missed, pending |
| offset_trimmed, 20 seeds | at most 1 mV | 0.512 mV | tt, fast | met |
| offset_untrimmed (stretch), sigma of 20 seeds | reported | 1.79 mV | tt, slow | measured |
| idd_fast | at most 700 uA | 374.0 uA | tt | met |
| idd_slow | at most 80 uA | 50.4 uA | tt | met |
| startup | at most 5 us | 2.96 us | ss_cold, slow | met |
| noise_slow (stretch) | at most 150 uV | 110.1 uV | ff_hot | met |
| dac_lsb_fast / dac_lsb_slow | at most 0.5 mV | 0.498 / 0.495 mV | ss_cold | met |
| dac_trim_neg_fast / dac_trim_neg_slow | at least 15 mV | 15.45 / 15.58 mV | tt | met |
| dac_trim_pos_fast / dac_trim_pos_slow | at least 15 mV | 15.17 / 15.35 mV | tt | met |
| model_fast, model_slow | at most 15 % | not built | | pending |
| logic_bench, logic_reset | 0 | not built | | pending |
| flow_violations, flow_setup, flow_hold | 0, slack at least 0 | not built | | pending |

## 3 Use

The project needs the sign-off command `signoff`, which is installed on the project's machines; only a last line of SIGNOFF PASS is signed off. It also uses xschem, ngspice 45 with Verilator co-simulation, Magic with the kit's IHP technology, Python 3 with NumPy, pytest and the klayout module, and the IHP SG13G2 kit under `$PDK_ROOT`.

Run the main bench, fast-range settling at the typical corner:

    make tt

Run the tests (measurement and kit-rule tests, the kit-rule script on both layouts, then the sign-off of every configuration in signoff/, as CI does):

    make test

`make layout` writes the two drawn cells into build/layout, and `make crossings` runs the short benches at the crossing corners by hand (doc/crossings.md). Items that are not met or not built yet are listed, with their reasons, in signoff/pending, which CI prints.

## 4 Files

The table below lists where the design lives.

| Path | Content |
|---|---|
| cells/ | xschem schematics and symbols of the five leaf cells |
| netlist/jesca_stage.spice | hand-written hierarchy of the stage |
| rtl/jesca_trim.sv | offset-trim logic |
| layout/ | Magic scripts of the op-amp and trim DAC, the kit-rule script and the layout picture scripts |
| bench/ | ngspice benches, the co-simulation wrapper and the measurement script |
| signoff/ | sign-off configurations of the stage and of the two drawn cells, the locked limits and the pending list |
| crossings/ | configuration and script of the runs at the crossing corners, made by hand with `make crossings` |
| doc/ | op-amp and trim DAC sizing notes, crossings table, design review table, design failures and plots |
| tests/ | measurement and kit-rule tests, planted faults |
