* settle_fast: fast-range settling of a 0.4 V step onto the ADC capacitor
* ------------------------------------------------------------------------------
* settle_fast.sp   fast range, 2.5 MHz clock
* ------------------------------------------------------------------------------
.param tclk=400n fastlevel=1
.include settle_common.spice

* The record ends just after the sixth amplify phase, the last one that the
* measurement reads. Gmin stepping fails on this operating point at tt and
* ss_cold but is kept, unlike in settle_slow.sp, because at ff_hot it
* converges where source stepping lands on a point whose droop reads
* 0.010 mV/us lower.
.tran 0.1n 2.41u 0 2n
.save v(clkin) v(xadc.s) v(out)

.control
run
wrdata settle.txt v(clkin) v(xadc.s)
.endc
.end
