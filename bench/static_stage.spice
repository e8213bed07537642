* ------------------------------------------------------------------------------
* static_stage.spice   stage from leaf cells, op-amp output on node a
* ------------------------------------------------------------------------------
* The leaf cells are placed one by one so a bench can put a probe between the
* op-amp output (a) and the rest of the loop (out). The including deck drives
* fast and amp, and joins a to out. amp is the static clock level, 0 V for the
* sample phase and vdd for the amplify phase, and reaches the clock generator
* through the same 1 kohm as in the clocked benches.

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
* A deck may step the code pins in a transient, from code to codeat1 at 1 us,
* to codeat21 at 21 us and to codeat41 at 41 us; -1 keeps the code before.
.param codeat1=-1 codeat21=-1 codeat41=-1
.param codeb='codeat1 < 0 ? code : codeat1'
.param codec='codeat21 < 0 ? codeb : codeat21'
.param coded='codeat41 < 0 ? codec : codeat41'
vc5 c5 0 dc {vdd*(floor(code/32) - 2*floor(code/64))}
+ pwl(0 {vdd*(floor(code/32) - 2*floor(code/64))} 1u {vdd*(floor(code/32) - 2*floor(code/64))} 1.1u {vdd*(floor(codeb/32) - 2*floor(codeb/64))} 21u {vdd*(floor(codeb/32) - 2*floor(codeb/64))}
+ 21.1u {vdd*(floor(codec/32) - 2*floor(codec/64))} 41u {vdd*(floor(codec/32) - 2*floor(codec/64))} 41.1u {vdd*(floor(coded/32) - 2*floor(coded/64))})
vc4 c4 0 dc {vdd*(floor(code/16) - 2*floor(code/32))}
+ pwl(0 {vdd*(floor(code/16) - 2*floor(code/32))} 1u {vdd*(floor(code/16) - 2*floor(code/32))} 1.1u {vdd*(floor(codeb/16) - 2*floor(codeb/32))} 21u {vdd*(floor(codeb/16) - 2*floor(codeb/32))}
+ 21.1u {vdd*(floor(codec/16) - 2*floor(codec/32))} 41u {vdd*(floor(codec/16) - 2*floor(codec/32))} 41.1u {vdd*(floor(coded/16) - 2*floor(coded/32))})
vc3 c3 0 dc {vdd*(floor(code/8) - 2*floor(code/16))}
+ pwl(0 {vdd*(floor(code/8) - 2*floor(code/16))} 1u {vdd*(floor(code/8) - 2*floor(code/16))} 1.1u {vdd*(floor(codeb/8) - 2*floor(codeb/16))} 21u {vdd*(floor(codeb/8) - 2*floor(codeb/16))}
+ 21.1u {vdd*(floor(codec/8) - 2*floor(codec/16))} 41u {vdd*(floor(codec/8) - 2*floor(codec/16))} 41.1u {vdd*(floor(coded/8) - 2*floor(coded/16))})
vc2 c2 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
+ pwl(0 {vdd*(floor(code/4) - 2*floor(code/8))} 1u {vdd*(floor(code/4) - 2*floor(code/8))} 1.1u {vdd*(floor(codeb/4) - 2*floor(codeb/8))} 21u {vdd*(floor(codeb/4) - 2*floor(codeb/8))}
+ 21.1u {vdd*(floor(codec/4) - 2*floor(codec/8))} 41u {vdd*(floor(codec/4) - 2*floor(codec/8))} 41.1u {vdd*(floor(coded/4) - 2*floor(coded/8))})
vc1 c1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
+ pwl(0 {vdd*(floor(code/2) - 2*floor(code/4))} 1u {vdd*(floor(code/2) - 2*floor(code/4))} 1.1u {vdd*(floor(codeb/2) - 2*floor(codeb/4))} 21u {vdd*(floor(codeb/2) - 2*floor(codeb/4))}
+ 21.1u {vdd*(floor(codec/2) - 2*floor(codec/4))} 41u {vdd*(floor(codec/2) - 2*floor(codec/4))} 41.1u {vdd*(floor(coded/2) - 2*floor(coded/4))})
vc0 c0 0 dc {vdd*(code - 2*floor(code/2))}
+ pwl(0 {vdd*(code - 2*floor(code/2))} 1u {vdd*(code - 2*floor(code/2))} 1.1u {vdd*(codeb - 2*floor(codeb/2))} 21u {vdd*(codeb - 2*floor(codeb/2))}
+ 21.1u {vdd*(codec - 2*floor(codec/2))} 41u {vdd*(codec - 2*floor(codec/2))} 41.1u {vdd*(coded - 2*floor(coded/2))})
rc5 c5 code5 1k
rc4 c4 code4 1k
rc3 c3 code3 1k
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k
* half units from half1level and half0level (default held, 1 and 0)
.param half1level=1 half0level=0
vh1 h1 0 {half1level*vdd}
vh0 h0 0 {half0level*vdd}
rh1 h1 half1 1k
rh0 h0 half0 1k

* ---------------------------------------------------------------- clock
* The trim-hold flip-flop is bistable under a static clock. Its state is the
* one that every clock edge leaves with trim low (hold released). The stage's
* operating point is only found by gmin stepping, which drops node sets, so
* the two storage nodes are also tied through 1 kohm to the level they hold.
* The ties carry no current in that state (a few nA at ff, 1.32 V, 70 C).
rclk amp clk 1k
rholdq  xclk.q  vss 1k
rholdm1 xclk.m1 vss 1k

* With the clock generator in place, gmin stepping fails at tt, 1.08 V, -10 C
* with bcs passives unless every node has a shunt; 1 pS moves nothing that
* these benches read.
.option rshunt=1e12
* sample-phase levels of the clock generator nodes
.param samplelevel={vdd} amplifylevel=0 trimlevel=0 freelevel={vdd}
.include clkgen_state.spice
.nodeset v(xclk.n_a11)={vdd} v(xclk.n_a12)={vdd} v(xclk.n_b11)={vdd} v(xclk.n_b12)=0
+ v(xclk.n_en)=0 v(xclk.n_h1)={vdd} v(xclk.n_m2)={vdd} v(xclk.n_s2)=0

* ---------------------------------------------------------------- leaf cells
xbias  vdd vss fast vbp vbn vcp vcn idac jesca_bias
xdac   vdd vss code5 code4 code3 code2 code1 code0 half1 half0 idac trimp trimn jesca_trimdac
xopamp vdd vss vcm x a trimp trimn vbp vbn vcp vcn jesca_opamp
xcap   vdd vss vin vref vcm x out p1 p1b p1e p1eb p2 p2b tr trb jesca_capnet
xclk   vdd vss clk trim p1 p1b p1e p1eb p2 p2b tr trb jesca_clkgen
xcmp   cmp out trim vdd vss sg13g2_and2_1
xadc   vdd vss out p1 p2 p2b vcm adc_load
xw1 vbn vss cparasitic c=15f
xw2 vbp vss cparasitic c=15f
xw3 vcn vss cparasitic c=15f
xw4 vcp vss cparasitic c=15f
xw5 out vss cparasitic c=40f
xw6 x   vss cparasitic c=10f
xw7 p2  vss cparasitic c=20f
xw8 p2b vss cparasitic c=20f

* x has no DC path in the amplify phase; this noiseless resistor sets the
* operating point against the leakage into x, which is near a nanoampere at
* 70 C. With 2.7 pF on x its corner is near 6 kHz, far below the unity-gain
* frequencies; the open-loop gain is read from the voltage injection, which it
* does not touch.
.param rdcval=1e7
rdc out x {rdcval} noisy=0
