import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.noise_estimate import estimate, ktc_noise, main, ota_noise

BOLTZMANN = 1.380649e-23


def write_spectrum(path, name, frequency, density):
    lines = [f"frequency {name}"] + [f"{f:.9e} {d:.9e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")


def test_flat_spectrum_gives_known_total():
    frequency = np.geomspace(0.1, 1e3, 81)
    # 1 uV/rtHz over 249.5 Hz is 15.80 uV, doubled by the noise gain
    assert ota_noise(frequency, np.full(81, 1e-6)) == pytest.approx(2 * 15.795e-6, rel=1e-3)


def test_noise_gain_is_two():
    frequency = np.geomspace(0.1, 1e3, 401)
    density = 3e-6 / np.sqrt(frequency)
    plain = ota_noise(frequency, density, gain=1.0)
    assert ota_noise(frequency, density) == pytest.approx(2 * plain, rel=1e-9)
    assert plain == pytest.approx(3e-6 * math.sqrt(math.log(500)), rel=1e-3)


def test_ktc_part_equals_formula():
    expected = math.sqrt(16 * BOLTZMANN * 300 / 200e-15 * 249.5 / 64e3)
    assert ktc_noise(temperature=300) == pytest.approx(expected, rel=1e-9)
    assert ktc_noise(temperature=300) == pytest.approx(35.94e-6, rel=1e-3)
    assert ktc_noise(capacitance=800e-15, temperature=300) == pytest.approx(expected / 2, rel=1e-9)


def test_ktc_band_above_half_clock_fails():
    with pytest.raises(MeasurementError, match="clock"):
        ktc_noise(high=70e3)


def test_parts_add_as_root_sum_square(tmp_path):
    frequency = np.geomspace(0.1, 1e6, 141)
    write_spectrum(tmp_path / "ota_noise.dat", "ota_density", frequency, np.full(141, 1e-6))
    write_spectrum(tmp_path / "prefilter_noise.dat", "prefilter_density", frequency, np.full(141, 1e-7))
    total, parts = estimate(tmp_path / "ota_noise.dat", tmp_path / "prefilter_noise.dat", 300.0)
    assert parts["ota_uvrms"] == pytest.approx(31.59e-6, rel=1e-3)
    assert parts["prefilter_uvrms"] == pytest.approx(1.5795e-6, rel=1e-3)
    assert parts["ktc_uvrms"] == pytest.approx(35.94e-6, rel=1e-3)
    assert total == pytest.approx(math.sqrt(31.59e-6 ** 2 + 1.5795e-6 ** 2 + 35.94e-6 ** 2), rel=1e-3)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    frequency = np.geomspace(0.1, 1e6, 141)
    write_spectrum(tmp_path / "ota_noise.dat", "ota_density", frequency, np.full(141, 1e-6))
    write_spectrum(tmp_path / "prefilter_noise.dat", "prefilter_density", frequency, np.full(141, 1e-7))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "26.85")
    assert main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["input_uvrms"]) == pytest.approx(47.88, rel=1e-3)
    assert float(figures["ota_uvrms"]) == pytest.approx(31.59, rel=1e-3)


@pytest.mark.parametrize("ota_text, message", [
    (None, "missing"),
    ("frequency ota_density\n1.0 1e-6\n10.0 abc\n", "garbled"),
    ("frequency ota_density\n1.0 1e-6 3.0\n", "garbled"),
    ("frequency density\n0.1 1e-6\n1e6 1e-6\n", "no column"),
    ("frequency ota_density\n1.0 1e-6\n100.0 1e-6\n", "outside"),
])
def test_bad_input_fails(tmp_path, monkeypatch, capsys, ota_text, message):
    frequency = np.geomspace(0.1, 1e6, 141)
    write_spectrum(tmp_path / "prefilter_noise.dat", "prefilter_density", frequency, np.full(141, 1e-7))
    if ota_text is not None:
        (tmp_path / "ota_noise.dat").write_text(ota_text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert main([]) == 1
    assert message in capsys.readouterr().err


def test_missing_temperature_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert main([]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err
