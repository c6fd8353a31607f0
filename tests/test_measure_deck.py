from pathlib import Path

import pytest

from measure import MeasurementError
from measure.deck import assemble, check_log, figures, run

CASES = Path(__file__).parent / "cases" / "deck"


@pytest.fixture
def project(tmp_path):
    """A small project: a cell the netlist holds, a parent cell, a d_cosim model and a bench deck."""
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "build").mkdir()
    (root / "cells" / "leaf.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    (root / "cells" / "parent.spice").write_text(".subckt parent a b\nxleaf a b leaf\nxinv a b vdd 0 sg13g2_inv_2\n"
                                                 ".ends parent\n")
    (root / "cells" / "logic.spice").write_text(
        ".subckt logic a\n.model logic_model d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/build/Logic.vvp\"]\n"
        "alogic [a] [b] logic_model\n.ends logic\n")
    (root / "build" / "Logic.vvp").write_text("vvp\n")
    (root / "benches" / "fixture.spice").write_text(".include $ROOT/cells/parent.spice\nvsupply vdd 0 {vdd}\n.end\n")
    (root / "benches" / "bench.sp").write_text(
        "Bench title\n.include $ROOT/cells/leaf.spice\n.include $ROOT/benches/fixture.spice\n"
        ".include $ROOT/cells/logic.spice\nxparent vdd 0 parent\n.control\nop\n.endc\n.end\n")

    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt leaf a b\nr1 a b 2k\n.ends leaf\n")
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sg13g2_inv_2 Y A VDD VSS\n.ends\n.subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    return root, header, netlist, kit


def assembled(project, folder, **changes):
    root, header, netlist, kit = project
    arguments = dict(root=root, header=header, netlist=netlist, kit=kit)
    arguments.update(changes)
    path = assemble(root / "benches" / "bench.sp", folder, **arguments)
    return path.read_text().splitlines()


def test_assembled_deck(project, tmp_path):
    root, header, netlist, kit = project
    lines = assembled(project, tmp_path / "run")
    assert lines[:4] == ["Bench title", f".include {header}", f".include {netlist}", f".include {kit}"]
    text = "\n".join(lines)
    # the netlist's leaf stays the only one, the parent and the fixture are expanded in place
    assert text.count(".subckt leaf") == 0
    assert ".subckt parent a b" in text
    assert "vsupply vdd 0 {vdd}" in text
    assert "$ROOT" not in text
    assert [line for line in lines if line.strip() == ".end"] == [".end"] and lines[-1] == ".end"
    assert lines.index(".subckt parent a b") < lines.index("xparent vdd 0 parent")


def test_cosim_model_is_linked_under_a_lower_case_name(project, tmp_path):
    root = project[0]
    lines = assembled(project, tmp_path / "run")
    assert any('sim_args=["./cosim1.vvp"]' in line for line in lines)
    link = tmp_path / "run" / "cosim1.vvp"
    assert link.is_symlink() and link.resolve() == (root / "build" / "Logic.vvp").resolve()


def test_missing_cosim_model_fails(project, tmp_path):
    (project[0] / "build" / "Logic.vvp").unlink()
    with pytest.raises(MeasurementError, match="missing d_cosim model"):
        assembled(project, tmp_path / "run")


def test_kit_cells_are_left_out_when_the_netlist_has_them(project, tmp_path):
    netlist = tmp_path / "with_kit.spice"
    netlist.write_text(".subckt leaf a b\n.ends\n.subckt sg13g2_inv_2 Y A VDD VSS\n.ends\n")
    lines = assembled(project, tmp_path / "run", netlist=netlist)
    assert not any(str(project[3]) in line for line in lines)


def test_an_include_that_the_netlist_holds_only_in_part_fails(project, tmp_path):
    root = project[0]
    (root / "cells" / "leaf.spice").write_text(".subckt leaf a b\n.ends\n.subckt twig a b\n.ends\n")
    with pytest.raises(MeasurementError, match="defines leaf beside cells"):
        assembled(project, tmp_path / "run")


def test_missing_files_fail(project, tmp_path, monkeypatch):
    root, header, netlist, kit = project
    with pytest.raises(MeasurementError, match="missing corner header"):
        assembled(project, tmp_path / "run", header=tmp_path / "none.spice")
    with pytest.raises(MeasurementError, match="missing netlist"):
        assembled(project, tmp_path / "run", netlist=tmp_path / "none.spice")
    (root / "cells" / "parent.spice").unlink()
    with pytest.raises(MeasurementError, match="missing include"):
        assembled(project, tmp_path / "run")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER is not set"):
        assemble(root / "benches" / "bench.sp", tmp_path / "run", root=root, netlist=netlist, kit=kit)


def test_a_block_missing_from_the_netlist_fails(project, tmp_path):
    assembled(project, tmp_path / "run", cells=["leaf"])
    with pytest.raises(MeasurementError, match="lacks parent"):
        assembled(project, tmp_path / "run", cells=["leaf", "parent"])


def test_deck_without_title_fails(project, tmp_path):
    root = project[0]
    (root / "benches" / "bench.sp").write_text(".include $ROOT/cells/leaf.spice\n.end\n")
    with pytest.raises(MeasurementError, match="no title line"):
        assembled(project, tmp_path / "run")


def test_log_errors_and_figures():
    text = "Note: ok\nsettled = 0.5\nratio = 2.5e-3\nratio = 2.6e-3\nlabel = text\n"
    assert figures(text, "log") == {"settled": [0.5], "ratio": [2.5e-3, 2.6e-3]}
    with pytest.raises(MeasurementError, match="nan"):
        figures("gain_db = nan\n", "log")
    check_log("ota1_cm_error_uv = 3\nWarning: singular matrix\n", "log")
    for line in ("Error: measure  x  when(WHEN) : out of interval", " meas tran x find v(a) at=1 failed!",
                 "tran simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small",
                 "error: the transient stopped at 1e-3 s"):
        with pytest.raises(MeasurementError, match="ngspice failed"):
            check_log(f"Note: start\n{line}\n", "log")


def divider_run(tmp_path, name, names=("tap_v",)):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return run(CASES / f"{name}.sp", tmp_path / name, list(names), header=header, netlist=netlist)


def test_ngspice_run_known_answer(tmp_path):
    result = divider_run(tmp_path, "divider")
    assert result["tap_v"] == pytest.approx(0.3, rel=1e-6)
    assert result["supply_v"] == pytest.approx(1.2, rel=1e-6)
    assert result.log.is_file()


@pytest.mark.parametrize("name, message", [
    ("failed_measure", "ngspice failed"),
    ("repeated", "printed tap_v 2 times"),
    ("not_finite", "tap_v is nan"),
    ("aborted", "ngspice failed"),
])
def test_ngspice_run_failures(tmp_path, name, message):
    with pytest.raises(MeasurementError, match=message):
        divider_run(tmp_path, name)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(MeasurementError, match="printed no gain_db"):
        divider_run(tmp_path, "divider", names=("tap_v", "gain_db"))
