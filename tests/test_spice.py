import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402


def test_results_come_back_in_the_order_given():
    def late(value, delay):
        time.sleep(delay)
        return value

    assert spice.side_by_side([(late, "a", 0.05), (late, "b", 0.0), (late, "c", 0.02)]) == ["a", "b", "c"]
    assert spice.side_by_side([]) == []


def test_a_failure_is_raised_after_every_call_has_finished():
    finished = []

    def fails():
        raise spice.SpiceError("first")

    def slow():
        time.sleep(0.05)
        finished.append("slow")

    with pytest.raises(spice.SpiceError, match="first"):
        spice.side_by_side([(fails,), (slow,)])
    assert finished == ["slow"]


def test_no_more_than_the_workers_run_ngspice_at_once(tmp_path, monkeypatch):
    lock = threading.Lock()
    running = [0, 0]

    def fake_ngspice(deck, cwd, out):
        with lock:
            running[0] += 1
            running[1] = max(running)
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return 0, 1.5

    monkeypatch.setattr(spice, "ngspice", fake_ngspice)
    before = spice.cpu_seconds()
    calls = [(spice.run, tmp_path / f"run_{index}", "deck", "* deck\n.end\n") for index in range(3 * spice.WORKERS)]
    logs = spice.side_by_side(calls)
    assert logs == ["ngspice cpu_s = 1.50\n"] * len(calls)
    assert spice.cpu_seconds() - before >= 1.5 * len(calls)
    assert running[1] == spice.WORKERS


def test_runs_sharing_a_folder_each_get_a_whole_spiceinit(tmp_path, monkeypatch):
    seen = []

    def fake_ngspice(deck, cwd, out):
        seen.append((Path(cwd) / ".spiceinit").read_text())
        return 0, 0.0

    monkeypatch.setattr(spice, "ngspice", fake_ngspice)
    spice.side_by_side([(spice.run, tmp_path, f"deck_{index}", "* deck\n.end\n") for index in range(8)])
    assert seen == [spice.SPICEINIT.format(root=spice.ROOT)] * 8
    assert sorted(path.name for path in tmp_path.iterdir() if path.name.startswith(".spiceinit")) == [".spiceinit"]


def test_a_real_run_reports_its_own_cpu_time(tmp_path):
    deck = "* rc\nr1 a 0 1k\nc1 a 0 1n\nv1 a 0 pulse(0 1 0 1n 1n 50n 100n)\n.control\ntran 10p 5u\n.endc\n.end\n"
    before = spice.cpu_seconds()
    text = spice.run(tmp_path, "rc", deck)
    reported = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("ngspice cpu_s")]
    assert len(reported) == 1 and reported[0] > 0
    assert spice.cpu_seconds() - before >= reported[0] - 0.01
