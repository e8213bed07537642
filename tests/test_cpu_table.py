# ------------------------------------------------------------------------------
# test_cpu_table.py   known-answer tests of the CPU table of a sign-off run
# ------------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import cpu_table  # noqa: E402

SCRIPT = ROOT / "doc" / "cpu_table.py"
START = 1_700_000_000


def deck_run(folder, seconds, log_text="done\n"):
    """A deck bench's run folder whose log was written seconds after its deck."""
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text(log_text)
    os.utime(folder / "run.sp", (START, START))
    os.utime(folder / "run.log", (START + seconds, START + seconds))


def command_run(folder, log_text):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* header\n")
    (folder / "command.log").write_text(log_text)
    os.utime(folder / "header.spice", (START, START))
    os.utime(folder / "command.log", (START + 999, START + 999))


@pytest.fixture
def tree(tmp_path):
    spec = tmp_path / "jesca" / "spec"
    deck_run(spec / "stage" / "tt", 600)
    deck_run(spec / "loop" / "tt_fast_0", 33)
    deck_run(spec / "loop" / "tt_fast_1", 60, "Total analysis time (seconds) = 45.0\n")
    command_run(spec / "trim" / "tt_fast_0_sample_1", "code_found = 31\ncpu_s = 120\n")
    command_run(spec / "trim" / "tt_fast_1_sample_1", "code_found = 33\ncpu_s = 60\n")
    return tmp_path


# ---------------------------------------------------------------- sources of time
def test_file_times_of_a_deck_run(tmp_path):
    deck_run(tmp_path / "run", 90)
    assert cpu_table.run_seconds(tmp_path / "run") == (90, "file times")


def test_reported_time_wins_over_file_times(tmp_path):
    deck_run(tmp_path / "run", 90, "Total analysis time (seconds) = 12.5\n")
    assert cpu_table.run_seconds(tmp_path / "run") == (12.5, "reported")


def test_command_figure(tmp_path):
    command_run(tmp_path / "run", "cpu_s = 42.0\n")
    assert cpu_table.run_seconds(tmp_path / "run") == (42.0, "reported")


# ---------------------------------------------------------------- table
def test_known_table(tree):
    table = cpu_table.collect(tree)
    assert table[("jesca", "stage")][:2] == [1, 600]
    assert table[("jesca", "loop")][:2] == [2, 78]
    assert table[("jesca", "trim")][:2] == [2, 180]
    lines = cpu_table.markdown(table).split("\n")
    assert lines[2] == "| stage | 1 | 10.0 |"
    assert lines[3] == "| trim | 2 | 3.0 |"
    assert lines[4] == "| loop | 2 | 1.3 |"
    assert lines[-1] == "| Total | 5 | 14.3 |"


def test_several_configurations_are_named(tree):
    deck_run(tree / "jesca_opamp" / "spec" / "loop" / "tt", 120)
    text = cpu_table.markdown(cpu_table.collect(tree))
    assert "| jesca_opamp/loop | 1 | 2.0 |" in text
    assert "| jesca/stage | 1 | 10.0 |" in text


# ---------------------------------------------------------------- failures
def test_missing_log_fails(tree):
    (tree / "jesca" / "spec" / "stage" / "tt" / "run.log").unlink()
    done = subprocess.run([sys.executable, str(SCRIPT), str(tree)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no run.log" in done.stderr


def test_empty_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1


def test_script_prints_the_table(tree):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tree)], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.startswith("| Bench | Runs | CPU minutes |")


def test_fault_reruns_and_tables_beside_the_benches(tree):
    (tree / "jesca" / "spec" / "table.md").write_text("| Row |\n")
    deck_run(tree / "jesca" / "faults" / "startup" / "spec" / "startup" / "tt", 240)
    table = cpu_table.collect(tree)
    assert table[("jesca/faults/startup", "startup")][:2] == [1, 240]
    assert ("jesca", "table.md") not in table
