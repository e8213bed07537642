#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dacref_loop.py   forcing loop gain of the DAC reference
# ------------------------------------------------------------------------------
"""Breaks the forcing loop at the pass-device gates and prints its phase margin."""

import argparse
import os
import re
import subprocess
import sys

# The loop runs from the amplifier output vgf through the gates of Pf1 to Pf3,
# so those three gates move to vgl and the probe sits between vgl and vgf.
CUT_DEVICES = ("xpf1", "xpf2", "xpf3")

DECK = """* dacref_loop: forcing loop of the DAC reference, {range_name} range
.include {header}
.include {netlist}

vsup vdd 0 {{vdd}}
vgnd vss 0 0
vfast fast 0 {fast_level}
vidac idac 0 {{vdd/2}}
xbias vdd vss fast vbp vbn vcp vcn idac jesca_bias
xw1 vbn vss cparasitic c=15f
xw2 vbp vss cparasitic c=15f
xw3 vcn vss cparasitic c=15f
xw4 vcp vss cparasitic c=15f

.param probev=1 probei=0
.nodeset v(xbias.fx)=0.6 v(xbias.fy)=0.6 v(xbias.fz)=0.55 v(xbias.vgf)=0.6
+ v(xbias.vgl)=0.6 v(xbias.fda)=0.6 v(xbias.fsu)=0
.option rshunt=1e12
* Sparse 1.3 took two minutes in gmin stepping at ff, 1.32 V, -10 C, wcs
.option klu

.control
set num_threads=1
optran 1 1 1 0 10u 0
op
let balance_mv = (v(xbias.fx) - v(xbias.fy)) * 1e3
let dv_mv = (v(xbias.dvp) - v(xbias.dvn)) * 1e3
print balance_mv dv_mv
ac dec 40 1 1g
alterparam probev=0
alterparam probei=1
reset
ac dec 40 1 1g

* Tian's formula from the two injections
let v1 = ac1.v(xbias.vgl)
let i1 = ac1.i(v.xbias.vprobe)
let v2 = ac2.v(xbias.vgl)
let i2 = ac2.i(v.xbias.vprobe)
let loopgain = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let magnitude = db(loopgain)
let phase = 180/pi*cph(loopgain)
meas ac a0_db find magnitude at=1
meas ac ugf_hz when magnitude=0 fall=1
meas ac phase_ugf find phase when magnitude=0 fall=1
let pm_deg = 180 + phase_ugf
let ugf_khz = ugf_hz / 1e3
print pm_deg ugf_khz
wrdata loop.txt magnitude phase
.endc
.end
"""


class LoopError(Exception):
    pass


def cut_netlist(text):
    """The netlist with the forcing loop of jesca_bias opened at the pass-device gates."""
    lines = text.splitlines()
    inside, cut, result = False, 0, []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == "jesca_bias"
        elif words and words[0].lower() in (".ends", ".ends jesca_bias") and inside:
            result.append("vprobe vgl vgf dc 0 ac {probev}")
            result.append("iprobe 0 vgl dc 0 ac {probei}")
            inside = False
        elif inside and words and words[0].lower() in CUT_DEVICES:
            if len(words) < 3 or words[2].lower() != "vgf":
                raise LoopError(f"{words[0]} does not take its gate from vgf: {line}")
            words[2] = "vgl"
            line = " ".join(words)
            cut += 1
        result.append(line)
    if cut != len(CUT_DEVICES):
        raise LoopError(f"found {cut} of the {len(CUT_DEVICES)} pass devices in jesca_bias")
    return "\n".join(result) + "\n"


def figures(log):
    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--fast", type=float, default=float(os.environ.get("SIGNOFF_FAST", "1")))
    args = parser.parse_args(argv)
    if not (args.dir and args.header and args.netlist):
        print("dacref_loop.py: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    folder = os.path.abspath(args.dir)
    try:
        with open(args.netlist) as handle:
            cut = cut_netlist(handle.read())
        with open(os.path.join(folder, "cut.spice"), "w") as handle:
            handle.write(cut)
        range_name = "fast" if args.fast > 0.5 else "slow"
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(DECK.format(range_name=range_name, header=os.path.abspath(args.header),
                                     netlist=os.path.join(folder, "cut.spice"),
                                     fast_level="{vdd}" if args.fast > 0.5 else "0"))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        with open(os.path.join(folder, "loop.log"), "w") as handle:
            handle.write(log)

        # A failed operating point falls back to a transient one, and an
        # error inside the control block leaves the exit status at 0.
        if done.returncode != 0 or re.search(r"^Error", log, re.MULTILINE):
            raise LoopError("ngspice failed, see loop.log")
        if re.search(r"transient op", log, re.IGNORECASE):
            raise LoopError("the operating point fell back to a transient one")
        values = figures(log)
        for name in ("balance_mv", "dv_mv", "a0_db", "ugf_khz", "pm_deg"):
            if name not in values:
                raise LoopError(f"ngspice printed no {name}")
        if abs(values["balance_mv"]) > 2:
            raise LoopError(f"the loop holds fx {values['balance_mv']:.2f} mV off fy")
    except (OSError, LoopError) as error:
        print(f"dacref_loop.py: {error}", file=sys.stderr)
        return 1
    for name in ("dv_mv", "a0_db", "ugf_khz", "pm_deg"):
        print(f"{name} = {values[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
