import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402


def start_bench():
    spec = importlib.util.spec_from_file_location("start_bench", ROOT / "benches" / "start.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def log(*lines):
    return "\n".join(["ngspice log", *lines, "ngspice-45 done"])


def test_passed_and_failed_checks_read():
    start = start_bench()
    passed = log("start_top: en at 1137500 ps with band 8, p 6, s 0, div_rst 1",
                 "start_top: ring check passed at 1675550 ps with 12 pout edges")
    assert start.check_outcome(passed) == (True, pytest.approx(1.67555e-6), 12)
    failed = log("start_top: ring check failed at 1825550 ps with 9 pout edges")
    assert start.check_outcome(failed) == (False, pytest.approx(1.82555e-6), 9)


def test_check_without_one_end_fails():
    start = start_bench()
    with pytest.raises(start.BenchError, match="0 times"):
        start.check_outcome(log("start_top: en at 1137500 ps with band 8, p 6, s 1, div_rst 1"))
    twice = log("start_top: ring check passed at 1675550 ps with 12 pout edges",
                "start_top: ring check failed at 1700550 ps with 9 pout edges")
    with pytest.raises(start.BenchError, match="2 times"):
        start.check_outcome(twice)


def test_testbench_error_fails_a_passed_check():
    start = start_bench()
    text = log("start_top: error: at 1000 ps the logic drives xxx",
               "start_top: ring check passed at 1675550 ps with 12 pout edges")
    with pytest.raises(start.BenchError, match="drives xxx"):
        start.check_outcome(text)


def test_ratio_from_the_environment(monkeypatch):
    start = start_bench()
    monkeypatch.delenv("START_RATIO", raising=False)
    assert start.start_ratio() == 25
    monkeypatch.setenv("START_RATIO", "24")
    assert start.start_ratio() == 24
    for text in ("26", "15", "2x"):
        monkeypatch.setenv("START_RATIO", text)
        with pytest.raises(start.BenchError, match="START_RATIO"):
            start.start_ratio()


def square(time, frequency, start=0.0):
    phase = np.clip(time - start, 0, None) * frequency
    return np.where((time >= start) & (phase % 1 < 0.5), 1.8, 0.0)


def step(time, at, rising=True):
    high = time >= at
    return np.where(high if rising else ~high, 1.8, 0.0)


def start_raw(end, ring_hz, divide, passed, stop):
    time = np.arange(0, stop + 1e-9, 20e-12)
    vectors = {
        "time": time,
        "v(xtop.ring)": square(time, ring_hz, 1.1e-6),
        "v(pout)": square(time, ring_hz / divide, 1.1e-6),
        "v(ended)": step(time, end + 0.6e-9),
        "v(fault)": np.zeros_like(time),
        "v(cal_error)": np.zeros_like(time) if passed else step(time, end + 0.6e-9),
        "v(por)": np.minimum(step(time, 10e-9), step(time, end + 25.6e-9, rising=False))
        if passed else step(time, 10e-9),
    }
    return measure.Raw("start", "Transient Analysis", list(vectors), vectors)


def test_held_divide_by_five_fails_the_check():
    start = start_bench()
    end = 1.68e-6
    raw = start_raw(end, 480e6, 5, False, end + 0.5e-6)
    figures = start.outcome_figures(log("start_top: ring check failed at 1680000 ps with 9 pout edges"),
                                    raw, 1.8, 25)
    assert figures["ring_check_ok"] == 0
    assert figures["check_end_ns"] == pytest.approx(1680)
    assert figures["ring_mhz"] == pytest.approx(480, rel=1e-3)
    assert figures["pout_mhz"] == pytest.approx(96, rel=1e-3)
    assert figures["held_divide"] == pytest.approx(5, rel=1e-3)


def test_divide_by_four_passes_the_check():
    start = start_bench()
    end = 1.68e-6
    raw = start_raw(end, 480e6, 4, True, end + 0.5e-6)
    figures = start.outcome_figures(log("start_top: ring check passed at 1680000 ps with 12 pout edges"),
                                    raw, 1.8, 24)
    assert figures["ring_check_ok"] == 1
    assert figures["pout_edges"] == 12
    assert figures["held_divide"] == pytest.approx(4, rel=1e-3)


def test_outcome_that_the_transistors_contradict_fails():
    start = start_bench()
    end = 1.68e-6
    failed = start_raw(end, 480e6, 5, False, end + 0.5e-6)
    with pytest.raises(start.BenchError, match="passed check"):
        start.outcome_figures(log("start_top: ring check passed at 1680000 ps with 12 pout edges"),
                              failed, 1.8, 25)
    short = start_raw(end, 480e6, 4, True, end + 0.2e-6)
    with pytest.raises(start.BenchError, match="run ended"):
        start.outcome_figures(log("start_top: ring check passed at 1680000 ps with 12 pout edges"),
                              short, 1.8, 24)
