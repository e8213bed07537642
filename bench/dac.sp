* dac: trim window and mean step of the offset DAC, at the op-amp input
* ------------------------------------------------------------------------------
* dac.sp   codes 0, 31, 32 and 63 in the sample-phase loop, both ranges
* ------------------------------------------------------------------------------
* In the sample phase the op-amp is in unity gain, so out - vcm is its offset
* with the DAC's share, with the two half units held apart (a true zero). The trim
* range is the DAC's span, so each end of the window is measured from the
* stage's offset with no differential current from the DAC, interpolated
* between the two middle codes (zero, the mean of off(31) and off(32)), and
* the op-amp's own offset does not move it. Code c cancels an input offset of
* zero - off(c) to within half a step, so the window runs to off(63) - zero +
* lsb/2 on the negative side and zero - off(0) + lsb/2 on the positive side,
* both printed as magnitudes. The mean step is the span over 63, and off_zero
* is the offset that the window corrects, printed on its own.
*
* The offsets come from one transient a range, which starts from the
* operating point at code 0 and steps every code pin to 31, 32 and 63. With
* the drawn DAC, no stepping finds the operating point at code 63 in the slow
* range at tt, -10 C, while the step to it from code 0 settles within 2 uV,
* and an operating point a code costs as much as the whole transient. Each
* offset is read at the end of its 20 us step and must have moved by less
* than 2 uV over the step's last 10 us.
*
* Plain Newton does not converge from the stage's start, because the
* device-internal nodes of the PSP and VBIC models start at zero, so the
* operating point begins with gmin stepping (optran 1 1 1). Where it lands
* off the balance, the transient is run again from source stepping alone
* (option gminsteps=0, which each reset clears). ngspice's last resort, a
* transient operating point, is switched off (optran step 0): its end state
* need not be a DC solution. A point that no stepping finds ends the run
* with an error.
*
* Stepping can still land on the wrong state, so the loop must hold fx on fy
* within 2 mV with fx above 0.3 V at the start and at the end of the
* transient, or the run ends without figures. Both at zero is the loop's off
* state.

.include static_stage.spice
.include forcing_nodeset.spice

.param fastlevel=1
vamp amp 0 0
vfast fast_s 0 {fastlevel*vdd}
rfast fast_s fast 1k
vjoin out a 0

* KLU solves the stage about a third faster than Sparse 1.3, with the same figures
.option klu

.control
set num_threads=1
optran 1 1 1 0 10u 0

* offsets at codes 0, 31, 32 and 63, fast range then slow range, from one
* transient a range that starts at code 0 and steps to 31, 32 and 63 at 1, 21
* and 41 us; each offset is read at the end of its step and must have moved by
* less than 2 uV over the step's last 10 us
let offsets = vector(8)
foreach level 1 0
  alterparam fastlevel=$level
  let base = 4 * (1 - $level)
  alterparam code=0
  alterparam codeat1=31
  alterparam codeat21=32
  alterparam codeat41=63
  reset
  tran 100n 61u
  meas tran fx_first find v(xbias.fx) at=0
  meas tran fy_first find v(xbias.fy) at=0
  if abs(fx_first - fy_first) > 2e-3 | fx_first < 0.3
    reset
    option gminsteps=0
    optran 1 0 1 0 10u 0
    tran 100n 61u
    optran 1 1 1 0 10u 0
  end
  meas tran out_0 find v(out) at=0.9u
  meas tran out_31a find v(out) at=10.9u
  meas tran out_31 find v(out) at=20.9u
  meas tran out_32a find v(out) at=30.9u
  meas tran out_32 find v(out) at=40.9u
  meas tran out_63a find v(out) at=51u
  meas tran out_63 find v(out) at=61u
  meas tran vcm_end find v(vcm) at=61u
  meas tran fx_start find v(xbias.fx) at=0.9u
  meas tran fy_start find v(xbias.fy) at=0.9u
  meas tran fx_end find v(xbias.fx) at=61u
  meas tran fy_end find v(xbias.fy) at=61u
  set balanced = 0
  if abs(fx_start - fy_start) < 2e-3 & abs(fx_end - fy_end) < 2e-3 & fx_start > 0.3 & fx_end > 0.3
    set balanced = 1
  end
  if $balanced = 0
    echo "DAC reference forcing loop off balance, no figures"
    quit 1
  end
  if abs(out_31 - out_31a) > 2e-6 | abs(out_32 - out_32a) > 2e-6 | abs(out_63 - out_63a) > 2e-6
    echo "output still moving at the end of a code step, no figures"
    quit 1
  end
  let offsets[base] = (out_0 - vcm_end) * 1e3
  let offsets[base + 1] = (out_31 - vcm_end) * 1e3
  let offsets[base + 2] = (out_32 - vcm_end) * 1e3
  let offsets[base + 3] = (out_63 - vcm_end) * 1e3
end
alterparam code=32
alterparam codeat1=-1
alterparam codeat21=-1
alterparam codeat41=-1

* ---------------------------------------------------------------- figures
let lsb_fast_mv = (offsets[3] - offsets[0]) / 63
let off_zero_fast_mv = (offsets[1] + offsets[2]) / 2
let trim_neg_fast_mv = offsets[3] - off_zero_fast_mv + lsb_fast_mv / 2
let trim_pos_fast_mv = off_zero_fast_mv - offsets[0] + lsb_fast_mv / 2
print trim_neg_fast_mv trim_pos_fast_mv lsb_fast_mv off_zero_fast_mv
let lsb_slow_mv = (offsets[7] - offsets[4]) / 63
let off_zero_slow_mv = (offsets[5] + offsets[6]) / 2
let trim_neg_slow_mv = offsets[7] - off_zero_slow_mv + lsb_slow_mv / 2
let trim_pos_slow_mv = off_zero_slow_mv - offsets[4] + lsb_slow_mv / 2
print trim_neg_slow_mv trim_pos_slow_mv lsb_slow_mv off_zero_slow_mv
.endc
.end
