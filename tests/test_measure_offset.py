import numpy as np
import pytest

from measure import MeasurementError
from measure.offset import main, measure, output_offset


def drift_record(folder, slope, start=0.0, clocks=40, period=7.8125e-6, name="offset.dat"):
    time = np.arange(0, clocks * period, period / 40)
    phase = np.where((time % period) >= period / 2, 1.2, 0.0)
    # v1 moves in the middle of each p2 and is flat through p1
    count = np.floor((time - period / 4) / period) + 1
    v1 = start + slope * count
    path = folder / name
    with path.open("w") as stream:
        stream.write("time v1 p1\n")
        for row in zip(time, v1, phase):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_known_slope_is_referred_by_the_ratio():
    samples = 0.3e-3 + 10e-6 * np.arange(40)
    offset, residual = output_offset(samples, 115, 5)
    assert offset == pytest.approx(1.15e-3, rel=1e-6)
    assert residual < 1e-9


def test_sign_and_factor_two():
    up, _ = output_offset(10e-6 * np.arange(40), 115, 5)
    down, _ = output_offset(-20e-6 * np.arange(40), 115, 5)
    assert down == pytest.approx(-2 * up, rel=1e-6)


def test_reset_kick_in_skipped_clocks_does_not_count():
    samples = 10e-6 * np.arange(40)
    samples[:5] += 5e-3
    offset, _ = output_offset(samples, 115, 5)
    assert offset == pytest.approx(1.15e-3, rel=1e-6)


def test_record_from_file(tmp_path):
    offset, _ = measure(drift_record(tmp_path, 8e-6, start=0.01), 115, 5)
    assert offset == pytest.approx(0.92e-3, rel=1e-4)


def test_command_prints_millivolts(tmp_path, monkeypatch, capsys):
    drift_record(tmp_path, -4e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--ratio", "115"]) == 0
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("output_mv")][0]
    assert float(line.split("=")[1]) == pytest.approx(-0.46, rel=1e-3)


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="truncated"):
        output_offset(np.zeros(12), 115, 5)


def test_bad_ratio_fails():
    with pytest.raises(MeasurementError, match="ratio"):
        output_offset(np.zeros(40), 0, 5)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--ratio", "115"]) == 1
    assert "missing file" in capsys.readouterr().err
    (tmp_path / "offset.dat").write_text("time v1 p1\n0 0 0\n1e-6 nan 1.2\n")
    assert main(["--ratio", "115"]) == 1
    assert "NaN" in capsys.readouterr().err
    (tmp_path / "offset.dat").write_text("time v2 p1\n0 0 0\n1e-6 0 1.2\n")
    assert main(["--ratio", "115"]) == 1
    assert "no column v1" in capsys.readouterr().err
