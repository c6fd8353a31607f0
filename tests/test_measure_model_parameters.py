import math

import pytest

from measure import MeasurementError
from measure.model_parameters import check, droop_db, from_figures, read_json, write_json

FIGURES = {
    "prefilter_hz": 4599.1,
    "prefilter_alias_db": -28.89,
    "first_order_error_db": 0.0002,
    "prefilter_loss_pct": 0.9185,
    "ota1_gain_db": 83.6,
    "ota2_gain_db": 71.2,
    "ota1_gain_100hz_db": 83.5,
    "ota2_gain_100hz_db": 71.0,
    "vcmo_v": 0.59998,
    "ota1_settle_us": 0.26,
    "ota2_settle_us": 0.35,
}


def test_parameters_from_block_figures():
    parameters = from_figures(FIGURES)
    assert parameters == {
        "prefilter_hz": 4599.1,
        "prefilter_loss": pytest.approx(0.009185),
        "ota1_gain_db": 83.6,
        "ota2_gain_db": 71.2,
        "ota1_settle_us": 0.26,
        "ota2_settle_us": 0.35,
        "output_cm_v": 0.59998,
    }


def test_each_amplifier_keeps_its_own_figures_in_both_orders():
    swapped = dict(FIGURES, ota1_gain_db=71.2, ota2_gain_db=83.6, ota1_gain_100hz_db=71.0, ota2_gain_100hz_db=83.5,
                   ota1_settle_us=0.35, ota2_settle_us=0.26)
    parameters = from_figures(swapped)
    assert (parameters["ota1_gain_db"], parameters["ota2_gain_db"]) == (71.2, 83.6)
    assert (parameters["ota1_settle_us"], parameters["ota2_settle_us"]) == (0.35, 0.26)


def test_missing_figure_fails():
    for name in ("prefilter_loss_pct", "vcmo_v", "ota2_settle_us", "ota1_gain_100hz_db"):
        figures = dict(FIGURES)
        del figures[name]
        with pytest.raises(MeasurementError):
            from_figures(figures)


def test_droop_of_one_pole_at_200_hz():
    low = -10 * math.log10(1 + (10 / 200) ** 2)
    high = -10 * math.log10(1 + (100 / 200) ** 2)
    assert droop_db(80 + low, 80 + high) == pytest.approx(-low, rel=1e-6)
    assert droop_db(80.0, 80.0) == 0.0


def test_gain_that_is_not_flat_fails():
    # a pole near 55 Hz leaves the 10 Hz reading 0.14 dB low
    with pytest.raises(MeasurementError, match="ota2 gain at 10 Hz lies"):
        from_figures(dict(FIGURES, ota2_gain_100hz_db=65.0))
    with pytest.raises(MeasurementError, match="not one pole"):
        from_figures(dict(FIGURES, ota1_gain_100hz_db=84.0))
    with pytest.raises(MeasurementError, match="not one pole"):
        from_figures(dict(FIGURES, ota1_gain_100hz_db=60.0))


@pytest.mark.parametrize("name, value", [
    ("prefilter_hz", -5.0), ("prefilter_hz", 1e6), ("prefilter_loss_pct", -0.1), ("prefilter_loss_pct", 25.0),
    ("ota1_settle_us", 0.0), ("vcmo_v", 2.0), ("vcmo_v", float("nan")), ("prefilter_hz", float("inf")),
])
def test_unphysical_or_non_finite_figure_fails(name, value):
    with pytest.raises(MeasurementError):
        from_figures(dict(FIGURES, **{name: value}))


def test_check_refuses_extra_missing_and_non_numbers():
    parameters = from_figures(FIGURES)
    with pytest.raises(MeasurementError, match="unknown"):
        check(dict(parameters, corner_hz=250.0))
    with pytest.raises(MeasurementError, match="missing"):
        check({name: value for name, value in parameters.items() if name != "output_cm_v"})
    with pytest.raises(MeasurementError, match="not a number"):
        check(dict(parameters, ota1_gain_db="83"))
    with pytest.raises(MeasurementError, match="not a number"):
        check(dict(parameters, ota1_gain_db=True))
    with pytest.raises(MeasurementError, match="must be a dict"):
        check([1.0])


def test_json_round_trip(tmp_path):
    parameters = from_figures(FIGURES)
    write_json(tmp_path / "parameters.json", parameters)
    assert read_json(tmp_path / "parameters.json") == parameters


def test_missing_or_garbled_json_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing file"):
        read_json(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text('{"prefilter_hz": 4599.1,')
    with pytest.raises(MeasurementError, match="not JSON"):
        read_json(tmp_path / "garbled.json")
    (tmp_path / "nan.json").write_text('{"prefilter_hz": NaN}')
    with pytest.raises(MeasurementError):
        read_json(tmp_path / "nan.json")
