* ------------------------------------------------------------------------------
* fit_blocks.spice   op-amp, DAC and loads for the model fit, one range
* ------------------------------------------------------------------------------
* The including deck sets fastlevel (0 or 1). The clock generator drives the
* network from a static bench clock, so phase selects the clock and trim pins:
*   phase 0  sample: clock low, x tied to out, op-amp in unity gain
*   phase 1  amplify: clock high, Cs bottom plate on vref, ADC capacitor on out
*   phase 2  trim: generator trim high, x tied to vcm, op-amp open loop
* The DAC's two half units are driven apart from the generator, so that every
* DAC state can be read in the closed sample loop.

.include ../bench/adc_load.spice

* halves 1 0 hold the code, 0 0 with code 32 is zero differential current
.param phase=0 code=32 half1=1 half0=0 probev=0 probei=0 toamplify=0 dcpath=0
* the slow range slews and settles about eight times slower
.param stretch={fastlevel > 0.5 ? 1 : 8}
.csparam fastrange={fastlevel}
.csparam stretch={stretch}

* ---------------------------------------------------------------- supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* ---------------------------------------------------------------- references
vvcm vcm_s 0 0.3
rvcm vcm_s vcm 200
xcvcm vcm vss cap_cmim w=26e-6 l=26e-6
* vref steps down by 0.1 V (0.4 V at out, as in the settle benches) and back,
* for the slew and for the slow recovery of the op-amp's bias after the step
vvref vref_s 0 pwl(0 0.6 {50n*stretch} 0.6 {50n*stretch+1n} 0.5
+ {1000n*stretch} 0.5 {1000n*stretch+1n} 0.6) ac 0
rvref vref_s vref 50
xcvref vref vss cap_cmim w=26e-6 l=26e-6
vvin vin_s 0 0.6
rvin vin_s vin 500

* ---------------------------------------------------------------- static pins
vfast fast_s 0 {fastlevel*vdd}
rfast fast_s fast 1k
vh1 h1 0 {half1*vdd}
vh0 h0 0 {half0*vdd}
rh1 h1 half1 1k
rh0 h0 half0 1k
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

* ---------------------------------------------------------------- clock
* With toamplify = 1 the clock starts low and rises at 2 ns, so a transient
* enters the amplify phase with the charge that the sample phase left on x.
.param clocklow={phase == 1 ? vdd : 0}
.param clockhigh={phase == 1 ? vdd : toamplify*vdd}
vclk clk_s 0 pwl(0 {clocklow} 2n {clocklow} 3n {clockhigh})
rclk clk_s clk 1k
* With its trim pin high the generator holds tr on and both phases off under
* either clock level, as during the search, so the trim state has one
* operating point.
vct clktrim_s 0 {phase == 2 ? vdd : 0}
rct clktrim_s clktrim 1k

* The trim-hold flip-flop is bistable under a static clock with trim low, and
* source stepping drops node sets, so its storage nodes are tied through 1 kohm
* to the generator's trim pin. That is the level they hold in every state used
* here (low with trim low and the hold released, high with trim high), so the
* ties carry no current.
rholdq  xclk.q  clktrim 1k
rholdm1 xclk.m1 clktrim 1k

* levels of the generator's nodes in the state at time zero
.param samplelevel={phase == 0 ? vdd : 0}
.param amplifylevel={phase == 1 ? vdd : 0}
.param trimlevel={phase == 2 ? vdd : 0}
.param freelevel={phase == 2 ? 0 : vdd}
.include ../bench/clkgen_state.spice

.option rshunt=1e12

* ---------------------------------------------------------------- blocks
xbias  vdd vss fast vbp vbn vcp vcn idac jesca_bias
xdac   vdd vss code5 code4 code3 code2 code1 code0 half1 half0 idac trimp trimn jesca_trimdac
xopamp vdd vss vcm x a trimp trimn vbp vbn vcp vcn jesca_opamp
xcap   vdd vss vin vref vcm x out p1 p1b p1e p1eb p2 p2b tr trb jesca_capnet
xclk   vdd vss clk clktrim p1 p1b p1e p1eb p2 p2b tr trb jesca_clkgen
xcmp   cmp out clktrim vdd vss sg13g2_and2_1
xadc   vdd vss out p1 p2 p2b vcm adc_load
xw1 vbn vss cparasitic c=15f
xw2 vbp vss cparasitic c=15f
xw3 vcn vss cparasitic c=15f
xw4 vcp vss cparasitic c=15f
xw5 out vss cparasitic c=40f
xw6 x   vss cparasitic c=10f
xw7 p2  vss cparasitic c=20f
xw8 p2b vss cparasitic c=20f

* loop-gain probe, a short outside the AC runs
vprobe out a dc 0 ac {probev}
iprobe 0 out dc 0 ac {probei}

* x has no DC path in the amplify phase. For the amplify-loop AC runs this
* noiseless resistor sets its operating point, as in the loop bench, with a
* corner near 6 kHz, far below the fitted band. Every other run sets it to
* 1 Pohm, far above the 1 Tohm shunts, because in a transient its current
* would drift the output by about 0.1 V/us and hide the bias recovery.
rdc out x {dcpath > 0.5 ? 1e7 : 1e15} noisy=0

.nodeset v(xbias.fx)=0.6 v(xbias.fy)=0.6 v(xbias.fz)=0.55 v(xbias.vgf)=0.7
+ v(xbias.fda)=0.7 v(xbias.fsu)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- offset and DAC
* Newton and gmin stepping miss the fast range's operating points, and with
* the clock generator in place gmin stepping also fails on the slow range's
* trim state, so every operating point goes straight to source stepping, as in
* the dac bench. The slow range's slew transient keeps gmin stepping, because
* from the source-stepped point it ran half again as long.
alterparam phase=0
alterparam code=32
alterparam half1=0
reset
option gminsteps=0
op
let balance = abs(v(xbias.fx) - v(xbias.fy))
let settled = abs(v(out) - v(vcm)) lt 0.02
if balance > 2e-3 or settled = 0
  echo "fit_blocks: sample-phase operating point off balance"
  quit 1
end
let off_zero = v(out) - v(vcm)
set off_zero_v = $&off_zero

alterparam half1=1
alterparam code=0
reset
option gminsteps=0
op
let balance = abs(v(xbias.fx) - v(xbias.fy))
if balance > 2e-3
  echo "fit_blocks: code 0 operating point off balance"
  quit 1
end
let off_low = v(out) - v(vcm)
set off_low_v = $&off_low

alterparam code=63
reset
option gminsteps=0
op
let balance = abs(v(xbias.fx) - v(xbias.fy))
if balance > 2e-3
  echo "fit_blocks: code 63 operating point off balance"
  quit 1
end
let off_high = v(out) - v(vcm)
let off_zero = $off_zero_v
let off_low = $off_low_v
echo "offsets $&off_zero $&off_low $&off_high" > offsets.txt
print off_zero off_low off_high

* ---------------------------------------------------------------- loop gain
* Tian's method, as in the loop bench: a voltage and then a current injection
* at the op-amp output, in the sample loop and then the amplify loop. The
* plots are named from curplot, because ngspice numbers them on from the
* operating points.
alterparam code=32
alterparam phase=0
alterparam probev=1
reset
option gminsteps=0
ac dec 20 100 3g
set voltage_plot = $curplot
alterparam probev=0
alterparam probei=1
reset
option gminsteps=0
ac dec 20 100 3g
set current_plot = $curplot
let v1 = {$voltage_plot}.v(out)
let i1 = {$voltage_plot}.i(vprobe)
let v2 = {$current_plot}.v(out)
let i2 = {$current_plot}.i(vprobe)
let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_sample.txt loop_re loop_im

alterparam phase=1
alterparam dcpath=1
alterparam probev=1
alterparam probei=0
reset
option gminsteps=0
ac dec 20 100 3g
set voltage_plot = $curplot
alterparam probev=0
alterparam probei=1
reset
option gminsteps=0
ac dec 20 100 3g
set current_plot = $curplot
let v1 = {$voltage_plot}.v(out)
let i1 = {$voltage_plot}.i(vprobe)
let v2 = {$current_plot}.v(out)
let i2 = {$current_plot}.i(vprobe)
let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_amplify.txt loop_re loop_im

* ---------------------------------------------------------------- slew
* from the sample phase into the amplify phase, then the vref step
alterparam phase=0
alterparam toamplify=1
alterparam dcpath=0
alterparam probei=0
reset
if fastrange > 0.5
  option gminsteps=0
end
let stop = 1250e-9 * stretch
let largest = 0.2e-9 * stretch
tran 0.05n $&stop 0 $&largest
wrdata slew.txt v(out)

* ---------------------------------------------------------------- rails
alterparam phase=2
alterparam toamplify=0
alterparam half1=0
alterparam code=0
reset
option gminsteps=0
op
let rail_one = v(out)
set rail_one_v = $&rail_one
alterparam code=63
reset
option gminsteps=0
op
let rail_one = $rail_one_v
let rail_two = v(out)
echo "rails $&rail_one $&rail_two" > rails.txt
print rail_one rail_two
.endc
