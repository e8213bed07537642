#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# figures.py   sign-off figures from a finished stock-flow run
# ------------------------------------------------------------------------------
import json
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN   = "jesca_trim"
VARIANT  = "base"
CORNERS  = ("slow", "fast")


def fail(message):
    print(f"flow figures: {message}", file=sys.stderr)
    sys.exit(1)


def metrics(path, *keys):
    if not path.is_file():
        fail(f"missing metrics file {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"unreadable metrics file {path}: {error}")
    values = []
    for key in keys:
        value = data.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            fail(f"no number under {key} in {path}")
        values.append(value)
    return values


def corner_report(path):
    if not path.is_file():
        fail(f"missing corner report {path}")
    slack = {}
    antenna_nets = None
    number = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    for line in path.read_text().splitlines():
        found = re.match(rf"^(\w+) (setup|hold) {number}\s*$", line)
        if found:
            slack[(found.group(1), found.group(2))] = float(found.group(3))
            continue
        found = re.match(r"^antenna nets (\d+)\s*$", line)
        if found:
            antenna_nets = int(found.group(1))
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                fail(f"no {check} slack for corner {corner} in {path}")
    if antenna_nets is None:
        fail(f"no antenna count in {path}")
    return slack, antenna_nets


def main():
    if len(sys.argv) != 2:
        fail("usage: figures.py WORK_HOME")
    work = Path(sys.argv[1])
    logs    = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT

    # ------------------------------------------------------------ routing
    (drc_errors,) = metrics(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    slack, antenna_nets = corner_report(reports / "6_corners.rpt")

    # ------------------------------------------------------------ design size
    cells, area = metrics(logs / "6_report.json",
                          "finish__design__instance__count__stdcell",
                          "finish__design__instance__area__stdcell")

    # ------------------------------------------------------------ figures
    print(f"violations = {int(drc_errors) + antenna_nets}")
    print(f"drc_errors = {int(drc_errors)}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"setup_slack_ns = {min(slack[(c, 'setup')] for c in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack[(c, 'hold')] for c in CORNERS):.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[(corner, 'setup')]:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[(corner, 'hold')]:.4f}")
    print(f"cells = {int(cells)}")
    print(f"area_um2 = {area:.1f}")


if __name__ == "__main__":
    main()
