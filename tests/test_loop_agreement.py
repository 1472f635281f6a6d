import importlib.util
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CASE = CASES / "loop_trace_tt.csv"

spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)


@pytest.fixture(scope="module")
def recorded():
    return loop_bench.read_trace(CASE)


@pytest.fixture(scope="module")
def gain_bounds():
    rows = tomllib.loads((ROOT / "signoff" / "clkgen.toml").read_text())["spec"]
    [row] = [each for each in rows if each["name"] == "model_gain_factor"]
    assert row["figure"] == "loop.gain_factor"
    return row["min"], row["max"]


def within(bounds, value):
    return bounds[0] <= value <= bounds[1]


def middle_tap_start(state):
    """The recorded run's loop released at the middle tap in phase, as the frequency step starts."""
    return dict(state, vpreset=0.5 * state["vdd"], start_error_s=0.0)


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


# gain fit

@pytest.mark.parametrize("name", ["loop_trace_tt.csv", "loop_trace_slow.csv", "loop_trace_fast.csv"])
def test_recorded_trace_fits_within_the_row(gain_bounds, name):
    state, _, errors = loop_bench.read_trace(CASES / name)
    assert within(gain_bounds, loop_bench.fit_gain(state, errors))


def test_model_against_itself_fits_one(recorded):
    state, _, _ = recorded
    trace = loop_bench.model_response(state, 60)
    assert loop_bench.fit_gain(state, trace) == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("factor", [1.25, 0.8])
def test_pump_gain_off_by_a_quarter_fails_the_row(recorded, gain_bounds, factor):
    state, _, _ = recorded
    trace = loop_bench.model_response(state, 60, factor)
    found = loop_bench.fit_gain(state, trace)
    assert found == pytest.approx(factor, abs=1e-3)
    assert not within(gain_bounds, found)


@pytest.mark.parametrize("factor", [1.25, 0.8])
def test_ring_gain_off_by_a_quarter_fails_the_row(recorded, gain_bounds, factor):
    # vctrl swings by a few hundred millivolts through R, so the curve's bend moves the fit a little
    state, _, _ = recorded
    trace = loop_bench.model_response(scaled_gain(state, factor), 60)
    found = loop_bench.fit_gain(state, trace)
    assert found == pytest.approx(factor, rel=0.03)
    assert not within(gain_bounds, found)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_gain_off_by_two_fails_the_row(recorded, gain_bounds, factor):
    state, _, _ = recorded
    trace = loop_bench.model_response(scaled_pump(state, factor), 60)
    assert not within(gain_bounds, loop_bench.fit_gain(state, trace))


def test_swapped_sign_fails_the_row(recorded, gain_bounds):
    state, _, errors = recorded
    assert not within(gain_bounds, loop_bench.fit_gain(state, -errors))


def test_positive_feedback_fails_the_row(recorded, gain_bounds):
    state, _, _ = recorded
    trace = loop_bench.model_response(state, 60, -1.0)
    assert not within(gain_bounds, loop_bench.fit_gain(state, trace))


@pytest.mark.parametrize("case", ["short", "not_finite", "two_columns"])
def test_fit_refuses_a_garbled_trace(recorded, case):
    state, times, errors = recorded
    trace = {"short": errors[:loop_bench.LAST_CYCLES],
             "not_finite": np.where(np.arange(errors.size) == 30, np.nan, errors),
             "two_columns": np.stack([times, errors], axis=1)}[case]
    with pytest.raises(loop_bench.BenchError):
        loop_bench.fit_gain(state, trace)


def test_truncated_trace_file_fails_before_the_fit(tmp_path):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "truncated.csv"
    path.write_text("\n".join(lines[:loop_bench.LAST_CYCLES]) + "\n")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_trace(path)


# frequency step from the middle tap

def test_pull_in_is_where_the_phase_error_turns():
    # differences of a parabola fall linearly through zero at its vertex
    times = 25e-9 * np.arange(30)
    errors = -1e6 * (times - 0.3137e-6) ** 2
    assert loop_bench.pull_in_time(times, errors) == pytest.approx(0.3137e-6, rel=1e-9)


def test_pull_in_is_none_when_the_run_ends_first():
    times = 25e-9 * np.arange(30)
    assert loop_bench.pull_in_time(times, -1e-10 * np.arange(30)) is None


def test_frequency_step_against_itself(recorded):
    state = middle_tap_start(recorded[0])
    times = 25e-9 * np.arange(25)
    trace = loop_bench.model_response(state, times.size)
    figures = loop_bench.freq_step_figures(state, times, trace)
    assert figures["freq_step_model_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["freq_step_gain_factor"] == pytest.approx(1, abs=1e-4)
    assert figures["freq_step_pull_in_us"] == figures["freq_step_model_pull_in_us"]
    assert 0 < figures["freq_step_pull_in_us"] < times[-1] * 1e6


@pytest.mark.parametrize("factor", [1.25, 0.8])
def test_frequency_step_finds_a_gain_error(recorded, factor):
    state = middle_tap_start(recorded[0])
    times = 25e-9 * np.arange(25)
    trace = loop_bench.model_response(state, times.size, factor)
    figures = loop_bench.freq_step_figures(state, times, trace)
    assert figures["freq_step_gain_factor"] == pytest.approx(factor, abs=1e-3)
    assert figures["freq_step_model_error_pct"] > 10


@pytest.mark.parametrize("name", ["freq_step_trace_tt.csv", "freq_step_trace_slow.csv", "freq_step_trace_fast.csv"])
def test_recorded_frequency_step_follows_the_model(name):
    state, times, errors = loop_bench.read_trace(CASES / name)
    assert state["vpreset"] == pytest.approx(0.5 * state["vdd"])
    figures = loop_bench.freq_step_figures(state, times, errors)
    low, high = loop_bench.GAIN_RANGE
    assert low < figures["freq_step_gain_factor"] < high
    period_us = 1e6 / loop_bench.calibration.F_REF
    assert figures["freq_step_pull_in_us"] == pytest.approx(figures["freq_step_model_pull_in_us"], abs=period_us)
