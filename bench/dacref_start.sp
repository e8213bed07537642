* dacref_start: DAC reference dV after a start from all nodes at zero
* ------------------------------------------------------------------------------
* dacref_start.sp   forcing loop of the DAC reference started by transient
* ------------------------------------------------------------------------------
* The operating point of dacref.sp can settle on a low-current state of the
* forcing loop. This bench starts the whole stage from zero with the supply
* present (uic) and reads dV after 20, 40 and 90 us, so a loop that never leaves
* that state reads low here too, while one that the operating point alone put
* there reads its design value. The trim logic starts its search after a bias
* wait of 100 us, so dV is judged at 90 us.

.include static_stage.spice

vamp amp 0 0
vfast fast_s 0 {fast*vdd}
rfast fast_s fast 1k
vjoin out a 0

.save v(xbias.dvp) v(xbias.dvn) v(xbias.fx)
.save @n.xbias.xmn1.nsg13_lv_nmos[ids] @n.xbias.xmn2.nsg13_lv_nmos[ids]

.control
tran 20n 90u 0 100n uic
let dv_now = (v(xbias.dvp) - v(xbias.dvn)) * 1e3
let fx_now = v(xbias.fx) * 1e3
meas tran dv_20us_mv find dv_now at=20u
meas tran dv_40us_mv find dv_now at=40u
meas tran dv_mv find dv_now at=90u
meas tran vbe_mv find fx_now at=90u
let core_now = (@n.xbias.xmn1.nsg13_lv_nmos[ids] + @n.xbias.xmn2.nsg13_lv_nmos[ids]) * 1e6
meas tran core_ua find core_now at=90u
.endc
.end
