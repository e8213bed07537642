* ------------------------------------------------------------------------------
* trim_static.spice   stage under static pins for trim operating points
* ------------------------------------------------------------------------------
* The including deck sets fast (0 or 1), code and powerup. With powerup = 1 the
* supply ramps from zero in 10 us, half1 rises at 99.5 us and trim is released
* at 100 us, for a power-up transient; with powerup = 0 they stand still for
* operating points. The clock rests low, and the trim, code
* and half-unit pins and the temperature are changed with alter between
* operating points, so the kit's models load once for a whole search:
*   trim high   generator holds both phases off, x on vcm, op-amp open loop
*               as the comparator, cmp is the AND gate's answer
*   trim low    sample phase, op-amp in unity gain, out - vcm is the offset
*               that the held code leaves

.include ../netlist/jesca_stage.spice
.include adc_load.spice

* ---------------------------------------------------------------- supplies and references
vsup vdd 0 pwl(0 {(1-powerup)*vdd} 10u {vdd})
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
vfast fast_s 0 {fast*vdd}
rfast fast_s fast 1k

* ---------------------------------------------------------------- static pins
vtrim trim_s 0 {vdd}
vrelease trim_r trim_s pwl(0 0 100u 0 100.01u {-powerup*vdd})
rtrim trim_r trim 1k
vh1 h1_s 0 0
* half1 rises half a microsecond before the release: on the release edge, or
* 2 us after it, some samples stopped on "timestep too small" just after 100 us
vhold h1_r h1_s pwl(0 0 99.5u 0 99.51u {powerup*vdd})
rh1 h1_r half1 1k
vh0 h0 0 0
rh0 h0 half0 1k
vc5 c5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vc4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc0 c0 0 {vdd*(code - 2*floor(code/2))}
rc5 c5 code5 1k
rc4 c4 code4 1k
rc3 c3 code3 1k
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k

* ---------------------------------------------------------------- stage
xdut vdd vss vin vref vcm clk fast trim code5 code4 code3 code2 code1 code0
+ half1 half0 out cmp p1 p2 p2b jesca_stage
xadc vdd vss out p1 p2 p2b vcm adc_load

* The trim-hold flip-flop is bistable under a static clock with trim low, and
* source stepping drops node sets, so its storage nodes are tied through
* 1 kohm to the trim pin. They hold that level in both states used here (high
* while trim holds the phases off, low once the hold is released), so the
* ties carry no current.
rholdq  xdut.xclk.q  trim 1k
rholdm1 xdut.xclk.m1 trim 1k

* 1 pS on every node defines the nodes that the open switches leave floating
.option rshunt=1e12
