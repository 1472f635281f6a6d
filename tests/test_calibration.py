import numpy as np
import pytest

from model import calibration


def test_trim_count_of_one_gigahertz():
    # 1 GHz at /4 over 48 cycles of 40 MHz
    assert calibration.trim_count(1.0e9) == 300
    assert calibration.trim_count(0.5e9) == 150


def test_trim_difference_sign():
    assert calibration.trim_difference(0.9e9, 1.1e9) == 60
    assert calibration.trim_difference(1.1e9, 0.9e9) == -60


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


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_band_in_both_orders(order):
    mid = np.linspace(600e6, 1500e6, 16)[::order]
    band = calibration.nearest_band(mid, 1000e6)
    assert abs(mid[band] - 1000e6) == np.min(np.abs(mid - 1000e6))
    assert band == (7 if order == 1 else 8)


def test_nearest_band_needs_every_band():
    with pytest.raises(ValueError):
        calibration.nearest_band([1e9] * 15, 1e9)
    with pytest.raises(ValueError):
        calibration.nearest_band([np.nan] + [1e9] * 15, 1e9)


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
