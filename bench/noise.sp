* noise: slow-range input-referred noise of the amplify phase, a .noise estimate
* ------------------------------------------------------------------------------
* noise.sp   amplify-phase network, 0.5 Hz to 10 MHz
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is the noise of the frozen
* amplify phase referred to the input through vref (gain -Cs/Cf). It is an
* estimate: sampled noise folding of the switched network is not included.
* x is reset in every sample phase, so its low-frequency noise never builds
* up; a noiseless 236 kohm from out to x stands for that reset, with its corner
* at the 250 kHz clock on the 2.7 pF of x. The output noise over the band is
* referred to the input by the nominal gain Cs / Cf = 4.

.include static_stage.spice
.include forcing_nodeset.spice
.param rdcval=236k

vamp amp 0 {vdd}
vfast fast_s 0 0
rfast fast_s fast 1k
vjoin out a 0

.control
noise v(out) vvref dec 20 0.5 10meg
setplot noise2
let vn_out_uvrms = onoise_total * 1e6
let vn_in_uvrms = vn_out_uvrms / 4
print vn_in_uvrms vn_out_uvrms
.endc
.end
