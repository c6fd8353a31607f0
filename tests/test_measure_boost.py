import numpy as np
import pytest

from measure import MeasurementError
from measure.boost import SIDES, main, worst
from two_pole_loop import FREQUENCY, exact, two_pole


def write(folder, file, loop):
    rows = "\n".join(f"{f:.9e} {t.real:.9e} {t.imag:.9e}" for f, t in zip(FREQUENCY, loop))
    (folder / file).write_text("frequency t_re t_im\n" + rows + "\n")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main([])
    captured = capsys.readouterr()
    return code, dict(line.split(" = ") for line in captured.out.splitlines()), captured.err


def test_worst_picks_the_smaller_margin_in_both_orders():
    assert worst({"p": (40.0, 1e6, 30.0), "n": (70.0, 2e6, 31.0)}) == ("p", (40.0, 1e6, 30.0))
    assert worst({"p": (70.0, 2e6, 31.0), "n": (40.0, 1e6, 30.0)}) == ("n", (40.0, 1e6, 30.0))


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError, match="no boost loop"):
        worst({})


@pytest.mark.parametrize("weak", ["p", "n"])
def test_command_reports_each_side_and_the_worst(tmp_path, monkeypatch, capsys, weak):
    # the weaker side has four times the gain, so its margin is far smaller and its crossing higher
    for files in SIDES.values():
        for side, file in zip("pn", files):
            gain = 4000 if side == weak else 1000
            write(tmp_path, file, two_pole(gain, 1e3, 3e6))
    code, printed, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    small, small_unity = exact(4000, 1e3, 3e6)
    large, _ = exact(1000, 1e3, 3e6)
    assert float(printed["ota1_boost_pm_deg"]) == pytest.approx(small, abs=0.3)
    assert float(printed[f"ota2_boost{weak}_pm_deg"]) == pytest.approx(small, abs=0.3)
    other = "n" if weak == "p" else "p"
    assert float(printed[f"ota2_boost{other}_pm_deg"]) == pytest.approx(large, abs=0.3)
    assert float(printed["ota1_boost_ugf_mhz"]) == pytest.approx(small_unity / 1e6, rel=0.01)
    assert float(printed["ota2_boost_gain_db"]) == pytest.approx(20 * np.log10(4000), abs=0.05)


def test_sign_error_in_a_boost_loop_fails(tmp_path, monkeypatch, capsys):
    for files in SIDES.values():
        for file in files:
            write(tmp_path, file, two_pole(1000, 1e3, 3e6))
    write(tmp_path, SIDES["ota2"][1], -two_pole(1000, 1e3, 3e6))
    code, printed, error = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert printed == {}
    assert "not negative feedback" in error


def test_missing_or_garbled_file_fails(tmp_path, monkeypatch, capsys):
    for files in SIDES.values():
        for file in files:
            write(tmp_path, file, two_pole(1000, 1e3, 3e6))
    (tmp_path / SIDES["ota1"][1]).unlink()
    code, _, error = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and "missing file" in error

    write(tmp_path, SIDES["ota1"][1], two_pole(1000, 1e3, 3e6))
    (tmp_path / SIDES["ota2"][0]).write_text("frequency t_re t_im\n1e3 0.5 nan\n2e3 0.4 0.1\n")
    code, _, error = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and "NaN" in error
