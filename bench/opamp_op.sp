* opamp_op: op-amp operating point, saturation margins and compensation loads
* ------------------------------------------------------------------------------
* opamp_op.sp   small-signal values and saturation margins, both ranges
* ------------------------------------------------------------------------------
* A 1 H inductor joins the op-amp output to out, so the operating point is the
* sample-phase loop's while, at 10 MHz and above, the op-amp no longer drives
* out. An AC current into out reads the load, one into o1 reads Co1, one
* into trimn reads the folding node and one into vbo reads the sink's gate
* line, each with the op-amp output held at AC ground by cshort (and o1 by
* choldo1 for the folding node). The gate line's time constant is C / g of
* its admittance at 1 MHz, where omega tau stays far below 1. xcref is a copy of Cc, read the same way, so that Cc can be
* taken off the folding node.
*
* Each range's operating point ends with a table of every device's Vds,
* Vdsat, gm and current; bench/opamp_devices.py finds the op-amp's devices in
* it by their terminals (the extracted netlist renumbers them) and prints the
* least saturation margin, gm1, gmb, gm2, GBW and the folding-node pole. A
* loop that did not settle (out more than 20 mV from vcm, or o1 outside the
* rails) reads an undefined vector, so the run fails rather than keeping a
* figure of the other range.

.include static_stage.spice
.include forcing_nodeset.spice

.param clkhigh=0 fastlevel=1 inject_out=0 inject_o1=0 inject_x=0 inject_vbo=0 cshort=1e-18 choldo1=1e-18
vamp amp 0 {clkhigh*vdd}
vfast fast_s 0 {fastlevel*vdd}
rfast fast_s fast 1k
ljoin a out 1
iout 0 out dc 0 ac {inject_out}
io1 0 xopamp.o1 dc 0 ac {inject_o1}
ix 0 trimn dc 0 ac {inject_x}
ivbo 0 xopamp.vbo dc 0 ac {inject_vbo}
cshort a vss {cshort}
choldo1 xopamp.o1 vss {choldo1}

* Cc copy, two halves as in the op-amp
vcref cref 0 dc 0 ac 1
xcrefa cref 0 cap_cmim w=22e-6 l=22e-6
xcrefb cref 0 cap_cmim w=22e-6 l=22e-6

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
echo range fast
show all : vds vdss gm ids

* sample-phase load, at 10 MHz where the switches are short
alterparam inject_out=1
reset
ac lin 1 10meg 10meg
let cl_sample_pf = real(imag(1/v(out)) / (2*pi*frequency)) * 1e12
let cc_pf = real(imag(-i(vcref)) / (2*pi*frequency)) * 1e12
print cl_sample_pf cc_pf
set cc_v = $&cc_pf

* amplify-phase load
alterparam clkhigh=1
reset
ac lin 1 10meg 10meg
let cl_amplify_pf = real(imag(1/v(out)) / (2*pi*frequency)) * 1e12
print cl_amplify_pf

* first-stage output and folding node, op-amp output at AC ground
alterparam clkhigh=0
alterparam cshort=1u
alterparam inject_out=0
alterparam inject_o1=1
reset
ac lin 1 100meg 100meg
let co1_pf = real(imag(1/v(xopamp.o1)) / (2*pi*frequency)) * 1e12
print co1_pf
alterparam inject_o1=0
alterparam inject_x=1
alterparam choldo1=1u
reset
ac lin 1 100meg 100meg
let cx_pf = real(imag(1/v(trimn)) / (2*pi*frequency)) * 1e12 - $cc_v
print cx_pf

* sink gate line
alterparam inject_x=0
alterparam choldo1=1e-18
alterparam inject_vbo=1
reset
ac lin 1 1meg 1meg
let yvbo = 1/v(xopamp.vbo)
let gate_tau_fast_ns = real(imag(yvbo) / (2*pi*frequency*real(yvbo))) * 1e9
print gate_tau_fast_ns

* ---------------------------------------------------------------- slow range
alterparam inject_vbo=0
alterparam cshort=1e-18
alterparam fastlevel=0
reset
op
let settled = abs(v(out) - v(vcm)) lt 0.02 and v(xopamp.o1) gt 0.1 and v(xopamp.o1) lt v(vdd) - 0.1
if settled = 0
  echo "opamp_op: slow-range operating point did not settle"
  let fail_slow = not_a_vector
end
echo range slow
show all : vds vdss gm ids

alterparam cshort=1u
alterparam inject_vbo=1
reset
ac lin 1 1meg 1meg
let yvbo = 1/v(xopamp.vbo)
let gate_tau_slow_ns = real(imag(yvbo) / (2*pi*frequency*real(yvbo))) * 1e9
print gate_tau_slow_ns
.endc
.end
