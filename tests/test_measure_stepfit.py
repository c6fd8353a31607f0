import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.step import measure
from measure.stepfit import fit_step

AMPLITUDE = 0.2


def prefiltered(prefilter_hz, fs, delta, count=400):
    tau = fs / (2 * math.pi * prefilter_hz)
    return AMPLITUDE * (1 - np.exp(-(np.arange(count) + delta) / tau))


def loop(drive, ca=115, cb=58, bias=0.0):
    # integrator 1 takes v2 of the clock before, integrator 2 is damped by CQ = C2 = 1 unit
    v1 = v2 = 0.0
    output = []
    for value in drive:
        output.append(v2)
        v1 += (value + bias - v2) / ca
        v2 = (cb * v2 + v1) / (cb + 1)
    return np.array(output)


def loop_corner(ca, cb, prefilter_hz, fs):
    denominator = [ca * (cb + 1), 1 - ca * (2 * cb + 1), ca * cb]

    def magnitude(f):
        z = np.exp(-2j * np.pi * f / fs)
        section = sum(denominator) / np.abs(denominator[0] + denominator[1] * z + denominator[2] * z * z)
        return section / np.sqrt(1 + (f / prefilter_hz) ** 2)

    grid = np.linspace(1.0, fs / 20, 200001)
    index = np.argmax(magnitude(grid) < 2 ** -0.5)
    low, high = grid[index - 1], grid[index]
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (low, middle) if magnitude(middle) < 2 ** -0.5 else (middle, high)
    return low


def one_pole(drive, ratio):
    held = previous = 0.0
    output = []
    for value in drive:
        held = (held + ratio * previous) / (1 + ratio)
        output.append(held)
        previous = value
    return np.array(output)


# one pole

def test_one_pole_reads_exact_corner_not_equivalent_resistor():
    fs = 1e6
    samples = one_pole(prefiltered(500e3, fs, 0.5), 0.02)
    fit = fit_step(samples, 0.5, AMPLITUDE, fs, offset=False)
    assert fit.corner_hz == pytest.approx(3152, rel=1e-3)
    assert abs(fit.corner_hz - fs * 0.02 / (2 * math.pi)) > 25
    assert fit.dc_gain_db == pytest.approx(0.0, abs=0.01)


# whole chain

@pytest.mark.parametrize("fs", [128e3, 32e3])
@pytest.mark.parametrize("prefilter_hz", [5.1e3, 3.35e3])
@pytest.mark.parametrize("offset", [False, True])
def test_chain_reads_own_corner_and_gain(fs, prefilter_hz, offset):
    delta = 0.37
    samples = loop(prefiltered(prefilter_hz, fs, delta))
    fit = fit_step(samples, delta, AMPLITUDE, fs, offset=offset)
    assert fit.corner_hz == pytest.approx(loop_corner(115, 58, prefilter_hz, fs), rel=1e-3)
    assert fit.dc_gain_db == pytest.approx(0.0, abs=0.01)
    assert fit.prefilter_hz == pytest.approx(prefilter_hz, rel=1e-3)


def test_nominal_corners_of_both_ranges():
    assert loop_corner(115, 58, 1e15, 128e3) == pytest.approx(250.51, abs=0.01)
    assert loop_corner(115, 58, 1e15, 32e3) == pytest.approx(250.51 / 4, abs=0.01)


@pytest.mark.parametrize("ca", [110, 120])
def test_other_loops_read_their_own_corner(ca):
    fs, delta = 128e3, 0.8
    fit = fit_step(loop(prefiltered(5.1e3, fs, delta), ca=ca), delta, AMPLITUDE, fs)
    expected = loop_corner(ca, 58, 5.1e3, fs)
    assert abs(expected - 250.2) > 9
    assert fit.corner_hz == pytest.approx(expected, rel=1e-3)


def test_late_first_clock_after_reset_release():
    fs, delta = 128e3, 3.76
    fit = fit_step(loop(prefiltered(5.1e3, fs, delta)), delta, AMPLITUDE, fs)
    assert fit.corner_hz == pytest.approx(loop_corner(115, 58, 5.1e3, fs), rel=1e-3)
    assert fit.dc_gain_db == pytest.approx(0.0, abs=0.01)


# gain, sign and offset

def test_doubled_response_reads_six_decibels():
    fs, delta = 128e3, 0.5
    samples = loop(prefiltered(5.1e3, fs, delta))
    assert fit_step(2 * samples, delta, AMPLITUDE, fs).dc_gain_db == pytest.approx(6.0206, abs=0.01)
    assert fit_step(0.5 * samples, delta, AMPLITUDE, fs).dc_gain_db == pytest.approx(-6.0206, abs=0.01)


def test_inverted_response_raises():
    fs, delta = 128e3, 0.5
    samples = loop(prefiltered(5.1e3, fs, delta))
    with pytest.raises(MeasurementError, match="inverted"):
        fit_step(-samples, delta, AMPLITUDE, fs)


def test_offset_with_filter_dynamics_is_separated_from_gain():
    fs, delta = 128e3, 0.5
    samples = loop(prefiltered(5.1e3, fs, delta), bias=0.01) + 0.003
    fit = fit_step(samples, delta, AMPLITUDE, fs)
    assert fit.dc_gain_db == pytest.approx(0.0, abs=0.01)
    assert fit.offset == pytest.approx(0.01, rel=1e-3)
    assert fit.initial == pytest.approx(0.003, abs=1e-6)
    assert fit.corner_hz == pytest.approx(loop_corner(115, 58, 5.1e3, fs), rel=1e-3)


def test_offset_without_free_offset_reads_as_gain():
    fs, delta = 128e3, 0.5
    samples = loop(prefiltered(5.1e3, fs, delta), bias=0.01)
    fit = fit_step(samples, delta, AMPLITUDE, fs, offset=False)
    assert fit.dc_gain_db == pytest.approx(20 * math.log10(1.05), abs=0.005)


def test_free_offset_on_a_noisy_record_raises():
    fs, delta = 128e3, 0.5
    noise = np.random.default_rng(7).standard_normal(400) * 3e-5
    samples = loop(prefiltered(5.1e3, fs, delta)) + noise
    with pytest.raises(MeasurementError, match="free offset takes the place of the gain"):
        fit_step(samples, delta, AMPLITUDE, fs)
    fit = fit_step(samples, delta, AMPLITUDE, fs, offset=False)
    assert fit.dc_gain_db == pytest.approx(0.0, abs=0.01)


# bad fits

def test_large_residual_raises():
    fs, delta = 128e3, 0.5
    samples = loop(prefiltered(5.1e3, fs, delta))
    samples[::7] += 0.02
    with pytest.raises(MeasurementError, match="residual"):
        fit_step(samples, delta, AMPLITUDE, fs)


def test_iteration_limit_raises():
    fs, delta = 128e3, 0.5
    samples = loop(prefiltered(5.1e3, fs, delta)) + np.random.default_rng(3).standard_normal(400) * 1e-5
    with pytest.raises(MeasurementError, match="did not converge"):
        fit_step(samples, delta, AMPLITUDE, fs, max_iterations=1)


def test_bad_samples_raise():
    fs, delta = 128e3, 0.5
    samples = loop(prefiltered(5.1e3, fs, delta))
    with pytest.raises(MeasurementError, match="truncated"):
        fit_step(samples[:80], delta, AMPLITUDE, fs)
    broken = samples.copy()
    broken[50] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        fit_step(broken, delta, AMPLITUDE, fs)
    with pytest.raises(MeasurementError, match="constant"):
        fit_step(np.zeros(400), delta, AMPLITUDE, fs)
    with pytest.raises(MeasurementError, match="amplitude"):
        fit_step(samples, delta, 0.0, fs)


# files

def write_record(path, rows):
    path.write_text(" time vout p1\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="missing file"):
        measure(tmp_path / "step.dat", AMPLITUDE, 1e-6)


def test_empty_file_raises(tmp_path):
    (tmp_path / "step.dat").write_text("")
    with pytest.raises(MeasurementError, match="empty file"):
        measure(tmp_path / "step.dat", AMPLITUDE, 1e-6)


def test_truncated_record_raises(tmp_path):
    period = 1 / 128e3
    rows = []
    for k in range(60):
        rows += [(k * period, 0.0, 0.0), (k * period + 1e-7, 0.0, 1.2),
                 (k * period + 3.9e-6, 0.0, 1.2), (k * period + 3.91e-6, 0.0, 0.0)]
    write_record(tmp_path / "step.dat", rows)
    with pytest.raises(MeasurementError, match="truncated record: 60"):
        measure(tmp_path / "step.dat", AMPLITUDE, 1e-6)


def test_nan_value_raises(tmp_path):
    write_record(tmp_path / "step.dat", [(0.0, 0.0, 0.0), (1e-6, float("nan"), 0.0), (2e-6, 0.0, 0.0)])
    with pytest.raises(MeasurementError, match="NaN"):
        measure(tmp_path / "step.dat", AMPLITUDE, 1e-6)


def test_time_going_back_raises(tmp_path):
    write_record(tmp_path / "step.dat", [(0.0, 0.0, 0.0), (2e-6, 0.0, 0.0), (1e-6, 0.0, 0.0), (3e-6, 0.0, 0.0)])
    with pytest.raises(MeasurementError, match="not monotonic at line 4"):
        measure(tmp_path / "step.dat", AMPLITUDE, 1e-6)
