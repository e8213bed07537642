* stage: whole stage with the trim logic, from power-up to amplification
* ------------------------------------------------------------------------------
* stage.sp   supply ramp, reset, trim search, then clocked 0.4 V steps
* ------------------------------------------------------------------------------
* The supply ramps in 10 us and the logic leaves reset at 20 us. The stage
* clock rests low through the search and starts a period and a half before
* trim is released (360.1 us with the present waits), so the clock generator
* must hold both phases off with the clock running until the first falling
* edge after the release. Gain comes from the last two samples on the ADC
* capacitor after done, and the run ends about five periods after done.

.include ../netlist/jesca_stage.spice
.include adc_load.spice

.param vrefv=0.6 vina='vrefv+0.1' vinb='vrefv+0.05' tclk=400n tstart=359.4u

* ---------------------------------------------------------------- supplies and references
vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0
vvcm vcm_s 0 0.3
rvcm vcm_s vcm 200
xcvcm vcm vss cap_cmim w=26e-6 l=26e-6
vvref vref_s 0 {vrefv}
rvref vref_s vref 50
xcvref vref vss cap_cmim w=26e-6 l=26e-6
vvin vin_s 0 pulse({vinb} {vina} {tstart+tclk/2+20n} 2n 2n {tclk-2n} {2*tclk})
rvin vin_s vin 500
vclk clkin 0 pulse(0 {vdd} {tstart+tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clkin clk 1k
vfast fast_s 0 pwl(0 0 10u {vdd})
rfast fast_s fast 1k

* ---------------------------------------------------------------- trim logic
.model trimlogic d_cosim simulation="$ROOT/build/trim_cosim_vl.so" delay=10p
.model to_logic adc_bridge in_low=0.55 in_high=0.55 rise_delay=10p fall_delay=10p
.model to_stage dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
vrst rst_s 0 pwl(0 0 20u 0 20.01u {vdd})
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

* Once the stage clock runs, ngspice lands 5 ps after every rising edge of
* the logic's 20 MHz clock (25 ns + k 50 ns), so d_cosim never has to cut a
* step short for an output that the logic made inside it. A step so cut and
* then rejected left Verilator ahead of the analog time at done ("XSPICE time
* is behind vtime"), and one such run never advanced again. In the search the
* analog side is quiet and the 20 ns steps are kept: breakpoints on every
* logic edge there tripled the run, and 0.5 us steps once ended in "timestep
* too small" at a decision.
vedge edge 0 pulse(0 1 {354.975u + 5p} 0.5n 0.5n 24.5n 50n)
redge edge 0 1k

* ---------------------------------------------------------------- stage
xdut vdd vss vin vref vcm clk fast trim code5 code4 code3 code2 code1 code0
+ half1 half0 out cmp p1 p2 p2b jesca_stage
xadc vdd vss out p1 p2 p2b vcm adc_load

.tran 0.5n 385u 0 20n
.save v(clkin) v(xadc.s) v(done) v(fail) v(trim_a) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(bh1) v(bh0) v(vdd)

* KLU solves the stage about a third faster than Sparse 1.3, with the same figures
.option klu

.control
* The run goes on in chunks of accepted steps, and each chunk must move time
* on by 10 ns at least, so a run that stops advancing ends at once. It ends
* 1.8 us after done rises, or at the stop time.
let chunk_start = 0
let finished = 0
let done_time = -1
while finished = 0
  step 2000
  let last = length(time) - 1
  let now = time[last]
  if now - chunk_start < 10n
    echo "stage.sp: the run stopped advancing at $&now s"
    quit 1
  end
  let chunk_start = time[last]
  if done_time < 0 and v(done)[last] > v(vdd)[last]/2
    let done_time = time[last]
  end
  if time[last] >= 385u - 1n
    let finished = 1
  end
  if done_time > 0 and time[last] > done_time + 1.8u
    let finished = 1
  end
end

* the stage clock must run before trim is released
meas tran clock_start when v(clkin)=0.6 rise=1
meas tran trim_release when v(trim_a)=0.6 fall=1
if clock_start > trim_release
  echo "stage.sp: trim was released before the stage clock started; move tstart earlier"
  quit 1
end

let last = length(time) - 1
let supply = v(vdd)[last]
let code_found = 32*(v(b5)[last] gt supply/2) + 16*(v(b4)[last] gt supply/2) + 8*(v(b3)[last] gt supply/2) + 4*(v(b2)[last] gt supply/2) + 2*(v(b1)[last] gt supply/2) + (v(b0)[last] gt supply/2)
let halves_found = 2*(v(bh1)[last] gt supply/2) + (v(bh0)[last] gt supply/2)
let fail_flag = v(fail)[last] gt supply/2
print code_found halves_found fail_flag
wrdata stage.txt v(clkin) v(xadc.s) v(done)
rusage time
.endc
.end
