# ------------------------------------------------------------------------------
# test_fit.py   known-answer tests of the model fit and its block deck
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
def test_loop_fit_recovers_poles(damping):
    frequency = numpy.logspace(3, math.log10(3e9), 240)
    dc_gain, unity, natural = 5000.0, 2 * math.pi * 80e6, 2 * math.pi * 200e6
    loop = open_loop(frequency, dc_gain, unity, natural, damping)
    found = fit.fit_loop(frequency, loop, 3e5)
    assert found[0] == pytest.approx(unity, rel=1e-2)
    assert found[1] == pytest.approx(natural, rel=1e-2)
    assert found[2] == pytest.approx(damping, rel=1e-2)
    assert fit.integrator_unity_gain(frequency, loop) == pytest.approx(unity, rel=1e-2)
    assert fit.dc_gain(frequency, loop, unity) == pytest.approx(dc_gain, rel=1e-2)


def test_loop_fit_refuses_unstable_pair():
    frequency = numpy.logspace(3, math.log10(3e9), 240)
    with pytest.raises(fit.FitError):
        fit.fit_loop(frequency, open_loop(frequency, 5000.0, 5e8, 1.5e9, -0.2), 3e5)


@pytest.mark.parametrize("stretch", [1, 8])
def test_slopes_of_a_ramp(stretch):
    time = numpy.arange(0, 1250e-9 * stretch, 0.1e-9 * stretch)
    output = (0.3 + numpy.clip((time - 50e-9 * stretch) * 20e6 / stretch, 0, 0.6)
              - numpy.clip((time - 1000e-9 * stretch) * 30e6 / stretch, 0, 0.6))
    up, down = fit.largest_slopes(time, output, stretch)
    assert up == pytest.approx(20e6 / stretch, rel=1e-2)
    assert down == pytest.approx(30e6 / stretch, rel=1e-2)


def test_bias_recovery_of_a_known_tail():
    time = numpy.arange(0, 1250e-9, 0.1e-9)
    step = numpy.clip((time - 51e-9) / 10e-9, 0, 1) * 0.6
    tail = numpy.where(time > 51e-9, -3e-3 * numpy.exp(-(time - 51e-9) / 400e-9), 0.0)
    kick, recovery = fit.bias_recovery(time, 0.3 + step + tail, 1)
    assert recovery == pytest.approx(400e-9, rel=0.05)
    assert kick == pytest.approx(-3e-3 * fit.FEEDBACK / 0.6, rel=0.05)


@pytest.mark.parametrize("stretch", [1, 8])
def test_bias_recovery_leaves_a_droop_out(stretch):
    time = numpy.arange(0, 1250e-9 * stretch, 0.1e-9 * stretch)
    step = numpy.clip((time - 51e-9 * stretch) / (10e-9 * stretch), 0, 1) * 0.4
    droop = numpy.where(time > 51e-9 * stretch, 0.02e-3 / 1e-6 * (time - 51e-9 * stretch), 0.0)
    tail = numpy.where(time > 51e-9 * stretch, -1e-3 * numpy.exp(-(time - 51e-9 * stretch) / (300e-9 * stretch)), 0.0)
    kick, recovery = fit.bias_recovery(time, 0.3 + step + droop + tail, stretch)
    assert recovery == pytest.approx(300e-9 * stretch, rel=0.05)
    assert kick == pytest.approx(-1e-3 * fit.FEEDBACK / 0.4, rel=0.05)
    kick, _ = fit.bias_recovery(time, 0.3 + step + droop, stretch)
    assert abs(kick) < 1e-6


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
    fit.write_parameters({name: 1.0 for name in fit.PARAMETER_NAMES}, str(path), "test")
    text = path.read_text()
    for name in fit.PARAMETER_NAMES:
        assert f"localparam real {name} " in text


def element_lines(path):
    """Element cards of a SPICE file outside its control block, continuations joined."""
    cards, inside = [], False
    for line in path.read_text().splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif inside or not word or word.startswith("*"):
            continue
        elif word.startswith("+") and cards:
            cards[-1] += " " + word[1:]
        else:
            cards.append(word)
    return [card for card in cards if not card.startswith(".")]


def test_block_deck_drives_the_network_through_the_clock_generator():
    phases = {"p1", "p1b", "p1e", "p1eb", "p2", "p2b", "tr", "trb"}
    cards = element_lines(ROOT / "model" / "fit_blocks.spice")
    for card in cards:
        name, *nodes = card.split()
        assert name[0] not in "sw", f"ideal switch: {card}"
        if name[0] in "vebgfh":
            assert not phases & set(nodes[:2]), f"ideal source on a phase: {card}"
    generator = [card for card in cards if card.split()[-1] == "jesca_clkgen"]
    assert len(generator) == 1
    assert generator[0].split()[5:13] == ["p1", "p1b", "p1e", "p1eb", "p2", "p2b", "tr", "trb"]
