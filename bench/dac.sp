* dac: trim window and mean step of the offset DAC, at the op-amp input
* ------------------------------------------------------------------------------
* dac.sp   codes 0, 31, 32 and 63 in the sample-phase loop, both ranges
* ------------------------------------------------------------------------------
* In the sample phase the op-amp is in unity gain, so out - vcm is its offset
* with the DAC's share, at the held (trim low) side of the half unit. The trim
* range is the DAC's span, so each end of the window is measured from the
* stage's offset with no differential current from the DAC, interpolated
* between the two middle codes (zero, the mean of off(31) and off(32)), and
* the op-amp's own offset does not move it. Code c cancels an input offset of
* zero - off(c) to within half a step, so the window runs to off(63) - zero +
* lsb/2 on the negative side and zero - off(0) + lsb/2 on the positive side,
* both printed as magnitudes. The mean step is the span over 63, and off_zero
* is the offset that the window corrects, printed on its own.
*
* Plain Newton does not converge from the stage's start, even with every
* named node set to its solution, because the device-internal nodes of the
* PSP and VBIC models start at zero. Each point therefore begins with gmin
* stepping (optran 1 1 1), which converges at every corner checked. Source
* stepping alone is about twice as fast but fails at ss, 1.08 V, -10 C, so it
* is kept for the retry. Where a point lands off the balance all the same, it
* is taken again by source stepping alone (option gminsteps=0, which each
* reset clears, and optran 1 0 1 for that point only). About half the time of
* a point goes to the reference's 288 npn13G2 instances, which the kit's
* per-instance area mismatch makes necessary.
*
* ngspice's last resort, a transient operating point, is switched off (optran
* step 0): its end state need not be a DC solution, and it cost minutes a
* point. A point that no stepping finds ends the run with an error.
*
* Stepping can still land on the wrong state, so every operating point checks
* that the loop holds fx on fy within 2 mV with fx above 0.3 V, and ends the
* run without figures when it does not. Both at zero is the loop's off state,
* which a fallback reached with the start helper gated from vpc.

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

* offsets at codes 0, 31, 32 and 63, fast range then slow range
let offsets = vector(8)
let index = 0
foreach level 1 0
  alterparam fastlevel=$level
  foreach code 0 31 32 63
    alterparam code=$code
    reset
    op
    if abs(v(xbias.fx) - v(xbias.fy)) > 2e-3 | v(xbias.fx) < 0.3
      reset
      option gminsteps=0
      optran 1 0 1 0 10u 0
      op
      optran 1 1 1 0 10u 0
    end
    if abs(v(xbias.fx) - v(xbias.fy)) > 2e-3 | v(xbias.fx) < 0.3
      echo "DAC reference forcing loop off balance, no figures"
      quit 1
    end
    let offsets[index] = (v(out) - v(vcm)) * 1e3
    let index = index + 1
  end
end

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
