* supply: stage supply current over whole clock periods, both ranges
* ------------------------------------------------------------------------------
* supply.sp   clocked stage with its ADC load, fast then slow range
* ------------------------------------------------------------------------------
.param tclk=400n fastlevel=1
.include settle_common.spice
.save i(vsup)

* KLU solves the stage about a third faster than Sparse 1.3, with the same figures
.option klu

.control
tran 0.2n 2.4u 0 2n
meas tran ifast avg i(vsup) from=0.8u to=2.4u
let idd_fast_ua = -ifast * 1e6
set idd_fast = $&idd_fast_ua

alterparam tclk=4u
alterparam fastlevel=0
reset
tran 2n 24u 0 10n
meas tran islow avg i(vsup) from=8u to=24u
let idd_slow_ua = -islow * 1e6
let idd_fast_ua = $idd_fast
print idd_fast_ua idd_slow_ua
.endc
.end
