"""The junction-area check over run folders (tests/check_junctions.py), on made-up netlists."""

import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).parent
CASES = HERE / "cases" / "junctions"


def run(*paths):
    return subprocess.run([sys.executable, str(HERE / "check_junctions.py"), *map(str, paths)],
                          capture_output=True, text=True)


def test_cell_without_areas_under_a_block_fails():
    result = run(CASES / "bare")
    assert result.returncode == 1
    assert "2 of the 2 transistors" in result.stdout and "inv_a (2)" in result.stdout


def test_first_definition_with_areas_passes_and_unused_cells_are_not_judged():
    result = run(CASES / "areas")
    assert result.returncode == 0, result.stdout
    assert "1 of the 1 run folders with decks" in result.stdout


def test_no_run_folder_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1 and "no run folder" in result.stdout


def test_folder_without_transistors_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* nothing\n.subckt empty A\n.ends empty\n")
    (tmp_path / "run.sp").write_text("made-up bench\n.include cells.spice\nXE N empty\n.end\n")
    result = run(tmp_path)
    assert result.returncode == 1 and "no transistor" in result.stdout


def test_folder_without_a_deck_is_listed_and_a_run_of_only_such_folders_fails(tmp_path):
    idle = tmp_path / "idle"
    idle.mkdir()
    (idle / "cells.spice").write_text("* The cells of a made-up bench that runs no deck\n")
    (idle / "header.spice").write_text("* made-up header\n")
    alone = run(idle)
    assert alone.returncode == 1 and "none of the 1 run folders holds a deck" in alone.stdout
    beside = run(idle, CASES / "areas")
    assert beside.returncode == 0, beside.stdout
    assert "no deck, so no transistor simulated" in beside.stdout and "(1 folders without a deck)" in beside.stdout
