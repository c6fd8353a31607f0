import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from rows_table import TableError, table  # noqa: E402

LOG = """phases ff_hot_low: nonoverlap_ns=44.0, early_lead_ns=18.7
row phase_nonoverlap, met on the schematic: 44 ns (at least 20, at most 150) at ff_hot_low
row swing_ota1, missed on the schematic: 160.4 mV (at least 165) at ff_hot_low
row bias_startup, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice: Timestep too small
"""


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
    script = Path(__file__).resolve().parents[1] / "tools" / "rows_table.py"
    header = tmp_path / "header.md"
    header.write_text("# title\n")
    result = subprocess.run([sys.executable, str(script), str(header), str(tmp_path), "ff_hot_wcs"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing log" in result.stderr


def test_missing_header_fails(tmp_path):
    script = Path(__file__).resolve().parents[1] / "tools" / "rows_table.py"
    (tmp_path / "tt.log").write_text(LOG)
    result = subprocess.run([sys.executable, str(script), str(tmp_path / "none.md"), str(tmp_path), "tt"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing header" in result.stderr
