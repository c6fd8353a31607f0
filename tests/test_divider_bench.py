import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FILES = ["rtl/aalf_divider.sv", "rtl/aalf_divider_tb.sv", "rtl/aalf_divider_reset_tb.sv", "benches/divider.sh",
         "tests/faults/divider_range_before_terminal.patch"]


def copy_project(destination):
    for name in FILES:
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return destination


def run_bench(project, run_folder, path=None):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(run_folder)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run(["/bin/sh", str(project / "benches/divider.sh")], env=environment, capture_output=True,
                          text=True, timeout=120)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in values
        values[name] = int(value)
    return values


def fake_tool(folder, name, text):
    tool = folder / name
    tool.write_text("#!/bin/sh\n" + text)
    tool.chmod(0o755)


def test_design_meets_both_figures(tmp_path):
    completed = run_bench(ROOT, tmp_path)
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert values["failures"] == 0
    assert values["reset_unknowns"] == 0
    assert values["expected_pulses"] > 30000
    assert values["clkf_pulses"] == values["expected_pulses"]
    assert values["reset_pulses_a"] > 4 * values["reset_pulses_b"] > 0


def test_planted_fault_gives_failures(tmp_path):
    project = copy_project(tmp_path / "project")
    patch = project / "tests/faults/divider_range_before_terminal.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True, capture_output=True)
    completed = run_bench(project, tmp_path / "run")
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert values["failures"] > 0
    assert values["extra"] > 0
    assert values["reset_unknowns"] == 0


def test_gate_without_reset_gives_unknowns(tmp_path):
    project = copy_project(tmp_path / "project")
    design = project / "rtl/aalf_divider.sv"
    text = design.read_text()
    assert "assign gate = enable & rst_n;" in text
    design.write_text(text.replace("assign gate = enable & rst_n;", "assign gate = enable;"))
    completed = run_bench(project, tmp_path / "run")
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert values["reset_unknowns"] > 0
    assert values["unknown"] > 0


def test_compile_error_gives_no_figure(tmp_path):
    project = copy_project(tmp_path / "project")
    design = project / "rtl/aalf_divider.sv"
    design.write_text(design.read_text().replace("endmodule", ""))
    completed = run_bench(project, tmp_path / "run")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "does not compile" in completed.stderr


def test_missing_iverilog_gives_no_figure(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ["dirname", "mkdir", "grep", "cat", "vvp"]:
        (tools / name).symlink_to(shutil.which(name))
    completed = run_bench(ROOT, tmp_path / "run", path=str(tools))
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "iverilog not found" in completed.stderr


@pytest.mark.parametrize("output, message", [
    ("echo 'failures = none'\necho 'reset_unknowns = 0'\n", "0 lines of failures = N"),
    ("echo 'failures = 0'\necho 'failures = 3'\n", "2 lines of failures = N"),
    ("echo 'failures = 0'\nkill -SEGV $$\n", "stopped"),
])
def test_bad_simulation_output_gives_no_figure(tmp_path, output, message):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake_tool(tools, "vvp", output)
    completed = run_bench(ROOT, tmp_path / "run", path=f"{tools}:{os.environ['PATH']}")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert message in completed.stderr
