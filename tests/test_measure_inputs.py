import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# every measurement command, with the arguments of its bench and the first file that it reads
COMMANDS = {
    "step": (["--amplitude", "0.2", "--step-time", "17.578125e-6"], "step.dat"),
    "ripple": (["--window-start", "517.578125e-6", "--release", "17.578125e-6", "--corner-hz", "250",
                "--clock-period", "7.8125e-6", "--tail-ratio", "115"], "ripple.dat"),
    "offset": (["--ratio", "115", "--noise-gain", "2", "--cb", "58", "--c2", "1", "--cq", "1",
                "--ota-gain-db", "66"], "offset.dat"),
    "loop": ([], "loop1.dat"),
    "noise_estimate": ([], "ota_noise.dat"),
}

BAD = {
    "missing": (None, "missing file"),
    "empty": (b"", "empty file"),
    "binary": (bytes(range(256)) * 4, "binary data"),
    "utf8": ("time vout\n0 1\n1 \u00b5\n".encode(), "binary data"),
    "garbled": (b"time vout p1\n0 0 0\n1e-6 x 1.2\n", "garbled number"),
    "ragged": (b"time vout p1\n0 0 0\n1e-6 0\n", "garbled line 3"),
    "headless": (b"0 0 0\n1e-6 0 1.2\n", "no column names"),
}


def run(command, folder):
    arguments, _ = COMMANDS[command]
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "25"}
    return subprocess.run([sys.executable, "-m", f"measure.{command}", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("case", BAD)
@pytest.mark.parametrize("command", COMMANDS)
def test_bad_input_gives_one_line_and_no_figure(tmp_path, command, case):
    content, message = BAD[case]
    if content is not None:
        (tmp_path / COMMANDS[command][1]).write_bytes(content)
    result = run(command, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"{command}: ")
    assert message in lines[0]
    assert "Traceback" not in result.stderr


def test_unreadable_file_is_one_line(tmp_path):
    (tmp_path / "step.dat").mkdir()
    result = run("step", tmp_path)
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1


@pytest.mark.parametrize("variable, value, message", [
    ("TEMP", "abc", "TEMP=abc is not a number"),
    ("TEMP", "nan", "TEMP=nan is not a number"),
    ("TEMP", "90", "TEMP=90 is outside the allowed range -20 to 85 C"),
    ("VDD", "1.2x", "VDD=1.2x is not a number"),
    ("VDD", "1.5", "VDD=1.5 is outside the allowed range 1.08 to 1.32 V"),
    ("CORNER", "nokit", "CORNER=nokit is unknown"),
    ("RANGE", "C", "RANGE=C is unknown"),
])
def test_make_sim_rejects_bad_variables_before_any_work(variable, value, message):
    result = subprocess.run(["make", "--no-print-directory", "sim", f"{variable}={value}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stderr
    assert "signoff sim" not in result.stdout


def test_make_help_lists_targets_and_variables():
    result = subprocess.run(["make", "--no-print-directory", "help"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0
    for word in ("sim", "test", "signoff", "RANGE", "CORNER", "TEMP", "VDD", "ss_cold", "ff_hot"):
        assert word in result.stdout
