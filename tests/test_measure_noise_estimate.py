import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.noise import folded_density
from measure.noise_estimate import (estimate, folded_noise, ktc_noise, main, ota1_gain, ota2_gain, ota2_hold_gain,
                                    ota2_transfer_gain, ota_noise)

BOLTZMANN = 1.380649e-23
CLOCK = 128e3
THETA = math.pi * 250 / CLOCK


def write_spectrum(path, name, frequency, density):
    lines = [f"frequency {name}"] + [f"{f:.9e} {d:.9e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")


def sampled_spectrum(flat=50e-9, corner=10e6, top=1e9):
    # flat to the corner, then falling as 1/f: the integral above fs/2 is flat^2 (2 corner - fs/2 - corner^2/top)
    frequency = np.geomspace(1e3, top, 241)
    return frequency, flat * np.minimum(1.0, corner / frequency)


def write_folder(folder, ota1=1e-6, ota2=1e-6, sampled=50e-9, prefilter=1e-7):
    frequency = np.geomspace(0.1, 1e6, 141)
    write_spectrum(folder / "ota_noise.dat", "ota_density", frequency, np.full(141, ota1))
    write_spectrum(folder / "ota2_noise.dat", "ota2_density", frequency, np.full(141, ota2))
    write_spectrum(folder / "prefilter_noise.dat", "prefilter_density", frequency, np.full(141, prefilter))
    for name in ("sum1_transfer", "sum2_transfer", "sum2_hold"):
        write_spectrum(folder / f"{name}.dat", "sum_density", *sampled_spectrum(sampled))


# gains of the charge equations

def test_ota1_gain_is_two_at_dc_and_grows_with_frequency():
    assert ota1_gain(np.array([1e-3]))[0] == pytest.approx(2.0, rel=1e-6)
    # |2 + 115 (1 - exp(-2j theta))| at 250 Hz, by hand: 2 + 0.00866 + 1.41122 j
    assert ota1_gain(np.array([250.0]))[0] == pytest.approx(math.hypot(2.00866, 1.41122), rel=1e-4)


def test_ota2_reaches_the_input_through_two_pi_f_ca_over_fs_cin():
    assert ota2_transfer_gain(np.array([250.0]))[0] == pytest.approx(115 * 2 * math.sin(THETA), rel=1e-9)
    assert ota2_transfer_gain(np.array([250.0]))[0] == pytest.approx(1.4112, rel=1e-4)
    assert ota2_transfer_gain(np.array([1e-3]))[0] < 1e-5
    # an offset of OTA2 (the same noise in both phases) lands on v1, so it never reaches the output at DC
    assert ota2_gain(np.array([1e-3]))[0] < 2e-5


def test_ota2_in_both_phases_doubles_the_transfer_part_at_low_frequency():
    low = np.array([1.0])
    assert ota2_gain(low)[0] == pytest.approx(2 * ota2_transfer_gain(low)[0], rel=1e-3)
    assert ota2_hold_gain(low)[0] == pytest.approx(ota2_transfer_gain(low)[0], rel=1e-3)
    # at 250 Hz cb (1 - 1/z) adds 0.724 j to the hold phase's 1
    assert ota2_gain(np.array([250.0]))[0] == pytest.approx(1.4112 * abs(2 + 59 * (np.exp(2j * THETA) - 1)), rel=1e-4)
    assert ota2_hold_gain(np.array([250.0]))[0] == pytest.approx(1.4112 * abs(1 + 59 * (np.exp(2j * THETA) - 1)), rel=1e-4)


# in-band OTA noise

def test_flicker_noise_through_a_gain_rising_with_frequency():
    # K^2 / f times (c f)^2 integrates to c^2 K^2 (high^2 - low^2) / 2
    frequency = np.geomspace(0.1, 1e3, 81)
    density = 3e-6 / np.sqrt(frequency)
    slope = 2 * math.pi * 115 / CLOCK
    expected = slope * 3e-6 * math.sqrt((250 ** 2 - 0.5 ** 2) / 2)
    assert ota_noise(frequency, density, ota2_transfer_gain) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(2.994e-6, rel=1e-3)


def test_flat_density_through_ota1():
    frequency = np.geomspace(0.1, 1e3, 81)
    gain_power = np.trapezoid(ota1_gain(np.linspace(0.5, 250, 100001)) ** 2, np.linspace(0.5, 250, 100001))
    assert ota_noise(frequency, np.full(81, 1e-6), ota1_gain) == pytest.approx(1e-6 * math.sqrt(gain_power), rel=1e-4)
    # about 4 + 2 (f / 250)^2 on average over the band: 4.66 times the bandwidth
    assert gain_power / 249.5 == pytest.approx(4.66, rel=0.01)


# folded broadband noise

def test_folded_density_of_a_known_spectrum():
    frequency, density = sampled_spectrum(50e-9, 10e6, 1e9)
    power = 50e-9 ** 2 * (2 * 10e6 - CLOCK / 2 - 10e6 ** 2 / 1e9)
    assert folded_density(frequency, density, CLOCK) == pytest.approx(math.sqrt(2 * power / CLOCK), rel=2e-3)


def test_twice_the_clock_folds_half_the_power():
    frequency, density = sampled_spectrum()
    slow = folded_density(frequency, density, CLOCK)
    fast = folded_density(frequency, density, 2 * CLOCK)
    assert slow / fast == pytest.approx(math.sqrt(2), rel=1e-2)


def test_folded_noise_through_ota1_alone():
    frequency, density = sampled_spectrum()
    flat = folded_density(frequency, density, CLOCK)
    grid = np.linspace(0.5, 250, 100001)
    expected = flat * math.sqrt(np.trapezoid(ota1_gain(grid) ** 2, grid))
    assert folded_noise({ota1_gain: (frequency, density)}) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("top, start, message", [(1e6, 1e3, "not fallen"), (1e9, 1e5, "must run"), (1e5, 1e3, "must run")])
def test_short_sampled_spectrum_fails(top, start, message):
    frequency = np.geomspace(start, top, 121)
    with pytest.raises(MeasurementError, match=message):
        folded_density(frequency, 50e-9 * np.minimum(1.0, 10e6 / frequency), CLOCK)


# kT/C

def test_ktc_part_equals_formula():
    expected = math.sqrt(16 * BOLTZMANN * 300 / 200e-15 * 249.5 / 64e3)
    assert ktc_noise(temperature=300) == pytest.approx(expected, rel=1e-9)
    assert ktc_noise(temperature=300) == pytest.approx(35.94e-6, rel=1e-3)
    assert ktc_noise(capacitance=800e-15, temperature=300) == pytest.approx(expected / 2, rel=1e-9)


def test_ktc_band_above_half_clock_fails():
    with pytest.raises(MeasurementError, match="clock"):
        ktc_noise(high=70e3)


# whole estimate

def test_parts_add_as_root_sum_square(tmp_path):
    write_folder(tmp_path)
    total, parts = estimate(tmp_path, 300.0)
    grid = np.linspace(0.5, 250, 100001)
    assert parts["ota1_uvrms"] == pytest.approx(1e-6 * math.sqrt(4.66 * 249.5), rel=0.01)
    assert parts["ota2_uvrms"] == pytest.approx(1e-6 * math.sqrt(np.trapezoid(ota2_gain(grid) ** 2, grid)), rel=1e-4)
    # the three sampled summing nodes have the same spectrum here
    flat = math.sqrt(2 * 50e-9 ** 2 * (2 * 10e6 - CLOCK / 2 - 10e6 ** 2 / 1e9) / CLOCK)
    gains = sum(np.trapezoid(gain(grid) ** 2, grid) for gain in (ota1_gain, ota2_transfer_gain, ota2_hold_gain))
    assert parts["folded_uvrms"] == pytest.approx(flat * math.sqrt(gains), rel=3e-3)
    assert parts["prefilter_uvrms"] == pytest.approx(1.5795e-6, rel=1e-3)
    assert parts["ktc_uvrms"] == pytest.approx(35.94e-6, rel=1e-3)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in parts.values())), rel=1e-9)


def test_larger_sampled_noise_raises_only_the_folded_part(tmp_path):
    write_folder(tmp_path, sampled=50e-9)
    _, small = estimate(tmp_path, 300.0)
    write_folder(tmp_path, sampled=100e-9)
    _, large = estimate(tmp_path, 300.0)
    assert large["folded_uvrms"] == pytest.approx(2 * small["folded_uvrms"], rel=1e-6)
    assert large["ota1_uvrms"] == small["ota1_uvrms"]


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "26.85")
    assert main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(figures) == {"input_uvrms", "ota1_uvrms", "ota2_uvrms", "folded_uvrms", "ktc_uvrms", "prefilter_uvrms"}
    total, _ = estimate(tmp_path, 300.0)
    assert float(figures["input_uvrms"]) == pytest.approx(total * 1e6, rel=1e-4)


@pytest.mark.parametrize("file, text, message", [
    ("ota_noise.dat", None, "missing"),
    ("ota_noise.dat", "frequency ota_density\n1.0 1e-6\n10.0 abc\n", "garbled"),
    ("ota_noise.dat", "frequency ota_density\n1.0 1e-6 3.0\n", "garbled"),
    ("ota_noise.dat", "frequency density\n0.1 1e-6\n1e6 1e-6\n", "no column"),
    ("ota_noise.dat", "frequency ota_density\n1.0 1e-6\n100.0 1e-6\n", "outside"),
    ("ota2_noise.dat", None, "missing"),
    ("sum2_hold.dat", "frequency sum_density\n1e3 5e-8\n1e6 5e-8\n", "not fallen"),
    ("sum1_transfer.dat", "frequency sum_density\n1e5 5e-8\n1e9 5e-10\n", "must run"),
])
def test_bad_input_fails(tmp_path, monkeypatch, capsys, file, text, message):
    write_folder(tmp_path)
    if text is None:
        (tmp_path / file).unlink()
    else:
        (tmp_path / file).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert main([]) == 1
    assert message in capsys.readouterr().err


def test_missing_temperature_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert main([]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err
