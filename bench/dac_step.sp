* dac_step: trim DAC step referred to the op-amp input, both ranges
* ------------------------------------------------------------------------------
* dac_step.sp   step of the drawn DAC against the schematic bias and op-amp
* ------------------------------------------------------------------------------
* The op-amp runs in unity gain with its positive input on vcm, so out - vcm
* is its input-referred offset, and the DAC's share of it moves by 2 Iu / gm1
* for each code. The step is the span from code 0 to code 63 over 63, with the
* half unit on its held (trim low) side. The bias cell and the op-amp are the
* schematic netlists from build/xschem, wrapped here as subcircuits because
* xschem writes a top cell's own netlist without the subcircuit lines.

.subckt jesca_bias vdd vss fast vbp vbn vcp vcn idac
.include $ROOT/build/xschem/jesca_bias.spice
.ends jesca_bias

.subckt jesca_opamp vdd vss inp inn out trimp trimn vbp vbn vcp vcn
.include $ROOT/build/xschem/jesca_opamp.spice
.ends jesca_opamp

* ---------------------------------------------------------------- supplies
vsup vdd 0 {vdd}
vgnd vss 0 0
vvcm vcm 0 0.3

* ---------------------------------------------------------------- code pins
.param code=0 fastlevel=1
vfast fast 0 {fastlevel*vdd}
vtrim trim 0 0
vc5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vc4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc0 code0 0 {vdd*(code - 2*floor(code/2))}

* ---------------------------------------------------------------- blocks
xbias  vdd vss fast vbp vbn vcp vcn idac jesca_bias
xdac   vdd vss code5 code4 code3 code2 code1 code0 trim idac trimp trimn jesca_trimdac
xopamp vdd vss vcm out out trimp trimn vbp vbn vcp vcn jesca_opamp
xload  out vss cap_cmim w=16.7e-6 l=16.7e-6

.control
* ---------------------------------------------------------------- fast range
alterparam fastlevel=1
alterparam code=0
reset
op
let low = v(out) - v(vcm)
set low_v = $&low
alterparam code=63
reset
op
let high = v(out) - v(vcm)
let step_fast_mv = (high - $low_v) / 63 * 1e3
print step_fast_mv

* ---------------------------------------------------------------- slow range
alterparam fastlevel=0
alterparam code=0
reset
op
let low = v(out) - v(vcm)
set low_v = $&low
alterparam code=63
reset
op
let high = v(out) - v(vcm)
let step_slow_mv = (high - $low_v) / 63 * 1e3
print step_slow_mv
.endc
.end
