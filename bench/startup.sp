* startup: bias start-up after a supply ramp and from a forced zero state
* ------------------------------------------------------------------------------
* startup.sp   constant-gm core start-up against its running current
* ------------------------------------------------------------------------------
* The target is the core current after the start-up device has been held off
* for 10 us, so a core held up by the start-up branch, or one that never leaves
* zero, cannot meet it. A transient sets the target because the stage's
* operating point does not converge at every crossing, and ngspice's fallback
* lands on the zero state of the core. Three transients follow from all nodes
* at zero (uic): a 1 us ramp, a 100 us ramp, and the full supply at once.
* Each record also prints the start-up branch's share of the core current at
* its end (branch_*_pct), against the 1 % that the row allows.

.include ../netlist/jesca_stage.spice

.param tramp=1u toff=1
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vgnd vss 0 0

vvcm vcm_s 0 0.3
rvcm vcm_s vcm 200
vvref vref_s 0 0.6
rvref vref_s vref 50
vvin vin_s 0 0.6
rvin vin_s vin 500
rclk clk vss 1k
vfast fast_s 0 {fast*vdd}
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

xdut vdd vss vin vref vcm clk fast trim code5 code4 code3 code2 code1 code0
+ half1 half0 out cmp p1 p2 p2b jesca_stage
xload out vss cap_cmim w=52e-6 l=52e-6

* start-up gate tied low from toff on
vsoff soff 0 pwl(0 0 {toff} 0 {toff+10n} 1)
ssoff xdut.xbias.su vss soff 0 swoff
.model swoff sw vt=0.5 vh=0.1 ron=1k roff=1e15

* 100 pS on every node, as in the benches that take an operating point; it
* moves nothing that this bench reads.
.option rshunt=1e10

.save @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xms.nsg13_lv_nmos[ids] @n.xdut.xbias.xmpu.nsg13_lv_pmos[ids] v(vdd)

* KLU solves the stage about a third faster than Sparse 1.3, with the same figures
.option klu

.control
* target: full supply at once, start-up gate tied low after 5 us
alterparam tramp=10p
alterparam toff=5u
reset
tran 10n 15u 0 25n uic
let core_ref_ua = (@n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] + @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]) * 1e6
meas tran core_ref_end find core_ref_ua at=15u
meas tran core_ref_mid find core_ref_ua at=10u
let core_ref_drift_pct = 100 * (core_ref_end / core_ref_mid - 1)
print core_ref_drift_pct
let held_na = abs(@n.xdut.xbias.xms.nsg13_lv_nmos[ids]) * 1e9
meas tran startup_held_na find held_na at=15u
set core_ref = $&core_ref_end
alterparam toff=1

* 1 us ramp, resolved by steps of at most 5 ns: at 25 ns the step collapsed on
* the DAC reference's HBT at ss_cold with the start-up branch left on
alterparam tramp=1u
reset
tran 10n 11u 0 5n uic
let core = (@n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] + @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]) * 1e6
let branch = (abs(@n.xdut.xbias.xms.nsg13_lv_nmos[ids]) + abs(@n.xdut.xbias.xmpu.nsg13_lv_pmos[ids])) * 1e6
let target = core * 0 + $core_ref
wrdata ramp1.txt core branch target
let share = 100 * branch / core
meas tran branch_ramp1_pct find share at=11u

* 100 us ramp
alterparam tramp=100u
reset
tran 50n 110u 0 100n uic
let core = (@n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] + @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]) * 1e6
let branch = (abs(@n.xdut.xbias.xms.nsg13_lv_nmos[ids]) + abs(@n.xdut.xbias.xmpu.nsg13_lv_pmos[ids])) * 1e6
let target = core * 0 + $core_ref
wrdata ramp100.txt core branch target
let share = 100 * branch / core
meas tran branch_ramp100_pct find share at=110u

* supply present, core forced to zero
alterparam tramp=10p
reset
tran 10n 10u 0 25n uic
let core = (@n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] + @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]) * 1e6
let branch = (abs(@n.xdut.xbias.xms.nsg13_lv_nmos[ids]) + abs(@n.xdut.xbias.xmpu.nsg13_lv_pmos[ids])) * 1e6
let target = core * 0 + $core_ref
wrdata zero.txt core branch target
let share = 100 * branch / core
meas tran branch_zero_pct find share at=10u
.endc
.end
