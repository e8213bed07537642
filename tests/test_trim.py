# ------------------------------------------------------------------------------
# test_trim.py   static trim search against a known comparator
# ------------------------------------------------------------------------------
import io
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import trim  # noqa: E402

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


class ThresholdStage:
    """A comparator that reads high wherever the DAC's correction passes the
    threshold, as the op-amp does once the DAC has overcorrected its offset.
    The threshold is in search codes: each half unit high adds half a code."""

    def __init__(self, threshold, stuck=None):
        self.threshold = threshold
        self.stuck = stuck
        self.asked = []

    def point(self, code, trim, halves):
        assert trim
        self.asked.append((code, halves))
        high = code + sum(halves) / 2 > self.threshold if self.stuck is None else self.stuck
        return {"v(cmp)": 1.2 if high else 0.0, "v(out)": 1.1 if high else 0.0}


# ---------------------------------------------------------------- parsing
def test_printed_values():
    lines = ["v(cmp) = 1.2000000000e+00", "ngspice 12 -> print v(out)", "v(out) = -3.5e-04", "No. of Data Rows : 1"]
    assert trim.printed(lines) == {"v(cmp)": 1.2, "v(out)": -3.5e-4}


def test_standard_cells_only_without_the_gate(tmp_path):
    with_gate = tmp_path / "with.spice"
    with_gate.write_text(".subckt sg13g2_and2_1 X A B VDD VSS\n.ends\n")
    without = tmp_path / "without.spice"
    without.write_text(".subckt jesca_opamp vdd vss\n.ends\n")
    assert trim.standard_cells(str(with_gate)) == ""
    assert trim.standard_cells(str(without)).startswith(".include ")


# ---------------------------------------------------------------- search
@needs_icarus
@pytest.mark.parametrize("fast", [0, 1])
@pytest.mark.parametrize("threshold, found", [(20.3, 20), (31.6, 31), (0.4, 0), (62.5, 62), (63.4, 63)])
def test_search_ends_on_the_code_below_the_threshold(tmp_path, fast, threshold, found):
    logic = trim.build_logic(str(tmp_path))
    stage = ThresholdStage(threshold)
    code, failed, trials = trim.search(stage, logic, fast, io.StringIO())
    assert (code, failed) == (found, 0)
    assert trials == len(set(stage.asked))
    assert stage.asked[0] == (32, (0, 0))
    assert all(halves == (0, 0) for _, halves in stage.asked[:-1])


# Code 0 with both half units low is the negative end of the span, code 63
# with both high the positive end; a threshold past either end fails.
@needs_icarus
@pytest.mark.parametrize("threshold, found, checked", [(-0.4, 0, (0, (0, 0))), (64.4, 63, (63, (1, 1)))])
def test_offset_beyond_the_span_fails(tmp_path, threshold, found, checked):
    logic = trim.build_logic(str(tmp_path))
    stage = ThresholdStage(threshold)
    code, failed, _ = trim.search(stage, logic, 1, io.StringIO())
    assert (code, failed) == (found, 1)
    assert checked in stage.asked


@needs_icarus
@pytest.mark.parametrize("level", [False, True])
def test_stuck_comparator_fails(tmp_path, level):
    logic = trim.build_logic(str(tmp_path))
    _, failed, _ = trim.search(ThresholdStage(0, stuck=level), logic, 1, io.StringIO())
    assert failed == 1
