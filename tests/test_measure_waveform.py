import numpy as np
import pytest

from measure import MeasurementError
from measure.waveform import falling_edges, pulse_widths, read_columns, require, value_at


def test_reads_named_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time            vout            v(p1)\n"
                    " 0.00000000e+00  1.00000000e-03  0.00000000e+00\n"
                    " 1.00000000e-09  2.00000000e-03  1.20000000e+00\n"
                    " 2.00000000e-09 -3.00000000e-03  6.00000000e-01\n")
    columns = read_columns(path)
    assert list(columns) == ["time", "vout", "v(p1)"]
    assert columns["vout"] == pytest.approx([1e-3, 2e-3, -3e-3])
    assert columns["v(p1)"][1] == 1.2


def test_equal_printed_times_keep_the_later_row(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    columns = read_columns(path)
    assert columns["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert columns["v"] == pytest.approx([1, 3, 4])


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("time v\n", "no data rows"),
    ("0 1\n1 2\n2 3\n", "no column names"),
    ("time v\n0 1\n1 2 3\n2 3\n", "garbled line 3"),
    ("time v\n0 1\n1 x\n2 3\n", "garbled number"),
    ("time v\n0 1\n1 nan\n2 3\n", "NaN or infinite value .* line 3"),
    ("time v\n0 1\n2 2\n1 3\n", "not monotonic at line 4"),
    ("time v v\n0 1 1\n1 2 2\n", "repeated column name"),
])
def test_bad_files_raise(tmp_path, text, message):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_columns(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="missing file"):
        read_columns(tmp_path / "none.dat")


def test_missing_column_is_named(tmp_path):
    with pytest.raises(MeasurementError, match="no column p1"):
        require({"time": [], "vout": []}, ["time", "p1"], "step.dat")


def test_falling_edges_of_a_square_wave():
    # pulses of unequal width, so a swapped edge direction reads other times
    time = np.array([0, 1, 1.1, 3, 3.1, 5, 5.1, 9, 9.1, 10]) * 1e-6
    value = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])
    edges = falling_edges(time, value, 0.6)
    assert edges == pytest.approx([3.05e-6, 9.05e-6])
    assert falling_edges(time, value, 0.3) == pytest.approx([3.075e-6, 9.075e-6])
    assert falling_edges(time, 1.2 - value, 0.6) == pytest.approx([1.05e-6, 5.05e-6])


def test_value_at_interpolates_linearly():
    time = np.array([0.0, 1.0, 3.0])
    value = np.array([0.0, 2.0, -2.0])
    assert value_at(time, value, [0.5, 2.0, 3.0]) == pytest.approx([1.0, 0.0, -2.0])


@pytest.mark.parametrize("instants", [[-0.1, 1.0], [1.0, 3.5]])
def test_value_outside_record_raises(instants):
    with pytest.raises(MeasurementError, match="outside"):
        value_at([0.0, 1.0, 3.0], [0.0, 1.0, 2.0], instants)


def test_pulse_widths_of_unequal_pulses():
    time = np.array([0, 1, 1.1, 3, 3.1, 4, 4.1, 7, 7.1, 8])
    value = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0])
    assert pulse_widths(time, value, 0.5) == pytest.approx([2.0, 3.0])
    assert pulse_widths(time, -value + 1, 0.5)[0] == pytest.approx(1.0)


def test_pulse_widths_without_a_pulse_raise():
    with pytest.raises(MeasurementError, match="no rising edge"):
        pulse_widths(np.array([0.0, 1.0, 2.0]), np.array([1.0, 1.0, 0.0]), 0.5)
