* settle_slow: slow-range settling of a 0.4 V step onto the ADC capacitor
* ------------------------------------------------------------------------------
* settle_slow.sp   slow range, 250 kHz clock
* ------------------------------------------------------------------------------
.param tclk=4u fastlevel=0
.include settle_common.spice

.tran 1n 28u 0 5n
.save v(clkin) v(xadc.s) v(out)

.control
run
wrdata settle.txt v(clkin) v(xadc.s)
.endc
.end
