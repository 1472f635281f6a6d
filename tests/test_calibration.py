import numpy as np
import pytest

from model import calibration


def test_trim_count_of_one_gigahertz():
    # 1 GHz at /4 over 32 cycles of 40 MHz
    assert calibration.trim_count(1.0e9) == 200
    assert calibration.trim_count(0.5e9) == 100


def test_trim_difference_sign():
    assert calibration.trim_difference(0.9e9, 1.1e9) == 40
    assert calibration.trim_difference(1.1e9, 0.9e9) == -40


def test_pump_code_rule():
    # (code + 1) * delta C = K * N
    assert calibration.pump_code(65, 25, k=26) == 9
    assert calibration.pump_code(130, 25, k=26) == 4
    assert calibration.pump_code(65, 16, k=26) == 5
    assert calibration.pump_code(65, 25, k=33) == 12


def test_pump_code_rounds_halves_up():
    # 26 * 25 / 52 = 12.5, which the logic's divider takes to 13
    assert calibration.pump_code(52, 25, k=26) == 12


def test_pump_code_held_in_range():
    assert calibration.pump_code(20, 25) == 15
    assert calibration.pump_code(2000, 16) == 0
    with pytest.raises(ValueError):
        calibration.pump_code(0, 25)


# band search and trim outcomes

RATIO = 20


def ring_at(centre, spacing=1.07):
    """Middle taps 7% apart, band centre's at RATIO times the reference."""
    mid = RATIO * calibration.F_REF * spacing ** (np.arange(16) - centre)
    return mid - 99e6, mid, mid + 101e6


@pytest.mark.parametrize("band", range(16))
def test_every_band_returned_for_a_target_at_its_centre(band):
    low, mid, high = ring_at(band)
    assert calibration.search_outcomes(mid, RATIO) == {band}
    # counts of about 140 and 180 give a difference of 39 to 41, and 440 / 40 = 11
    assert calibration.calibration_outcomes(low, mid, high, RATIO) == {(band, 10)}
    assert calibration.floor_outcome(low, mid, high, RATIO) == (band, 40, 10)


def test_counts_on_a_boundary_return_two_bands():
    # band 7 expects 30.5 edges and band 8 34.5, so either can end nearer the window of 32
    counts = 32.5 + 4 * (np.arange(16) - 7.5)
    mid = counts * RATIO * calibration.F_REF / calibration.BAND_WINDOW
    assert calibration.search_outcomes(mid, RATIO) == {7, 8}
    outcomes = calibration.calibration_outcomes(0.9 * mid, mid, 1.1 * mid, RATIO)
    assert outcomes == {(7, 13), (7, 14), (8, 12)}
    assert calibration.floor_outcome(0.9 * mid, mid, 1.1 * mid, RATIO) == (8, 34, 12)


def test_whole_counts_read_one_way():
    assert calibration.either_way(32.0) == [32]
    assert calibration.either_way(31.15) == [31, 32]


def test_search_keeps_an_early_trial():
    # band 7's 31 only ties the first trial's 33, so band 8 stays best
    counts = {8: 33, 4: 25, 6: 29, 7: 31}
    assert calibration.band_search(lambda band, trial: counts[band]) == 8
    counts = {8: 33, 4: 25, 6: 29, 7: 32}
    assert calibration.band_search(lambda band, trial: counts[band]) == 7


def test_search_steps_below_band_one():
    counts = {8: 90, 4: 60, 2: 45, 1: 38}
    assert calibration.band_search(lambda band, trial: counts[band]) == 0
    counts = {8: 90, 4: 60, 2: 45, 1: 31}
    assert calibration.band_search(lambda band, trial: counts[band]) == 1


def test_target_outside_the_window_is_a_cal_error():
    low, mid, high = ring_at(15)
    # the window of band 15 sits near 800 MHz, so 25 * 40 MHz lies above it
    assert calibration.trim_outcomes(low[15], high[15], 25) == {None}
    assert calibration.floor_outcome(low, mid, high, 25)[2] is None
    # the high count of 159.7 reads 159 in some phases, one under the target of 160
    assert calibration.trim_outcomes(600.5e6, 798.33e6, RATIO) == {None, 10}
    assert calibration.trim_outcomes(600.5e6, 800e6, RATIO) == {10}


@pytest.mark.parametrize("tap, change", [
    (1, lambda taps: taps[:15]),
    (1, lambda taps: np.where(np.arange(16) == 3, np.nan, taps)),
    (0, lambda taps: np.where(np.arange(16) == 12, np.inf, taps)),
    (2, lambda taps: -taps),
    (2, lambda taps: list(taps[:8]) + ["fast"] * 8),
])
def test_garbled_curve_fails(tap, change):
    taps = list(ring_at(5))
    taps[tap] = change(taps[tap])
    with pytest.raises(ValueError):
        calibration.calibration_outcomes(*taps, RATIO)
    with pytest.raises(ValueError):
        calibration.floor_outcome(*taps, RATIO)


def test_preset_voltage_of_known_curve():
    vctrl = np.array([0.63, 0.9, 1.17])
    freq = 800e6 + 500e6 * (vctrl - 0.63) - 100e6 * (vctrl - 0.63) ** 2
    expected = 0.63 + (500 - np.sqrt(500 ** 2 - 4 * 100 * 200)) / (2 * 100)
    assert calibration.preset_voltage(vctrl, freq, 1000e6) == pytest.approx(expected, abs=1e-6)


def test_preset_voltage_outside_band_fails():
    with pytest.raises(ValueError):
        calibration.preset_voltage([0.6, 0.9, 1.2], [700e6, 800e6, 900e6], 1000e6)
    with pytest.raises(ValueError):
        calibration.preset_voltage([0.6, 0.9, 1.2], [900e6, 800e6, 700e6], 800e6)


def test_band_bits():
    assert calibration.band_bits(9) == [1, 0, 0, 1]
    assert calibration.band_bits(6) == [0, 1, 1, 0]
