import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from model.loop import Filter, Loop, ParameterError, Parameters, Ring, load_parameters, parameters_from

ROOT = Path(__file__).resolve().parent.parent
VOLTS = np.linspace(0.54, 1.26, 9)


def linear_curve(gain=450e6, centre=800e6):
    return {0: (VOLTS, centre + gain * (VOLTS - 0.9))}


def parameters(f_ref=40e6, unit=1.6e-6, curves=None, latency=0.0, reset=300e-12):
    return Parameters(vdd=1.8, temp=27, f_ref=f_ref, curves=curves or linear_curve(),
                      pump={code: (unit * (code + 1), unit * (code + 1)) for code in range(16)},
                      r=20e3, c1=42e-12, c2=2.1e-12, reset_pulse_s=reset,
                      divider_latency_s=latency, pwd_threshold_s=1.5e-9)


def make_loop(ratio=20, code=7, gain=450e6, **changes):
    # the curve passes through N·fref at 0.9 V
    params = parameters(curves=linear_curve(gain, ratio * changes.get("f_ref", 40e6)), **changes)
    return Loop(Ring(params.curves), 0, code, params, ratio)


def continuous_gain(loop, freq):
    """Icp·Z(s)·Kvco/(N·s), the loop without sampling."""
    omega = 2 * math.pi * np.asarray(freq)
    return loop.icp * loop.filter.impedance(omega) * loop.kvco / (loop.ratio * 1j * omega)


def continuous_loop(loop):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(continuous_gain(loop, middle)) > 1 else (low, middle)
    return low, math.degrees(np.angle(-continuous_gain(loop, low)))


# filter step

def test_filter_step_matches_the_network():
    network = Filter(20e3, 42e-12, 2.1e-12)
    current = 12.8e-6

    def rates(_, state):
        vctrl, vzero = state
        across = (vctrl - vzero) / network.r
        return [(current - across) / network.c2, across / network.c1]

    times = np.array([1e-9, 25e-9, 300e-9])
    exact = integrate.solve_ivp(rates, (0, times[-1]), [0.9, 0.8], t_eval=times, rtol=1e-10, atol=1e-13)
    vctrl, vzero = network.advance(0.9, 0.8, current, times)
    assert np.allclose(vctrl, exact.y[0], atol=1e-7)
    assert np.allclose(vzero, exact.y[1], atol=1e-7)


def test_filter_charge_and_final_drop():
    network = Filter(20e3, 42e-12, 2.1e-12)
    vctrl, vzero = network.advance(0.0, 0.0, 1e-6, 10e-6)
    assert 42e-12 * vzero + 2.1e-12 * vctrl == pytest.approx(1e-6 * 10e-6, rel=1e-9)
    assert vctrl - vzero == pytest.approx(1e-6 * 20e3 * 42 / 44.1, rel=1e-6)


# sampled loop against the continuous one

def test_sampled_loop_tends_to_continuous():
    loop = make_loop(f_ref=40e9)
    crossover, margin = continuous_loop(loop)
    assert loop.crossover() == pytest.approx(crossover, rel=1e-3)
    assert loop.phase_margin() == pytest.approx(margin, abs=0.05)


def test_sampled_loop_is_the_alias_sum():
    # charge pulses sample the phase like impulses, so L(z) is the sum of L(s) over the aliases
    loop = make_loop()
    orders = np.arange(-4000, 4001)
    for freq in (0.3e6, 1e6, 3e6, 15e6):
        aliases = continuous_gain(loop, np.abs(freq + orders * 40e6)).astype(complex)
        aliases[freq + orders * 40e6 < 0] = np.conj(aliases[freq + orders * 40e6 < 0])
        assert loop.open_loop(freq) == pytest.approx(aliases.sum(), rel=2e-3)


def test_sampling_costs_little_margin():
    fine = make_loop(f_ref=40e9)
    _, margin = continuous_loop(fine)
    assert 55 < margin < 75
    assert 0 < margin - make_loop().phase_margin() < 1


def test_divider_latency_adds_its_delay():
    plain = make_loop()
    late = make_loop(latency=2e-9)
    cost = math.degrees(2 * math.pi * plain.crossover() * 2e-9)
    assert plain.phase_margin() - late.phase_margin() == pytest.approx(cost, rel=0.05)


def test_bandwidth_is_above_crossover():
    loop = make_loop()
    assert 1.3 < loop.bandwidth() / loop.crossover() < 1.8


# loop gain

def test_twice_the_current_or_gain():
    base = make_loop()
    double_current = make_loop(unit=3.2e-6)
    double_gain = make_loop(gain=900e6)
    assert double_current.crossover() / base.crossover() == pytest.approx(2, rel=0.12)
    assert double_current.bandwidth() / base.bandwidth() == pytest.approx(2, rel=0.2)
    assert double_gain.crossover() == pytest.approx(double_current.crossover(), rel=1e-9)
    assert make_loop(ratio=40).crossover() / base.crossover() == pytest.approx(0.5, rel=0.12)


def test_local_gain_not_window_average():
    curve = {0: (VOLTS, 500e6 + 200e6 * (VOLTS - 0.54) + 400e6 * (VOLTS - 0.54) ** 2)}
    ring = Ring(curve)
    assert ring.gain(0, 0.9) == pytest.approx(200e6 + 800e6 * 0.36, rel=0.02)
    assert ring.gain(0, 0.6) == pytest.approx(200e6 + 800e6 * 0.06, rel=0.02)


def test_ring_extrapolates_straight():
    ring = Ring(linear_curve())
    assert ring.frequency(0, 1.5) == pytest.approx(800e6 + 450e6 * 0.6)
    assert ring.gain(0, 0.1) == pytest.approx(450e6)
    assert ring.voltage(0, 845e6) == pytest.approx(1.0)


def test_ring_refuses_a_falling_curve():
    with pytest.raises(ParameterError):
        Ring({0: (VOLTS, 1e9 - 1e8 * VOLTS)})
    with pytest.raises(ParameterError):
        Ring({0: (VOLTS[::-1], 1e9 + 1e8 * VOLTS)})


# large-signal step

def test_late_divider_pumps_up():
    for start in (3e-9, -3e-9):
        loop = make_loop()
        vctrl = loop.vctrl
        loop.phase = start
        first = loop.step()
        assert abs(first) < abs(start)
        assert np.sign(loop.vctrl - vctrl) == np.sign(start)


def test_step_settles_and_agrees_with_small_signal():
    loop = make_loop()
    loop.phase = 0.2e-9
    errors = loop.run(400)
    assert abs(errors[-1]) < 1e-13
    assert loop.vctrl == pytest.approx(loop.v_lock, abs=1e-6)

    # the linear sampled loop from the same start
    a_d, b = loop.state_space()
    state = np.array([0.0, 0.0, 0.2e-9])
    linear = []
    for _ in range(20):
        state = a_d @ (state + b * loop.icp * state[2])
        linear.append(state[2])
    assert np.allclose(errors[:20], linear, atol=0.02 * 0.2e-9)


def test_acquire_from_a_far_start():
    loop = make_loop()
    loop.vctrl = loop.vzero = 0.8
    loop.phase = -20e-9
    cycles = loop.acquire(1.5e-9, 400, 64)
    assert cycles is not None and 10 < cycles < 300
    stuck = make_loop()
    stuck.phase = -20e-9
    assert stuck.acquire(1.5e-9, 5, 4) is None


def test_locked_phase_balances_mismatch():
    params = parameters()
    params.pump = {code: (1.05 * 1.6e-6 * (code + 1), 1.6e-6 * (code + 1)) for code in range(16)}
    loop = Loop(Ring(params.curves), 0, 7, params, 20)
    phase = loop.locked_phase()
    assert phase < 0
    assert loop.i_up * 300e-12 == pytest.approx(loop.i_down * (300e-12 - phase))


def test_spur_from_ripple():
    loop = make_loop()
    omega = 2 * math.pi * 40e6
    expected = 20 * math.log10(450e6 * 1e-7 * abs(loop.filter.impedance(omega)) / 80e6)
    assert loop.spur_dbc(1e-7) == pytest.approx(expected)
    assert loop.spur_dbc(2e-7) - loop.spur_dbc(1e-7) == pytest.approx(6.02, abs=0.01)


# parameter files

def written(tmp_path, data):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(data))
    return path


def good_data():
    return {"generated_by": "test", "vdd": 1.8, "temp": 27, "f_ref": 40e6,
            "curves": {"0": {"vctrl_v": list(VOLTS), "freq_hz": list(800e6 + 450e6 * (VOLTS - 0.9))}},
            "pump": {str(code): {"up_a": 1.6e-6 * (code + 1), "down_a": 1.6e-6 * (code + 1)}
                     for code in range(16)},
            "r": 20e3, "c1": 42e-12, "c2": 2.1e-12, "reset_pulse_s": 3e-10,
            "divider_latency_s": 6e-10, "pwd_threshold_s": 1.5e-9}


def test_parameter_file_reads(tmp_path):
    params = load_parameters(written(tmp_path, good_data()))
    assert params.c1 == 42e-12 and params.pump[15] == (25.6e-6, 25.6e-6)
    assert params.curves[0][1][0] == pytest.approx(800e6 - 450e6 * 0.36)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("c1"),
    lambda data: data.update(r=float("nan")),
    lambda data: data.update(reset_pulse_s=-1e-10),
    lambda data: data.update(pwd_threshold_s=None),
    lambda data: data["pump"].pop("15"),
    lambda data: data["pump"]["3"].pop("down_a"),
    lambda data: data["curves"]["0"].update(freq_hz=[1e9]),
    lambda data: data.update(curves="garbled"),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    data = good_data()
    change(data)
    with pytest.raises(ParameterError):
        load_parameters(written(tmp_path, data))


def test_missing_or_broken_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        load_parameters(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(good_data())[:200])
    with pytest.raises(ParameterError):
        load_parameters(broken)


def test_threshold_may_stay_unmeasured_only_when_asked():
    data = good_data()
    data["pwd_threshold_s"] = None
    assert parameters_from(data, unmeasured=("pwd_threshold_s",)).pwd_threshold_s is None


# temperature drift held by the window

def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_window_hold_both_ways():
    hold = bench_module().window_hold
    # window ends rise 1 MHz/C from 900 to 1100 MHz at 27 C
    windows = {t: (900e6 + 1e6 * (t - 27), 1100e6 + 1e6 * (t - 27)) for t in (-40, 27, 125)}
    assert hold(27, windows, 1050e6) == {"hot": 98, "cold": 50}
    assert hold(27, windows, 950e6) == {"hot": 50, "cold": 67}
    assert hold(125, windows, 1050e6) == {"cold": 148}
    assert hold(-40, windows, 1000e6) == {"hot": 165}
    assert hold(-40, windows, 1050e6) == {"hot": 0}



def test_stopped_ring_at_another_temperature_leaves_the_drift_out(tmp_path, monkeypatch):
    model_bench = bench_module()

    def ring_curves(workdir, vdd, name, points, low, high, bands, temp):
        if temp < 0:
            raise ValueError("fewer than two rising crossings of 0.855 in the window, so no whole cycle")
        return {band: (None, [900e6 + band, 1100e6 + band]) for band in bands}

    monkeypatch.setattr(model_bench, "ring_curves", ring_curves)
    ends, failed = model_bench.other_temperatures(tmp_path, 1.71, 125.0, range(3, 5))
    assert ends == {27.0: {3: [900e6 + 3, 1100e6 + 3], 4: [900e6 + 4, 1100e6 + 4]}}
    assert len(failed) == 1 and failed[0].startswith("the ring at -40 C gave no window ends (fewer than two")

    cases = [{"bw": 1.2e6, "pm": 64.0, "spur": -47.0, "held": {}}]
    assert model_bench.worst_figures(cases) == {"bw_min_mhz": 1.2, "bw_max_mhz": 1.2, "pm_min_deg": 64.0,
                                                "spur_dbc": -47.0}


# judging the reachable outcomes

def bench_ring(spacing):
    # bands at 600 MHz times spacing per band at 0.5 vdd, each +-6.75% across the window
    volts = np.linspace(0.54, 1.26, 9)
    return Ring({band: (volts, 600e6 * spacing ** band * (1 + 0.25 * (volts - 0.9))) for band in range(16)})


def test_bench_calibrates_every_ratio():
    nominal, outcomes, errors = bench_module().calibrate(bench_ring(1.045), 1.8)
    assert not errors
    assert sorted(nominal) == sorted(outcomes) == list(range(16, 26))
    for ratio, (band, _, code) in nominal.items():
        assert (band, code) in outcomes[ratio]
        assert all(code is not None for _, code in outcomes[ratio])


def test_bench_names_each_cal_error():
    # band 15 reaches 998 MHz at the 0.65 tap, short of 25 * 40 MHz
    nominal, outcomes, errors = bench_module().calibrate(bench_ring(1.03), 1.8)
    assert "N = 25 (1000 MHz) in band 15, 871.7 to 997.9 MHz" in errors
    assert 25 not in nominal and 25 not in outcomes


@pytest.mark.parametrize("order", [1, -1])
def test_bench_judges_the_worst_outcome_in_both_orders(order):
    cases = [{"bw": 1.2e6, "pm": 64.0, "spur": -47.0, "held": {"hot": 40, "cold": 12}},
             {"bw": 1.5e6, "pm": 58.0, "spur": -50.0, "held": {"hot": 25, "cold": 30}}][::order]
    assert bench_module().worst_figures(cases) == {"bw_min_mhz": 1.2, "bw_max_mhz": 1.5, "pm_min_deg": 58.0,
                                                   "spur_dbc": -47.0, "drift_hot_c": 25, "drift_cold_c": 12,
                                                   "drift_held_c": 12}


class Acquiring:
    """Loop stand-in whose phase error stays at 5 ns up to a set comparison for each ratio, and is
    zero after it, or comes back to 5 ns at a set comparison after that."""

    cycles = {}
    lost = {}
    starts = []

    def __init__(self, ring, band, code, parameters, ratio):
        self.ratio = ratio
        self.phase = 0.0

    def run(self, cycles):
        Acquiring.starts.append(self.phase)
        acquired = Acquiring.cycles[self.ratio]
        lost = Acquiring.lost.get(self.ratio)
        comparisons = np.arange(1, cycles + 1)
        long = np.ones(cycles, dtype=bool) if acquired is None else comparisons < acquired
        if lost is not None:
            long |= comparisons == lost
        return np.where(long, 5e-9, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_time_counts_from_reset(monkeypatch, order):
    from model import sequence

    model_bench = bench_module()
    monkeypatch.setattr(model_bench, "Loop", Acquiring)
    Acquiring.cycles, Acquiring.lost, Acquiring.starts = {16: 40, 25: 10}, {}, []
    cases = [{"ratio": 16, "band": 3, "code": 5}, {"ratio": 25, "band": 14, "code": 9}][::order]
    figures = model_bench.lock_time(cases, None, parameters(), 1.8, 1.5e-9, 0.3e-9)

    expected = (sequence.release_cycles() + sequence.lock_cycles(40)) * 25e-9
    assert figures["lock_time_us"] == pytest.approx(expected * 1e6, rel=1e-12)
    assert figures["acquisition_us"] == pytest.approx(1.0, rel=1e-12)
    assert len(Acquiring.starts) == 2 * model_bench.START_PHASES
    assert -25e-9 < min(Acquiring.starts) < -23e-9 and 23e-9 < max(Acquiring.starts) < 25e-9


def test_lock_time_fails_without_acquisition(monkeypatch):
    model_bench = bench_module()
    monkeypatch.setattr(model_bench, "Loop", Acquiring)
    Acquiring.cycles, Acquiring.lost = {16: 40, 20: None}, {}
    cases = [{"ratio": 16, "band": 3, "code": 5}, {"ratio": 20, "band": 8, "code": 7}]
    with pytest.raises(model_bench.bench.BenchError, match="N = 20"):
        model_bench.lock_time(cases, None, parameters(), 1.8, 1.5e-9, 0.3e-9)


def test_lock_time_fails_when_lock_is_lost(monkeypatch):
    # one long pulse well after the lock drops it again
    model_bench = bench_module()
    monkeypatch.setattr(model_bench, "Loop", Acquiring)
    Acquiring.cycles, Acquiring.lost = {16: 40, 20: 40}, {20: 400}
    cases = [{"ratio": 16, "band": 3, "code": 5}, {"ratio": 20, "band": 8, "code": 7}]
    with pytest.raises(model_bench.bench.BenchError, match="N = 20 in band 8 at code 7"):
        model_bench.lock_time(cases, None, parameters(), 1.8, 1.5e-9, 0.3e-9)

