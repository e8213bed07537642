* dac_step: trim DAC step and half units at the op-amp input, both ranges
* ------------------------------------------------------------------------------
* dac_step.sp   step of the drawn DAC against the schematic bias and op-amp
* ------------------------------------------------------------------------------
* The op-amp runs in unity gain with its positive input on vcm, so out - vcm
* is its input-referred offset, and the DAC's share of it moves by 2 Iu / gm1
* for each code. The step is the move from code 0 to code 63 over 63, with the
* half units held on opposite sides. The bias cell and the op-amp are the
* schematic netlists from build/xschem, wrapped here as subcircuits because
* xschem writes a top cell's own netlist without the subcircuit lines.
*
* Code 63 is reached by a transient from the operating point at code 0: with
* the extracted DAC, ngspice finds no operating point at code 63 in the slow
* range at ss, 1.08 V, -10 C, and its transient fallback lands elsewhere. All
* bits rise together at 1 us, and the output is read at 10 and 20 us. A run
* whose output still moves between the two by 0.2 % of the span, or whose idac
* has moved by 1 mV, is voided.
*
* Each half unit is then read against the step between codes 31 and 32, in
* four states of 4 us around the zero of the correction:
*
*   from 20 us   code 32, halves held     +0.5 step
*   from 24 us   code 32, both low         0
*   from 28 us   code 31, both low        -1
*   from 32 us   code 31, half0 high      -0.5
*
* The step at mid-scale is taken locally because the input pair's response to
* the DAC current is not linear over the window: at code 63 in the slow range
* at ss_cold a step reads about 4 % above the mean step. Each state is read
* 0.1 us before its end, and the run is voided if the output moved by 1 % of
* a half step over the microsecond before.

.subckt jesca_bias vdd vss fast vbp vbn vcp vcn idac
.include $ROOT/build/xschem/jesca_bias.spice
.ends jesca_bias

.subckt jesca_opamp vdd vss inp inn out trimp trimn vbp vbn vcp vcn
.include $ROOT/build/xschem/jesca_opamp.spice
.ends jesca_opamp

* 1 pS on every node, which moves nothing read here, for the operating points
.option rshunt=1e12

* ---------------------------------------------------------------- supplies
vsup vdd 0 {vdd}
vgnd vss 0 0
vvcm vcm 0 0.3

* ---------------------------------------------------------------- code pins
* code 0, 63, 32, 31 from 0, 1, 20 and 28 us; each pin through 1 kohm
.param fastlevel=1
vfast fast_s 0 {fastlevel*vdd}
rfast fast_s fast 1k
vc5 c5 0 pwl(0 0 1u 0 1.1u {vdd} 28u {vdd} 28.1u 0)
vc4 c4 0 pwl(0 0 1u 0 1.1u {vdd} 20u {vdd} 20.1u 0 28u 0 28.1u {vdd})
vc3 c3 0 pwl(0 0 1u 0 1.1u {vdd} 20u {vdd} 20.1u 0 28u 0 28.1u {vdd})
vc2 c2 0 pwl(0 0 1u 0 1.1u {vdd} 20u {vdd} 20.1u 0 28u 0 28.1u {vdd})
vc1 c1 0 pwl(0 0 1u 0 1.1u {vdd} 20u {vdd} 20.1u 0 28u 0 28.1u {vdd})
vc0 c0 0 pwl(0 0 1u 0 1.1u {vdd} 20u {vdd} 20.1u 0 28u 0 28.1u {vdd})
rc5 c5 code5 1k
rc4 c4 code4 1k
rc3 c3 code3 1k
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k
vh1 h1 0 pwl(0 {vdd} 24u {vdd} 24.1u 0)
vh0 h0 0 pwl(0 0 32u 0 32.1u {vdd})
rh1 h1 half1 1k
rh0 h0 half0 1k

* ---------------------------------------------------------------- blocks
xbias  vdd vss fast vbp vbn vcp vcn idac jesca_bias
xdac   vdd vss code5 code4 code3 code2 code1 code0 half1 half0 idac trimp trimn jesca_trimdac
xopamp vdd vss vcm out out trimp trimn vbp vbn vcp vcn jesca_opamp
xload  out vss cap_cmim w=16.7e-6 l=16.7e-6

.control
save v(out) v(idac)

* ---------------------------------------------------------------- fast range
alterparam fastlevel=1
reset
tran 10n 36u
meas tran low_fast find v(out) at=0.9u
meas tran mid_fast find v(out) at=10u
meas tran high_fast find v(out) at=20u
meas tran diode0_fast find v(idac) at=0.9u
meas tran diode1_fast find v(idac) at=20u
let moving = abs(high_fast - mid_fast) gt 2e-3 * abs(high_fast - low_fast) or abs(diode1_fast - diode0_fast) gt 1e-3
if moving
  echo "dac_step: fast-range output or idac has not settled at 20 us"
  let fail_fast = not_a_vector
end
let step_fast_mv = (high_fast - low_fast) / 63 * 1e3
print step_fast_mv

meas tran plus_early_fast find v(out) at=22.9u
meas tran plus_fast find v(out) at=23.9u
meas tran zero_early_fast find v(out) at=26.9u
meas tran zero_fast find v(out) at=27.9u
meas tran minus_early_fast find v(out) at=30.9u
meas tran minus_fast find v(out) at=31.9u
meas tran half_early_fast find v(out) at=34.9u
meas tran half_fast find v(out) at=35.9u
let local = zero_fast - minus_fast
let limit = 5e-3 * abs(local)
let moving = abs(plus_fast - plus_early_fast) gt limit or abs(zero_fast - zero_early_fast) gt limit
let moving = moving or abs(minus_fast - minus_early_fast) gt limit or abs(half_fast - half_early_fast) gt limit
if moving
  echo "dac_step: fast-range output has not settled in a half-unit state"
  let fail_half_fast = not_a_vector
end
let half1_fast = (plus_fast - zero_fast) / local
let half0_fast = (half_fast - minus_fast) / local
print half1_fast half0_fast

* ---------------------------------------------------------------- slow range
alterparam fastlevel=0
reset
tran 10n 36u
meas tran low_slow find v(out) at=0.9u
meas tran mid_slow find v(out) at=10u
meas tran high_slow find v(out) at=20u
meas tran diode0_slow find v(idac) at=0.9u
meas tran diode1_slow find v(idac) at=20u
let moving = abs(high_slow - mid_slow) gt 2e-3 * abs(high_slow - low_slow) or abs(diode1_slow - diode0_slow) gt 1e-3
if moving
  echo "dac_step: slow-range output or idac has not settled at 20 us"
  let fail_slow = not_a_vector
end
let step_slow_mv = (high_slow - low_slow) / 63 * 1e3
print step_slow_mv

meas tran plus_early_slow find v(out) at=22.9u
meas tran plus_slow find v(out) at=23.9u
meas tran zero_early_slow find v(out) at=26.9u
meas tran zero_slow find v(out) at=27.9u
meas tran minus_early_slow find v(out) at=30.9u
meas tran minus_slow find v(out) at=31.9u
meas tran half_early_slow find v(out) at=34.9u
meas tran half_slow find v(out) at=35.9u
let local = zero_slow - minus_slow
let limit = 5e-3 * abs(local)
let moving = abs(plus_slow - plus_early_slow) gt limit or abs(zero_slow - zero_early_slow) gt limit
let moving = moving or abs(minus_slow - minus_early_slow) gt limit or abs(half_slow - half_early_slow) gt limit
if moving
  echo "dac_step: slow-range output has not settled in a half-unit state"
  let fail_half_slow = not_a_vector
end
let half1_slow = (plus_slow - zero_slow) / local
let half0_slow = (half_slow - minus_slow) / local
print half1_slow half0_slow
.endc
.end
