# ------------------------------------------------------------------------------
# test_measure.py   known-answer tests of the bench measurements
# ------------------------------------------------------------------------------
import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

SCRIPT = ROOT / "bench" / "measure.py"
PERIOD = 400e-9


def clocked_record(taus, steps=(0.4, 0.2), base=0.3, periods=6, dt=0.05e-9):
    """Clock low for the first half of each period, high (amplify) for the second.
    In each amplify phase the output settles exponentially from base to base + step."""
    time = numpy.arange(0, periods * PERIOD, dt)
    phase = numpy.mod(time, PERIOD)
    clock = numpy.where(phase >= PERIOD / 2, 1.2, 0.0)
    output = numpy.full_like(time, base)
    for period in range(periods):
        start = period * PERIOD + PERIOD / 2
        inside = (time >= start) & (time < start + PERIOD / 2)
        step = steps[period % 2]
        tau = taus[period % len(taus)]
        output[inside] = base + step * (1 - numpy.exp(-(time[inside] - start) / tau))
    return time, clock, output


def write_wrdata(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    numpy.savetxt(path, numpy.column_stack(columns))


# ---------------------------------------------------------------- settling
def test_settle_known_time_constant():
    tau = 10e-9
    time, clock, output = clocked_record([tau])
    worst, gain = measure.settle(time, clock, output, 0.4, 0.4e-3, 0.05)
    assert worst == pytest.approx(tau * math.log(1000), rel=0.01)
    assert gain == pytest.approx(4.0, rel=1e-3)


def test_settle_takes_the_worst_cycle_in_either_order():
    slow, quick = 12e-9, 8e-9
    for taus in ([slow, slow, quick, quick], [quick, quick, slow, slow]):
        time, clock, output = clocked_record(taus, periods=8)
        worst, _ = measure.settle(time, clock, output, 0.4, 0.4e-3, 0.05)
        assert worst == pytest.approx(slow * math.log(1000), rel=0.01)


def test_settle_counts_from_the_rising_edge():
    # a step that starts 50 ns late is 50 ns slower, not faster
    tau, late = 10e-9, 50e-9
    time, clock, output = clocked_record([tau])
    delayed = numpy.interp(time - late, time, output, left=0.3)
    worst, _ = measure.settle(time, clock, delayed, 0.4, 0.4e-3, 0.05)
    assert worst == pytest.approx(late + tau * math.log(1000), rel=0.01)


def test_settle_refuses_steps_outside_the_amplify_phase():
    time, clock, output = clocked_record([10e-9])
    shifted = numpy.interp(time - PERIOD / 2, time, output, left=0.3)
    with pytest.raises(measure.MeasureError):
        measure.settle(time, clock, shifted, 0.4, 0.4e-3, 0.05)


def test_settle_tells_the_steps_apart_at_another_gain():
    # a gain of 6 makes the smaller step 0.3 V, three quarters of the nominal 0.4 V
    time, clock, output = clocked_record([10e-9], steps=(0.6, 0.3))
    worst, gain = measure.settle(time, clock, output, 0.4, 0.4e-3, 0.05)
    assert gain == pytest.approx(6.0, rel=1e-3)
    assert worst == pytest.approx(10e-9 * math.log(0.6 / 0.4e-3), rel=0.01)


def test_settle_refuses_a_record_without_a_full_step():
    time, clock, output = clocked_record([10e-9], steps=(0.25, 0.125))
    with pytest.raises(measure.MeasureError):
        measure.settle(time, clock, output, 0.4, 0.4e-3, 0.05)


def test_gain_sign_follows_the_larger_step():
    time, clock, output = clocked_record([5e-9], steps=(0.4, 0.2))
    _, gain = measure.settle(time, clock, output, 0.4, 0.4e-3, 0.05)
    assert gain > 0


def test_settle_unsettled_output_reports_the_whole_phase():
    time, clock, output = clocked_record([80e-9])
    worst, _ = measure.settle(time, clock, output, 0.4, 0.4e-3, 0.05)
    assert worst >= 0.99 * PERIOD / 2 - 1e-9


# ---------------------------------------------------------------- droop
def drooping_record(slopes, tau=10e-9, periods=6):
    """As clocked_record, with the output moving at slopes[k] (V/s) through amplify phase k."""
    time, clock, output = clocked_record([tau], periods=periods)
    for period in range(periods):
        start = period * PERIOD + PERIOD / 2
        inside = (time >= start) & (time < start + PERIOD / 2)
        output[inside] += slopes[period % len(slopes)] * (time[inside] - start)
    return time, clock, output


def test_droop_known_slope_beside_a_settling_tail():
    time, clock, output = drooping_record([-300.0])
    assert measure.droop(time, clock, output) == pytest.approx(300.0, rel=0.03)


def test_droop_is_a_magnitude_of_either_sign():
    for slope in (-300.0, 300.0):
        time, clock, output = drooping_record([slope])
        assert measure.droop(time, clock, output) == pytest.approx(300.0, rel=0.03)


def test_droop_reads_no_slope_from_the_tail_alone():
    time, clock, output = drooping_record([0.0], tau=20e-9)
    assert measure.droop(time, clock, output) < 5.0


def test_droop_takes_the_worst_phase_in_either_order():
    for slopes in ([-100.0, -300.0], [-300.0, -100.0]):
        time, clock, output = drooping_record(slopes)
        assert measure.droop(time, clock, output) == pytest.approx(300.0, rel=0.03)


def test_droop_printed_in_mv_per_us(tmp_path):
    path = tmp_path / "settle.txt"
    write_wrdata(path, *drooping_record([-300.0]))
    done = subprocess.run([sys.executable, SCRIPT, "settle", str(path)], capture_output=True, text=True)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["droop_mv_us"]) == pytest.approx(0.3, rel=0.03)


def test_droop_needs_three_phases():
    time, clock, output = drooping_record([-300.0], periods=2)
    with pytest.raises(measure.MeasureError):
        measure.droop(time, clock, output)


# ---------------------------------------------------------------- start-up
def start_record(delay, end=10e-6, dt=10e-9, branch_level=0.001, target=2.35):
    time = numpy.arange(0, end, dt)
    core = numpy.where(time >= delay, target, 0.0)
    branch = numpy.full_like(time, branch_level)
    return time, core, branch, numpy.full_like(time, target)


def test_start_time_known_delay():
    time, core, branch, target = start_record(2e-6)
    assert measure.start_time(time, core, branch, target[0], 0.0) == pytest.approx(2e-6, abs=20e-9)


def test_start_time_counts_from_the_ramp_end():
    time, core, branch, target = start_record(3e-6)
    assert measure.start_time(time, core, branch, target[0], 1e-6) == pytest.approx(2e-6, abs=20e-9)


def test_start_branch_left_on_never_starts():
    time, core, branch, target = start_record(1e-6, branch_level=0.5)
    assert measure.start_time(time, core, branch, target[0], 0.0) == pytest.approx(time[-1], abs=20e-9)


def test_start_target_at_the_zero_state_fails():
    time, core, branch, target = start_record(1e-6, target=0.0004)
    with pytest.raises(measure.MeasureError):
        measure.start_time(time, core, branch, target[0], 0.0)


def test_start_worst_record_in_either_order(tmp_path):
    early, late = tmp_path / "early.txt", tmp_path / "late.txt"
    write_wrdata(early, *start_record(1e-6))
    write_wrdata(late, *start_record(4e-6))
    for order in ([early, late], [late, early]):
        done = subprocess.run([sys.executable, SCRIPT, "startup", *(f"{path}:0" for path in order)], capture_output=True, text=True)
        assert done.returncode == 0
        assert float(done.stdout.split("=")[1]) == pytest.approx(4.0, abs=0.02)


# ---------------------------------------------------------------- bad input
def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "settle", str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert done.returncode != 0 and "t_settle_ns" not in done.stdout and "droop_mv_us" not in done.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time clock output\n1 2 x\n")
    done = subprocess.run([sys.executable, SCRIPT, "settle", str(path)], capture_output=True, text=True)
    assert done.returncode != 0 and "t_settle_ns" not in done.stdout and "droop_mv_us" not in done.stdout


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "short.txt"
    time, clock, output = clocked_record([5e-9])
    write_wrdata(path, time, clock)
    done = subprocess.run([sys.executable, SCRIPT, "settle", str(path)], capture_output=True, text=True)
    assert done.returncode != 0


def test_startup_without_ramp_end_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_wrdata(path, *start_record(1e-6))
    done = subprocess.run([sys.executable, SCRIPT, "startup", str(path)], capture_output=True, text=True)
    assert done.returncode != 0


# ---------------------------------------------------------------- whole stage
def test_stage_gain_after_done():
    time, clock, output = clocked_record([5e-9], steps=(0.4, 0.2), periods=8)
    done = numpy.where(time > 2 * PERIOD, 1.2, 0.0)
    gain, error = measure.stage_gain(time, clock, output, done, 0.05)
    assert gain == pytest.approx(4.0, rel=1e-3)
    assert error == pytest.approx(0.0, abs=0.05)


def test_stage_gain_error_of_a_low_gain():
    time, clock, output = clocked_record([5e-9], steps=(0.396, 0.198), periods=8)
    done = numpy.where(time > 2 * PERIOD, 1.2, 0.0)
    _, error = measure.stage_gain(time, clock, output, done, 0.05)
    assert error == pytest.approx(1.0, rel=0.01)


def test_stage_without_done_is_reported():
    time, clock, output = clocked_record([5e-9], periods=8)
    gain, error = measure.stage_gain(time, clock, output, numpy.zeros_like(time), 0.05)
    assert gain is None and error is None
