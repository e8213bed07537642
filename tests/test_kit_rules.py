# ------------------------------------------------------------------------------
# test_kit_rules.py   known-answer layouts for the kit-rule script
# ------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import klayout.db as klayout_db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import kit_rules  # noqa: E402

SCRIPT = ROOT / "layout" / "kit_rules.py"

METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def write_layout(path, boxes, top="TOP"):
    """boxes: (layer, x1, y1, x2, y2) in um."""
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(klayout_db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def counts_of(path):
    layout, top = kit_rules.load(path, None)
    return kit_rules.check(layout, top)


def two_lines(layer, width, space, run):
    """Two parallel lines of the given width, side by side over the given run."""
    return [(layer, 0, 0, width, run), (layer, width + space, 0, 2 * width + space, run)]


# ---------------------------------------------------------------- wide metal
@pytest.mark.parametrize("space, expected", [(0.23, True), (0.25, False)])
def test_metal2_wide_line_space(tmp_path, space, expected):
    counts = counts_of(write_layout(tmp_path / "m2.gds", two_lines(METAL2, 0.5, space, 2.0)))
    assert (counts["M2.e"] > 0) is expected
    assert counts["M2.f"] == 0 and counts["M1.e"] == 0


@pytest.mark.parametrize("run, expected", [(0.9, False), (1.2, True)])
def test_metal2_short_run_is_exempt(tmp_path, run, expected):
    counts = counts_of(write_layout(tmp_path / "m2.gds", two_lines(METAL2, 0.5, 0.23, run)))
    assert (counts["M2.e"] > 0) is expected


def test_metal2_narrow_lines_are_exempt(tmp_path):
    counts = counts_of(write_layout(tmp_path / "m2.gds", two_lines(METAL2, 0.35, 0.23, 2.0)))
    assert counts["M2.e"] == 0


@pytest.mark.parametrize("space, expected", [(0.59, True), (0.61, False)])
def test_metal3_very_wide_line_space(tmp_path, space, expected):
    counts = counts_of(write_layout(tmp_path / "m3.gds", two_lines(METAL3, 11.0, space, 11.0)))
    assert (counts["M3.f"] > 0) is expected
    assert counts["M3.e"] == 0


def test_metal3_very_wide_rule_needs_a_long_run(tmp_path):
    counts = counts_of(write_layout(tmp_path / "m3.gds", two_lines(METAL3, 11.0, 0.59, 9.0)))
    assert counts["M3.f"] == 0


@pytest.mark.parametrize("space, expected", [(0.21, True), (0.23, False)])
def test_metal1_wide_line_space(tmp_path, space, expected):
    counts = counts_of(write_layout(tmp_path / "m1.gds", two_lines(METAL1, 0.35, space, 2.0)))
    assert (counts["M1.e"] > 0) is expected
    assert counts["M2.e"] == 0


@pytest.mark.parametrize("space, run, expected", [(4.9, 60.0, True), (5.1, 60.0, False), (4.9, 40.0, False)])
def test_topmetal2_wide_line_space(tmp_path, space, run, expected):
    counts = counts_of(write_layout(tmp_path / "tm2.gds", two_lines(TOPMETAL2, 6.0, space, run)))
    assert (counts["TM2.bR"] > 0) is expected


# ---------------------------------------------------------------- latch-up
def n_area_and_tie(gap, length=2.0):
    """An N+ area (activ without pSD) and a substrate tie (activ with pSD), gap um apart."""
    return [(ACTIV, 0, 0, 1, 1), (PSD, -0.5, -0.5, 1.5, 1.5),
            (ACTIV, 1 + gap, 0, 1 + gap + length, 1)]


@pytest.mark.parametrize("gap, expected", [(19.0, 0), (21.0, 1)])
def test_latchup_distance_to_tie(tmp_path, gap, expected):
    assert counts_of(write_layout(tmp_path / "lu.gds", n_area_and_tie(gap, length=0.5)))["LU.b"] == expected


def test_latchup_counts_every_part_of_an_area(tmp_path):
    # starts 10 um from the tie and reaches 25 um: its far end is a violation
    assert counts_of(write_layout(tmp_path / "lu.gds", n_area_and_tie(10.0, length=15.0)))["LU.b"] == 1


def test_latchup_ignores_n_area_in_a_well(tmp_path):
    boxes = n_area_and_tie(30.0, length=0.5) + [(NWELL, 25, -5, 40, 6)]
    assert counts_of(write_layout(tmp_path / "lu.gds", boxes))["LU.b"] == 0


def test_latchup_tie_in_a_well_does_not_count(tmp_path):
    boxes = n_area_and_tie(5.0, length=0.5) + [(NWELL, -3, -3, 3, 3)]
    assert counts_of(write_layout(tmp_path / "lu.gds", boxes))["LU.b"] == 1


# ---------------------------------------------------------------- command line
def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def test_clean_layout_passes_with_one_line_per_rule(tmp_path):
    path = write_layout(tmp_path / "clean.gds", two_lines(METAL2, 0.5, 0.25, 2.0) + n_area_and_tie(5.0), top="clean")
    done = run_script(path)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert [line.split()[1] for line in lines] == [name for name in ["LU.b"] + [rule[0] for rule in kit_rules.WIDE_RULES]]
    assert all(line.split()[2] == "0" for line in lines)


def test_violation_fails(tmp_path):
    done = run_script(write_layout(tmp_path / "bad.gds", two_lines(METAL2, 0.5, 0.23, 2.0)))
    assert done.returncode == 1
    assert any(line.split()[1] == "M2.e" and int(line.split()[2]) > 0 for line in done.stdout.splitlines())


def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path / "none.gds")
    assert done.returncode != 0 and done.stdout == ""


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    done = run_script(path)
    assert done.returncode != 0 and done.stdout == ""


def test_empty_layout_fails(tmp_path):
    done = run_script(write_layout(tmp_path / "empty.gds", []))
    assert done.returncode != 0 and done.stdout == ""


def test_unknown_top_cell_fails(tmp_path):
    done = run_script(write_layout(tmp_path / "m2.gds", two_lines(METAL2, 0.5, 0.25, 2.0)), "--top", "jesca_opamp")
    assert done.returncode != 0 and done.stdout == ""
