#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py   settling, gain and droop from a clocked transient
# ------------------------------------------------------------------------------
"""Reads ngspice wrdata columns (time, clock, output) and prints name = value lines."""

import argparse
import sys

import numpy


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Time and the named number of signal columns from an ngspice wrdata file."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 * columns or table.shape[0] < 10:
        raise MeasureError(f"{path} holds {table.shape[1]} columns and {table.shape[0]} rows, not {2 * columns} columns of a transient")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not finite")
    time = table[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return time, [table[:, 2 * index + 1] for index in range(columns)]


def edges(time, clock, rising):
    """Times where the clock crosses half its swing, linearly interpolated."""
    level = 0.5 * (numpy.max(clock) + numpy.min(clock))
    above = clock > level
    found = numpy.nonzero(above[1:] != above[:-1])[0]
    result = []
    for index in found:
        if bool(above[index + 1]) != rising:
            continue
        share = (level - clock[index]) / (clock[index + 1] - clock[index])
        result.append(time[index] + share * (time[index + 1] - time[index]))
    return result


def value_at(time, signal, when):
    return float(numpy.interp(when, time, signal))


def last_exit(time, signal, start, stop, final, band):
    """Last time in [start, stop] at which the signal is outside final +- band."""
    inside = (time >= start) & (time <= stop)
    window_time, window = time[inside], signal[inside]
    error = numpy.abs(window - final)
    outside = numpy.nonzero(error > band)[0]
    if len(outside) == 0:
        return start
    index = outside[-1]
    if index + 1 >= len(window):
        return stop
    # crossing into the band between index and index + 1
    first, second = error[index], error[index + 1]
    share = (first - band) / (first - second) if first != second else 0.0
    return float(window_time[index] + share * (window_time[index + 1] - window_time[index]))


def amplify_windows(time, clock, guard=1e-9):
    """(start, stop) of each amplify phase: from a rising clock edge to guard before the next falling one.
    The guard keeps the sample clear of the phase's end, where the ADC switch opens."""
    rises, falls = edges(time, clock, True), edges(time, clock, False)
    windows = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise + 2 * guard]
        if later:
            windows.append((rise, later[0] - guard))
    return windows


def settle(time, clock, output, step, band, input_step):
    """Worst settling time (s) over the full steps after the first, and the gain from the last pair of samples."""
    windows = amplify_windows(time, clock)
    if len(windows) < 3:
        raise MeasureError(f"only {len(windows)} amplify phases were recorded")
    finals = [value_at(time, output, stop) for _, stop in windows]
    starts = [value_at(time, output, start) for start, _ in windows]
    # Full steps are judged against the largest one recorded, so that a stage
    # of another gain still tells its two input steps apart.
    sizes = {index: abs(finals[index] - starts[index]) for index in range(1, len(windows))}
    largest = max(sizes.values(), default=0.0)
    if largest < 0.75 * step:
        raise MeasureError("no amplify phase carries a full output step")
    full = [index for index, size in sizes.items() if size >= 0.75 * largest]
    times = [last_exit(time, output, *windows[index], finals[index], band) - windows[index][0] for index in full]
    last = full[-1]
    partner = last - 1 if last - 1 >= 1 and last - 1 not in full else last + 1
    if partner >= len(windows) or partner in full:
        raise MeasureError("no smaller step stands beside the last full step")
    gain = (finals[last] - finals[partner]) / input_step
    return max(times), gain


def slope_beside_tail(time, signal, points=60):
    """Slope of a line fitted together with one decaying exponential, so that the last of
    the settling tail is not read as droop. The time constant is searched up to a third of
    the record, where the exponential still differs from the line."""
    span = time[-1] - time[0]
    if span <= 0 or len(time) < 10:
        raise MeasureError("too few points to fit a droop")
    scaled = (time - time[0]) / span
    centre = signal - numpy.mean(signal)

    def fit(log_tau):
        columns = [numpy.ones_like(scaled), scaled]
        if log_tau is not None:
            columns.append(numpy.exp(-scaled / numpy.exp(log_tau)))
        basis = numpy.column_stack(columns)
        weights, *_ = numpy.linalg.lstsq(basis, centre, rcond=None)
        return float(numpy.sum((basis @ weights - centre) ** 2)), weights[1] / span

    # coarse grid, then a golden-section search between the best point's neighbours
    grid = numpy.linspace(numpy.log(1e-3), numpy.log(1 / 3), points)
    residuals = [fit(log_tau)[0] for log_tau in grid]
    best = int(numpy.argmin(residuals))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, points - 1)]
    ratio = (numpy.sqrt(5) - 1) / 2
    for _ in range(40):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if fit(first)[0] < fit(second)[0]:
            high = second
        else:
            low = first
    line_only = fit(None)
    with_tail = fit(0.5 * (low + high))
    return (line_only if line_only[0] <= with_tail[0] else with_tail)[1]


def droop(time, clock, output, share=0.5):
    """Largest output slope (V/s, magnitude) over the last share of every amplify phase after the first."""
    windows = amplify_windows(time, clock)
    if len(windows) < 3:
        raise MeasureError(f"only {len(windows)} amplify phases were recorded")
    slopes = []
    for start, stop in windows[1:]:
        inside = (time >= stop - share * (stop - start)) & (time <= stop)
        slopes.append(abs(slope_beside_tail(time[inside], output[inside])))
    return max(slopes)


def start_time(time, core, branch, target, ramp_end, tolerance=0.02, branch_share=0.01, least_target=0.5):
    """Time after ramp_end from which the core current stays within tolerance of its target
    and the start-up branch under branch_share of the core current. The end of the record if never.
    A target under least_target (uA) is the core's zero state, not its running point."""
    if target < least_target:
        raise MeasureError(f"the target core current is {target:g} uA, below {least_target:g} uA, so the core did not run")
    bad = (numpy.abs(core / target - 1) > tolerance) | (branch > branch_share * numpy.abs(core))
    after = time >= ramp_end
    if not numpy.any(after):
        raise MeasureError("the record ends before the ramp does")
    late = numpy.nonzero(bad & after)[0]
    if len(late) == 0:
        return 0.0
    index = late[-1]
    return float((time[index + 1] if index + 1 < len(time) else time[index]) - ramp_end)


def stage_gain(time, clock, output, done, input_step, ideal=4.0):
    """Gain error (%) from the last pair of samples taken after done rises. None if done never rises."""
    rises = edges(time, done, True) if numpy.max(done) - numpy.min(done) > 0.5 * numpy.max(numpy.abs(done)) else []
    if not rises:
        return None, None
    later = time >= rises[0]
    time, clock, output = time[later], clock[later], output[later]
    windows = amplify_windows(time, clock)
    if len(windows) < 3:
        raise MeasureError(f"only {len(windows)} amplify phases follow done")
    finals = [value_at(time, output, stop) for _, stop in windows]
    first, second = finals[-2], finals[-1]
    gain = abs(first - second) / input_step
    return gain, abs(gain / ideal - 1) * 100


def main(argv):
    parser = argparse.ArgumentParser()
    kinds = parser.add_subparsers(dest="kind", required=True)
    one = kinds.add_parser("settle", help="settling time and gain of a clocked stage")
    one.add_argument("path")
    one.add_argument("--step", type=float, default=0.4, help="full output step, V")
    one.add_argument("--band", type=float, default=0.4e-3, help="settling band, V")
    one.add_argument("--input-step", type=float, default=0.05, help="input difference between the two sample kinds, V")
    two = kinds.add_parser("startup", help="worst start-up time over several records")
    two.add_argument("records", nargs="+", metavar="PATH:RAMP_END", help="wrdata file of core, branch, target and the ramp's end in s")
    two.add_argument("--least-target", type=float, default=0.5, help="least running core current, uA")
    three = kinds.add_parser("stage", help="gain error after the trim logic is done")
    three.add_argument("path")
    three.add_argument("--input-step", type=float, default=0.05, help="input difference between consecutive samples, V")
    args = parser.parse_args(argv)
    try:
        if args.kind == "settle":
            time, (clock, output) = read_wrdata(args.path, 2)
            worst, gain = settle(time, clock, output, args.step, args.band, args.input_step)
            print(f"t_settle_ns = {worst * 1e9:.4f}")
            print(f"gain = {gain:.5f}")
            print(f"droop_mv_us = {droop(time, clock, output) * 1e-3:.5f}")
        elif args.kind == "stage":
            time, (clock, output, done) = read_wrdata(args.path, 3)
            gain, error = stage_gain(time, clock, output, done, args.input_step)
            if gain is None:
                print("measure.py: done never rose, so the stage never left its trim", file=sys.stderr)
                print("gain_error_pct = 100")
            else:
                print(f"stage_gain = {gain:.5f}")
                print(f"gain_error_pct = {error:.4f}")
        else:
            times = []
            for record in args.records:
                path, _, end = record.rpartition(":")
                try:
                    ramp_end = float(end)
                except ValueError:
                    raise MeasureError(f"{record} names no ramp end") from None
                time, (core, branch, target) = read_wrdata(path, 3)
                times.append(start_time(time, core, branch, float(target[0]), ramp_end, least_target=args.least_target))
            print(f"t_start_us = {max(times) * 1e6:.4f}")
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
