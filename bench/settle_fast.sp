* settle_fast: fast-range settling of a 0.4 V step onto the ADC capacitor
* ------------------------------------------------------------------------------
* settle_fast.sp   fast range, 2.5 MHz clock
* ------------------------------------------------------------------------------
.param tclk=400n fastlevel=1
.include settle_common.spice

.tran 0.1n 2.8u 0 0.5n
.save v(clkin) v(xadc.s) v(out)

.control
run
wrdata settle.txt v(clkin) v(xadc.s)
.endc
.end
