import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["benches/tone.py", "benches/model.py"]


def run_bench(script, environment):
    return subprocess.run([sys.executable, script], cwd=ROOT, env=environment, capture_output=True, text=True)


def clean_environment():
    return {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}


@pytest.mark.parametrize("script", BENCHES)
def test_without_a_run_folder_no_figure(script):
    completed = run_bench(script, clean_environment())
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert "SIGNOFF_DIR is not set" in completed.stderr


@pytest.mark.parametrize("script", BENCHES)
def test_without_the_corner_header_no_figure(script, tmp_path):
    environment = dict(clean_environment(), SIGNOFF_DIR=str(tmp_path))
    completed = run_bench(script, environment)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert "SIGNOFF_HEADER is not set" in completed.stderr


@pytest.mark.parametrize("script", BENCHES)
def test_a_netlist_without_the_blocks_no_figure(script, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(clean_environment(), SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist))
    completed = run_bench(script, environment)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert "lacks aalf_prefilter, aalf_int1_array" in completed.stderr
