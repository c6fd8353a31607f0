import argparse
import hashlib
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from measure import MeasurementError
from measure.step import measure

MODEL_FOLDER = Path(__file__).resolve().parent
MODEL = MODEL_FOLDER / "aalf_model.sv"
TESTBENCH = MODEL_FOLDER / "aalf_model_tb.sv"
DEFAULTS = MODEL_FOLDER / "aalf_model_parameters.svh"
TOP = "aalf_model_tb"

MACROS = {
    "prefilter_hz": "AALF_PREFILTER_HZ",
    "prefilter_loss": "AALF_PREFILTER_LOSS",
    "ota1_gain_db": "AALF_OTA1_GAIN_DB",
    "ota2_gain_db": "AALF_OTA2_GAIN_DB",
    "ota1_settle_us": "AALF_OTA1_SETTLE_US",
    "ota2_settle_us": "AALF_OTA2_SETTLE_US",
    "output_cm_v": "AALF_OUTPUT_CM_V",
}
SIMULATORS = ("icarus", "verilator")

# the transistor benches' step
STEP_AMPLITUDE = 0.2
STEP_TIME = 17.578125e-6
STEP_STOP = {False: 3.15e-3, True: 12.55e-3}


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Step:
    amplitude: float
    time: float

    kind = "step"

    @property
    def name(self):
        return self.kind

    def arguments(self):
        return {"amplitude": self.amplitude, "step_time": self.time}


@dataclass(frozen=True)
class Sine:
    amplitude: float
    frequency: float
    update_ns: float

    kind = "sine"

    @property
    def name(self):
        return f"sine_{self.frequency:g}hz"

    def arguments(self):
        return {"amplitude": self.amplitude, "frequency": self.frequency, "update_ns": self.update_ns}


# parameters

def number(name, value):
    if isinstance(value, bool):
        raise ModelError(f"{name} = {value!r} is not a number")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} = {value} is not finite")
    return value


def check_parameters(parameters, source="parameters"):
    if not isinstance(parameters, dict):
        raise ModelError(f"{source} must be a dict with the keys {', '.join(MACROS)}")
    missing = [key for key in MACROS if key not in parameters]
    unknown = [key for key in parameters if key not in MACROS]
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing)}")
    if unknown:
        raise ModelError(f"{source}: unknown {', '.join(map(str, unknown))}")

    values = {key: number(f"{source}: {key}", parameters[key]) for key in MACROS}

    if values["prefilter_hz"] <= 0.0:
        raise ModelError(f"{source}: prefilter_hz = {values['prefilter_hz']} must be positive")
    if not 0.0 <= values["prefilter_loss"] < 1.0:
        raise ModelError(f"{source}: prefilter_loss = {values['prefilter_loss']} must lie from 0 up to 1")
    for key in ("ota1_settle_us", "ota2_settle_us"):
        if values[key] <= 0.0:
            raise ModelError(f"{source}: {key} = {values[key]} must be positive")
    return values


def parameter_text(parameters, first_line):
    values = check_parameters(parameters)
    if "\n" in first_line or not first_line.strip():
        raise ModelError("the first line must be one line of text")
    lines = [f"// {first_line}"]
    lines += [f"`define {MACROS[key]} {values[key]!r}" for key in MACROS]
    return "\n".join(lines) + "\n"


def write_parameters(path, parameters, first_line):
    path = Path(path)
    path.write_text(parameter_text(parameters, first_line))
    return path


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing parameter file: {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("//"):
        raise ModelError(f"{path} does not begin with its comment line")

    keys = {macro: key for key, macro in MACROS.items()}
    parameters = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        match = re.fullmatch(r"`define\s+(\w+)\s+(\S+)\s*", line)
        if not match:
            raise ModelError(f"garbled line {number} in {path}: {line}")
        macro, text = match.groups()
        if macro not in keys:
            raise ModelError(f"unknown macro {macro} at line {number} in {path}")
        if keys[macro] in parameters:
            raise ModelError(f"{macro} is defined twice in {path}")
        parameters[keys[macro]] = text
    return check_parameters(parameters, str(path))


# compile and run

def sources_digest(range_b, simulator, override_text):
    digest = hashlib.sha256()
    for source in (MODEL, TESTBENCH, DEFAULTS):
        digest.update(source.read_bytes())
    digest.update(f"{range_b} {simulator} {override_text}".encode())
    return digest.hexdigest()[:16]


def compile_testbench(build, range_b, simulator="icarus", override=None):
    """Compile the testbench into build, with an optional parameter file ahead of the model."""
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    files = ([str(override)] if override else []) + [str(MODEL), str(TESTBENCH)]
    define = f"AALF_TB_RANGE={1 if range_b else 0}"
    log = build / "compile.log"

    if simulator == "icarus":
        executable = build / f"{TOP}.vvp"
        command = ["iverilog", "-g2012", "-o", str(executable), "-s", TOP, f"-D{define}",
                   "-I", str(MODEL_FOLDER)] + files
    elif simulator == "verilator":
        executable = build / "obj" / TOP
        # a step at time zero is a zero delay, which Verilator schedules only when told
        command = ["verilator", "--binary", "-j", "2", "--sched-zero-delay", "--top-module", TOP,
                   "-Mdir", str(build / "obj"), "-o", TOP, f"-D{define}", f"-I{MODEL_FOLDER}"] + files
    else:
        raise ModelError(f"unknown simulator {simulator}: use one of {', '.join(SIMULATORS)}")

    if executable.exists():
        executable.unlink()
    result = execute(command, build, log)
    if result.returncode != 0 or not executable.is_file():
        raise ModelError(f"{simulator} compile failed (exit {result.returncode}), log {log}:\n"
                         + tail(result))
    return executable


def run_testbench(executable, simulator, arguments, folder, log):
    command = (["vvp", "-n", str(executable)] if simulator == "icarus" else [str(executable)])
    command += [f"+{name}={value}" for name, value in arguments.items()]
    result = execute(command, folder, log)
    if result.returncode != 0 or "aalf_model_tb: done" not in result.stdout:
        raise ModelError(f"{simulator} run failed (exit {result.returncode}), log {log}:\n" + tail(result))


def execute(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run {command[0]}: {error.strerror}") from None
    Path(log).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result


def tail(result, count=12):
    return "\n".join((result.stdout + result.stderr).strip().splitlines()[-count:])


def number_text(name, value):
    return repr(number(name, value))


def simulate(folder, range_b, stimulus, stop, parameters=None, simulator="icarus", record=None):
    """Run the testbench in folder and return the path of its record (time vout p1)."""
    folder = Path(folder).resolve()
    if not isinstance(stimulus, (Step, Sine)):
        raise ModelError(f"stimulus must be a Step or a Sine, not {stimulus!r}")
    if simulator not in SIMULATORS:
        raise ModelError(f"unknown simulator {simulator}: use one of {', '.join(SIMULATORS)}")
    numbers = {name: number_text(name, value) for name, value in stimulus.arguments().items()}
    stop = number("stop", stop)
    if stop <= 0.0:
        raise ModelError(f"stop time {stop} s must be positive")

    # one build a parameter set, range and simulator, kept in the folder
    folder.mkdir(parents=True, exist_ok=True)
    text = None if parameters is None else parameter_text(parameters, "parameters of this run")
    if parameters is None:
        read_parameters(DEFAULTS)
    range_letter = "b" if range_b else "a"
    build = folder / f"{simulator}_{range_letter}_{sources_digest(range_b, simulator, text)}"
    executable = build / (f"{TOP}.vvp" if simulator == "icarus" else f"obj/{TOP}")
    if not executable.is_file():
        override = None
        if text is not None:
            build.mkdir(parents=True, exist_ok=True)
            override = build / "aalf_model_parameters.svh"
            override.write_text(text)
        try:
            executable = compile_testbench(build, range_b, simulator, override)
        except ModelError:
            shutil.rmtree(build, ignore_errors=True)
            raise

    path = folder / (record or f"{stimulus.name}_{range_letter}.dat")
    if not path.parent.is_dir():
        raise ModelError(f"no folder for the record {path}")
    if path.exists():
        path.unlink()
    arguments = {"record": str(path), "stimulus": stimulus.kind, "stop": repr(stop), **numbers}
    run_testbench(executable, simulator, arguments, folder, path.with_suffix(".log"))

    if not path.is_file():
        raise ModelError(f"the run left no record {path}")
    last = path.read_text().rstrip().splitlines()[-1].split()
    try:
        end = float(last[0])
    except (IndexError, ValueError):
        raise ModelError(f"garbled last line in {path}") from None
    if abs(end - stop) > 1e-12:
        raise ModelError(f"record {path} ends at {end} s, not at {stop} s")
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.run",
                                     description="steps of the model in both ranges with the committed parameters")
    parser.add_argument("--folder", default="build/model", help="run folder")
    parser.add_argument("--simulator", choices=SIMULATORS, default="icarus")
    options = parser.parse_args(arguments)

    try:
        with open(DEFAULTS) as file:
            print(f"parameters: {file.readline().lstrip('/ ').rstrip()}")
        for range_b in (False, True):
            path = simulate(options.folder, range_b, Step(STEP_AMPLITUDE, STEP_TIME), STEP_STOP[range_b],
                            simulator=options.simulator)
            fit = measure(path, STEP_AMPLITUDE, STEP_TIME)
            print(f"range {'B' if range_b else 'A'}: corner_hz = {fit.corner_hz:.4f}  "
                  f"dc_gain_db = {fit.dc_gain_db:.5f}")
    except (ModelError, MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
