import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import jitter  # noqa: E402

F_OUT = 1e9


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_flat_phase_noise_integrates_to_known_rms():
    freq = np.geomspace(jitter.F_LOW, jitter.F_HIGH, 2000)
    s_phi = np.full_like(freq, 2 * 10 ** (-100 / 10))
    expected = math.sqrt(2e-10 * (jitter.F_HIGH - jitter.F_LOW)) / (2 * math.pi * F_OUT)
    assert jitter.rms_jitter(freq, s_phi, F_OUT) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(10.06e-12, rel=1e-3)


def test_sinusoidal_isf_gives_known_gamma():
    phase = (np.arange(256) + 0.5) / 256
    q_max = 400e-15
    gamma = 0.1 + 0.6 * np.cos(2 * math.pi * phase)
    gamma_rms, gamma_dc = jitter.gamma_figures(gamma / q_max, q_max)
    assert gamma_rms == pytest.approx(math.sqrt(0.1 ** 2 + 0.6 ** 2 / 2), rel=1e-9)
    assert gamma_dc == pytest.approx(0.1, abs=1e-12)


def test_white_noise_matches_hajimiri():
    phase = (np.arange(256) + 0.5) / 256
    q_max = 400e-15
    gamma = 0.5 * np.sin(2 * math.pi * phase)
    white = np.full(256, 1e-23)
    s_phi = jitter.ring_phase_noise(1e6, gamma / q_max, white, np.zeros(256))
    gamma_rms = 0.5 / math.sqrt(2)
    expected = 10 * math.log10(gamma_rms ** 2 / q_max ** 2 * 1e-23 / (2 * (2 * math.pi * 1e6) ** 2))
    assert jitter.ssb_dbc(s_phi) == pytest.approx(expected, abs=1e-9)


def test_doubled_noise_current_raises_ring_noise_6db():
    phase = (np.arange(64) + 0.5) / 64
    h = 1e12 * (0.2 + np.cos(2 * math.pi * phase))
    white = 1e-23 * (1 + 0.5 * np.sin(2 * math.pi * phase))
    flicker = 1e-18 * (1 + 0.5 * np.cos(2 * math.pi * phase))
    freq = np.array([1e4, 1e5, 1e6])
    once = jitter.ssb_dbc(jitter.ring_phase_noise(freq, h, white, flicker))
    twice = jitter.ssb_dbc(jitter.ring_phase_noise(freq, h, 4 * white, 4 * flicker))
    assert twice - once == pytest.approx(np.full(3, 20 * math.log10(2)), abs=1e-9)


def test_flicker_corner_of_constant_sensitivity():
    h = np.full(16, 3e12)
    assert jitter.corner_frequency(h, np.full(16, 2e-23), np.full(16, 4e-17)) == pytest.approx(2e6)


def test_only_dc_sensitivity_upconverts_flicker():
    phase = (np.arange(256) + 0.5) / 256
    h = 1e12 * np.cos(2 * math.pi * phase)
    s_phi = jitter.ring_phase_noise(1e3, h, np.zeros(256), np.full(256, 1e-17))
    assert s_phi == pytest.approx(0, abs=1e-30)


def ring_waveform(period, kicks, shifts, stop, vdd=1.8, step=2e-12):
    """A sine whose phase steps back by each shift at each kick."""
    time = np.arange(0, stop, step)
    delay = np.zeros_like(time)
    for kick, shift in zip(kicks, shifts):
        delay[time >= kick] += shift
    return time, vdd / 2 * (1 + np.sin(2 * math.pi * (time - delay) / period))


def test_kick_shifts_recover_delays_and_phases():
    period = 1e-9
    kicks = 3.2e-9 + (jitter.KICK_SPACING + 0.25) * period * np.arange(4)
    shifts = np.array([0.5e-12, -0.3e-12, 1.2e-12, 0.0])
    stop = kicks[-1] + (jitter.KICK_SPACING + 1) * period
    time, voltage = ring_waveform(period, kicks, shifts, stop)
    measured, phases, found = jitter.kick_shifts(time, voltage, 1.8, kicks, period)
    assert found == pytest.approx(period, rel=1e-4)
    assert measured == pytest.approx(shifts, abs=0.02e-12)
    # earlier kicks have delayed the edges that each later kick's phase is read from
    delayed = np.concatenate([[0.0], np.cumsum(shifts)[:-1]]) / period
    assert phases == pytest.approx(np.array([0.2, 0.45, 0.7, 0.95]) - delayed, abs=1e-4)


def test_delay_is_negative_sensitivity():
    h = jitter.sensitivity(np.array([1e-12, -1e-12]), 1e-9, 5e-15)
    assert h[0] < 0 < h[1]
    assert h[1] == pytest.approx(2 * math.pi * 1e-3 / 5e-15)


def test_worse_case_in_both_orders():
    low, high = {"jitter_total_ps": 7.0}, {"jitter_total_ps": 9.5}
    assert jitter.worst_case({640e6: low, 1000e6: high}) == (1000e6, 9.5)
    assert jitter.worst_case({640e6: high, 1000e6: low}) == (640e6, 9.5)
    with pytest.raises(jitter.JitterError):
        jitter.worst_case({})


def test_worst_outcome_in_both_orders():
    mild, harsh = {"jitter_total_ps": 12.0}, {"jitter_total_ps": 14.5}
    assert jitter.worst_case({(14, 15): mild, (15, 15): harsh}) == ((15, 15), 14.5)
    assert jitter.worst_case({(15, 15): harsh, (14, 15): mild}) == ((15, 15), 14.5)
    assert jitter.worst_case({(10, 14): harsh, (10, 13): mild}) == ((10, 14), 14.5)


def bench_figures(bench):
    figures = {"jitter_ps": 14.5}
    for name in ("640", "1000"):
        figures.update({f"jitter_{source}_ps_{name}": 1.0 for source in bench.JITTER_SOURCES})
        figures.update({f"band_{name}": 10, f"code_{name}": 13})
    return figures


def test_bench_figures_missing_or_not_finite_fail():
    bench = model_bench()
    figures = bench_figures(bench)
    assert bench.checked_jitter(figures) is figures
    del figures["jitter_pump_ps_1000"]
    with pytest.raises(bench.bench.BenchError, match="jitter_pump_ps_1000"):
        bench.checked_jitter(figures)
    figures = bench_figures(bench)
    figures["jitter_bias_ps_640"] = float("nan")
    with pytest.raises(bench.bench.BenchError, match="jitter_bias_ps_640"):
        bench.checked_jitter(figures)


class Locked:
    def __init__(self, v_lock):
        self.v_lock = v_lock


def outcome(ratio, band, code):
    return {"ratio": ratio, "band": band, "code": code, "loop": Locked(0.5 + band / 100)}


def test_every_outcome_at_640_and_1000_mhz_is_estimated():
    bench = model_bench()
    cases = [outcome(25, 14, 14), outcome(16, 10, 12), outcome(20, 12, 9), outcome(25, 14, 15),
             outcome(25, 15, 13), outcome(17, 11, 12)]
    chosen = bench.jitter_cases(cases)
    assert [(band, vctrl) for band, vctrl, _ in chosen] == [(10, 0.6), (14, 0.64), (14, 0.64), (15, 0.65)]
    assert [loop for _, _, loop in chosen] == [cases[index]["loop"] for index in (1, 0, 3, 4)]


def test_a_ratio_without_outcomes_fails_the_estimate():
    bench = model_bench()
    with pytest.raises(bench.bench.BenchError, match="N = 25"):
        bench.jitter_cases([outcome(16, 10, 12), outcome(24, 14, 15)])


def test_noise_band_edges_follow_the_bands():
    assert jitter.band_edges() == {"f_0": 1e4, "f_1": 1e5, "f_2": 1e6, "f_3": 1e7}
    deck = (ROOT / "benches" / "jitter_noise.sp").read_text()
    for band in range(len(jitter.RING_NOISE_BANDS)):
        assert f"$&f_{band} $&f_{band + 1} 1" in deck and f"jitter_noise_{band}_{{$node}}.txt" in deck


NOISE_TOTALS = """inoise_total = 2.0e-03
onoise_total = 5.0e-09
onoise_total.m.xa.msky130 = 3.0e-09
onoise_total.m.xa.msky130.1overf = 2.4e-09
onoise_total.m.xa.msky130.id = 1.8e-09
onoise_total.m.xb.msky130 = 4.0e-09
onoise_total.m.xb.msky130.1overf = 0.0e+00
onoise_total.m.xb.msky130.id = 4.0e-09
"""


def test_noise_totals_are_squared_and_split(tmp_path):
    path = tmp_path / "totals.txt"
    path.write_text(NOISE_TOTALS)
    devices, gain_squared = jitter.read_noise_totals(path)
    assert devices["m.xa.msky130"] == pytest.approx((2.4e-9 ** 2, 1.8e-9 ** 2))
    assert devices["m.xb.msky130"] == pytest.approx((0.0, 4.0e-9 ** 2))
    assert gain_squared == pytest.approx((5.0e-9 / 2.0e-3) ** 2)


def test_noise_totals_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "totals.txt"
    path.write_text(NOISE_TOTALS.replace("onoise_total = 5.0e-09", "onoise_total = 9.0e-09"))
    with pytest.raises(jitter.JitterError):
        jitter.read_noise_totals(path)


def test_garbled_or_missing_noise_totals_fail(tmp_path):
    path = tmp_path / "totals.txt"
    path.write_text(NOISE_TOTALS.replace("= 3.0e-09", "= 3.0e-0x9"))
    with pytest.raises(jitter.JitterError):
        jitter.read_noise_totals(path)
    with pytest.raises(jitter.JitterError):
        jitter.read_noise_totals(tmp_path / "absent.txt")
    path.write_text("no noise here\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_noise_totals(path)


def test_garbled_or_truncated_spectrum_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("1e3 2e-9\n1e4 2e-9\n1e5 2e-9\n1e6 2e-9\n")
    freq, power = jitter.read_spectrum(path)
    assert power == pytest.approx(np.full(4, 4e-18))
    path.write_text("1e3 2e-9\n1e4 2e-9\n1e5\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(path)
    path.write_text("1e3 2e-9\n1e4 nan\n1e5 2e-9\n1e6 2e-9\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(path)
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(tmp_path / "absent.txt")


def test_deck_parameters_are_replaced_once():
    text = jitter.deck_text("jitter_filter.sp", "filter", "/h.spice", "/n.spice", {"vctrl_v": 0.7})
    assert ".param vctrl_v=0.7\n" in text
    assert ".lib" not in text and "build/lf.spice" not in text
    with pytest.raises(jitter.JitterError):
        jitter.deck_text("jitter_filter.sp", "filter", "/h.spice", "/n.spice", {"absent": 1.0})


def test_banded_density_blends_band_fits_between_centres():
    freq = np.array([5e3, math.sqrt(1e9), 1e5, math.sqrt(1e11), 2e7])
    pieces = [(1e4, 1e5, np.full(5, 1.0)), (1e5, 1e6, np.full(5, 4.0)), (1e6, 1e7, np.full(5, 3.0))]
    assert jitter.banded(freq, pieces) == pytest.approx([1.0, 1.0, 2.0, 4.0, 3.0])

    # a flicker source fitted alike in every band stays exact
    freq = np.geomspace(1e4, 2e7, 50)
    pieces = [(low, high, 1e-12 / freq) for low, high in jitter.RING_NOISE_BANDS]
    assert jitter.banded(freq, pieces) == pytest.approx(1e-12 / freq, rel=1e-9)
    assert 0 <= jitter.share_band() < len(jitter.RING_NOISE_BANDS)
