* trim: offset search by the trim logic on the transistors, then the held code
* ------------------------------------------------------------------------------
* trim.sp   one mismatch sample, one range (fast from the row)
* ------------------------------------------------------------------------------
* Search: the supply ramps in 10 us, the logic leaves reset at 15 us and runs at
* 27 C in the Verilator co-simulation with its own 20 MHz clock, while the stage
* clock rests low. Hold: with holdphase = 1 the code pins take the code found
* and trim is low, the clock starts high and falls at 1 us, which ends the trim
* hold at the start of a sample phase as in operation, and out - vcm of the
* unity-gain sample phase is read after 8 us at 27, -10 and 70 C. The mid code
* at 27 C gives the offset before trim. Transients are used because the
* clock generator's flip-flop is bistable in an operating point. The search
* takes steps of up to 0.5 us, because every decision lasts 30 us or more and
* a step of 0.1 us doubled the run for the same codes.

.include ../netlist/jesca_stage.spice
.include adc_load.spice

.param holdphase=0 hold5=1 hold4=0 hold3=0 hold2=0 hold1=0 hold0=0

* ---------------------------------------------------------------- supplies and references
vsup vdd 0 pwl(0 {holdphase*vdd} 10u {vdd})
vgnd vss 0 0
vvcm vcm_s 0 0.3
rvcm vcm_s vcm 200
xcvcm vcm vss cap_cmim w=26e-6 l=26e-6
vvref vref_s 0 0.6
rvref vref_s vref 50
xcvref vref vss cap_cmim w=26e-6 l=26e-6
vvin vin_s 0 0.6
rvin vin_s vin 500
vclk clk_s 0 pwl(0 {holdphase*vdd} 1u {holdphase*vdd} 1.001u 0)
rclk clk_s clk 1k
vfast fast_s 0 pwl(0 {holdphase*fast*vdd} 10u {fast*vdd})
rfast fast_s fast 1k

* ---------------------------------------------------------------- trim logic
.model trimlogic d_cosim simulation="$ROOT/build/trim_cosim_vl.so" delay=10p
.model to_logic adc_bridge in_low=0.55 in_high=0.55 rise_delay=10p fall_delay=10p
.model to_stage dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
vrst rst_s 0 pwl(0 0 15u 0 15.01u {vdd})
abridge_in [rst_s fast cmp] [rst_d fast_d cmp_d] to_logic
alogic [rst_d fast_d cmp_d] [c5_d c4_d c3_d c2_d c1_d c0_d trim_d done_d fail_d] trimlogic
abridge_out [c5_d c4_d c3_d c2_d c1_d c0_d trim_d done_d fail_d]
+ [b5 b4 b3 b2 b1 b0 trim_a done fail] to_stage
rdone done vss 100k
rfail fail vss 100k

* pins follow the logic while searching and the held code afterwards; each
* parameter is bracketed, since numparam pastes its value in as text
bh5 h5 0 v=({1-holdphase})*v(b5)+({holdphase*hold5*vdd})
bh4 h4 0 v=({1-holdphase})*v(b4)+({holdphase*hold4*vdd})
bh3 h3 0 v=({1-holdphase})*v(b3)+({holdphase*hold3*vdd})
bh2 h2 0 v=({1-holdphase})*v(b2)+({holdphase*hold2*vdd})
bh1 h1 0 v=({1-holdphase})*v(b1)+({holdphase*hold1*vdd})
bh0 h0 0 v=({1-holdphase})*v(b0)+({holdphase*hold0*vdd})
bht ht 0 v=({1-holdphase})*v(trim_a)
rc5 h5 code5 1k
rc4 h4 code4 1k
rc3 h3 code3 1k
rc2 h2 code2 1k
rc1 h1 code1 1k
rc0 h0 code0 1k
rtrim ht trim 1k

* ---------------------------------------------------------------- stage
xdut vdd vss vin vref vcm clk fast trim code5 code4 code3 code2 code1 code0
+ out cmp p1 p2 p2b jesca_stage
xadc vdd vss out p1 p2 p2b vcm adc_load

* The DAC reference's forcing loop gives Newton more than one basin; these node
* sets start the operating point near its running state.
.nodeset v(xdut.xbias.fx)=0.6 v(xdut.xbias.fy)=0.6 v(xdut.xbias.fz)=0.55
+ v(xdut.xbias.vgf)=0.7 v(xdut.xbias.fda)=0.7 v(xdut.xbias.fsu)=0

* The hold runs start from an operating point with the clock high, where the
* trim hold latch is bistable and x floats unless the latch holds the phases
* off. These node sets put the latch in its hold state, as the search leaves
* it, and 1 pS on every node defines the nodes that the held switches leave
* open. Each hold run checks that the forcing loop holds fx on fy within 2 mV
* and ends without figures if not.
.nodeset v(xdut.xclk.q)={holdphase*vdd} v(xdut.xclk.s1)=0 v(xdut.xclk.sfb)=0
+ v(xdut.xclk.hold)={holdphase*vdd} v(xdut.xclk.holdb)=0 v(xdut.tr)={holdphase*vdd}
+ v(xdut.trb)=0 v(p1)=0 v(xdut.p1b)={holdphase*vdd} v(xdut.p1e)=0
+ v(xdut.p1eb)={holdphase*vdd} v(p2)=0 v(p2b)={holdphase*vdd}
.option rshunt=1e12

.tran {holdphase > 0.5 ? 0.1u : 0.5u} {holdphase > 0.5 ? 8u : (fast > 0.5 ? 0.46m : 1.92m)}
.save v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(done) v(fail) v(out) v(vcm) v(vdd) v(xdut.xbias.fx)
+ v(xdut.xbias.fy)

.control
* The search ends at done; the run stops there, as done and fail rise together
* from the same clock edge, and a search that never ends runs to the stop time.
stop when v(done) > 1.05
run
delete all
let last = length(time) - 1
let supply = v(vdd)[last]
let bit5 = v(b5)[last] gt supply/2
let bit4 = v(b4)[last] gt supply/2
let bit3 = v(b3)[last] gt supply/2
let bit2 = v(b2)[last] gt supply/2
let bit1 = v(b1)[last] gt supply/2
let bit0 = v(b0)[last] gt supply/2
let code_found = 32*bit5 + 16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0
let done_flag = v(done)[last] gt supply/2
let fail_flag = v(fail)[last] gt supply/2
print code_found done_flag fail_flag

* held code, trim released
alterparam holdphase=1
alterparam hold5=$&bit5
alterparam hold4=$&bit4
alterparam hold3=$&bit3
alterparam hold2=$&bit2
alterparam hold1=$&bit1
alterparam hold0=$&bit0
reset
run
if abs(v(xdut.xbias.fx)[length(time) - 1] - v(xdut.xbias.fy)[length(time) - 1]) > 2e-3
  echo "DAC reference forcing loop off balance, no figures"
  quit 1
end
let residual = v(out)[length(time) - 1] - v(vcm)[length(time) - 1]
set residual_27 = $&residual
option temp=-10
run
if abs(v(xdut.xbias.fx)[length(time) - 1] - v(xdut.xbias.fy)[length(time) - 1]) > 2e-3
  echo "DAC reference forcing loop off balance, no figures"
  quit 1
end
let residual = v(out)[length(time) - 1] - v(vcm)[length(time) - 1]
set residual_cold = $&residual
option temp=70
run
if abs(v(xdut.xbias.fx)[length(time) - 1] - v(xdut.xbias.fy)[length(time) - 1]) > 2e-3
  echo "DAC reference forcing loop off balance, no figures"
  quit 1
end
let residual = v(out)[length(time) - 1] - v(vcm)[length(time) - 1]
set residual_hot = $&residual

* mid code at 27 C: the offset before trim
option temp=27
alterparam hold5=1
alterparam hold4=0
alterparam hold3=0
alterparam hold2=0
alterparam hold1=0
alterparam hold0=0
reset
run
if abs(v(xdut.xbias.fx)[length(time) - 1] - v(xdut.xbias.fy)[length(time) - 1]) > 2e-3
  echo "DAC reference forcing loop off balance, no figures"
  quit 1
end
let vos_untrimmed_mv = (v(out)[length(time) - 1] - v(vcm)[length(time) - 1]) * 1e3

let residual_27_mv = $residual_27 * 1e3
let shift_cold_mv = ($residual_cold - $residual_27) * 1e3
let shift_hot_mv = ($residual_hot - $residual_27) * 1e3
let worst = abs($residual_27)
let other = abs($residual_cold)
let worst = worst*(worst ge other) + other*(other gt worst)
let other = abs($residual_hot)
let worst = worst*(worst ge other) + other*(other gt worst)
let vos_trimmed_mv = worst * 1e3
print residual_27_mv shift_cold_mv shift_hot_mv vos_trimmed_mv vos_untrimmed_mv
.endc
.end
