import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.ripple import fit_sine, main, measure, rejection

START = 0.5e-3


def record(amplitude=50e-6, phase=0.7, tail=True, seed=5):
    # uneven solver steps and a clock-rate staircase common to both runs
    rng = np.random.default_rng(seed)
    time = np.unique(np.concatenate([[0.0, 4e-3], rng.uniform(0.0, 4e-3, 20000)]))
    common = 1e-3 + 20e-6 * np.sign(np.sin(2 * math.pi * 128e3 * time))
    if tail:
        common += 2e-3 * np.exp(-1111 * time)
        common += 0.5e-3 * np.exp(-300 * time) * np.sin(2 * math.pi * 180 * time)
    rippled = common + amplitude * np.sin(2 * math.pi * 1e3 * time + phase)
    return time, rippled, common


def write(path, time, rippled, quiet):
    rows = "".join(f" {t:.9e} {a:.9e} {b:.9e}\n" for t, a, b in zip(time, rippled, quiet))
    path.write_text(" time vout_ripple vout_quiet\n" + rows)


@pytest.mark.parametrize("phase", [0.0, 0.7, 2.5])
def test_known_amplitude(phase):
    rejection_db, amplitude = rejection(*record(phase=phase), START)
    assert amplitude == pytest.approx(50e-6, rel=0.01)
    assert rejection_db == pytest.approx(20 * math.log10(0.020 / 50e-6), abs=0.1)


def test_double_amplitude_reads_six_decibels_less():
    small, _ = rejection(*record(amplitude=50e-6), START)
    large, _ = rejection(*record(amplitude=100e-6), START)
    assert small - large == pytest.approx(6.02, abs=0.1)


def test_settling_tail_in_both_runs_does_not_move_the_result():
    with_tail = rejection(*record(tail=True), START)[1]
    without_tail = rejection(*record(tail=False), START)[1]
    assert with_tail == pytest.approx(without_tail, rel=0.001)


def test_settling_tail_would_read_as_ripple_without_the_quiet_run():
    time, rippled, _ = record(amplitude=20e-6, tail=True)
    alone = fit_sine(time, rippled, START)
    assert abs(alone / 20e-6 - 1) > 0.1
    time, rippled, _ = record(amplitude=20e-6, tail=False)
    assert fit_sine(time, rippled, START) == pytest.approx(20e-6, rel=0.01)


@pytest.mark.parametrize("start", [-1e-4, 1.5e-3])
def test_window_outside_record_raises(start):
    with pytest.raises(MeasurementError, match="does not fit"):
        rejection(*record(), start)


def test_identical_runs_raise():
    time, _, quiet = record()
    with pytest.raises(MeasurementError, match="no ripple was applied"):
        rejection(time, quiet, quiet, START)


def test_file_round_trip(tmp_path):
    write(tmp_path / "ripple.dat", *record())
    rejection_db, amplitude = measure(tmp_path / "ripple.dat", START)
    assert amplitude == pytest.approx(50e-6, rel=0.01)


def test_file_without_quiet_column_raises(tmp_path):
    time, rippled, _ = record()
    (tmp_path / "ripple.dat").write_text(" time vout_ripple\n" + "".join(f"{t} {v}\n" for t, v in zip(time, rippled)))
    with pytest.raises(MeasurementError, match="no column vout_quiet"):
        measure(tmp_path / "ripple.dat", START)


def test_command(tmp_path, monkeypatch, capsys):
    write(tmp_path / "ripple.dat", *record(amplitude=100e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--window-start", str(START)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["rejection_db"]) == pytest.approx(46.02, abs=0.1)
    assert float(figures["ripple_uv"]) == pytest.approx(100.0, rel=0.01)

    (tmp_path / "ripple.dat").write_text("time vout_ripple vout_quiet\n0 1\n")
    assert main(["--window-start", str(START)]) == 1
    assert "garbled line 2" in capsys.readouterr().err
