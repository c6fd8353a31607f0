import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from rows_table import TableError, table  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "rows_table.py"
CASES = Path(__file__).resolve().parent / "cases" / "rows_table"

LOG = """phases ff_hot_low: nonoverlap_ns=44.0, early_lead_ns=18.7
row phase_nonoverlap, met on the schematic: 44 ns (at least 20, at most 150) at ff_hot_low
row swing_ota1, missed on the schematic: 160.4 mV (at least 165) at ff_hot_low
row bias_startup, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice: Timestep too small
"""


def row(lines, name, run):
    found = [line for line in lines if line.startswith(f"| {name} | {run} |")]
    assert len(found) == 1, found
    return found[0]


@pytest.fixture
def sweeps(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    return tmp_path


def test_every_row_is_kept_with_its_verdict(tmp_path):
    (tmp_path / "ff_hot_low.log").write_text(LOG)
    lines = table(tmp_path, ["ff_hot_low"], "# title").splitlines()
    assert lines[0] == "# title"
    assert "| phase_nonoverlap | ff_hot_low | met | 44 ns (at least 20, at most 150) |" in lines
    assert "| swing_ota1 | ff_hot_low | missed | 160.4 mV (at least 165) |" in lines
    assert any(line.startswith("| bias_startup | ff_hot_low | not measured |") for line in lines)


def test_missing_log_fails(tmp_path):
    with pytest.raises(TableError, match="missing log"):
        table(tmp_path, ["ss_cold_bcs"], "# title")


def test_log_without_rows_fails(tmp_path):
    (tmp_path / "ss_cold_bcs.log").write_bytes(b"\x00\xff garbage\n")
    with pytest.raises(TableError, match="no row verdict"):
        table(tmp_path, ["ss_cold_bcs"], "# title")


def test_command_exits_non_zero_on_a_missing_log(tmp_path):
    header = tmp_path / "header.md"
    header.write_text("# title\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(header), str(tmp_path), "ff_hot_wcs"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing log" in result.stderr


def test_missing_header_fails(tmp_path):
    (tmp_path / "tt.log").write_text(LOG)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.md"), str(tmp_path), "tt"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing header" in result.stderr


def test_missing_sample_gives_the_spread_of_the_others(sweeps):
    lines = table(sweeps, ["stability_ss_cold"], "# title", config=sweeps / "aalf_mc.toml").splitlines()

    # sample 1 holds the larger OTA1 margin and the smaller OTA2 margin
    assert row(lines, "mc_ota1_stability", "stability_ss_cold").endswith(
        "ss_cold_sample_3/run.log; 2 samples gave values from 82.83 to 83.36 deg |")
    assert row(lines, "mc_ota2_stability", "stability_ss_cold").endswith(
        "; 2 samples gave values from 85.79 to 86.1 deg |")
    assert row(lines, "ota1_stability", "stability_ss_cold") == \
        "| ota1_stability | stability_ss_cold | met | 83.31 deg (at least 60) at ss_cold |"


def test_every_sample_failed_says_so(sweeps):
    lines = table(sweeps, ["step_settled_a_tt"], "# title", config=sweeps / "aalf_mc.toml").splitlines()
    figure = row(lines, "mc_corner_a", "step_settled_a_tt")
    assert "2 of 2 runs gave no value" in figure
    assert figure.endswith("; no sample gave a value |")


def test_sample_folders_that_disagree_with_the_log_fail(sweeps):
    (sweeps / "stability_ss_cold/spec/stability/ss_cold_sample_2/post.log").unlink()
    with pytest.raises(TableError, match="1 of 3 runs with no value"):
        table(sweeps, ["stability_ss_cold"], "# title", config=sweeps / "aalf_mc.toml")


def test_missing_or_garbled_configuration_fails(sweeps):
    with pytest.raises(TableError, match="missing configuration"):
        table(sweeps, ["stability_ss_cold"], "# title", config=sweeps / "none.toml")
    (sweeps / "broken.toml").write_text("[[spec]\nname = \n")
    with pytest.raises(TableError, match="unreadable configuration"):
        table(sweeps, ["stability_ss_cold"], "# title", config=sweeps / "broken.toml")


def test_rows_of_included_configurations_are_found(sweeps):
    (sweeps / "outer.toml").write_text(f'include = "{sweeps / "aalf_mc.toml"}"\nname = "outer"\n')
    text = table(sweeps, ["stability_ss_cold"], "# title", config=sweeps / "outer.toml")
    assert "2 samples gave values from 82.83 to 83.36 deg" in text


def test_carried_rows_keep_their_commit(sweeps):
    runs = ["stability_ss_cold", "offset_tt", "ripple_ff_hot", "ripple_tt"]
    text = table(sweeps, runs, "# title", config=sweeps / "aalf_mc.toml", carry=sweeps / "results_before.md")
    lines = text.splitlines()

    # the rerun replaces its rows, and the others come over unchanged
    assert "1 of 10 runs" not in text
    assert "2 samples gave values from 82.83 to 83.36 deg" in row(lines, "mc_ota1_stability", "stability_ss_cold")
    assert row(lines, "offset", "offset_tt") == \
        "| offset | offset_tt | met | 1.637597 mV (at most 3) at tt, sigma of 100 samples |"
    assert row(lines, "ripple", "ripple_ff_hot").startswith("| ripple | ripple_ff_hot | met | 63.032 dB")

    assert "| stability_ss_cold | 1a2b3c4 | 2026-12-26 | from its log |" in lines
    assert "| offset_tt | 6c6f896 | 2026-12-24 | carried, log not kept |" in lines
    assert "| ripple_ff_hot | 8332be5 | 2026-12-25 | carried, log not kept |" in lines
    assert "Not run yet: ripple_tt" in lines
    assert any("marked carried were not run again" in line for line in lines)


def test_a_carried_table_can_be_carried_again(sweeps):
    runs = ["stability_ss_cold", "offset_tt", "ripple_ff_hot"]
    first = table(sweeps, runs, "# title", config=sweeps / "aalf_mc.toml", carry=sweeps / "results_before.md")
    (sweeps / "results_after.md").write_text(first)
    (sweeps / "stability_ss_cold.commit").unlink()
    second = table(sweeps, runs, "# title", config=sweeps / "aalf_mc.toml", carry=sweeps / "results_after.md")
    assert second == first.replace("| 2026-12-26 | from its log |", "| 2026-12-26 | carried, log not kept |")


def test_missing_or_garbled_carried_table_fails(sweeps):
    with pytest.raises(TableError, match="missing table"):
        table(sweeps, ["offset_tt"], "# title", carry=sweeps / "none.md")
    before = (sweeps / "results_before.md").read_text()
    (sweeps / "no_runs.md").write_text(before.split("| run | commit")[0])
    with pytest.raises(TableError, match="no single table"):
        table(sweeps, ["offset_tt"], "# title", carry=sweeps / "no_runs.md")
    (sweeps / "stray_row.md").write_text(before.replace("| offset_tt | 6c6f896 | 2026-12-24 |\n", ""))
    with pytest.raises(TableError, match="garbled row"):
        table(sweeps, ["offset_tt"], "# title", carry=sweeps / "stray_row.md")
    (sweeps / "bad_date.md").write_text(before.replace("2026-12-24", "yesterday"))
    with pytest.raises(TableError, match="garbled run line"):
        table(sweeps, ["offset_tt"], "# title", carry=sweeps / "bad_date.md")


def test_garbled_commit_file_fails(sweeps):
    (sweeps / "stability_ss_cold.commit").write_text("\n")
    with pytest.raises(TableError, match="garbled commit file"):
        table(sweeps, ["stability_ss_cold"], "# title", carry=sweeps / "results_before.md")


def test_command_writes_the_carried_table(sweeps):
    header = sweeps / "header.md"
    header.write_text("# title\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(header), str(sweeps), "stability_ss_cold", "offset_tt",
                             "--config", str(sweeps / "aalf_mc.toml"), "--carry", str(sweeps / "results_before.md")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "| offset_tt | 6c6f896 | 2026-12-24 | carried, log not kept |" in result.stdout


def test_a_tree_outside_git_keeps_its_commit_words(sweeps):
    (sweeps / "stability_ss_cold.commit").write_text("not in git 2026-12-26\n")
    lines = table(sweeps, ["stability_ss_cold"], "# title", carry=sweeps / "results_before.md").splitlines()
    assert "| stability_ss_cold | not in git | 2026-12-26 | from its log |" in lines
