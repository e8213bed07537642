* dac: trim end points and mean step of the offset DAC, at the op-amp input
* ------------------------------------------------------------------------------
* dac.sp   codes 0, 32 and 63 in the sample-phase loop, both ranges
* ------------------------------------------------------------------------------
* In the sample phase the op-amp is in unity gain, so out - vcm is its offset
* with the DAC's share, at the held (trim low) side of the half unit. Code c
* cancels an input offset of -(out - vcm) at that code, to within half a step,
* so the trim window runs from -off(63) - lsb/2 to -off(0) + lsb/2. Its ends
* are printed as magnitudes: trim_neg for the negative end, trim_pos for the
* positive end. The op-amp's systematic offset is in off() and uses range, as
* it does in the part. The mean step is the span over 63, and off_mid is the
* offset at the middle code.
*
* Newton from the node sets gives NaN within its first iterations: the inner
* nodes of the replica's two 16-device triode chains (ra0 to ra14, rb0 to
* rb14) must start within a few millivolts of their solution, closer than a
* fixed node set holds over supply and process. ngspice therefore steps gmin,
* which converges at every corner checked. Source stepping fails in the fast
* range at -10 C, so gmin stepping comes first in both ranges. Where the fast
* range lands off the balance all the same, the point is taken again by
* source stepping alone (option gminsteps=0, which each reset clears, and
* optran 1 0 1 for that point only).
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

.control
set num_threads=1
optran 1 1 1 0 10u 0

* ---------------------------------------------------------------- fast range
alterparam fastlevel=1
alterparam code=32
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
let mid = v(out) - v(vcm)
set mid_v = $&mid
alterparam code=0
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
let low = v(out) - v(vcm)
set low_v = $&low
alterparam code=63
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
let high = v(out) - v(vcm)
let lsb_fast_mv = (high - $low_v) / 63 * 1e3
let trim_neg_fast_mv = high * 1e3 + lsb_fast_mv / 2
let trim_pos_fast_mv = -$low_v * 1e3 + lsb_fast_mv / 2
let off_mid_fast_mv = $mid_v * 1e3
print trim_neg_fast_mv trim_pos_fast_mv lsb_fast_mv off_mid_fast_mv

* ---------------------------------------------------------------- slow range
alterparam fastlevel=0
alterparam code=32
reset
op
if abs(v(xbias.fx) - v(xbias.fy)) > 2e-3 | v(xbias.fx) < 0.3
  echo "DAC reference forcing loop off balance, no figures"
  quit 1
end
let mid = v(out) - v(vcm)
set mid_v = $&mid
alterparam code=0
reset
op
if abs(v(xbias.fx) - v(xbias.fy)) > 2e-3 | v(xbias.fx) < 0.3
  echo "DAC reference forcing loop off balance, no figures"
  quit 1
end
let low = v(out) - v(vcm)
set low_v = $&low
alterparam code=63
reset
op
if abs(v(xbias.fx) - v(xbias.fy)) > 2e-3 | v(xbias.fx) < 0.3
  echo "DAC reference forcing loop off balance, no figures"
  quit 1
end
let high = v(out) - v(vcm)
let lsb_slow_mv = (high - $low_v) / 63 * 1e3
let trim_neg_slow_mv = high * 1e3 + lsb_slow_mv / 2
let trim_pos_slow_mv = -$low_v * 1e3 + lsb_slow_mv / 2
let off_mid_slow_mv = $mid_v * 1e3
print trim_neg_slow_mv trim_pos_slow_mv lsb_slow_mv off_mid_slow_mv
.endc
.end
