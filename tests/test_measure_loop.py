import numpy as np
import pytest

from measure import MeasurementError
from measure.loop import LOOPS, main, margin
from two_pole_loop import FREQUENCY, exact, two_pole


def test_two_pole_loop_known_answer():
    pm, unity, low = margin(FREQUENCY, two_pole(3000, 1e3, 10e6))
    expected_pm, expected_unity = exact(3000, 1e3, 10e6)
    assert pm == pytest.approx(expected_pm, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert low == pytest.approx(20 * np.log10(3000), abs=0.05)


def test_more_gain_less_margin_in_both_orders():
    small = margin(FREQUENCY, two_pole(1000, 1e3, 3e6))
    large = margin(FREQUENCY, two_pole(4000, 1e3, 3e6))
    assert large[0] < small[0] - 10
    assert large[1] > 2 * small[1]
    assert exact(1000, 1e3, 3e6)[0] == pytest.approx(small[0], abs=0.3)
    assert exact(4000, 1e3, 3e6)[0] == pytest.approx(large[0], abs=0.3)


def test_factor_two_in_gain_doubles_a_one_pole_crossing():
    one = margin(FREQUENCY, two_pole(1000, 1e3, 1e12))
    two = margin(FREQUENCY, two_pole(2000, 1e3, 1e12))
    assert two[1] == pytest.approx(2 * one[1], rel=0.01)
    assert one[0] == pytest.approx(90, abs=0.5)


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="not negative feedback"):
        margin(FREQUENCY, -two_pole(3000, 1e3, 10e6))


def test_no_crossing_fails():
    with pytest.raises(MeasurementError, match="never falls through unity"):
        margin(FREQUENCY, two_pole(0.5, 1e3, 10e6))


def test_garbled_inputs_fail():
    loop = two_pole(3000, 1e3, 10e6)
    with pytest.raises(MeasurementError, match="NaN"):
        margin(FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, loop))
    with pytest.raises(MeasurementError, match="rising"):
        margin(FREQUENCY[::-1], loop)
    with pytest.raises(MeasurementError, match="equal length"):
        margin(FREQUENCY[:-1], loop)


def test_command_reads_four_loops(tmp_path, monkeypatch, capsys):
    gains = [3000, 2000, 300, 200]
    for file, gain in zip(LOOPS, gains):
        loop = two_pole(gain, 1e3, 10e6)
        rows = "\n".join(f"{f:.9e} {t.real:.9e} {t.imag:.9e}" for f, t in zip(FREQUENCY, loop))
        (tmp_path / file).write_text("frequency t_re t_im\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ota1_pm_deg"]) == pytest.approx(exact(3000, 1e3, 10e6)[0], abs=0.3)
    assert float(printed["ota2_cm_gain_db"]) == pytest.approx(20 * np.log10(200), abs=0.05)


def test_missing_loop_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 1
    assert "missing file" in capsys.readouterr().err
