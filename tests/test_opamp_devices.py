# ------------------------------------------------------------------------------
# test_opamp_devices.py   known-answer tests of the op-amp device figures
# ------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import opamp_devices  # noqa: E402

SCRIPT = ROOT / "bench" / "opamp_devices.py"

NETLIST = """* two devices of each kind, as an extraction would number them
.subckt jesca_opamp vdd vss inp inn out trimp trimn vbp vbn vcp vcn
X0 trimn inp tail tail sg13_lv_pmos w=10u l=0.5u
X1 tail inp trimn tail sg13_lv_pmos w=10u l=0.5u
X2 o1 vcn trimn vss sg13_lv_nmos w=6u l=0.5u
X3 out o1 vdd vdd sg13_lv_pmos w=13u l=0.4u
X4 out vbo vss vss sg13_lv_nmos w=10u l=2u
X5 vbo vbo vss vss sg13_lv_nmos w=10u
+ l=2u
X6 tail inn tail tail sg13_lv_pmos w=10u l=0.5u
X7 vss vbo om vss sg13_lv_nmos w=15u l=0.13u
.ends
"""


def table(rows):
    """A show table as ngspice prints it, three devices a block."""
    names = list(rows)
    text = []
    for start in range(0, len(names), 3):
        block = names[start:start + 3]
        text.append(" PSP103VA: A simulator independent device loaded with OSDI")
        text.append("     device " + " ".join(f"n.xopamp.{name}.nsg13_l" for name in block))
        for parameter in opamp_devices.PARAMETERS:
            text.append(f"{parameter:>11} " + " ".join(str(rows[name][parameter]) for name in block))
        text.append("")
    return "\n".join(text)


def rows(margin_x2=0.120, margin_x3=0.300):
    """Saturation margins in volts for X2 and X3; X0 and X1 have 0.2 V, the triode devices none."""
    base = {"x0": (0.40, 0.20, 3e-4, 20e-6), "x1": (0.40, 0.20, 3e-4, 20e-6),
            "x2": (0.15 + margin_x2, 0.15, 1e-3, 60e-6), "x3": (0.20 + margin_x3, 0.20, 2e-3, 150e-6),
            "x4": (0.30, 0.15, 1e-3, 150e-6), "x5": (0.35, 0.15, 4e-4, 40e-6), "x6": (0.0, 0.2, 0.0, 0.0),
            "x7": (0.06, 0.15, 2e-3, 150e-6)}
    return {name: dict(zip(opamp_devices.PARAMETERS, values)) for name, values in base.items()}


def log(fast, slow):
    return "\n".join(["range fast", table(fast), "cc_pf = 1.0", "cx_pf = 0.25", "range slow", table(slow)])


def test_least_margin_and_summed_devices():
    devices = opamp_devices.read_netlist(NETLIST)
    values = opamp_devices.figures(devices, opamp_devices.read_tables(log(rows(), rows()))["fast"])
    assert values["sat_margin_mv"] == pytest.approx(120.0)
    assert values["gm1_ms"] == pytest.approx(0.6)
    assert values["gmb_ms"] == pytest.approx(1.0)
    assert values["id7_ua"] == pytest.approx(150.0)


def test_least_margin_in_either_order():
    devices = opamp_devices.read_netlist(NETLIST)
    for low, high in ((0.080, 0.300), (0.300, 0.080)):
        values = opamp_devices.figures(devices, opamp_devices.read_tables(log(rows(low, high), rows()))["fast"])
        assert values["sat_margin_mv"] == pytest.approx(80.0)


def test_only_dummies_and_lower_sink_rows_are_left_out():
    devices = opamp_devices.read_netlist(NETLIST)
    assert opamp_devices.in_triode_by_design(devices["x6"])
    assert opamp_devices.in_triode_by_design(devices["x7"])
    for name in ("x0", "x2", "x3", "x4", "x5"):
        assert not opamp_devices.in_triode_by_design(devices[name])


def test_sink_and_gate_line_are_checked():
    devices = opamp_devices.read_netlist(NETLIST)
    for name, margin in (("x4", 0.030), ("x5", 0.020)):
        values = rows()
        values[name]["vds"] = values[name]["vdss"] + margin
        table = opamp_devices.read_tables(log(values, rows()))["fast"]
        assert opamp_devices.figures(devices, table)["sat_margin_mv"] == pytest.approx(margin * 1e3)


def test_negative_margin_is_reported(tmp_path):
    (tmp_path / "run.log").write_text(log(rows(-0.030), rows(0.120, 0.050)))
    (tmp_path / "cells.spice").write_text(NETLIST)
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "run.log", tmp_path / "cells.spice"],
                            capture_output=True, text=True, check=True)
    assert "sat_margin_fast_mv = -30" in result.stdout
    assert "sat_margin_slow_mv = 50" in result.stdout
    assert "gbw_mhz = 95.49" in result.stdout


def test_missing_range_fails(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(["range fast", table(rows()), "cc_pf = 1.0", "cx_pf = 0.25"]))
    (tmp_path / "cells.spice").write_text(NETLIST)
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "run.log", tmp_path / "cells.spice"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "slow" in result.stderr


def test_garbled_value_fails():
    text = log(rows(), rows()).replace("0.27", "?????????", 1)
    with pytest.raises(opamp_devices.DeviceError):
        opamp_devices.read_tables(text)


def test_missing_device_fails():
    devices = opamp_devices.read_netlist(NETLIST)
    partial = rows()
    del partial["x3"]
    with pytest.raises(opamp_devices.DeviceError):
        opamp_devices.figures(devices, opamp_devices.read_tables(log(partial, rows()))["fast"])


def test_netlist_without_the_cell_fails():
    with pytest.raises(opamp_devices.DeviceError):
        opamp_devices.read_netlist(".subckt other a b\nX0 a b c d sg13_lv_nmos\n.ends\n")
