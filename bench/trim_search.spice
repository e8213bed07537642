* ------------------------------------------------------------------------------
* trim_search.spice   full transient trim search, logic co-simulated
* ------------------------------------------------------------------------------
* The including deck sets fast (0 or 1) and gives the model trimlogic its
* d_cosim library by an absolute path. This search is kept for the decision
* timing that the static search leaves out: it checks that the comparator on
* the transistors settles within the logic's waits to the level that the
* static search read. The supply ramps in 10 us, the logic leaves reset at
* 15 us and runs in the Verilator co-simulation with its own 20 MHz clock,
* while the stage clock rests low. Steps of up to 0.5 us are enough, because
* every decision lasts 30 us or more and 0.1 us doubled the run for the same
* codes.

.include ../netlist/jesca_stage.spice
.include adc_load.spice

* ---------------------------------------------------------------- supplies and references
vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0
vvcm vcm_s 0 0.3
rvcm vcm_s vcm 200
xcvcm vcm vss cap_cmim w=26e-6 l=26e-6
vvref vref_s 0 0.6
rvref vref_s vref 50
xcvref vref vss cap_cmim w=26e-6 l=26e-6
vvin vin_s 0 0.6
rvin vin_s vin 500
vclk clk_s 0 0
rclk clk_s clk 1k
vfast fast_s 0 pwl(0 0 10u {fast*vdd})
rfast fast_s fast 1k

* ---------------------------------------------------------------- trim logic
.model to_logic adc_bridge in_low=0.55 in_high=0.55 rise_delay=10p fall_delay=10p
.model to_stage dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
vrst rst_s 0 pwl(0 0 15u 0 15.01u {vdd})
abridge_in [rst_s fast cmp] [rst_d fast_d cmp_d] to_logic
alogic [rst_d fast_d cmp_d] [c5_d c4_d c3_d c2_d c1_d c0_d h1_d h0_d trim_d done_d fail_d] trimlogic
abridge_out [c5_d c4_d c3_d c2_d c1_d c0_d h1_d h0_d trim_d done_d fail_d]
+ [b5 b4 b3 b2 b1 b0 bh1 bh0 trim_a done fail] to_stage
rdone done vss 100k
rfail fail vss 100k
rc5 b5 code5 1k
rc4 b4 code4 1k
rc3 b3 code3 1k
rc2 b2 code2 1k
rc1 b1 code1 1k
rc0 b0 code0 1k
rh1 bh1 half1 1k
rh0 bh0 half0 1k
rtrim trim_a trim 1k

* ---------------------------------------------------------------- stage
xdut vdd vss vin vref vcm clk fast trim code5 code4 code3 code2 code1 code0
+ half1 half0 out cmp p1 p2 p2b jesca_stage
xadc vdd vss out p1 p2 p2b vcm adc_load

.tran 0.5u {fast > 0.5 ? 0.46m : 1.92m}
.save v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(bh1) v(bh0) v(done) v(fail) v(vdd)

.control
* done and fail rise on the same clock edge, so the run stops at done; a search
* that never ends runs to the stop time and reports done low
stop when v(done) > 1.05
run
let last = length(time) - 1
let supply = v(vdd)[last]
let code_found = 32*(v(b5)[last] gt supply/2) + 16*(v(b4)[last] gt supply/2) + 8*(v(b3)[last] gt supply/2) + 4*(v(b2)[last] gt supply/2) + 2*(v(b1)[last] gt supply/2) + (v(b0)[last] gt supply/2)
let halves_found = 2*(v(bh1)[last] gt supply/2) + (v(bh0)[last] gt supply/2)
let done_flag = v(done)[last] gt supply/2
let fail_flag = v(fail)[last] gt supply/2
print code_found halves_found done_flag fail_flag
.endc
