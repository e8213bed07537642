# ------------------------------------------------------------------------------
# test_fit.py   known-answer tests of the model fit's readers
# ------------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402


def open_loop(frequency, dc_gain, unity, natural, damping):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s * dc_gain / unity) * (1 + 2 * damping * s / natural + (s / natural) ** 2))


@pytest.mark.parametrize("damping", [0.4, 0.7, 1.3])
def test_open_loop_fit_recovers_poles(damping):
    frequency = numpy.logspace(3, math.log10(3e9), 240)
    dc_gain, unity, natural = 5000.0, 2 * math.pi * 80e6, 2 * math.pi * 200e6
    found = fit.fit_open_loop(frequency, open_loop(frequency, dc_gain, unity, natural, damping))
    assert found[0] == pytest.approx(dc_gain, rel=1e-3)
    assert found[1] == pytest.approx(unity, rel=1e-3)
    assert found[2] == pytest.approx(natural, rel=1e-3)
    assert found[3] == pytest.approx(damping, rel=1e-3)
    assert found[4] < 1e-3


def test_open_loop_fit_refuses_unstable_pair():
    frequency = numpy.logspace(3, math.log10(3e9), 240)
    with pytest.raises(fit.FitError):
        fit.fit_open_loop(frequency, open_loop(frequency, 5000.0, 5e8, 1.5e9, -0.2))


def test_slopes_of_a_ramp():
    stretch = 1
    time = numpy.arange(0, 550e-9, 0.1e-9)
    output = 0.3 + numpy.clip((time - 50e-9) * 20e6, 0, 0.6) - numpy.clip((time - 300e-9) * 30e6, 0, 0.6)
    up, down = fit.largest_slopes(time, output, stretch)
    assert up == pytest.approx(20e6, rel=1e-2)
    assert down == pytest.approx(30e6, rel=1e-2)


def test_read_line_refuses_missing_values(tmp_path):
    path = tmp_path / "rails.txt"
    path.write_text("rails 0.05\n")
    with pytest.raises(fit.FitError):
        fit.read_line(str(path), "rails", 2)
    path.write_text("rails 0.05 nan\n")
    with pytest.raises(fit.FitError):
        fit.read_line(str(path), "rails", 2)
    path.write_text("rails 0.05 1.15\n")
    assert fit.read_line(str(path), "rails", 2) == [0.05, 1.15]


def test_parameter_file_holds_every_name(tmp_path):
    path = tmp_path / "params.svh"
    fit.write_parameters(fit.ESTIMATE, str(path), "test")
    text = path.read_text()
    for name in fit.PARAMETER_NAMES:
        assert f"localparam real {name} " in text
