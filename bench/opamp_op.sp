* opamp_op: op-amp operating point, saturation margins and compensation loads
* ------------------------------------------------------------------------------
* opamp_op.sp   small-signal values and saturation margins, both ranges
* ------------------------------------------------------------------------------
* A 1 H inductor joins the op-amp output to out, so the operating point is the
* sample-phase loop's while, at 10 MHz and above, the op-amp no longer drives
* out. An AC current into out reads the load, one into o1 reads Co1 and one
* into trimn reads the folding node, each with the op-amp output held at AC
* ground by cshort (and o1 by choldo1 for the folding node). xcref is a copy of Cc, read the same way, so that Cc can be
* taken off the folding node.
*
* The margin is Vds - Vdsat of every op-amp device except those that work in
* triode by design: M9 and M10, the lower rows of the stacked output sink, and
* Mr, the resistor of its gate filter. Each range has its
* own operating point; a loop that did not settle (out more than 20 mV from
* vcm, or o1 outside the rails) reads an undefined vector, so the run fails
* rather than keeping a figure of the other range.

.include static_stage.spice

.param clkhigh=0 fastlevel=1 inject_out=0 inject_o1=0 inject_x=0 cshort=1e-18 choldo1=1e-18
vamp amp 0 {clkhigh*vdd}
vfast fast_s 0 {fastlevel*vdd}
rfast fast_s fast 1k
ljoin a out 1
iout 0 out dc 0 ac {inject_out}
io1 0 xopamp.o1 dc 0 ac {inject_o1}
ix 0 trimn dc 0 ac {inject_x}
cshort a vss {cshort}
choldo1 xopamp.o1 vss {choldo1}

* Cc copy, same size as in the op-amp
vcref cref 0 dc 0 ac 1
xcref cref 0 cap_cmim w=28e-6 l=28e-6

.control
* ---------------------------------------------------------------- fast range
alterparam fastlevel=1
reset
op
let settled = abs(v(out) - v(vcm)) lt 0.02 and v(xopamp.o1) gt 0.1 and v(xopamp.o1) lt v(vdd) - 0.1
if settled = 0
  echo "opamp_op: fast-range operating point did not settle"
  let fail_fast = not_a_vector
end
let m0  = @n.xopamp.xm0.nsg13_lv_pmos[vds]  - @n.xopamp.xm0.nsg13_lv_pmos[vdss]
let m1a = @n.xopamp.xm1a.nsg13_lv_pmos[vds] - @n.xopamp.xm1a.nsg13_lv_pmos[vdss]
let m1b = @n.xopamp.xm1b.nsg13_lv_pmos[vds] - @n.xopamp.xm1b.nsg13_lv_pmos[vdss]
let m3a = @n.xopamp.xm3a.nsg13_lv_nmos[vds] - @n.xopamp.xm3a.nsg13_lv_nmos[vdss]
let m3b = @n.xopamp.xm3b.nsg13_lv_nmos[vds] - @n.xopamp.xm3b.nsg13_lv_nmos[vdss]
let m4a = @n.xopamp.xm4a.nsg13_lv_nmos[vds] - @n.xopamp.xm4a.nsg13_lv_nmos[vdss]
let m4b = @n.xopamp.xm4b.nsg13_lv_nmos[vds] - @n.xopamp.xm4b.nsg13_lv_nmos[vdss]
let m5a = @n.xopamp.xm5a.nsg13_lv_pmos[vds] - @n.xopamp.xm5a.nsg13_lv_pmos[vdss]
let m5b = @n.xopamp.xm5b.nsg13_lv_pmos[vds] - @n.xopamp.xm5b.nsg13_lv_pmos[vdss]
let m6a = @n.xopamp.xm6a.nsg13_lv_pmos[vds] - @n.xopamp.xm6a.nsg13_lv_pmos[vdss]
let m6b = @n.xopamp.xm6b.nsg13_lv_pmos[vds] - @n.xopamp.xm6b.nsg13_lv_pmos[vdss]
let m7  = @n.xopamp.xm7.nsg13_lv_pmos[vds]  - @n.xopamp.xm7.nsg13_lv_pmos[vdss]
let m8  = @n.xopamp.xm8.nsg13_lv_nmos[vds]  - @n.xopamp.xm8.nsg13_lv_nmos[vdss]
let margins = vector(13)
let margins[0] = m0
let margins[1] = m1a
let margins[2] = m1b
let margins[3] = m3a
let margins[4] = m3b
let margins[5] = m4a
let margins[6] = m4b
let margins[7] = m5a
let margins[8] = m5b
let margins[9] = m6a
let margins[10] = m6b
let margins[11] = m7
let margins[12] = m8
let sat_margin_fast_mv = vecmin(margins) * 1e3
print m0 m1b m3b m4a m4b m5a m5b m6a m6b m7 m8
let gm1_ms = @n.xopamp.xm1b.nsg13_lv_pmos[gm] * 1e3
let gmb_ms = @n.xopamp.xm4b.nsg13_lv_nmos[gm] * 1e3
let gm2_ms = @n.xopamp.xm7.nsg13_lv_pmos[gm] * 1e3
let id1_ua = @n.xopamp.xm1b.nsg13_lv_pmos[ids] * 1e6
let id4_ua = @n.xopamp.xm4b.nsg13_lv_nmos[ids] * 1e6
let id7_ua = @n.xopamp.xm7.nsg13_lv_pmos[ids] * 1e6
print sat_margin_fast_mv gm1_ms gmb_ms gm2_ms id1_ua id4_ua id7_ua
set gm1_v = $&gm1_ms
set gmb_v = $&gmb_ms

* sample-phase load, at 10 MHz where the switches are short
alterparam inject_out=1
reset
ac lin 1 10meg 10meg
let cl_sample_pf = imag(1/v(out)) / (2*pi*frequency) * 1e12
let cc_pf = imag(-i(vcref)) / (2*pi*frequency) * 1e12
let gbw_mhz = $gm1_v * 1e-3 / (2*pi*cc_pf*1e-12) / 1e6
print cl_sample_pf cc_pf gbw_mhz
set cc_v = $&cc_pf

* amplify-phase load
alterparam clkhigh=1
reset
ac lin 1 10meg 10meg
let cl_amplify_pf = imag(1/v(out)) / (2*pi*frequency) * 1e12
print cl_amplify_pf

* first-stage output and folding node, op-amp output at AC ground
alterparam clkhigh=0
alterparam cshort=1u
alterparam inject_out=0
alterparam inject_o1=1
reset
ac lin 1 100meg 100meg
let co1_pf = imag(1/v(xopamp.o1)) / (2*pi*frequency) * 1e12
print co1_pf
alterparam inject_o1=0
alterparam inject_x=1
alterparam choldo1=1u
reset
ac lin 1 100meg 100meg
let cx_pf = imag(1/v(trimn)) / (2*pi*frequency) * 1e12 - $cc_v
let fx_mhz = $gmb_v * 1e-3 / (2*pi*cx_pf*1e-12) / 1e6
print cx_pf fx_mhz

* ---------------------------------------------------------------- slow range
alterparam inject_x=0
alterparam cshort=1e-18
alterparam choldo1=1e-18
alterparam fastlevel=0
reset
op
let settled = abs(v(out) - v(vcm)) lt 0.02 and v(xopamp.o1) gt 0.1 and v(xopamp.o1) lt v(vdd) - 0.1
if settled = 0
  echo "opamp_op: slow-range operating point did not settle"
  let fail_slow = not_a_vector
end
let s0  = @n.xopamp.xm0.nsg13_lv_pmos[vds]  - @n.xopamp.xm0.nsg13_lv_pmos[vdss]
let s1a = @n.xopamp.xm1a.nsg13_lv_pmos[vds] - @n.xopamp.xm1a.nsg13_lv_pmos[vdss]
let s1b = @n.xopamp.xm1b.nsg13_lv_pmos[vds] - @n.xopamp.xm1b.nsg13_lv_pmos[vdss]
let s3a = @n.xopamp.xm3a.nsg13_lv_nmos[vds] - @n.xopamp.xm3a.nsg13_lv_nmos[vdss]
let s3b = @n.xopamp.xm3b.nsg13_lv_nmos[vds] - @n.xopamp.xm3b.nsg13_lv_nmos[vdss]
let s4a = @n.xopamp.xm4a.nsg13_lv_nmos[vds] - @n.xopamp.xm4a.nsg13_lv_nmos[vdss]
let s4b = @n.xopamp.xm4b.nsg13_lv_nmos[vds] - @n.xopamp.xm4b.nsg13_lv_nmos[vdss]
let s5a = @n.xopamp.xm5a.nsg13_lv_pmos[vds] - @n.xopamp.xm5a.nsg13_lv_pmos[vdss]
let s5b = @n.xopamp.xm5b.nsg13_lv_pmos[vds] - @n.xopamp.xm5b.nsg13_lv_pmos[vdss]
let s6a = @n.xopamp.xm6a.nsg13_lv_pmos[vds] - @n.xopamp.xm6a.nsg13_lv_pmos[vdss]
let s6b = @n.xopamp.xm6b.nsg13_lv_pmos[vds] - @n.xopamp.xm6b.nsg13_lv_pmos[vdss]
let s7  = @n.xopamp.xm7.nsg13_lv_pmos[vds]  - @n.xopamp.xm7.nsg13_lv_pmos[vdss]
let s8  = @n.xopamp.xm8.nsg13_lv_nmos[vds]  - @n.xopamp.xm8.nsg13_lv_nmos[vdss]
let slow_margins = vector(13)
let slow_margins[0] = s0
let slow_margins[1] = s1a
let slow_margins[2] = s1b
let slow_margins[3] = s3a
let slow_margins[4] = s3b
let slow_margins[5] = s4a
let slow_margins[6] = s4b
let slow_margins[7] = s5a
let slow_margins[8] = s5b
let slow_margins[9] = s6a
let slow_margins[10] = s6b
let slow_margins[11] = s7
let slow_margins[12] = s8
let sat_margin_slow_mv = vecmin(slow_margins) * 1e3
print s0 s1b s3b s4a s4b s5a s5b s6a s6b s7 s8
print sat_margin_slow_mv
.endc
.end
