import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


def lor_bench():
    spec = importlib.util.spec_from_file_location("lor_bench", ROOT / "benches" / "lor.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_corner(folder, name, band, code, volts, freqs):
    data = {"trims": {"25": {"band": band, "delta_count": 100, "code": code}},
            "curves": {str(band): {"vctrl_v": list(volts), "freq_hz": list(freqs)}}}
    (folder / f"{name}.json").write_text(json.dumps(data))


def test_crossing_start_read_from_corner_files(tmp_path, monkeypatch):
    lor = lor_bench()
    volts = np.linspace(0.5, 1.2, 8)
    write_corner(tmp_path, "slow_cold", 11, 9, volts, 800e6 + 500e6 * (volts - 0.5))
    write_corner(tmp_path, "fast_hot_low", 3, 5, volts, 700e6 + 500e6 * (volts - 0.5))
    monkeypatch.setenv("CORNER_FILES", str(tmp_path))

    band, code, voltage = lor.corner_start("slow_cold")
    assert (band, code) == (11, 9)
    assert voltage == pytest.approx(0.9, abs=2e-3)

    band, code, voltage = lor.corner_start("fast_hot_low")
    assert (band, code) == (3, 5)
    assert voltage == pytest.approx(1.1, abs=2e-3)


def test_sign_off_corner_read_from_model_corners(monkeypatch):
    lor = lor_bench()
    monkeypatch.delenv("CORNER_FILES", raising=False)
    data = json.loads((ROOT / "model" / "corners" / "tt.json").read_text())
    band, code, _ = lor.corner_start("tt")
    assert (band, code) == (data["trims"]["25"]["band"], data["trims"]["25"]["code"])


def test_crossing_without_corner_file_fails(tmp_path, monkeypatch):
    lor = lor_bench()
    monkeypatch.setenv("CORNER_FILES", str(tmp_path))
    with pytest.raises(lor.BenchError, match="slow_cold.json"):
        lor.corner_start("slow_cold")
