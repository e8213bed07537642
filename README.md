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

RESULTS_TABLE

## 3 Use

The project needs the sign-off command `signoff`, which is installed on the project's machines; only a last line of SIGNOFF PASS is signed off. It also uses xschem, ngspice 45 with Verilator co-simulation, Python 3 with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

Run the main bench, fast-range settling at the typical corner:

    make tt

Run the tests (measurement tests, then the whole sign-off, as CI does):

    make test

Items that are not met or not built yet are listed, with their reasons, in signoff/pending, which CI prints.

## 4 Files

The table below lists where the design lives.

| Path | Content |
|---|---|
| cells/ | xschem schematics and symbols of the five leaf cells |
| netlist/jesca_stage.spice | hand-written hierarchy of the stage |
| rtl/jesca_trim.sv | offset-trim logic |
| bench/ | ngspice benches, the co-simulation wrapper and the measurement script |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | op-amp sizing note, design review table and design failures |
| tests/ | measurement tests and planted faults |
