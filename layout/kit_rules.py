#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kit_rules.py   SG13G2 latch-up and wide-metal spacing checks
# ------------------------------------------------------------------------------
"""Counts violations of LU.b and the wide-metal spacing rules in one GDS cell.

Layer numbers and the derivations of N+ area, p-well and substrate tie follow
the kit's KLayout rule deck; the deck itself is not run."""

import argparse
import math
import pathlib
import sys

import klayout.db as kdb

# ---------------------------------------------------------------- layers
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)
METALS      = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
TOPMETAL2   = (134, 0)

# ---------------------------------------------------------------- rules
# (name, layer, width above which a line is wide, parallel run above which
# the rule applies, least space), all in um
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *[rule for number in range(2, 6) for rule in (
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60))],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]
LU_B_DISTANCE = 20.0
CIRCLE_POINTS = 128


class InputError(Exception):
    pass


def load(path, top_name):
    """The layout and its top cell; refuses a missing, unreadable or empty file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if top_name:
        if not layout.has_cell(top_name):
            raise InputError(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise InputError(f"{path} has {len(tops)} top cells, so name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise InputError(f"cell {top.name} of {path} holds no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    result = kdb.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def wide_spacing(metal, dbu, width, run, space, source=None):
    """Edge pairs closer than space between any metal and the parts of it (or of source)
    wider than width, facing each other over a run above run. As in the kit, the wide parts
    are what survives shrinking and regrowing by half the width."""
    half = round(width / 2 / dbu)
    wide = (metal if source is None else source).sized(-half).sized(half)

    # The wide parts lie on the metal's own edges, which would shield every pair.
    return metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1, shielded=False)


def latchup(layout, top, dbu):
    """Parts of N+ area in the p-well farther than LU_B_DISTANCE from every substrate tie.
    Every part of an area must be in reach, which is stricter than the kit deck's test of
    whole polygons."""
    chip = kdb.Region(top.bbox())
    digisub = region(layout, top, DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL) - digisub_gap
    activ, psd = region(layout, top, ACTIV), region(layout, top, PSD)
    n_area = (activ - (psd + region(layout, top, NSD_BLOCK))) & pwell
    tie = (activ & psd) & pwell

    # a polygon inside the circle keeps the reach at or below the distance
    radius = LU_B_DISTANCE / dbu
    circle = kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                    round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                          for k in range(CIRCLE_POINTS)])
    reach = tie.minkowski_sum(circle) if not tie.is_empty() else kdb.Region()
    far = n_area - reach
    far.merge()
    return far


def check(layout, top):
    """Violation count of each rule, in the order of the rules."""
    dbu = layout.dbu
    counts = {"LU.b": latchup(layout, top, dbu).count()}
    layers = {**METALS, "TopMetal2": TOPMETAL2}
    for name, layer_name, width, run, space in WIDE_RULES:
        metal = region(layout, top, layers[layer_name])
        # inductor TopMetal2 is never taken as a wide line, as in the kit
        source = metal - region(layout, top, IND) if layer_name == "TopMetal2" else None
        counts[name] = wide_spacing(metal, dbu, width, run, space, source).count()
    return counts


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds, args.top)
    except InputError as error:
        print(f"kit_rules.py: {error}", file=sys.stderr)
        return 2
    counts = check(layout, top)
    for name, count in counts.items():
        print(f"{top.name} {name} {count}")
    failed = sum(1 for count in counts.values() if count)
    if failed:
        print(f"kit_rules.py: {failed} rules violated in {top.name}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
