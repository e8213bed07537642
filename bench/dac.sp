* dac: trim range and step of the offset DAC, referred to the op-amp input
* ------------------------------------------------------------------------------
* dac.sp   end codes in the sample-phase loop, both ranges
* ------------------------------------------------------------------------------
* In the sample phase the op-amp is in unity gain, so out - vcm is its input
* offset. The end codes give the span, and the step is the span over 63.

.include static_stage.spice

.param fastlevel=1
vamp amp 0 0
vfast fast_s 0 {fastlevel*vdd}
rfast fast_s fast 1k
vjoin out a 0

.control
* fast range
alterparam fastlevel=1
alterparam code=0
reset
op
let low = v(out) - v(vcm)
set fast_low = $&low
alterparam code=63
reset
op
let high = v(out) - v(vcm)
let range_fast_mv = (high - $fast_low) / 2 * 1e3
let lsb_fast_mv = (high - $fast_low) / 63 * 1e3
set range_fast = $&range_fast_mv
set lsb_fast = $&lsb_fast_mv

* slow range
alterparam fastlevel=0
alterparam code=0
reset
op
let low = v(out) - v(vcm)
set slow_low = $&low
alterparam code=63
reset
op
let high = v(out) - v(vcm)
let range_slow_mv = (high - $slow_low) / 2 * 1e3
let lsb_slow_mv = (high - $slow_low) / 63 * 1e3
let range_fast_mv = $range_fast
let lsb_fast_mv = $lsb_fast
print range_fast_mv lsb_fast_mv range_slow_mv lsb_slow_mv
.endc
.end
