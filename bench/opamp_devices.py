#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# opamp_devices.py   op-amp device figures from ngspice show tables
# ------------------------------------------------------------------------------
"""Reads the device tables that bench/opamp_op.sp prints with `show` after each
range's operating point, finds the op-amp's transistors by their terminals in
the netlist that was simulated (schematic or extracted, where the devices are
renumbered), and prints the least saturation margin and the small-signal
values of each range.

    python3 bench/opamp_devices.py RUN_LOG NETLIST
"""

import math
import re
import sys

CELL = "jesca_opamp"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMETERS = ("vds", "vdss", "gm", "ids")
RANGES = ("fast", "slow")


class DeviceError(Exception):
    pass


def read_netlist(text, cell=CELL):
    """MOS instances of the cell, by lower-case name: (drain, gate, source, bulk, model)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif key.startswith(".ends") and inside:
            break
        elif inside and key.startswith("x") and len(words) >= 6 and words[5].lower() in MOS_MODELS:
            devices[key] = (*(word.lower() for word in words[1:5]), words[5].lower())
    if not devices:
        raise DeviceError(f"no transistor of {cell} in the netlist")
    return devices


def read_tables(text, instance="xopamp"):
    """Parameters of the instance's devices after each 'range NAME' line: {range: {device: {parameter: value}}}."""
    ranges = {}
    current = None
    names = None
    prefix = f"n.{instance}."
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "range":
            current = ranges.setdefault(words[1], {})
            names = None
            continue
        if current is None or not words:
            continue
        if words[0] == "device":
            names = words[1:]
        elif names is not None and words[0] in PARAMETERS and len(words) == len(names) + 1:
            for name, value in zip(names, words[1:]):
                if not name.startswith(prefix):
                    continue
                device = name[len(prefix):].split(".")[0]
                try:
                    current.setdefault(device, {})[words[0]] = float(value)
                except ValueError as error:
                    raise DeviceError(f"{name}: {words[0]} reads {value!r}") from error
    return ranges


def read_value(text, name):
    """The last 'name = number' line of a log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise DeviceError(f"{name} was not printed")
    return float(found[-1])


def in_triode_by_design(terminals):
    """Devices whose drain and source are one net (the dummies of the input
    pair and the gate-leakage device M1c, which carry no current), and the
    lower rows of the output sink and its gate line (M9, M9r): on gate vbo with
    one end on vss, they sit near 0.06 V as degeneration under M8 and M8r."""
    drain, gate, source, _, _ = terminals
    if drain == source:
        return True
    if gate != "vbo" or "vss" not in (drain, source):
        return False
    upper = source if drain == "vss" else drain
    return upper not in ("out", "vbo")


def figures(devices, table):
    """Least Vds - Vdsat (mV) over the devices that must saturate, and summed gm and current of the main devices."""
    missing = sorted(set(devices) - set(table))
    if missing:
        raise DeviceError(f"no operating point for {', '.join(missing[:5])}")
    margins = []
    for name, terminals in devices.items():
        values = table[name]
        if any(parameter not in values for parameter in PARAMETERS):
            raise DeviceError(f"{name} lacks one of {', '.join(PARAMETERS)}")
        if not in_triode_by_design(terminals):
            margins.append(abs(values["vds"]) - values["vdss"])

    def total(parameter, test):
        chosen = [table[name][parameter] for name, terminals in devices.items() if test(*terminals)]
        if not chosen:
            raise DeviceError(f"no device for {parameter}")
        return sum(abs(value) for value in chosen)

    return {
        "sat_margin_mv": min(margins) * 1e3,
        "gm1_ms": total("gm", lambda d, g, s, b, m: g == "inp" and d != s) * 1e3,
        "gmb_ms": total("gm", lambda d, g, s, b, m: g == "vcn" and "trimn" in (d, s)) * 1e3,
        "gm2_ms": total("gm", lambda d, g, s, b, m: g == "o1") * 1e3,
        "id1_ua": total("ids", lambda d, g, s, b, m: g == "inp" and d != s) * 1e6,
        "id7_ua": total("ids", lambda d, g, s, b, m: g == "o1") * 1e6,
    }


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            log = handle.read()
        with open(argv[2]) as handle:
            devices = read_netlist(handle.read())
        tables = read_tables(log)
        cc_pf = read_value(log, "cc_pf")
        cx_pf = read_value(log, "cx_pf")
        for name in RANGES:
            if name not in tables:
                raise DeviceError(f"no device table for the {name} range")
            values = figures(devices, tables[name])
            print(f"sat_margin_{name}_mv = {values['sat_margin_mv']:.4g}")
            if name == "fast":
                for key in ("gm1_ms", "gmb_ms", "gm2_ms", "id1_ua", "id7_ua"):
                    print(f"{key} = {values[key]:.5g}")
                print(f"gbw_mhz = {values['gm1_ms'] * 1e-3 / (2 * math.pi * cc_pf * 1e-12) / 1e6:.4g}")
                print(f"fx_mhz = {values['gmb_ms'] * 1e-3 / (2 * math.pi * cx_pf * 1e-12) / 1e6:.4g}")
    except (OSError, DeviceError) as error:
        print(f"opamp_devices: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
