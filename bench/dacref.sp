* dacref: flat voltage of the trim DAC reference
* ------------------------------------------------------------------------------
* dacref.sp   dV across Rdv and the npn13G2 forcing loop, fast range
* ------------------------------------------------------------------------------
* dV sets the DAC step through the input replica, so a forcing loop that has
* lost its headroom shows here first: at ss, 1.08 V, -10 C the npn13G2 base-
* emitter voltage leaves the PMOS pass devices about 0.48 V. The transient
* operating point is switched off (optran step 0), so a point that gmin and
* source stepping miss ends the run with an error, and the run ends without
* figures unless the loop holds fx on fy within 2 mV with fx above 0.3 V
* (both at zero is the loop's off state).

.include static_stage.spice
.include forcing_nodeset.spice

vamp amp 0 0
vfast fast_s 0 {vdd}
rfast fast_s fast 1k
vjoin out a 0

* Sparse 1.3 stalled for minutes in gmin stepping at fs, 1.08 V, -10 C with
* the 288 npn13G2 instances; KLU finds the point in a few seconds
.option klu

.control
set num_threads=1
optran 1 1 1 0 10u 0
op
if abs(v(xbias.fx) - v(xbias.fy)) > 2e-3 | v(xbias.fx) < 0.3
  echo "DAC reference forcing loop off balance, no figures"
  quit 1
end
let dv_mv = (v(xbias.dvp) - v(xbias.dvn)) * 1e3
let vbe_mv = v(xbias.fx) * 1e3
let force_mv = (v(xbias.fy) - v(xbias.fx)) * 1e3
let pass_mv = (v(vdd) - v(xbias.fx)) * 1e3
print dv_mv vbe_mv force_mv pass_mv
.endc
.end
