import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from datasheet_plots import (array_units, hold_windows, magnitude_stop, main, read_values, relative_db,  # noqa: E402
                             row_value, update_ns)

from measure import MeasurementError  # noqa: E402

VALUES = "row,where,value,unit,netlist\ncorner_a,tt,249.6148,Hz,schematic\nalias,tt,28.7333,dB,schematic\n"


def arguments(tmp_path, run):
    return ["--run", str(run), "--run-name", "a test run", "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work")]


def test_missing_run_folder_fails(tmp_path, capsys):
    assert main(arguments(tmp_path, tmp_path / "absent")) == 1
    assert "missing run folder" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, message", [
    (VALUES.replace("28.7333", "28.7x33"), "garbled number"),
    (VALUES.replace(",dB,schematic", ",dB"), "garbled line 3"),
    (VALUES.replace("row,where", "name,where"), "header"),
    (VALUES.replace("249.6148", "nan"), "is nan"),
])
def test_garbled_values_fail(tmp_path, capsys, text, message):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_values(spec / "values.csv")
    assert main(arguments(tmp_path, tmp_path / "run")) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_rows_by_name_corner_and_unit(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = read_values(path)
    assert row_value(values, "alias", "tt", "dB") == 28.7333
    with pytest.raises(MeasurementError, match="no row alias at ss_cold"):
        row_value(values, "alias", "ss_cold", "dB")
    with pytest.raises(MeasurementError, match="given in Hz"):
        row_value(values, "corner_a", "tt", "kHz")


def test_relative_db_both_orders():
    assert relative_db(0.025, 0.25) == pytest.approx(-20.0)
    assert relative_db(0.25, 0.025) == pytest.approx(20.0)
    with pytest.raises(MeasurementError):
        relative_db(0.0, 0.25)


def square_phase(falling_high):
    """p1 high from 4 to 8 us of every 8 us, with 2 ns edges centred on those instants, or its complement."""
    corners = []
    for k in range(5):
        start = 8e-6 * k
        corners += [(start + 4e-6 - 1e-9, 0), (start + 4e-6 + 1e-9, 1), (start + 8e-6 - 1e-9, 1),
                    (start + 8e-6 + 1e-9, 0)]
    time = np.array([0.0] + [t for t, _ in corners])
    level = np.array([0.0] + [v for _, v in corners]) * 1.2
    return time, level if falling_high else 1.2 - level


def test_hold_windows_end_50_ns_before_each_p1_fall():
    starts, ends = hold_windows(*square_phase(True))
    assert ends == pytest.approx(np.arange(1, 6) * 8e-6 - 50e-9, abs=1e-12)
    assert ends - starts == pytest.approx(np.full(5, 0.5e-6), abs=1e-12)

    # the complement falls at the other edge, 4 us away
    _, ends = hold_windows(*square_phase(False))
    assert ends == pytest.approx(np.arange(5) * 8e-6 + 4e-6 - 50e-9, abs=1e-12)


def test_tone_updates_and_record_lengths():
    assert update_ns(50.0) == pytest.approx(1000.0)
    assert update_ns(4000.0) == pytest.approx(50.0)
    assert update_ns(1.0) == pytest.approx(10000.0)
    assert magnitude_stop(1.0, False) == pytest.approx(0.02 + 1.02)
    assert magnitude_stop(1.0, True) == pytest.approx(0.08 + 1.02)
    assert magnitude_stop(1000.0, True) == pytest.approx(0.08 + 0.01)


def draw_unit(cell, layout, x, top_label, bottom_label, tied):
    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.Box(x1 * 1000, y1 * 1000, x2 * 1000, y2 * 1000))

    box((67, 0), x - 0.6, -0.6, x + 12.1, 12.1)
    box((36, 0), x, 0, x + 11.5, 11.5)
    box((129, 0), x + 5, 5, x + 6, 6)
    box((126, 0), x, 0, x + 11.5, 11.5)
    box((134, 0), x, 0, x + 11.5, 11.5)
    box((133, 0), x + 2, 2, x + 3, 3)
    if tied:
        box((67, 0), x + 12.1, -0.6, x + 14, 12.1)
        box((126, 0), x + 11.5, 5, x + 14, 6)
        box((125, 0), x + 13, 5.2, x + 13.6, 5.8)
    for layer, label, place in (((134, 25), top_label, x + 1), ((67, 25), bottom_label, x + 12.0)):
        if label:
            cell.shapes(layout.layer(*layer)).insert(db.Text(label, db.Trans(int(place * 1000), 1000)))


def test_array_units_read_each_plate_from_the_drawing(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("aalf_int1_array")
    draw_unit(cell, layout, 0, "sump", "v1p", False)
    draw_unit(cell, layout, 30, None, "vss", True)
    path = tmp_path / "array.gds"
    layout.write(str(path))

    units = sorted(array_units(path), key=lambda unit: unit.x)
    assert [(unit.top, unit.bottom, unit.dummy) for unit in units] == [("sump", "v1p", False), ("vss", "vss", True)]
    assert units[0].size == pytest.approx(11.5)


def test_array_without_pin_texts_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("aalf_int1_array")
    draw_unit(cell, layout, 0, None, None, False)
    path = tmp_path / "array.gds"
    layout.write(str(path))
    with pytest.raises(MeasurementError, match="no pin texts"):
        array_units(path)
