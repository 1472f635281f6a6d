import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import runtimes  # noqa: E402


def run_folder(root, bench, corner, log, text, seconds):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text("* deck\n")
    os.utime(folder / "deck.sp", (1000.0, 1000.0))
    (folder / log).write_text(text)
    os.utime(folder / log, (1000.0 + seconds, 1000.0 + seconds))


def test_printed_cpu_counts_for_a_command_and_wall_time_for_a_deck(tmp_path):
    run_folder(tmp_path, "model", "tt", "command.log", "bw_min_mhz = 1.1\ncpu_s = 600\n", 200)
    run_folder(tmp_path, "vco", "tt", "run.log", "fmin_mhz = 300\n", 90)
    run_folder(tmp_path, "logic", "tt", "command.log", "failures = 0\ncpu_s = 40\n", 30)
    totals, runs, walled = runtimes.bench_seconds(tmp_path)
    assert totals == pytest.approx({"model": 600.0, "vco": 90.0, "logic": 40.0})
    assert runs == {"model": 1, "vco": 1, "logic": 1}
    assert walled == {"vco"}


def test_a_command_without_its_cpu_time_fails(tmp_path):
    run_folder(tmp_path, "logic", "tt", "command.log", "failures = 0\n", 30)
    with pytest.raises(ValueError):
        runtimes.bench_seconds(tmp_path)
