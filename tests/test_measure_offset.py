import numpy as np
import pytest

from measure import MeasurementError
from measure.offset import Integrator2, integrator2_error, main, measure, output_offset

ARGUMENTS = ["--ratio", "115", "--noise-gain", "2", "--cb", "58", "--c2", "1", "--cq", "1",
             "--ota-gain-db", "66"]
INTEGRATOR = Integrator2(cb=58, c2=1, cq=1)


def integrator2(v1, error, cb=58, c2=1, cq=1, start=0.0):
    # (cb + cq) w2[n+1] = cb w2[n] + c2 v1[n+1] + error, as integrator 2 does not delay
    w2 = [start]
    for value in v1[1:]:
        w2.append((cb * w2[-1] + c2 * value + error) / (cb + cq))
    return np.array(w2)


def drift_record(folder, slope, start=0.0, clocks=40, period=7.8125e-6, name="offset.dat", error=0.0):
    time = np.arange(0, clocks * period, period / 40)
    phase = np.where((time % period) >= period / 2, 1.2, 0.0)
    # v1 and w2 move in the middle of each p2 and are flat through p1
    count = np.floor((time - period / 4) / period) + 1
    v1 = start + slope * count
    w2_clocks = integrator2(start + slope * np.arange(clocks + 2), error, start=-0.01)
    w2 = w2_clocks[count.astype(int)]
    path = folder / name
    with path.open("w") as stream:
        stream.write("time v1 w2 p1\n")
        for row in zip(time, v1, w2, phase):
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
    drift_record(tmp_path, -4e-6, error=2e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(ARGUMENTS) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["int1_output_mv"]) == pytest.approx(-0.46, rel=1e-3)
    # 2 mV of error charge over c2 moves v1 by -2 mV, and the output by +2 x 2 mV / 1995
    share = 2 * 2.0 / 10 ** (66 / 20)
    assert float(figures["int2_v1_mv"]) == pytest.approx(-2.0, rel=1e-4)
    assert float(figures["int2_output_mv"]) == pytest.approx(share, rel=1e-3)
    assert float(figures["output_mv"]) == pytest.approx(-0.46 + share, abs=2e-4)


@pytest.mark.parametrize("error, sign", [(-40e-3, -1), (40e-3, 1)])
def test_output_is_the_sum_of_both_shares(tmp_path, monkeypatch, capsys, error, sign):
    # a large integrator 2 error on a slow drift, so that its share shows in the sum with its sign
    drift_record(tmp_path, 1e-6, error=error)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(ARGUMENTS) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["int1_output_mv"] == pytest.approx(0.115, rel=1e-3)
    assert figures["int2_output_mv"] == pytest.approx(sign * 2 * 40.0 / 10 ** (66 / 20), rel=1e-3)
    assert figures["output_mv"] == pytest.approx(figures["int1_output_mv"] + figures["int2_output_mv"], abs=1e-4)


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="truncated"):
        output_offset(np.zeros(12), 115, 5)


def test_bad_ratio_fails():
    with pytest.raises(MeasurementError, match="ratio"):
        output_offset(np.zeros(40), 0, 5)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(ARGUMENTS) == 1
    assert "missing file" in capsys.readouterr().err
    (tmp_path / "offset.dat").write_text("time v1 w2 p1\n0 0 0 0\n1e-6 nan 0 1.2\n")
    assert main(ARGUMENTS) == 1
    assert "NaN" in capsys.readouterr().err
    (tmp_path / "offset.dat").write_text("time v2 w2 p1\n0 0 0 0\n1e-6 0 0 1.2\n")
    assert main(ARGUMENTS) == 1
    assert "no column v1" in capsys.readouterr().err


# integrator 2

@pytest.mark.parametrize("error", [-3e-3, 1e-3])
def test_integrator2_error_is_found_while_v1_drifts(error):
    v1 = 0.2e-3 + 10e-6 * np.arange(30)
    assert integrator2_error(v1, integrator2(v1, error), INTEGRATOR, 5) == pytest.approx(error, rel=1e-9)


def test_integrator2_error_scales_with_c2():
    # the same charge over two units of c2 is half the voltage
    v1 = 10e-6 * np.arange(30)
    wide = Integrator2(cb=58, c2=2, cq=1)
    assert integrator2_error(v1, integrator2(v1, 2e-3, c2=2), wide, 5) == pytest.approx(1e-3, rel=1e-9)


def test_a_delaying_integrator_2_reads_otherwise():
    # w2 built from v1 of the clock before is not this circuit, and must not read as its error
    v1 = 10e-6 * np.arange(30) ** 2
    shifted = integrator2(np.concatenate([[0.0], v1[:-1]]), 0.0)
    assert abs(integrator2_error(v1, shifted, INTEGRATOR, 5)) > 1e-4


def test_record_with_integrator2(tmp_path):
    offset, _, error = measure(drift_record(tmp_path, 8e-6, error=-0.5e-3), 115, 5, INTEGRATOR)
    assert offset == pytest.approx(0.92e-3, rel=1e-4)
    assert error == pytest.approx(-0.5e-3, rel=1e-4)


def test_integrator2_short_or_unequal_fails():
    with pytest.raises(MeasurementError, match="truncated"):
        integrator2_error(np.zeros(15), np.zeros(15), INTEGRATOR, 5)
    with pytest.raises(MeasurementError, match="same clocks"):
        integrator2_error(np.zeros(30), np.zeros(29), INTEGRATOR, 5)
    with pytest.raises(MeasurementError, match="positive"):
        integrator2_error(np.zeros(30), np.zeros(30), Integrator2(cb=58, c2=0, cq=1), 5)
