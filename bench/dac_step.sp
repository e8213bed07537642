* dac_step: trim DAC step referred to the op-amp input, both ranges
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
* every bit from 0 to vdd at 1 us, so the code goes from 0 to 63, halves
* held; each pin through 1 kohm
.param fastlevel=1
vfast fast_s 0 {fastlevel*vdd}
rfast fast_s fast 1k
vc5 c5 0 pwl(0 0 1u 0 1.1u {vdd})
vc4 c4 0 pwl(0 0 1u 0 1.1u {vdd})
vc3 c3 0 pwl(0 0 1u 0 1.1u {vdd})
vc2 c2 0 pwl(0 0 1u 0 1.1u {vdd})
vc1 c1 0 pwl(0 0 1u 0 1.1u {vdd})
vc0 c0 0 pwl(0 0 1u 0 1.1u {vdd})
rc5 c5 code5 1k
rc4 c4 code4 1k
rc3 c3 code3 1k
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k
rh1 half1 vdd 1k
rh0 half0 vss 1k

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
tran 10n 20u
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

* ---------------------------------------------------------------- slow range
alterparam fastlevel=0
reset
tran 10n 20u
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
.endc
.end
