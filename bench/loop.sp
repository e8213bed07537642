* loop: op-amp loop gain in its sample (beta 1) and amplify (beta 0.2) loops
* ------------------------------------------------------------------------------
* loop.sp   loop broken at the op-amp output by Tian's method
* ------------------------------------------------------------------------------
* The phases are held at the phase under test: the sample phase (feedback
* factor 1) or the amplify phase (about 0.185, labelled 0.2). fast and beta
* come from the row.

.include static_stage.spice
.include forcing_nodeset.spice

vamp amp 0 {beta < 0.99 ? vdd : 0}
vfast fast_s 0 {fast*vdd}
rfast fast_s fast 1k

* ---------------------------------------------------------------- probe
.param probev=1 probei=0
vprobe out a dc 0 ac {probev}
iprobe 0 out dc 0 ac {probei}

.control
ac dec 40 1 10g
alterparam probev=0
alterparam probei=1
reset
ac dec 40 1 10g

* Tian's formula from the two injections
let v1 = ac1.v(out)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(out)
let i2 = ac2.i(vprobe)
let loopgain = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let magnitude = db(loopgain)
let phase = 180/pi*cph(loopgain)

* open-loop gain of the op-amp in place: the voltage injection forces out, so
* the op-amp output a answers its own input difference
let openloop = db(-ac1.v(a)/(ac1.v(x)-ac1.v(vcm)))

meas ac a0_db find openloop at=10

* stage gains, for the second stage's own figure
let stage1 = db(ac1.v(xopamp.o1)/(ac1.v(x)-ac1.v(vcm)))
meas ac a1_db find stage1 at=10
let a2_db = a0_db - a1_db
meas ac ugf_hz when magnitude=0 fall=1
meas ac phase_ugf find phase when magnitude=0 fall=1
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf_hz / 1e6
print pm_deg ugf_mhz a2_db
wrdata loop.txt magnitude phase
.endc
.end
