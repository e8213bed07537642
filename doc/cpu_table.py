#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cpu_table.py   CPU minutes a bench from a sign-off run folder
# ------------------------------------------------------------------------------
"""Prints a Markdown table of the runs and CPU minutes of each bench under
build/signoff/CONFIG/spec/BENCH/RUN. A run's time is taken, in this order,
from a cpu_s figure that its command printed, from ngspice's own report
("Total CPU time" or "Total analysis time", seconds) in run.log, or from the
times of its files: the deck or header written at the start and the log
written at the end. The last is wall time, which equals CPU time for a
one-thread run on an unloaded core."""

import argparse
import os
import re
import sys

REPORTED = [re.compile(r"^\s*cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.M),
            re.compile(r"^\s*Total CPU time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.M),
            re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.M)]

# (file written when the run starts, its log), for a deck bench and a command bench
KINDS = [("run.sp", "run.log"), ("header.spice", "command.log")]


class TableError(Exception):
    pass


def run_seconds(folder):
    """CPU seconds of one run folder and how they were found."""
    for start, log in KINDS:
        if os.path.exists(os.path.join(folder, start)):
            break
    else:
        raise TableError(f"{folder} holds neither a deck nor a command header")
    path = os.path.join(folder, log)
    if not os.path.exists(path):
        raise TableError(f"{folder} has no {log}, so the run did not finish")
    with open(path, errors="replace") as handle:
        text = handle.read()
    for pattern in REPORTED:
        found = pattern.findall(text)
        if found:
            return max(float(value) for value in found), "reported"
    return max(0.0, os.path.getmtime(path) - os.path.getmtime(os.path.join(folder, start))), "file times"


def collect(root):
    """{(configuration, bench): [run count, seconds, set of sources]}. A
    configuration is the path from root to a spec folder, so the reruns of
    planted faults are counted apart."""
    table = {}
    if not os.path.isdir(root):
        raise TableError(f"{root} is not a folder")
    for folder, children, _ in os.walk(root):
        children.sort()
        if os.path.basename(folder) != "spec":
            continue
        configuration = os.path.relpath(os.path.dirname(folder), root)
        for bench in sorted(children):
            runs = [os.path.join(folder, bench, run) for run in sorted(os.listdir(os.path.join(folder, bench)))]
            runs = [run for run in runs if os.path.isdir(run)]
            if not runs:
                continue
            entry = table.setdefault((configuration, bench), [0, 0.0, set()])
            for run in runs:
                seconds, source = run_seconds(run)
                entry[0] += 1
                entry[1] += seconds
                entry[2].add(source)
        children.clear()
    if not table:
        raise TableError(f"{root} holds no bench runs (CONFIG/spec/BENCH/RUN)")
    return table


def markdown(table):
    several = len({configuration for configuration, _ in table}) > 1
    lines = ["| Bench | Runs | CPU minutes |", "|---|---:|---:|"]
    order = sorted(table.items(), key=lambda item: (-item[1][1], item[0]))
    for (configuration, bench), (runs, seconds, _) in order:
        name = f"{configuration}/{bench}" if several else bench
        lines.append(f"| {name} | {runs} | {seconds / 60:.1f} |")
    runs = sum(entry[0] for entry in table.values())
    seconds = sum(entry[1] for entry in table.values())
    lines.append(f"| Total | {runs} | {seconds / 60:.1f} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="CPU minutes a bench, as a Markdown table")
    parser.add_argument("root", nargs="?", default="build/signoff", help="folder of sign-off run folders")
    args = parser.parse_args(argv)
    try:
        print(markdown(collect(args.root)))
    except TableError as error:
        print(f"cpu_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
