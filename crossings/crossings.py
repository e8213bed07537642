#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py   short benches at the crossing corners, results document
# ------------------------------------------------------------------------------
import argparse
import json
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROW = re.compile(r"^row (?P<row>\S+), (?P<status>.+?) on the (?P<netlist>\w+): (?P<value>\S+) (?P<unit>\S+) \((?P<limit>[^)]*)\) at (?P<where>.+)$")
DESIGN = ["cells", "bench", "netlist", "layout", "rtl"]

BLOCKS = {
    "startup": "Bias (start-up)",
    "loop": "Op-amp (loop)",
    "opamp_op": "Op-amp operating point (opamp_op)",
    "dac": "Trim DAC (dac)",
    "dacref": "DAC reference (dacref)",
    "dacref_start": "DAC reference from a start at zero (dacref_start)",
    "settle_fast": "Capacitor network and clock generator, fast range (settle_fast)",
    "settle_slow": "Capacitor network and clock generator, slow range (settle_slow)",
}

INTRO = """\
# JESCA crossing corners

The sign-off corners of the specification pair process with supply, temperature
and passives in one direction only (tt, ss_cold and ff_hot). Each block's
shortest testbench was also run at the crossings of those ranges, which CI does
not run. The op-amp is simulated from its Magic extraction, as in the sign-off
configuration, and the other cells from their schematics with estimated wire
loads. Each line names the command that made it and the design commit it ran
on. This file is written by crossings/crossings.py from its stored runs and
from the notes in crossings/notes.md (`make crossings`).

## 1 Corners

The crossing corners are listed below. Each row is judged against the
specification's limit, or against the project's own row where the specification
gives none.

| Corner | Process | Supply | Temperature | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
"""


def design_commit():
    """Short commit of HEAD, marked when the design folders differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN], capture_output=True, text=True).stdout.strip()
    return f"{head}+changes" if changed else head


def run_one(config, bench, corner, out, jobs):
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", str(jobs)]
    commit = design_commit()
    start = time.monotonic()
    done = subprocess.run(command + ["--out", str(out)], capture_output=True, text=True)
    seconds = time.monotonic() - start
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    rows = {}
    for line in done.stdout.splitlines():
        match = ROW.match(line.strip())
        if match:
            rows[match["row"]] = match.groupdict()
    record = {"command": " ".join(command), "commit": commit, "code": done.returncode, "rows": rows, "seconds": seconds}
    (out.parent / f"{out.name}.json").write_text(json.dumps(record, indent=1))
    return record


def cell(row, code):
    if row is None:
        return f"no figure (exit {code})"
    where = row["where"].split(" ", 1)
    at = f" at {where[1].split(';')[0]}" if len(where) > 1 else ""
    return f"{float(row['value']):.4g} {row['unit']}{at}, {row['status']}"


def table(names, limits, lines):
    head = ["Crossing", *(f"{name} ({limits[name]})" for name in names), "Run time", "Commit", "Command"]
    text = [f"| {' | '.join(head)} |", f"|{'---|' * len(head)}"]
    for corner, record in lines:
        if record is None:
            text.append(f"| {corner} | {' | '.join('not run' for _ in names)} | | | |")
            continue
        cells = [cell(record["rows"].get(name), record["code"]) for name in names]
        text.append(f"| {corner} | {' | '.join(cells)} | {record['seconds']:.0f} s | {record['commit']} "
                    f"| `{record['command']}` |")
    return "\n".join(text)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def render(config, out, notes):
    corners = [corner["name"] for corner in config["corner"]]
    limits = {spec["name"]: limit_text(spec) for spec in config["spec"]}
    text = [INTRO.rstrip("\n")]
    for corner in config["corner"]:
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C "
                    f"| {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} | {corner.get('hbt', 'typ')} |")

    missing, total = 0, 0.0
    for number, bench in enumerate((bench["name"] for bench in config["bench"]), start=2):
        names = [spec["name"] for spec in config["spec"] if spec["figure"].split(".")[0] == bench]
        lines = []
        for corner in corners:
            path = out / f"{bench}.{corner}.json"
            record = json.loads(path.read_text()) if path.exists() else None
            lines.append((corner, record))
            if record is None:
                missing += len(names)
            else:
                missing += sum(1 for name in names if name not in record["rows"])
                total += record["seconds"]
        text.append(f"\n## {number} {BLOCKS.get(bench, bench)}\n")
        text.append(f"The figures of the {bench} testbench at each crossing are given below, worst over the row's conditions.\n")
        text.append(table(names, limits, lines))

    text.append(f"\nThe runs above add up to {total / 60:.0f} min of run time.")
    if notes.exists():
        text.append("\n" + notes.read_text().strip())
    return "\n".join(text) + "\n", missing


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="crossings/jesca_crossings.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--notes", default="crossings/notes.md")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--render", action="store_true", help="write the document from the stored runs only")
    args = parser.parse_args(argv)

    with open(args.config, "rb") as handle:
        config = tomllib.load(handle)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # one run a bench and crossing, so each line carries the command that made it
    if not args.render:
        for bench in config["bench"]:
            if args.bench and bench["name"] not in args.bench:
                continue
            for corner in config["corner"]:
                if args.corner and corner["name"] not in args.corner:
                    continue
                record = run_one(args.config, bench["name"], corner["name"], out / f"{bench['name']}.{corner['name']}", args.jobs)
                print(f"{bench['name']} {corner['name']}: exit {record['code']}, {len(record['rows'])} rows, "
                      f"{record['seconds']:.0f} s", flush=True)

    text, missing = render(config, out, pathlib.Path(args.notes))
    pathlib.Path(args.doc).write_text(text)
    if missing:
        print(f"crossings.py: {missing} rows gave no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
