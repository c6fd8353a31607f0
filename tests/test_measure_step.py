import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.step import end_of_p1_change, main, measure, shortest_pulse
from measure.waveform import read_columns

AMPLITUDE = 0.2
STEP_TIME = 20.3e-6


def write_step(path, fs=128e3, prefilter_hz=5.1e3, clocks=420, skip=None, vdd=1.2, late=None, lateness=46.5e-9):
    # p1 falls in the middle of each clock, and v2 moves 1 us later in p2 with a 20 ns ramp
    period = 1 / fs
    tau = 1 / (2 * math.pi * prefilter_hz)
    v1 = v2 = 0.0
    knots = []
    for k in range(clocks):
        start = k * period
        if k != skip:
            delay = lateness if k == late else 0.0
            knots += [(start + 50e-9 + delay, v2, 0.0), (start + 60e-9 + delay, v2, vdd),
                      (start + 3.85e-6, v2, vdd), (start + 3.86e-6, v2, 0.0)]
        edge = start + 3.855e-6
        sample = AMPLITUDE * (1 - math.exp(-(edge - STEP_TIME) / tau)) if edge > STEP_TIME else 0.0
        v1 += (sample - v2) / 115
        knots.append((start + 4.855e-6, v2, 0.0))
        v2 = (58 * v2 + v1) / 59
        knots.append((start + 4.875e-6, v2, 0.0))
    path.write_text(" time vout p1\n" + "".join(f" {t:.9e} {v:.9e} {p:.9e}\n" for t, v, p in knots))


def test_reads_corner_and_gain_from_a_record(tmp_path):
    write_step(tmp_path / "step.dat")
    fit = measure(tmp_path / "step.dat", AMPLITUDE, STEP_TIME)
    assert fit.corner_hz == pytest.approx(250.21, rel=1e-3)
    assert fit.dc_gain_db == pytest.approx(0.0, abs=0.01)
    assert fit.prefilter_hz == pytest.approx(5.1e3, rel=1e-2)


def test_range_b_record(tmp_path):
    write_step(tmp_path / "step.dat", fs=32e3)
    fit = measure(tmp_path / "step.dat", AMPLITUDE, STEP_TIME)
    assert fit.corner_hz == pytest.approx(62.62, rel=1e-3)


def test_wrong_amplitude_moves_the_gain(tmp_path):
    write_step(tmp_path / "step.dat")
    assert measure(tmp_path / "step.dat", 0.1, STEP_TIME).dc_gain_db == pytest.approx(6.0206, abs=0.01)


def test_missing_clock_pulse_raises(tmp_path):
    write_step(tmp_path / "step.dat", skip=200)
    with pytest.raises(MeasurementError, match="not evenly spaced"):
        measure(tmp_path / "step.dat", AMPLITUDE, STEP_TIME)


def test_step_outside_record_raises(tmp_path):
    write_step(tmp_path / "step.dat")
    with pytest.raises(MeasurementError, match="outside the record"):
        measure(tmp_path / "step.dat", AMPLITUDE, 1.0)


def test_command_prints_figures(tmp_path):
    write_step(tmp_path / "step.dat")
    root = Path(__file__).resolve().parents[1]
    result = subprocess.run(
        [sys.executable, "-m", "measure.step", "--amplitude", "0.2", "--step-time", str(STEP_TIME)],
        cwd=root, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"corner_hz", "dc_gain_db", "prefilter_hz", "fit_residual_mv", "p1_width_min_us",
                            "output_end_change_uv"}
    assert float(figures["output_end_change_uv"]) < 1e-3
    assert float(figures["p1_width_min_us"]) == pytest.approx(3.8, abs=1e-3)
    assert float(figures["corner_hz"]) == pytest.approx(250.21, rel=1e-3)
    assert float(figures["dc_gain_db"]) == pytest.approx(0.0, abs=0.01)


def test_command_fails_without_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--amplitude", "0.2", "--step-time", "1e-6"]) == 1
    assert "missing file" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert main(["--amplitude", "0.2", "--step-time", "1e-6"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_fails_on_inverted_output(tmp_path, monkeypatch, capsys):
    write_step(tmp_path / "step.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--amplitude", "-0.2", "--step-time", str(STEP_TIME)]) == 1
    captured = capsys.readouterr()
    assert "inverted" in captured.err
    assert captured.out == ""


def p1_width(path):
    columns = read_columns(path)
    return shortest_pulse(columns["time"], columns["p1"])


def test_p1_width_of_every_pulse(tmp_path):
    write_step(tmp_path / "step.dat")
    assert p1_width(tmp_path / "step.dat") == pytest.approx(3.8e-6, abs=1e-9)


@pytest.mark.parametrize("late", [3, 300])
def test_one_late_p1_rise_is_found_anywhere(tmp_path, late):
    write_step(tmp_path / "step.dat", late=late)
    assert p1_width(tmp_path / "step.dat") == pytest.approx(3.8e-6 - 46.5e-9, abs=1e-9)


def test_a_shorter_and_a_less_short_pulse_in_either_order(tmp_path):
    for first, second in ((5, 200), (200, 5)):
        write_step(tmp_path / "step.dat", late=first, lateness=20e-9)
        assert p1_width(tmp_path / "step.dat") == pytest.approx(3.78e-6, abs=1e-9)
        write_step(tmp_path / "step.dat", late=second, lateness=40e-9)
        assert p1_width(tmp_path / "step.dat") == pytest.approx(3.76e-6, abs=1e-9)


def test_a_settled_constant_offset_does_not_read_as_gain(tmp_path):
    write_step(tmp_path / "step.dat")
    path = tmp_path / "step.dat"
    lines = path.read_text().splitlines()
    shifted = [lines[0]] + [" ".join([t, f"{float(v) + 0.004:.9e}", p]) for t, v, p in
                            (line.split() for line in lines[1:])]
    path.write_text("\n".join(shifted) + "\n")
    fit = measure(path, AMPLITUDE, STEP_TIME)
    assert fit.dc_gain_db == pytest.approx(0.0, abs=0.01)
    assert fit.corner_hz == pytest.approx(250.21, rel=1e-3)


# output change at the end of p1

def kicked_output(ramps=None, clocks=12, period=7.8125e-6, kick=40e-3, tau=100e-9):
    # p1 from 0.5 us to 4.3 us of each clock; the output dips as p1 rises and again just after p1
    # falls, and settles with tau in between; ramps maps a clock to a slope held through its p1
    time = np.arange(0.0, clocks * period, 5e-9)
    phase = np.zeros_like(time)
    vout = np.full_like(time, 0.2)
    for clock in range(clocks):
        rise = clock * period + 0.5e-6
        fall = rise + 3.8e-6
        during = (time >= rise) & (time < fall)
        phase[during] = 1.2
        after_rise = time >= rise
        vout[after_rise] -= kick * np.exp(-(time[after_rise] - rise) / tau)
        after_fall = time >= fall + 20e-9
        vout[after_fall] -= 0.5 * kick * np.exp(-(time[after_fall] - fall - 20e-9) / tau)
        slope = (ramps or {}).get(clock, 0.0)
        vout[during] += slope * (time[during] - rise)
    return time, vout, phase


def test_settled_output_reads_no_change_despite_both_kicks():
    time, vout, phase = kicked_output()
    assert end_of_p1_change(time, vout, phase, 0.0) < 1e-12


@pytest.mark.parametrize("ramps, worst", [({3: 2.0, 8: 6.0}, 3e-6), ({3: 6.0, 8: 2.0}, 3e-6), ({5: -4.0}, 2e-6)])
def test_worst_change_over_half_a_microsecond(ramps, worst):
    # slopes in V/s, so 6 V/s over the 0.5 us window is 3 uV
    time, vout, phase = kicked_output({clock: slope for clock, slope in ramps.items()})
    assert end_of_p1_change(time, vout, phase, 0.0) == pytest.approx(worst, rel=1e-3)


def test_pulses_before_the_step_are_left_out():
    time, vout, phase = kicked_output({1: 6.0, 8: 2.0})
    assert end_of_p1_change(time, vout, phase, 3 * 7.8125e-6) == pytest.approx(1e-6, rel=1e-3)


def test_no_edge_after_the_step_or_a_window_before_the_record_fails():
    time, vout, phase = kicked_output()
    with pytest.raises(MeasurementError, match="no p1 falling edge"):
        end_of_p1_change(time, vout, phase, time[-1])
    late = time >= 2e-6
    with pytest.raises(MeasurementError, match="starts before the record"):
        end_of_p1_change(time[late], vout[late], phase[late], 0.0, window=4e-6)
