* opamp_gain: open-loop DC gain of the op-amp alone, amplify-phase load
* ------------------------------------------------------------------------------
* opamp_gain.sp   open-loop gain at 10 Hz, both ranges
* ------------------------------------------------------------------------------
* The op-amp's bias voltages come from copies of the bias cell's output legs,
* fed by a kit rppd resistor from vdd, so that the leg current follows the
* resistor corner and the supply roughly as the constant-gm core does (0.75 and
* 1.3 times typical at ss_cold and ff_hot). The cascode legs take one core
* unit (I_B / 8 in the fast range) where the bias cell does, so cnunits and
* cpxwidth change with the range. A 1 kH inductor closes
* the loop at DC, so the output rests at vcm, while a 1 F capacitor holds the
* inverting input at AC ground. The output carries the amplify-phase load:
* the ADC network with its switch closed and the series Cf and Cs (0.42 pF).

.include adc_load.spice

.param lref=183e-6 cnunits=1 cpxwidth=2e-6

* ---------------------------------------------------------------- supplies
vsup vdd 0 {vdd}
vgnd vss 0 0
vvcm vcm_s 0 0.3
rvcm vcm_s vcm 200
xcvcm vcm vss cap_cmim w=26e-6 l=26e-6
vp1 p1 vss 0
vp2 p2 vss {vdd}
vp2b p2b vss 0

* ---------------------------------------------------------------- bias legs
* I_B into the vbn unit, 10 uA (fast) or 1.25 uA (slow) at typical
xrref vdd vbn vss rppd w=0.5e-6 l={lref} m=1 b=0
xrn   vbn  vbn  vss  vss  sg13_lv_nmos w=16u  l=2u   ng=2 m=1
xbp   cbp  vbn  vss  vss  sg13_lv_nmos w=16u  l=2u   ng=2 m=1
xbpc  vbp  vcn  cbp  vss  sg13_lv_nmos w=4u   l=0.5u ng=1 m=1
xrp   vbp  vbp  vdd  vdd  sg13_lv_pmos w=8u   l=0.5u ng=1 m=1
xcnp  vcn  vbp  vdd  vdd  sg13_lv_pmos w=8u   l=0.5u ng=1 m={cnunits}
xdn   vcn  vcn  cns  vss  sg13_lv_nmos w=7.5u l=0.5u  ng=1 m=1
xdt   cns  vcn  vss  vss  sg13_lv_nmos w=2.2u l=4u   ng=1 m=1
xcp   ccp  vbn  vss  vss  sg13_lv_nmos w=16u  l=2u   ng=2 m=1
xcpx  vcp  vbn  vss  vss  sg13_lv_nmos w={cpxwidth} l=2u ng=1 m=1
xcpc  vcp  vcn  ccp  vss  sg13_lv_nmos w=4u   l=0.5u ng=1 m=1
xdp   vcp  vcp  cps  cps  sg13_lv_pmos w=4.6u l=0.5u ng=1 m=1
xdpt  cps  vcp  vdd  vdd  sg13_lv_pmos w=1u   l=1u   ng=1 m=1

* ---------------------------------------------------------------- op-amp
vin inp vcm dc 0 ac 1
xopamp vdd vss inp x out trimp trimn vbp vbn vcp vcn jesca_opamp
lfb out x 1k
cfb x vss 1

* ---------------------------------------------------------------- load
xadc vdd vss out p1 p2 p2b vcm adc_load
xcser out vss cap_cmim w=16.7e-6 l=16.7e-6

.control
* ---------------------------------------------------------------- fast range
alterparam lref=183e-6
alterparam cnunits=1
alterparam cpxwidth=2e-6
reset
op
let settled = abs(v(out) - v(vcm)) lt 0.02
if settled = 0
  echo "opamp_gain: fast-range operating point did not settle"
  let fail_fast = not_a_vector
end
let ib_fast_ua = @n.xrn.nsg13_lv_nmos[ids] * 1e6
print ib_fast_ua
ac lin 1 10 10
let a0_fast_db = db(v(out)/v(inp))
print a0_fast_db

* ---------------------------------------------------------------- slow range
alterparam lref=1620e-6
alterparam cnunits=3
alterparam cpxwidth=16e-6
reset
op
let settled = abs(v(out) - v(vcm)) lt 0.02
if settled = 0
  echo "opamp_gain: slow-range operating point did not settle"
  let fail_slow = not_a_vector
end
let ib_slow_ua = @n.xrn.nsg13_lv_nmos[ids] * 1e6
print ib_slow_ua
ac lin 1 10 10
let a0_slow_db = db(v(out)/v(inp))
print a0_slow_db
.endc
.end
