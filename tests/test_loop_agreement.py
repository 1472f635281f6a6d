import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "loop_trace_tt.csv"

spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)


@pytest.fixture(scope="module")
def recorded():
    return loop_bench.read_trace(CASE)


def scaled_gain(state, factor):
    """The tuning curve turned about the preset point, so that only the slope changes."""
    volts, freqs = np.array(state["curve_v"]), np.array(state["curve_hz"])
    preset = np.interp(state["vpreset"], volts, freqs)
    return dict(state, curve_hz=list(preset + factor * (freqs - preset)))


def scaled_pump(state, factor):
    changed = dict(state)
    changed["pump"] = [factor * current for current in state["pump"]]
    return changed


def test_model_against_itself_is_exact(recorded):
    state, _, _ = recorded
    modelled = loop_bench.model_response(state, 60)
    assert loop_bench.model_error_pct(state, modelled) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("share", [0.125, -0.125])
def test_known_gap_reads_its_share(recorded, share):
    # every edge after the first moved by 12.5% of the starting error
    state, _, _ = recorded
    trace = loop_bench.model_response(state, 60)
    trace[1:] += share * abs(trace[0])
    assert loop_bench.model_error_pct(state, trace) == pytest.approx(12.5, rel=1e-9)


def test_gap_at_one_edge_is_found(recorded):
    state, _, _ = recorded
    trace = loop_bench.model_response(state, 60)
    trace[37] -= 0.3 * abs(trace[0])
    assert loop_bench.model_error_pct(state, trace) == pytest.approx(30, rel=1e-9)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_pump_current_off_by_two_is_caught(recorded, factor):
    state, _, _ = recorded
    trace = loop_bench.model_response(state, 60)
    assert loop_bench.model_error_pct(scaled_pump(state, factor), trace) > 30


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_ring_gain_off_by_two_is_caught(recorded, factor):
    state, _, _ = recorded
    trace = loop_bench.model_response(state, 60)
    assert loop_bench.model_error_pct(scaled_gain(state, factor), trace) > 30


def test_swapped_sign_is_caught(recorded):
    state, _, _ = recorded
    trace = loop_bench.model_response(state, 60)
    swapped = dict(state, start_error_s=-state["start_error_s"])
    assert loop_bench.model_error_pct(swapped, trace) == pytest.approx(200, rel=1e-6)


def test_garbled_trace_fails(tmp_path):
    text = CASE.read_text().splitlines()
    last_time = text[-1].split(",")[0]
    cases = {
        "truncated": text[:10],
        "no_state": [line for line in text if not line.startswith("# state")],
        "text_value": text[:-1] + [f"{last_time},abc"],
        "not_finite": text[:-1] + [f"{last_time},nan"],
    }
    for name, lines in cases.items():
        path = tmp_path / f"{name}.csv"
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(loop_bench.BenchError):
            loop_bench.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(OSError):
        loop_bench.read_trace(tmp_path / "absent.csv")
