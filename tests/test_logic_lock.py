import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

FAST_HOT_HIGH = {"name": "fast_hot_high", "process": "ff", "vdd": 1.89, "temp": 125,
                 "res": "low", "cap": "low"}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def crossing_job():
    """The crossing job's shell text, as make exports it."""
    shown = "show:\n\t@printf '%s' \"$$CROSSING_JOB\"\n"
    result = subprocess.run(["make", "-s", "--no-print-directory", "-f", "Makefile", "-f", "-", "show"],
                            cwd=ROOT, input=shown, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def make_variable(name):
    shown = f"show:\n\t@echo '$({name})'\n"
    result = subprocess.run(["make", "-s", "--no-print-directory", "-f", "Makefile", "-f", "-", "show"],
                            cwd=ROOT, input=shown, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


# crossing configuration

@pytest.mark.parametrize("config", ["crossings.toml", "presc45_crossings.toml"])
def test_crossing_configs_name_fast_hot_high(config):
    corners = tomllib.loads((ROOT / "benches" / config).read_text())["corner"]
    assert FAST_HOT_HIGH in corners


def test_lock_row_held_at_fast_hot_high():
    config = tomllib.loads((ROOT / "benches" / "crossings.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "logic_lock")
    assert bench["command"].split()[-2:] == ["benches/logic.py", "--lock"]
    assert bench.get("no_corners")
    rows = [row for row in config["spec"] if row["figure"] == "logic_lock.failures"]
    assert len(rows) == 1
    assert rows[0]["max"] == 0 and rows[0]["corners"] == ["fast_hot_high"] and rows[0]["reason"]


def test_crossing_config_validates():
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    result = subprocess.run([signoff, "validate", "benches/crossings.toml"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_make_crossings_takes_fast_hot_high():
    assert "fast_hot_high" in make_variable("CROSSING_CORNERS")
    assert make_variable("CROSSING_LOGIC") == ["fast_hot_high"]


# The job runs against a stand-in signoff that logs its calls and writes the model's corner file.
FAKE_SIGNOFF = """#!/bin/sh
echo "CORNER_FILES=$CORNER_FILES $*" >> calls.txt
case "$5" in
  model) mkdir -p "$9/spec/model/$7" && echo '{}' > "$9/spec/model/$7/$7.json" ;;
esac
"""


def run_job(tmp_path, bench, corner):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    (bin_dir / "signoff").write_text(FAKE_SIGNOFF)
    (bin_dir / "signoff").chmod(0o755)
    (tmp_path / "build" / "crossings" / "corners").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PATH=f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    environment.pop("CORNER_FILES", None)
    result = subprocess.run(["sh", "-c", crossing_job(), "job", bench, corner], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return (tmp_path / "calls.txt").read_text().splitlines()


def test_crossing_job_runs_lock_cases_after_the_model(tmp_path):
    calls = run_job(tmp_path, "lor", "fast_hot_high")
    assert [call.split()[5] for call in calls] == ["model", "logic_lock", "lor"]
    assert calls[1] == ("CORNER_FILES=build/crossings/corners sim -j 1 benches/crossings.toml logic_lock "
                        "--corner fast_hot_high --out build/crossings/logic_lock-fast_hot_high")
    assert (tmp_path / "build" / "crossings" / "corners" / "fast_hot_high.json").is_file()


def test_crossing_job_leaves_lock_cases_out_elsewhere(tmp_path):
    calls = run_job(tmp_path, "lor", "fast_hot_low")
    assert [call.split()[5] for call in calls] == ["model", "lor"]


# lock-only run of the logic bench

def logic_bench():
    return load("logic_bench", ROOT / "benches" / "logic.py")


def test_lock_only_reads_the_corner_from_corner_files(tmp_path, monkeypatch):
    logic = logic_bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "fast_hot_high")
    monkeypatch.setenv("CORNER_FILES", str(tmp_path))
    assert logic.corner_files(True) == {"fast_hot_high": tmp_path / "fast_hot_high.json"}
    monkeypatch.setenv("CORNER_FILES", "build/crossings/corners")
    assert logic.corner_files(True) == {"fast_hot_high": ROOT / "build/crossings/corners/fast_hot_high.json"}
    monkeypatch.delenv("CORNER_FILES")
    assert logic.corner_files(True) == {"fast_hot_high": ROOT / "model" / "corners" / "fast_hot_high.json"}


def test_full_run_keeps_the_sign_off_corners(tmp_path, monkeypatch):
    logic = logic_bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "fast_hot_high")
    monkeypatch.setenv("CORNER_FILES", str(tmp_path))
    assert logic.corner_files(False) == {name: ROOT / "model" / "corners" / f"{name}.json"
                                         for name in ("tt", "slow", "fast")}


def test_lock_filter_takes_the_lock_cases_alone():
    logic = logic_bench()
    names = ["test_ctrl.lock_at_corner/corner=fast_hot_high/ratio=16", "test_ctrl.manual_mode/corner=tt",
             "test_ctrl.band_at_centre/band=0"]
    assert [bool(re.search(logic.LOCK_CASES, name)) for name in names] == [True, False, False]


def test_missing_corner_file_fails_the_bench(tmp_path, monkeypatch, capsys):
    logic = logic_bench()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "fast_hot_high")
    monkeypatch.setenv("CORNER_FILES", str(tmp_path))
    monkeypatch.setattr(logic, "get_runner", lambda *_: pytest.fail("simulated without a corner file"))
    assert logic.main(["--lock"]) == 1
    printed = capsys.readouterr().out
    missing = tmp_path / "fast_hot_high.json"
    assert f"simulation failed: the model's parameters {missing} are missing" in printed
    assert "failures =" not in printed


def test_lock_only_without_a_corner_fails(tmp_path, monkeypatch, capsys):
    logic = logic_bench()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(logic, "get_runner", lambda *_: pytest.fail("simulated without a corner"))
    assert logic.main(["--lock"]) == 1
    assert "SIGNOFF_CORNER unset" in capsys.readouterr().out


def test_cases_read_their_parameters_from_corner_files(tmp_path, monkeypatch):
    fast = json.loads((ROOT / "model" / "corners" / "fast.json").read_text())
    data = dict(fast, vdd=1.85)
    (tmp_path / "fast_hot_high.json").write_text(json.dumps(data))
    monkeypatch.setenv("CORNER_FILES", str(tmp_path))
    cases = load("test_ctrl_cases", ROOT / "tb" / "test_ctrl.py")
    assert cases.parameters_of("fast_hot_high").vdd == 1.85
    monkeypatch.delenv("CORNER_FILES")
    assert cases.parameters_of("fast").vdd == fast["vdd"]


# the model bench's corner file where a trim can end in cal_error

def test_model_bench_writes_the_corner_file_before_a_calibration_error(tmp_path, monkeypatch):
    model_bench = load("model_bench", ROOT / "benches" / "model.py")
    volts = np.linspace(0.54, 1.26, 9)
    curves = {band: (volts, 700e6 * 1.07 ** band * (1 + 0.25 * (volts - 0.9))) for band in range(16)}
    measured = [curves, ({code: (20e-6, 20e-6) for code in range(16)}, 1e-12), (10e3, 20e-12, 1e-12),
                (100e-12, 1e-9), 300e-12, (3e-9, None)]
    monkeypatch.setattr(model_bench.bench, "environment", lambda: (tmp_path, 1.89))
    monkeypatch.setattr(model_bench.spice, "side_by_side", lambda calls: measured)
    monkeypatch.setenv("SIGNOFF_CORNER", "fast_hot_high")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    with pytest.raises(model_bench.bench.BenchError, match="cal_error at N = 16"):
        model_bench.main()
    data = json.loads((tmp_path / "fast_hot_high.json").read_text())
    assert data["calibration_errors"][0].startswith("N = 16 (640 MHz) in band 0")
    assert "16" not in data["trims"] and "25" in data["trims"]
    assert set(data["window_ends_hz"]) == {"125"}
