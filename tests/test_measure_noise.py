import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.noise import band_noise, kt_over_c, root_sum_square


def test_white_noise_over_the_band():
    frequency = np.geomspace(0.1, 1e3, 41)
    assert band_noise(frequency, np.full(41, 1e-6), 0.5, 250) == pytest.approx(15.795e-6, rel=1e-3)


def test_flicker_noise_integrates_to_log_ratio():
    frequency = np.geomspace(0.1, 1e3, 401)
    density = 2e-6 / np.sqrt(frequency)
    expected = 2e-6 * math.sqrt(math.log(250 / 0.5))
    assert band_noise(frequency, density, 0.5, 250) == pytest.approx(expected, rel=1e-3)


def test_band_edges_between_grid_points():
    frequency = np.array([0.1, 1.0, 10.0, 100.0, 1000.0])
    density = np.array([1e-6, 1e-6, 2e-6, 2e-6, 2e-6])
    # 0.5 to 1 Hz at 1 uV, 1 to 10 Hz with the trapezoid of 1 and 4 pV^2/Hz, 10 to 250 Hz at 2 uV
    expected = math.sqrt(0.5e-12 + 9 * 2.5e-12 + 240 * 4e-12)
    assert band_noise(frequency, density, 0.5, 250) == pytest.approx(expected, rel=1e-9)


def test_kt_over_c():
    assert kt_over_c(200e-15, 300) == pytest.approx(143.9e-6, rel=1e-3)
    assert kt_over_c([200e-15, 800e-15]) == pytest.approx([143.9e-6, 71.95e-6], rel=1e-3)


def test_root_sum_square():
    assert root_sum_square([3e-6, 4e-6]) == pytest.approx(5e-6)
    assert root_sum_square(kt_over_c([200e-15] * 4)) == pytest.approx(287.8e-6, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.05, 250), (0.5, 2e3), (300, 250)])
def test_band_outside_grid_raises(low, high):
    frequency = np.geomspace(0.1, 1e3, 41)
    with pytest.raises(MeasurementError, match="band"):
        band_noise(frequency, np.full(41, 1e-6), low, high)


@pytest.mark.parametrize("frequency, density, message", [
    ([0.1, 1.0, 1.0, 1e3], [1e-6] * 4, "increasing"),
    ([0.1, 1.0, 10.0, 1e3], [1e-6, 0.0, 1e-6, 1e-6], "positive"),
    ([0.1, 1.0, 10.0, 1e3], [1e-6, math.nan, 1e-6, 1e-6], "NaN"),
    ([0.1, 1.0, 10.0], [1e-6] * 4, "equal"),
])
def test_bad_noise_data_raise(frequency, density, message):
    with pytest.raises(MeasurementError, match=message):
        band_noise(frequency, density, 0.5, 5)


def test_bad_capacitor_raises():
    with pytest.raises(MeasurementError, match="positive"):
        kt_over_c([200e-15, -1e-15])
    with pytest.raises(MeasurementError, match="finite"):
        root_sum_square([])
