#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py   short benches at the crossing corners, results document
# ------------------------------------------------------------------------------
import argparse
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROW = re.compile(r"^row (?P<row>\S+), (?P<status>.+?) on the (?P<netlist>\w+): (?P<value>\S+) (?P<unit>\S+) \((?P<limit>[^)]*)\) at (?P<where>.+)$")

BLOCKS = {
    "startup": "Bias (start-up)",
    "loop": "Op-amp (loop)",
    "dac": "Trim DAC (dac)",
    "settle_fast": "Capacitor network and clock generator, fast range (settle_fast)",
    "settle_slow": "Capacitor network and clock generator, slow range (settle_slow)",
}

INTRO = """\
# JESCA crossing corners

The sign-off corners of the specification pair process with supply, temperature
and passives in one direction only (tt, ss_cold and ff_hot). Each block's
shortest testbench was also run at the crossings of those ranges, which CI does
not run. The results below are from schematic netlists with estimated wire
loads, and each line names the command that made it. They were written by
`make crossings`, which runs every bench and crossing one at a time with two
simulations in parallel.

## 1 Corners

The crossing corners are listed below. Each row is judged against the
specification's limit, or against the project's own row where the specification
gives none.

| Corner | Process | Supply | Temperature | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
"""


def run_one(config, bench, corner, out, jobs):
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", str(jobs)]
    start = time.monotonic()
    done = subprocess.run(command + ["--out", str(out)], capture_output=True, text=True)
    seconds = time.monotonic() - start
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    rows = {}
    for line in done.stdout.splitlines():
        match = ROW.match(line.strip())
        if match:
            rows[match["row"]] = match.groupdict()
    return " ".join(command), done.returncode, rows, seconds


def table(names, limits, lines):
    head = ["Crossing", *(f"{name} ({limits[name]})" for name in names), "Run time", "Command"]
    text = [f"| {' | '.join(head)} |", f"|{'---|' * len(head)}"]
    for corner, command, code, rows, seconds in lines:
        cells = []
        for name in names:
            row = rows.get(name)
            if row is None:
                cells.append(f"no figure (exit {code})")
            else:
                where = row["where"].split(" ", 1)
                at = f" at {where[1].split(';')[0]}" if len(where) > 1 else ""
                cells.append(f"{row['value']} {row['unit']}{at}, {row['status']}")
        text.append(f"| {corner} | {' | '.join(cells)} | {seconds:.0f} s | `{command}` |")
    return "\n".join(text)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="crossings/jesca_crossings.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="only these benches")
    args = parser.parse_args(argv)

    with open(args.config, "rb") as handle:
        config = tomllib.load(handle)
    corners = config["corner"]
    benches = [bench["name"] for bench in config["bench"] if not args.bench or bench["name"] in args.bench]
    limits = {spec["name"]: limit_text(spec) for spec in config["spec"]}
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # corner table
    text = [INTRO.rstrip("\n")]
    for corner in corners:
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C "
                    f"| {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} | {corner.get('hbt', 'typ')} |")

    # one run a bench and crossing, so each line carries the command that made it
    missing, started = 0, time.monotonic()
    for number, bench in enumerate(benches, start=2):
        names = [spec["name"] for spec in config["spec"] if spec["figure"].split(".")[0] == bench]
        lines = []
        for corner in corners:
            command, code, rows, seconds = run_one(args.config, bench, corner["name"], out / f"{bench}.{corner['name']}", args.jobs)
            lines.append((corner["name"], command, code, rows, seconds))
            missing += sum(1 for name in names if name not in rows)
            print(f"{bench} {corner['name']}: exit {code}, {len(rows)} of {len(names)} rows, {seconds:.0f} s", flush=True)
        text.append(f"\n## {number} {BLOCKS.get(bench, bench)}\n")
        text.append(f"The figures of the {bench} testbench at each crossing are given below, worst over the row's conditions.\n")
        text.append(table(names, limits, lines))
    total = time.monotonic() - started

    text.append(f"\nThe whole set took {total / 60:.1f} min of wall-clock time with two simulations in parallel.")
    pathlib.Path(args.doc).write_text("\n".join(text) + "\n")
    if missing:
        print(f"crossings.py: {missing} rows gave no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
