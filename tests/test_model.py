import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

import model.run
from measure.step import measure
from measure.stepfit import fit_step
from measure.waveform import pulse_widths, read_columns, rising_edges
from model.run import (DEFAULTS, MODEL, MODEL_FOLDER, STEP_AMPLITUDE, STEP_STOP, STEP_TIME, ModelError, Sine,
                       Step, compile_testbench, main, read_parameters, run_testbench, simulate, write_parameters)
from test_measure_stepfit import loop_corner

CASES = Path(__file__).resolve().parent / "cases" / "model"
CLOCK_HZ = 128e3
FIRST_RISE = 3.90625e-6

IDEAL = {"prefilter_hz": 5100.0, "prefilter_loss": 0.0, "ota1_gain_db": 300.0, "ota2_gain_db": 300.0,
         "ota1_settle_us": 1e-6, "ota2_settle_us": 1e-6, "output_cm_v": 0.6}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def step(folder, range_b, parameters=None, simulator="icarus", record=None):
    return simulate(folder, range_b, Step(STEP_AMPLITUDE, STEP_TIME), STEP_STOP[range_b], parameters,
                    simulator, record)


def fit(folder, range_b, **changes):
    name = "_".join(f"{key}_{value:g}" for key, value in sorted(changes.items()))
    path = step(folder, range_b, {**IDEAL, **changes}, record=f"step_{'b' if range_b else 'a'}_{name}.dat")
    return measure(path, STEP_AMPLITUDE, STEP_TIME)


# simulators

@pytest.mark.parametrize("parameters", [None, {**IDEAL, "prefilter_loss": 0.01, "ota1_gain_db": 60.0}])
def test_icarus_and_verilator_give_the_same_record(folder, parameters):
    name = "defaults" if parameters is None else "override"
    icarus = read_columns(step(folder, False, parameters, "icarus", f"icarus_{name}.dat"))
    verilator = read_columns(step(folder, False, parameters, "verilator", f"verilator_{name}.dat"))
    assert len(icarus["time"]) == len(verilator["time"]) > 1600
    assert np.array_equal(icarus["time"], verilator["time"])
    assert np.array_equal(icarus["p1"], verilator["p1"])
    assert np.max(np.abs(icarus["vout"] - verilator["vout"])) < 1e-9
    assert np.ptp(icarus["vout"]) > 0.19


def test_override_replaces_the_committed_parameters(folder):
    committed = read_parameters(DEFAULTS)
    changed = {**committed, "prefilter_loss": committed["prefilter_loss"] + 0.01}
    base = measure(step(folder, False, committed, record="committed.dat"), STEP_AMPLITUDE, STEP_TIME)
    lossy = measure(step(folder, False, changed, record="changed.dat"), STEP_AMPLITUDE, STEP_TIME)
    defaults = measure(step(folder, False, record="defaults.dat"), STEP_AMPLITUDE, STEP_TIME)
    assert defaults.dc_gain_db == pytest.approx(base.dc_gain_db, abs=1e-6)
    assert defaults.corner_hz == pytest.approx(base.corner_hz, rel=1e-6)
    assert lossy.dc_gain_db < base.dc_gain_db - 0.05


# integrator function

def test_integrator_in_a_one_pole_loop_reads_the_exact_corner(tmp_path):
    executable = tmp_path / "one_pole.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(MODEL_FOLDER), "-s", "one_pole_tb", "-o", str(executable),
                    str(MODEL), str(CASES / "one_pole_tb.sv")], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(executable)], check=True, capture_output=True, text=True).stdout
    samples = [float(line.split()[1]) for line in output.splitlines() if line.startswith("sample ")]
    assert len(samples) == 400

    result = fit_step(samples, 0.5, 0.2, 1e6, offset=False)
    assert result.corner_hz == pytest.approx(3152, rel=1e-3)
    assert abs(result.corner_hz - 1e6 * 0.02 / (2 * math.pi)) > 25
    assert result.dc_gain_db == pytest.approx(0.0, abs=0.01)


# steps with known answers

@pytest.mark.parametrize("range_b, fs", [(False, CLOCK_HZ), (True, CLOCK_HZ / 4)])
def test_ideal_model_reads_the_exact_chain(folder, range_b, fs):
    result = fit(folder, range_b)
    assert result.corner_hz == pytest.approx(loop_corner(115, 58, 5100.0, fs), rel=1e-6)
    assert result.dc_gain_db == pytest.approx(0.0, abs=1e-4)
    assert result.prefilter_hz == pytest.approx(5100.0, rel=1e-6)


def test_first_amplifier_gain_moves_the_dc_gain_by_two_over_a(folder):
    result = fit(folder, False, ota1_gain_db=40.0)
    assert result.dc_gain_db == pytest.approx(-20 * math.log10(1 + 2 / 100), abs=1e-4)
    assert result.dc_gain_db == pytest.approx(20 * math.log10(1 - 2 / 100), abs=0.005)


def test_second_amplifier_gain_leaves_the_dc_gain(folder):
    result = fit(folder, False, ota2_gain_db=40.0)
    assert result.dc_gain_db == pytest.approx(0.0, abs=1e-4)


def range_b_loss(loss):
    # steady state of the sampled prefilter, with p1 one bench half period and the rest of four periods after it
    period = 1 / CLOCK_HZ
    tau = 1 / (2 * math.pi * 5100.0)
    a1 = a2 = math.exp(-period / 2 / tau)
    share = loss * (1 - a1 * a2) / (a1 * (1 - loss * a2))
    a2 = math.exp(-3.5 * period / tau)
    return a1 * share / (1 - (1 - share) * a1 * a2)


def test_prefilter_loss_of_each_range(folder):
    loss = 0.02
    assert fit(folder, False, prefilter_loss=loss).dc_gain_db == pytest.approx(20 * math.log10(1 - loss), abs=1e-4)
    expected = range_b_loss(loss)
    assert loss / 4 < expected < loss / 2
    assert fit(folder, True, prefilter_loss=loss).dc_gain_db == pytest.approx(20 * math.log10(1 - expected),
                                                                              abs=1e-4)


@pytest.mark.parametrize("range_b, amplifier", [(False, 1), (True, 2), (True, 1), (False, 2)])
def test_slow_settling_reads_as_a_smaller_step_per_clock(folder, range_b, amplifier):
    # an integrator that settles to 1 - e of its step acts as one with its capacitor over 1 - e
    settle_us = 100.0 if range_b else 10.0
    transfer = (3.5 if range_b else 0.5) / CLOCK_HZ
    error = math.exp(-transfer * math.log(1e4) / (settle_us * 1e-6))
    ca, cb = (115 / (1 - error), 58) if amplifier == 1 else (115, 59 / (1 - error) - 1)
    result = fit(folder, range_b, **{f"ota{amplifier}_settle_us": settle_us})
    fs = CLOCK_HZ / 4 if range_b else CLOCK_HZ
    assert result.corner_hz == pytest.approx(loop_corner(ca, cb, 5100.0, fs), rel=1e-6)
    assert abs(result.corner_hz - loop_corner(115, 58, 5100.0, fs)) > 1e-4 * result.corner_hz
    assert result.dc_gain_db == pytest.approx(0.0, abs=1e-4)


# clock

@pytest.mark.parametrize("range_b, keep", [(False, 1), (True, 4)])
def test_p1_pulses_of_each_range(folder, range_b, keep):
    time, phase = (read_columns(step(folder, range_b, IDEAL, record=f"pulses_{keep}.dat"))[name]
                   for name in ("time", "p1"))
    clock_rises = math.ceil((STEP_STOP[range_b] - FIRST_RISE) * CLOCK_HZ)
    rises = rising_edges(time, phase, 0.5)
    assert len(rises) == math.ceil(clock_rises / keep)
    assert rises[0] == pytest.approx(FIRST_RISE, abs=1e-9)
    assert np.diff(rises) == pytest.approx(keep / CLOCK_HZ, abs=1e-9)
    assert pulse_widths(time, phase, 0.5) == pytest.approx(0.5 / CLOCK_HZ, abs=1e-9)


def test_low_tone_passes_at_its_own_amplitude(folder):
    path = simulate(folder, False, Sine(0.2, 50.0, 1000.0), 0.06, IDEAL)
    time, vout = (read_columns(path)[name] for name in ("time", "vout"))
    late = time > 0.02
    expected = 0.2 / math.sqrt(1 + (50 / 250.51) ** 4)
    assert 0.5 * np.ptp(vout[late]) == pytest.approx(expected, rel=5e-3)


# parameter files

def test_committed_parameters_are_complete():
    assert set(read_parameters(DEFAULTS)) == set(IDEAL)


def test_parameters_written_and_read_back(tmp_path):
    path = write_parameters(tmp_path / "parameters.svh", IDEAL, "made by a test")
    assert path.read_text().splitlines()[0] == "// made by a test"
    assert read_parameters(path) == IDEAL


@pytest.mark.parametrize("case, message", [("parameters_garbled.svh", "prefilter_hz = '51OO.0' is not a number"),
                                           ("parameters_missing.svh", "missing ota2_settle_us")])
def test_bad_parameter_file_raises(case, message):
    with pytest.raises(ModelError, match=message):
        read_parameters(CASES / case)


def test_missing_parameter_file_raises(tmp_path):
    with pytest.raises(ModelError, match="missing parameter file"):
        read_parameters(tmp_path / "none.svh")


@pytest.mark.parametrize("changes, message", [({"ota1_gain_db": math.nan}, "not finite"),
                                              ({"output_cm_v": math.inf}, "not finite"),
                                              ({"prefilter_hz": "fast"}, "not a number"),
                                              ({"prefilter_loss": 1.0}, "from 0 up to 1"),
                                              ({"ota2_settle_us": 0.0}, "must be positive"),
                                              ({"ota3_gain_db": 60.0}, "unknown ota3_gain_db")])
def test_bad_parameters_raise(folder, changes, message):
    with pytest.raises(ModelError, match=message):
        step(folder, False, {**IDEAL, **changes})


def test_missing_parameter_raises(folder):
    parameters = dict(IDEAL)
    del parameters["ota1_settle_us"]
    with pytest.raises(ModelError, match="missing ota1_settle_us"):
        step(folder, False, parameters)


# failures of the tools

@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_failing_compile_raises(tmp_path, simulator):
    with pytest.raises(ModelError, match=f"{simulator} compile failed"):
        compile_testbench(tmp_path, False, simulator, CASES / "parameters_garbled.svh")


def test_failing_run_raises(tmp_path):
    executable = compile_testbench(tmp_path, False, "icarus", CASES / "parameters_loss_above_one.svh")
    arguments = {"record": str(tmp_path / "step.dat"), "stimulus": "step", "stop": "1e-4", "amplitude": "0.2",
                 "step_time": "1e-5"}
    with pytest.raises(ModelError, match="icarus run failed"):
        run_testbench(executable, "icarus", arguments, tmp_path, tmp_path / "step.log")


def test_record_without_a_folder_raises(folder):
    with pytest.raises(ModelError, match="no folder for the record"):
        step(folder, False, IDEAL, record="no_such_folder/step.dat")


def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="cannot run iverilog"):
        step(tmp_path, False, IDEAL)
    with pytest.raises(ModelError, match="unknown simulator"):
        step(tmp_path, False, IDEAL, simulator="nosim")


def test_main_prints_both_ranges_or_fails(tmp_path, monkeypatch, capsys):
    assert main(["--folder", str(tmp_path / "good")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines[1:]] == ["range A", "range B"]
    assert all("corner_hz = " in line and "dc_gain_db = " in line for line in lines[1:])

    monkeypatch.setattr(model.run, "DEFAULTS", CASES / "parameters_garbled.svh")
    assert main(["--folder", str(tmp_path / "bad")]) == 1
    captured = capsys.readouterr()
    assert "corner_hz" not in captured.out
    assert "not a number" in captured.err
