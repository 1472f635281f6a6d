import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.measure import (
    RawError, average_power, crossings, frequency, largest_recent, paired_errors, pump_pairs,
    read_raw, settling_time)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop_bench = bench("loop")
model_bench = bench("model")


@pytest.fixture(scope="session")
def raws(tmp_path_factory):
    """Raw files written by tests/cases/rc_clock.sp, made afresh for each test session."""
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "rc_clock.sp", folder)
    result = subprocess.run(["ngspice", "-b", "rc_clock.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


PS = 1e-12
NS = 1e-9


# logic signal whose mid-swing crossings fall exactly on rises and falls
def wave(rises, falls, stop, edge=50 * PS, high=1.8):
    corners = sorted([0.0, stop]
                     + [x + s * edge / 2 for x in rises for s in (-1, 1)]
                     + [x + s * edge / 2 for x in falls for s in (-1, 1)])
    levels = [_level(x, rises, falls, high) for x in corners]
    t = np.union1d(corners, np.linspace(0, stop, 1001))
    return t, np.interp(t, corners, levels)


def _level(x, rises, falls, high):
    last_rise = max((r for r in rises if r < x), default=-1.0)
    last_fall = max((f for f in falls if f < x), default=-1.0)
    return high if last_rise > last_fall else 0.0


def test_binary_transient_has_known_clock_and_load(raws):
    raw = read_raw(raws / "rc_clock.raw")
    assert raw.names == ["time", "v(clk)", "v(out)", "i(vdd)"]
    assert raw.plotname == "Transient Analysis"

    t = raw["time"]
    assert t.size == 277
    assert np.allclose(crossings(t, raw["clk"], 0.9), 2.05 * NS + np.arange(4) * 10 * NS, rtol=0, atol=1e-15)
    assert np.allclose(crossings(t, raw["clk"], 0.9, "fall"), 5.05 * NS + np.arange(4) * 10 * NS, rtol=0, atol=1e-15)
    assert np.allclose(raw["i(vdd)"], -180e-6, rtol=1e-9)
    assert average_power(t, raw["i(vdd)"], 1.8, 0, t[-1]) == pytest.approx(324e-6, rel=1e-9)


def test_ascii_transient_matches_binary(raws):
    binary = read_raw(raws / "rc_clock.raw")
    text = read_raw(raws / "rc_clock_ascii.raw")
    assert text.names == binary.names
    for name in binary.names:
        assert np.allclose(text[name], binary[name], rtol=1e-14, atol=1e-20)


def test_operating_point(raws):
    raw = read_raw(raws / "rc_clock_op.raw")
    assert raw.plotname == "Operating Point"
    assert raw["vdd"] == pytest.approx([1.8])
    assert raw["vdd#branch"] == pytest.approx([-180e-6])


def test_lookup_by_node_and_missing_vector(raws):
    raw = read_raw(raws / "rc_clock.raw")
    assert raw["OUT"] is raw["v(out)"]
    with pytest.raises(RawError, match=r"no vector 'v\(ref\)'"):
        raw["v(ref)"]


# broken raw files

def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="not found"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("name, cut", [
    ("rc_clock.raw", -5),
    ("rc_clock.raw", -32),
    ("rc_clock_ascii.raw", -3),
    ("rc_clock_ascii.raw", -100),
])
def test_truncated_file(tmp_path, name, cut, raws):
    path = tmp_path / name
    path.write_bytes((raws / name).read_bytes()[:cut])
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


def test_truncated_header(tmp_path, raws):
    path = tmp_path / "header.raw"
    path.write_bytes((raws / "rc_clock.raw").read_bytes()[:150])
    with pytest.raises(RawError, match="header ends before"):
        read_raw(path)


def test_file_that_is_not_a_raw_file():
    with pytest.raises(RawError, match="not an ngspice raw file"):
        read_raw(CASES / "rc_clock.sp")


def test_garbled_point_count(tmp_path, raws):
    path = tmp_path / "garbled.raw"
    path.write_bytes((raws / "rc_clock.raw").read_bytes().replace(b"No. Points: 277", b"No. Points: 2x7"))
    with pytest.raises(RawError, match="No. Points"):
        read_raw(path)


def test_non_finite_value(tmp_path, raws):
    text = (raws / "rc_clock_ascii.raw").read_text()
    head, values = text.split("Values:\n")
    lines = values.split("\n")
    lines[7] = "\tnan"
    path = tmp_path / "nan.raw"
    path.write_text(head + "Values:\n" + "\n".join(lines))
    with pytest.raises(RawError, match=r"v\(out\) is not finite at point 1"):
        read_raw(path)


# edges and frequency

def test_crossings_of_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert crossings(t, v, 0.5) == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([1.75, 3.75])
    assert crossings(t, v, 0.5, "both") == pytest.approx([0.25, 1.75, 2.25, 3.75])
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, "up")


def test_frequency_of_square_wave():
    period = 4 * NS
    rises = [1 * NS + k * period for k in range(10)]
    falls = [r + 1.2 * NS for r in rises]
    t, v = wave(rises, falls, 42 * NS)

    assert frequency(t, v, 0.9) == pytest.approx(250e6, rel=1e-9)
    assert frequency(t, v, 0.9, t0=10 * NS, t1=30 * NS) == pytest.approx(250e6, rel=1e-9)
    with pytest.raises(ValueError):
        frequency(t, v, 0.9, t0=10 * NS, t1=12 * NS)


# phase error through the loop bench's chain

REF_PERIOD = 25 * NS


def clock(rises, stop):
    return wave(rises, [r + REF_PERIOD / 2 for r in rises], stop)


def ref_and_divider(errors):
    ref_rises = [2 * NS + k * REF_PERIOD for k in range(len(errors))]
    div_rises = [r + e for r, e in zip(ref_rises, errors)]
    stop = ref_rises[-1] + REF_PERIOD
    t, ref = clock(ref_rises, stop)
    t_div, div = clock(div_rises, stop)
    return crossings(t, ref, 0.9), crossings(t_div, div, 0.9)


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_crosses_the_lock_bound(sign):
    ramp = sign * np.arange(30) * 10 * PS
    ref_edges, div_edges = ref_and_divider(ramp)
    paired, errors = paired_errors(ref_edges, div_edges)
    assert np.allclose(paired, ref_edges, rtol=0, atol=1e-16)
    assert np.allclose(errors, ramp, rtol=0, atol=1e-16)

    largest = largest_recent(errors, loop_bench.LAST_CYCLES)
    assert largest > loop_bench.LOCK_BOUND
    assert largest == pytest.approx(290 * PS, abs=1e-16)
    assert settling_time(paired, errors, loop_bench.LOCK_BOUND) is None


def test_ramp_on_falling_edges_reads_differently():
    # the divider is high for 0.3 of a period, so its falls sit 7.5 ns after the ramp
    ramp = np.arange(30) * 10 * PS
    ref_edges, _ = ref_and_divider(ramp)
    rises = [2 * NS + k * REF_PERIOD + e for k, e in enumerate(ramp)]
    t, div = wave(rises, [r + 0.3 * REF_PERIOD for r in rises], 31 * REF_PERIOD)
    _, errors = paired_errors(ref_edges, crossings(t, div, 0.9))
    assert np.allclose(errors, ramp, rtol=0, atol=1e-16)
    _, errors = paired_errors(ref_edges, crossings(t, div, 0.9, "fall"))
    assert np.allclose(errors, ramp + 7.5 * NS, rtol=0, atol=1e-15)


def test_phase_error_skips_reference_edges_without_a_divider_edge():
    ref_edges = 2 * NS + np.arange(6) * REF_PERIOD
    div_edges = ref_edges[2:] - 3 * NS
    times, errors = paired_errors(ref_edges, div_edges)
    assert np.allclose(times, ref_edges[2:])
    assert np.allclose(errors, -3 * NS, rtol=0, atol=1e-16)


# pump readers

def sourced(code):
    return 1.6e-6 * (code + 1)


def sunk(code):
    return 1.62e-6 * (code + 1)


def pump_log(up, down):
    lines = [f"pump_up {code} {up(code):.6e}" for code in range(16)]
    lines += [f"pump_down {code} {down(code):.6e}" for code in range(16)]
    lines += ["pump_leak 2e-12", "filter_r 20000", "filter_c1 4.2e-11", "filter_c2 2.1e-12"]
    return "\n".join(lines) + "\n"


def readers(monkeypatch, text):
    monkeypatch.setattr(loop_bench, "run_deck", lambda *args, **kwargs: text)
    monkeypatch.setattr(model_bench, "corner_deck", lambda *args, **kwargs: text)
    return {"loop": (lambda folder: loop_bench.pump_and_filter(folder)[0], loop_bench.BenchError),
            "model": (lambda folder: model_bench.pump_currents(folder)[0], model_bench.bench.BenchError)}


def test_pump_readers_keep_up_and_down(monkeypatch, tmp_path):
    for read, _ in readers(monkeypatch, pump_log(sourced, sunk)).values():
        pump = read(tmp_path)
        assert pump[0] == (1.6e-6, 1.62e-6)
        assert pump[15] == (25.6e-6, 25.92e-6)


# the up switch driving the down current and the reverse, then each direction alone
@pytest.mark.parametrize("up, down, wrong", [
    (lambda code: -sunk(code), lambda code: -sourced(code), "up"),
    (lambda code: -sourced(code), lambda code: -sunk(code), "up"),
    (lambda code: -sunk(code), sourced, "up"),
    (sunk, lambda code: -sourced(code), "down"),
])
@pytest.mark.parametrize("reader", ["loop", "model"])
def test_pump_readers_refuse_a_swapped_pair(monkeypatch, tmp_path, up, down, wrong, reader):
    read, error = readers(monkeypatch, pump_log(up, down))[reader]
    with pytest.raises(error, match=f"code 0: the {wrong} current"):
        read(tmp_path)


def test_pump_check_names_the_first_wrong_code():
    up = [(code, sourced(code)) for code in range(16)]
    down = [(code, sunk(code)) for code in range(16)]
    assert pump_pairs(up, down, range(16))[7] == (sourced(7), sunk(7))
    with pytest.raises(ValueError, match="code 9: the down current"):
        pump_pairs(up, down[:9] + [(9, -sunk(9))] + down[10:], range(16))
    with pytest.raises(ValueError, match="code 4: the up current"):
        pump_pairs(up[:4] + [(4, 0.0)] + up[5:], down, range(16))


@pytest.mark.parametrize("change", [
    lambda up, down: (up[:15], down),
    lambda up, down: (up, down + [down[3]]),
    lambda up, down: (up, [(code, float("nan")) for code, _ in down]),
])
def test_pump_check_refuses_missing_or_garbled_codes(change):
    up = [(code, sourced(code)) for code in range(16)]
    down = [(code, sunk(code)) for code in range(16)]
    with pytest.raises(ValueError):
        pump_pairs(*change(up, down), range(16))


# summaries

def test_settling_time():
    times = np.arange(8) * 25 * NS
    errors = np.array([500, -400, 300, -50, 120, 40, -30, 20]) * PS
    assert settling_time(times, errors, 100 * PS) == pytest.approx(times[5])
    assert settling_time(times, errors, 600 * PS) == pytest.approx(times[0])
    assert settling_time(times, errors[::-1], 100 * PS) is None
    assert settling_time(times, np.append(errors[:-1], np.nan), 100 * PS) is None


@pytest.mark.parametrize("errors, expected", [
    ([9, -3, 2], 3), ([9, 2, -3], 3), ([-9, 3, -2], 3), ([-9, -2, 3], 3),
])
def test_largest_recent(errors, expected):
    assert largest_recent(errors, 2) == expected


def test_largest_recent_needs_enough_values():
    with pytest.raises(ValueError):
        largest_recent([1.0, 2.0], 3)


# power

def test_average_power_of_known_current():
    t = np.arange(11) * NS
    current = -1e-3 - 2e-3 * t / (10 * NS)
    assert average_power(t, current, 1.8, 0, 10 * NS) == pytest.approx(3.6e-3, rel=1e-12)
    assert average_power(t, current, 1.8, 0.5 * NS, 4.5 * NS) == pytest.approx(2.7e-3, rel=1e-12)
    assert average_power(t, current, np.full(t.size, 1.8), 0, 5 * NS) == pytest.approx(2.7e-3, rel=1e-12)
    assert average_power(t, -current, 1.8, 0, 10 * NS) == pytest.approx(-3.6e-3, rel=1e-12)
    with pytest.raises(ValueError):
        average_power(t, current, 1.8, 0, 11 * NS)
