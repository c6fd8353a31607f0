import math

import pytest

from measure import MeasurementError
from measure.tone import SAMPLE_LEAD, folded, measure, rejection_db

PERIOD = 7.8125e-6
STOP = 0.061


def write_record(path, output, clocks=None, skip=None, low_value=None):
    """A model record: clk low at 0, p1 high in the second half of each clock, the output moving as p1 falls.

    output(t) gives the value that the output holds through the p1 that ends at t. low_value, when
    given, replaces the output while p1 is low, which only a sample taken in the wrong phase reads.
    """
    clocks = clocks or int(STOP / PERIOD)
    rows = ["time vout p1"]
    held = 0.0
    for k in range(clocks):
        rise = k * PERIOD + PERIOD / 2
        fall = (k + 1) * PERIOD
        if k == skip:
            continue
        value = output(fall - SAMPLE_LEAD)
        low = held if low_value is None else low_value
        rows += [f"{rise - 1e-12:.12e} {low:.10e} 0", f"{rise:.12e} {value:.10e} 1",
                 f"{fall - 1e-12:.12e} {value:.10e} 1", f"{fall:.12e} {low:.10e} 0"]
        held = value
    path.write_text("\n".join(rows) + "\n")
    return path


def sine(amplitude, frequency, phase=0.3):
    return lambda t: amplitude * math.sin(2 * math.pi * frequency * t + phase)


def test_amplitude_of_a_50_hz_tone(tmp_path):
    path = write_record(tmp_path / "tone.dat", sine(0.25, 50.0))
    assert measure(path, 50.0, 0.02) == pytest.approx(0.25, rel=1e-6)


def test_a_tone_near_the_clock_is_read_where_it_folds(tmp_path):
    path = write_record(tmp_path / "alias.dat", sine(0.01, 127.95e3))
    assert measure(path, 127.95e3, 0.02) == pytest.approx(0.01, rel=1e-6)
    assert measure(path, 50.0, 0.02) == pytest.approx(0.01, rel=1e-6)


def test_other_tones_and_offset_stay_out(tmp_path):
    both = lambda t: sine(0.25, 50.0)(t) + sine(0.125, 100.0, 1.1)(t) + 0.04
    path = write_record(tmp_path / "two.dat", both)
    assert measure(path, 50.0, 0.02) == pytest.approx(0.25, rel=1e-6)
    assert measure(path, 100.0, 0.02) == pytest.approx(0.125, rel=1e-6)


def test_the_decay_before_settle_is_left_out(tmp_path):
    decaying = lambda t: sine(0.2, 50.0)(t) + 0.5 * math.exp(-t / 1e-3)
    path = write_record(tmp_path / "decay.dat", decaying)
    assert measure(path, 50.0, 0.02) == pytest.approx(0.2, rel=1e-6)
    assert abs(measure(path, 50.0, 0.0) - 0.2) > 1e-3


def test_samples_are_taken_at_the_end_of_p1(tmp_path):
    path = write_record(tmp_path / "phase.dat", sine(0.25, 50.0), low_value=3.0)
    assert measure(path, 50.0, 0.02) == pytest.approx(0.25, rel=1e-6)


def test_rejection_in_both_orders():
    assert rejection_db(0.25, 0.025) == pytest.approx(20.0)
    assert rejection_db(0.025, 0.25) == pytest.approx(-20.0)
    assert rejection_db(0.25, 0.0125) == pytest.approx(20.0 + 20 * math.log10(2))


def test_folding():
    assert folded(127.95e3, 128e3) == pytest.approx(50.0)
    assert folded(50.0, 128e3) == pytest.approx(50.0)
    assert folded(200e3, 128e3) == pytest.approx(56e3)


def test_zero_or_missing_amplitudes_fail():
    with pytest.raises(MeasurementError):
        rejection_db(0.25, 0.0)
    with pytest.raises(MeasurementError):
        rejection_db(float("nan"), 0.01)


def test_a_tone_on_the_clock_fails(tmp_path):
    path = write_record(tmp_path / "clock.dat", sine(0.1, 50.0))
    with pytest.raises(MeasurementError, match="lands on DC"):
        measure(path, 128e3, 0.02)


def test_short_record_fails(tmp_path):
    path = write_record(tmp_path / "short.dat", sine(0.25, 50.0), clocks=4000)
    with pytest.raises(MeasurementError, match="less than one period"):
        measure(path, 50.0, 0.02)


def test_missing_clock_pulse_fails(tmp_path):
    path = write_record(tmp_path / "skip.dat", sine(0.25, 50.0), skip=3000)
    with pytest.raises(MeasurementError, match="not evenly spaced"):
        measure(path, 50.0, 0.02)


def test_record_without_p1_fails(tmp_path):
    path = tmp_path / "flat.dat"
    path.write_text("time vout p1\n" + "".join(f"{k * 1e-6:.9e} 0.1 0\n" for k in range(100)))
    with pytest.raises(MeasurementError, match="never rises"):
        measure(path, 50.0, 0.0)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing file"):
        measure(tmp_path / "none.dat", 50.0, 0.02)
    path = tmp_path / "columns.dat"
    path.write_text("time vout\n0 0\n1e-6 0\n")
    with pytest.raises(MeasurementError, match="no column p1"):
        measure(path, 50.0, 0.02)
    path = tmp_path / "garbled.dat"
    path.write_text("time vout p1\n0 0 0\n1e-6 x 1\n")
    with pytest.raises(MeasurementError, match="garbled"):
        measure(path, 50.0, 0.02)

