* ------------------------------------------------------------------------------
* static_stage.spice   stage from leaf cells, op-amp output on node a
* ------------------------------------------------------------------------------
* The leaf cells are placed one by one so a bench can put a probe between the
* op-amp output (a) and the rest of the loop (out). The including deck drives
* fast and amp, and joins a to out. The phases come from the bench as static
* levels, 0 V on amp for the sample phase and vdd for the amplify phase: in an
* operating point the trim-hold flip-flop of the clock generator is bistable,
* so it is left out of these benches.

.include adc_load.spice

* ---------------------------------------------------------------- supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* ---------------------------------------------------------------- references
vvcm vcm_s 0 0.3
rvcm vcm_s vcm 200
xcvcm vcm vss cap_cmim w=26e-6 l=26e-6
vvref vref_s 0 0.6 ac 0
rvref vref_s vref 50
xcvref vref vss cap_cmim w=26e-6 l=26e-6
vvin vin_s 0 0.6
rvin vin_s vin 500

* ---------------------------------------------------------------- static pins
rtrim trim vss 1k
* code from the parameter code (default mid scale), one bit a pin
.param code=32
vc5 c5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vc4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc0 c0 0 {vdd*(code - 2*floor(code/2))}
rc5 c5 code5 1k
rc4 c4 code4 1k
rc3 c3 code3 1k
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k

* ---------------------------------------------------------------- phases
ep1   p1   vss vdd amp 1
ep1b  p1b  vss amp vss 1
ep1e  p1e  vss vdd amp 1
ep1eb p1eb vss amp vss 1
ep2   p2   vss amp vss 1
ep2b  p2b  vss vdd amp 1
vtr   tr   vss 0
etrb  trb  vss vdd vss 1

* ---------------------------------------------------------------- leaf cells
xbias  vdd vss fast vbp vbn vcp vcn idac jesca_bias
xdac   vdd vss code5 code4 code3 code2 code1 code0 trim idac trimp trimn jesca_trimdac
xopamp vdd vss vcm x a trimp trimn vbp vbn vcp vcn jesca_opamp
xcap   vdd vss vin vref vcm x out p1 p1b p1e p1eb p2 p2b tr trb jesca_capnet
xcmp   cmp out trim vdd vss sg13g2_and2_1
xadc   vdd vss out p1 p2 p2b vcm adc_load
xw1 vbn vss cparasitic c=15f
xw2 vbp vss cparasitic c=15f
xw3 vcn vss cparasitic c=15f
xw4 vcp vss cparasitic c=15f
xw5 out vss cparasitic c=40f
xw6 x   vss cparasitic c=10f

* x has no DC path in the amplify phase; this noiseless resistor sets the
* operating point against the leakage into x, which is near a nanoampere at
* 70 C. With 2.7 pF on x its corner is near 6 kHz, far below the unity-gain
* frequencies; the open-loop gain is read from the voltage injection, which it
* does not touch.
.param rdcval=1e7
rdc out x {rdcval} noisy=0
