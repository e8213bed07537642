* opamp_op: op-amp operating point and the loads of the current-buffer equations
* ------------------------------------------------------------------------------
* opamp_op.sp   small-signal values for the sizing note, fast range
* ------------------------------------------------------------------------------
* A 1 H inductor joins the op-amp output to out, so the operating point is the
* sample-phase loop's while, at 100 MHz, the op-amp no longer drives out. An AC
* current into out then reads the load (at 10 MHz), and one into the first-stage output
* reads Co1 with the op-amp output held at AC ground by cshort.

.include static_stage.spice

.param clkhigh=0 inject_out=1 inject_o1=0 cshort=1e-18
vamp amp 0 {clkhigh*vdd}
vfast fast_s 0 {vdd}
rfast fast_s fast 1k
ljoin a out 1
iout 0 out dc 0 ac {inject_out}
io1 0 xopamp.o1 dc 0 ac {inject_o1}
cshort a vss {cshort}

.control
op
let gm1_ms = @n.xopamp.xm1b.nsg13_lv_pmos[gm] * 1e3
let gmb_ms = @n.xopamp.xm4b.nsg13_lv_nmos[gm] * 1e3
let gm2_ms = @n.xopamp.xm7.nsg13_lv_pmos[gm] * 1e3
let id1_ua = @n.xopamp.xm1b.nsg13_lv_pmos[ids] * 1e6
let id7_ua = @n.xopamp.xm7.nsg13_lv_pmos[ids] * 1e6
print gm1_ms gmb_ms gm2_ms id1_ua id7_ua

* sample-phase load, at 10 MHz where the switches are short
ac lin 1 10meg 10meg
let cl_sample_pf = imag(1/v(out)) / (2*pi*frequency) * 1e12
print cl_sample_pf

* amplify-phase load
alterparam clkhigh=1
reset
ac lin 1 10meg 10meg
let cl_amplify_pf = imag(1/v(out)) / (2*pi*frequency) * 1e12
print cl_amplify_pf

* first-stage output, op-amp output at AC ground
alterparam clkhigh=0
alterparam cshort=1u
alterparam inject_out=0
alterparam inject_o1=1
reset
ac lin 1 100meg 100meg
let co1_pf = imag(1/v(xopamp.o1)) / (2*pi*frequency) * 1e12
print co1_pf
.endc
.end
