import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "kit_rules.py"
CASES = ROOT / "tests" / "cases" / "kit_rules"

sys.path.insert(0, str(ROOT / "tools"))
from kit_rules import LAYERS  # noqa: E402

# nSD is drawn in the cases as in a real layout, though the deck derives n+ without it
DRAWN_LAYERS = {**LAYERS, "nSD": (7, 0)}

PLACE = re.compile(r"at \((-?[\d.]+), (-?[\d.]+)\) to \((-?[\d.]+), (-?[\d.]+)\) um$")


def case_runs():
    runs = []
    for path in sorted(CASES.glob("*.json")):
        case = json.loads(path.read_text())
        for run in case["runs"]:
            name = path.stem + ("-" + run["metal"] if "metal" in run else "")
            marks = [pytest.mark.xfail(reason=run["miss"], strict=True)] if "miss" in run else []
            runs.append(pytest.param(case, run, id=name, marks=marks))
    return runs


def write_gds(path, shapes, metal=None, cell_names=("case",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in cell_names]
    for layer, *box in shapes:
        layer = metal if layer == "METAL" else layer
        index = layout.layer(*DRAWN_LAYERS[layer])
        cells[0].shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


@pytest.mark.parametrize("case, run", case_runs())
def test_case(tmp_path, case, run):
    gds = write_gds(tmp_path / "case.gds", case["shapes"], run.get("metal"))
    result = run_script(gds, "case")
    lines = result.stdout.splitlines()
    violations = lines[:-1]

    assert lines[-1] == f"kit_rules: {len(violations)} violations"
    assert [line.split()[0] for line in violations] == run["violations"]
    assert result.returncode == (1 if run["violations"] else 0)
    if "metal" in run:
        assert all(line.split()[1] == run["metal"] for line in violations)
    # the tie's reach may be up to 2 nm long, see the script
    if "place" in run:
        found = PLACE.search(violations[0])
        assert found, violations[0]
        assert [float(v) for v in found.groups()] == pytest.approx(run["place"], abs=2e-3)


def test_every_clause_has_both_sides():
    clauses = {}
    for path in CASES.glob("*.json"):
        for run in json.loads(path.read_text())["runs"]:
            clauses.setdefault(run.get("metal", "LU.b"), set()).update(run["violations"] or ["legal"])
    assert clauses["LU.b"] == {"LU.b", "legal"}
    assert clauses["Metal1"] == {"M1.e", "M1.f", "legal"}
    for n in range(2, 6):
        assert clauses[f"Metal{n}"] == {"Mn.e", "Mn.f", "legal"}
    assert clauses["TopMetal2"] == {"TM2.bR", "legal"}


def test_missing_gds_fails(tmp_path):
    result = run_script(tmp_path / "none.gds")
    assert result.returncode == 1
    assert "no GDS" in result.stderr
    assert "violations" not in result.stdout


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\xff\xff not a stream file")
    result = run_script(gds)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_missing_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", [["Metal1", 0, 0, 5, 0.31]])
    result = run_script(gds, "aalf_int1_array")
    assert result.returncode == 1
    assert "has no cell aalf_int1_array" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    gds = write_gds(tmp_path / "case.gds", [["Metal1", 0, 0, 5, 0.31]], cell_names=("case", "other"))
    result = run_script(gds)
    assert result.returncode == 1
    assert "2 top cells" in result.stderr


def test_empty_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "case.gds", [["Metal1", 0, 0, 5, 0.31]], cell_names=("case", "empty"))
    result = run_script(gds, "empty")
    assert result.returncode == 1
    assert "no shapes" in result.stderr
