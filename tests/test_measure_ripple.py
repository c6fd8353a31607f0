import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.ripple import fit_sine, fit_window, main, measure, rejection, tail_constants

RELEASE = 17.578125e-6
START = RELEASE + 0.5e-3
CORNER = 250.0
PERIOD = 7.8125e-6
TAILS = [115 * PERIOD, 29 * PERIOD]


def record(amplitude=50e-6, phase=0.7, offset=2e-3, corner=CORNER, seed=5, tail=0.0, tau=115 * PERIOD):
    """Output after release: the offset settling with a Butterworth step, a common-mode tail, and the ripple."""
    rng = np.random.default_rng(seed)
    time = np.unique(np.concatenate([[0.0, 3.52e-3], rng.uniform(0.0, 3.52e-3, 20000)]))
    since = np.maximum(time - RELEASE, 0.0)
    rate = 2 * math.pi * corner / math.sqrt(2)
    vout = offset * (1 - np.exp(-rate * since) * (np.cos(rate * since) + np.sin(rate * since)))
    # a clock-rate staircase of the sampled output
    vout += 20e-6 * np.sign(np.sin(2 * math.pi * 128e3 * time))
    vout += amplitude * np.sin(2 * math.pi * 1e3 * time + phase)
    vout += tail * np.exp(-since / tau) * (time > RELEASE)
    return time, vout


def write(path, time, vout):
    path.write_text(" time vout\n" + "".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(time, vout)))


@pytest.mark.parametrize("phase", [0.0, 0.7, 2.5])
def test_known_amplitude(phase):
    rejection_db, amplitude, _ = rejection(*record(phase=phase), START, RELEASE, CORNER)
    assert amplitude == pytest.approx(50e-6, rel=0.01)
    assert rejection_db == pytest.approx(20 * math.log10(0.020 / 50e-6), abs=0.1)


def test_double_amplitude_reads_six_decibels_less():
    small = rejection(*record(amplitude=50e-6), START, RELEASE, CORNER)[0]
    large = rejection(*record(amplitude=100e-6), START, RELEASE, CORNER)[0]
    assert small - large == pytest.approx(6.02, abs=0.1)


def test_settling_tail_is_taken_out():
    with_tail = rejection(*record(offset=2.2e-3), START, RELEASE, CORNER)[1]
    without_tail = rejection(*record(offset=0.0), START, RELEASE, CORNER)[1]
    assert with_tail == pytest.approx(without_tail, rel=0.01)


@pytest.mark.parametrize("offset", [-1e-3, 1e-3])
def test_tail_neither_hides_nor_makes_ripple(offset):
    # 150 uV of true ripple (42.5 dB) with a 1 mV tail of either sign must still miss 46 dB
    rejection_db, amplitude, _ = rejection(*record(amplitude=150e-6, offset=offset), START, RELEASE, CORNER)
    assert amplitude == pytest.approx(150e-6, rel=0.01)
    assert rejection_db < 46


def test_bare_sine_fit_reads_the_tail_as_ripple():
    # the case the tail terms are there for: no ripple, 2.2 mV offset; a constant and a
    # slope alone leave about 34 uV, a third of what 46 dB allows
    time, vout = record(amplitude=0.0, offset=2.2e-3)
    assert fit_sine(time, vout, START) > 25e-6
    assert fit_sine(time, vout, START, RELEASE, CORNER) < 2e-6


@pytest.mark.parametrize("corner", [247.5, 252.5])
def test_corner_one_percent_off_still_takes_the_tail_out(corner):
    amplitude = rejection(*record(amplitude=50e-6, offset=2.2e-3, corner=corner), START, RELEASE, CORNER)[1]
    assert amplitude == pytest.approx(50e-6, rel=0.02)


@pytest.mark.parametrize("start", [-1e-4, 1.5e-3])
def test_window_outside_record_raises(start):
    with pytest.raises(MeasurementError, match="does not fit"):
        rejection(*record(), start, 0.0 if start < 0 else RELEASE, CORNER)


def test_release_after_window_start_raises():
    with pytest.raises(MeasurementError, match="release time before the window"):
        rejection(*record(), START, START + 1e-6, CORNER)


def test_no_ripple_at_all_raises():
    time = np.linspace(0, 3.52e-3, 5000)
    with pytest.raises(MeasurementError, match="no ripple was applied"):
        rejection(time, np.full_like(time, 1e-3), START, RELEASE, CORNER)


def test_file_round_trip(tmp_path):
    write(tmp_path / "ripple.dat", *record())
    rejection_db, amplitude, _ = measure(tmp_path / "ripple.dat", START, RELEASE, CORNER)
    assert amplitude == pytest.approx(50e-6, rel=0.01)


def test_file_without_vout_column_raises(tmp_path):
    time, vout = record()
    (tmp_path / "ripple.dat").write_text(" time voutp\n" + "".join(f"{t} {v}\n" for t, v in zip(time, vout)))
    with pytest.raises(MeasurementError, match="no column vout"):
        measure(tmp_path / "ripple.dat", START, RELEASE, CORNER)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="missing file"):
        measure(tmp_path / "ripple.dat", START, RELEASE, CORNER)


ARGUMENTS = ["--window-start", str(START), "--release", str(RELEASE), "--corner-hz", "250",
             "--clock-period", str(PERIOD), "--tail-ratio", "115", "--tail-ratio", "29"]


def test_command(tmp_path, monkeypatch, capsys):
    arguments = ARGUMENTS
    write(tmp_path / "ripple.dat", *record(amplitude=100e-6, offset=-1.5e-3, tail=0.8e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(arguments) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["rejection_db"]) == pytest.approx(46.02, abs=0.1)
    assert float(figures["ripple_uv"]) == pytest.approx(100.0, rel=0.01)
    # the 20 uV clock staircase, resampled on the fit's grid, moves the mean by up to 20 uV
    assert float(figures["output_dc_mv"]) == pytest.approx(-1.5, abs=0.025)

    (tmp_path / "ripple.dat").write_text("time vout\n0 1\n1e-3\n")
    assert main(arguments) == 1
    assert "garbled line 3" in capsys.readouterr().err


# common-mode tails of the summing nodes

def test_tail_constants_from_clock_and_ratio():
    assert tail_constants(PERIOD, [115, 29]) == pytest.approx([898.4375e-6, 226.5625e-6])
    with pytest.raises(MeasurementError, match="positive"):
        tail_constants(PERIOD, [115, 0])
    with pytest.raises(MeasurementError, match="positive"):
        tail_constants(0.0, [115])


@pytest.mark.parametrize("ratio", [115, 29])
def test_tail_alone_reads_near_zero(ratio):
    # 1 mV of converted common-mode tail at release, no ripple
    time, vout = record(amplitude=0.0, offset=0.0, tail=1e-3, tau=ratio * PERIOD)
    # the record's clock staircase alone reads 0.12 uV
    assert fit_sine(time, vout, START, RELEASE, CORNER, TAILS) < 0.2e-6
    # without its column the other terms take most of it, but not all
    assert fit_sine(time, vout, START, RELEASE, CORNER) > 1.5e-6


def test_tail_column_needs_the_right_time_constant():
    time, vout = record(amplitude=0.0, offset=0.0, tail=5e-3)
    right = fit_sine(time, vout, START, RELEASE, CORNER, [115 * PERIOD])
    half = fit_sine(time, vout, START, RELEASE, CORNER, [57.5 * PERIOD])
    assert right < 0.2e-6
    assert half > 0.4e-6


@pytest.mark.parametrize("tail", [-3e-3, 3e-3])
@pytest.mark.parametrize("ratio", [115, 29])
def test_ripple_under_a_tail_of_either_sign(tail, ratio):
    time, vout = record(amplitude=150e-6, offset=1e-3, tail=tail, tau=ratio * PERIOD)
    rejection_db, amplitude, constant = rejection(time, vout, START, RELEASE, CORNER, TAILS)
    assert amplitude == pytest.approx(150e-6, rel=0.01)
    assert rejection_db < 46
    assert constant == pytest.approx(1e-3, abs=25e-6)


@pytest.mark.parametrize("offset", [-2e-3, 0.7e-3])
def test_constant_is_the_settled_output(offset):
    fit = fit_window(*record(offset=offset, tail=1e-3), START, RELEASE, CORNER, TAILS)
    assert fit.constant == pytest.approx(offset, abs=25e-6)


def test_bad_tail_fails():
    with pytest.raises(MeasurementError, match="not positive"):
        fit_window(*record(), START, RELEASE, CORNER, [-1.0])
