import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from area_estimate import WIRING_FACTOR, EstimateError, estimate, main, read_subcircuits  # noqa: E402

CASES = Path(__file__).parent / "cases" / "area_estimate"


def test_factor_comes_from_the_drawn_array():
    assert WIRING_FACTOR == pytest.approx(1.1916, abs=1e-4)


def test_leaf_by_hand():
    subcircuits = read_subcircuits([CASES / "blocks.spice"])
    # nmos (1 + 2 * 0.62 + 1) x (1 + 1), cap (11.5 + 2.5) squared
    assert estimate("leaf", subcircuits) == pytest.approx((3.24 * 2 + 196) * WIRING_FACTOR)


def test_hierarchy_fingers_and_multiplier():
    subcircuits = read_subcircuits([CASES / "blocks.spice"])
    pmos = (4 * 0.5 + 5 * 0.62 + 1) * (2 + 1)
    resistor = 2 * (0.5 + 1) * (10 + 2)
    expected = (3.24 * 2 + 196 + pmos + resistor) * WIRING_FACTOR
    assert estimate("top", subcircuits) == pytest.approx(expected)


@pytest.mark.parametrize("case, message", [("unknown_device.spice", "no footprint for nokit_diode"),
                                           ("garbled_width.spice", "cannot read the number '1uu'"),
                                           ("no_length.spice", "no l=")])
def test_bad_netlists_fail(case, message, capsys):
    assert main(["odd", "--netlists", str(CASES / case)]) == 1
    assert message in capsys.readouterr().err


def test_missing_cell_and_file_fail(capsys):
    assert main(["absent", "--netlists", str(CASES / "blocks.spice")]) == 1
    assert "no subcircuit absent" in capsys.readouterr().err
    assert main(["top", "--netlists", str(CASES / "missing.spice")]) == 1


def test_prints_one_figure_a_cell(capsys):
    assert main(["leaf", "top", "--netlists", str(CASES / "blocks.spice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["leaf_um2", "top_um2"]
    with pytest.raises(EstimateError):
        estimate("leaf", {"leaf": [(["xself", "a", "leaf"], "case")]})
