* ------------------------------------------------------------------------------
* settle_common.spice   clocked stage into the ADC network, 0.4 V steps
* ------------------------------------------------------------------------------
* The deck that includes this sets tclk (clock period) and fastlevel (0 or 1).
* vin alternates each period between vref + 0.1 V (a 0.4 V output step) and
* vref + 0.05 V, so gain is the slope between two consecutive samples.

.include ../netlist/jesca_stage.spice
.include adc_load.spice

.param vrefv=0.6 vina='vrefv+0.1' vinb='vrefv+0.05'

* ---------------------------------------------------------------- supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* ---------------------------------------------------------------- references
* reference buffers of the front end: tens of ohms, decoupled
vvcm vcm_s 0 0.3
rvcm vcm_s vcm 200
xcvcm vcm vss cap_cmim w=26e-6 l=26e-6
vvref vref_s 0 {vrefv}
rvref vref_s vref 50
xcvref vref vss cap_cmim w=26e-6 l=26e-6

* ---------------------------------------------------------------- input
* changes 20 ns into p2, so it is settled through the next p1
vvin vin_s 0 pulse({vinb} {vina} {tclk/2+20n} 2n 2n {tclk-2n} {2*tclk})
rvin vin_s vin 500

* ---------------------------------------------------------------- clock
* clk low is p1 (sample), clk high is p2 (amplify)
vclk clkin 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clkin clk 1k

* ---------------------------------------------------------------- static pins
* mid code 32 with the half units apart, range and trim from the supply rails
* through a resistance
vfast fast_s 0 {fastlevel*vdd}
rfast fast_s fast 1k
rtrim trim vss 1k
rc5 code5 vdd 1k
rc4 code4 vss 1k
rc3 code3 vss 1k
rc2 code2 vss 1k
rc1 code1 vss 1k
rc0 code0 vss 1k
rh1 half1 vdd 1k
rh0 half0 vss 1k

* ---------------------------------------------------------------- stage and ADC
xdut vdd vss vin vref vcm clk fast trim code5 code4 code3 code2 code1 code0
+ half1 half0 out cmp p1 p2 p2b jesca_stage
xadc vdd vss out p1 p2 p2b vcm adc_load

* The DAC reference's forcing loop gives Newton more than one basin; these node
* sets start the operating point near its running state.
.nodeset v(xdut.xbias.fx)=0.6 v(xdut.xbias.fy)=0.6 v(xdut.xbias.fz)=0.55
+ v(xdut.xbias.vgf)=0.7 v(xdut.xbias.fda)=0.7 v(xdut.xbias.fsu)=0
