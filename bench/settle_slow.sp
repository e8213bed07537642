* settle_slow: slow-range settling of a 0.4 V step onto the ADC capacitor
* ------------------------------------------------------------------------------
* settle_slow.sp   slow range, 250 kHz clock
* ------------------------------------------------------------------------------
.param tclk=4u fastlevel=0
.include settle_common.spice

* Gmin stepping fails on this operating point at every corner and took about
* 350 s at tt before source stepping found it, so the operating point starts
* with source stepping.
.option gminsteps=0

* The record ends just after the sixth amplify phase, the last one that the
* measurement reads.
.tran 1n 24.1u 0 10n
.save v(clkin) v(xadc.s) v(out)

.control
run
wrdata settle.txt v(clkin) v(xadc.s)
.endc
.end
