# ==============================================================================
# test_predict.py     Comparison of the sizer's predictions with ngspice
# ==============================================================================

import math

import pytest

from recamp import predict
from recamp.predict import PredictError, Tolerance, compare, compare_one, worst

RELATIVE = Tolerance("relative", 0.02, "", "test")
ABSOLUTE = Tolerance("absolute", 1.0, "mV", "test")
SIGN = Tolerance("sign", 0, "", "test")


# ------------------------------------------------------------------------------
# One comparison
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("predicted, met", [(1.0199, True), (1.0201, False),
                                            (0.9801, True), (0.9799, False)])
def test_relative_bound_both_sides(predicted, met):
    assert compare_one("tt", "g", predicted, 1.0, RELATIVE).met is met


@pytest.mark.parametrize("predicted, met", [(0.99, True), (1.01, False),
                                            (-0.99, True), (-1.01, False)])
def test_absolute_bound_both_sides(predicted, met):
    assert compare_one("tt", "vos", predicted, 0.0, ABSOLUTE).met is met


@pytest.mark.parametrize("predicted, simulated, met", [(0.99, 0.98, True), (0.99, 1.01, False),
                                                       (1.01, 0.99, False), (1.02, 1.01, True)])
def test_sign_of_one_minus_g(predicted, simulated, met):
    assert compare_one("tt", "one_minus_g", predicted, simulated, SIGN).met is met


def test_relative_miss_has_the_sense_of_the_prediction():
    assert compare_one("tt", "g", 1.1, 1.0, RELATIVE).miss == pytest.approx(0.1)
    assert compare_one("tt", "g", 0.9, 1.0, RELATIVE).miss == pytest.approx(-0.1)


@pytest.mark.parametrize("predicted, simulated", [(None, 1.0), (1.0, None),
                                                  (math.nan, 1.0), (1.0, "garbage")])
def test_missing_or_garbled_value_fails(predicted, simulated):
    with pytest.raises(PredictError):
        compare_one("tt", "g", predicted, simulated, RELATIVE)


def test_relative_against_zero_fails():
    with pytest.raises(PredictError):
        compare_one("tt", "g", 1.0, 0.0, RELATIVE)


# ------------------------------------------------------------------------------
# Tables of comparisons
# ------------------------------------------------------------------------------

def simulated(value):
    return {"gloop": {"stage_loop": value}}


def test_missing_simulation_fails():
    with pytest.raises(PredictError, match="no simulation at ss_cold"):
        compare({"tt": {"g": 0.9}, "ss_cold": {"g": 0.9}}, {"tt": simulated(0.9)})


def test_missing_simulated_figure_fails():
    with pytest.raises(PredictError, match="gloop.stage_loop"):
        compare({"tt": {"g": 0.9}}, {"tt": {"gloop": {"g5_loop": 0.9}}})


def test_missing_bench_fails():
    with pytest.raises(PredictError):
        compare({"tt": {"g": 0.9}}, {"tt": {}})


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_corner_in_both_orders(order):
    values = {"tt": 0.95, "ff_hot": 0.80}
    predicted = {corner: {"g": 0.9} for corner in order}
    rows = compare(predicted, {corner: simulated(values[corner]) for corner in order})
    assert worst(rows, "g").corner == "ff_hot"


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_takes_the_larger_miss_of_either_sign(order):
    values = {"tt": 0.80, "ss_cold": 0.95}
    predicted = {corner: {"g": 0.9} for corner in order}
    rows = compare(predicted, {corner: simulated(values[corner]) for corner in order})
    assert worst(rows, "g").corner == "tt"


def test_every_compared_figure_has_a_source_and_reason():
    assert set(predict.SIMULATED) <= set(predict.TOLERANCES)
    for figure, tolerance in predict.TOLERANCES.items():
        assert tolerance.reason and figure in predict.FIGURE_NAMES


# ------------------------------------------------------------------------------
# Sample sigma of the mismatch runs
# ------------------------------------------------------------------------------

def write_samples(folder, values, corner="tt"):
    for number, value in enumerate(values, 1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"vos_mv = {value}\n")


def test_sample_sigma_by_hand(tmp_path):
    write_samples(tmp_path, [1.0, -1.0] * 25)
    sigma, count = predict.sample_sigma(tmp_path)
    assert count == 50
    assert sigma == pytest.approx(math.sqrt(50 / 49))


def test_too_few_samples_fail(tmp_path):
    write_samples(tmp_path, [1.0, -1.0] * 24 + [0.5])
    with pytest.raises(PredictError, match="49 mismatch runs"):
        predict.sample_sigma(tmp_path)


def test_garbled_sample_fails(tmp_path):
    write_samples(tmp_path, [1.0, -1.0] * 25)
    (tmp_path / "tt_sample_7" / "run.log").write_text("vos_mv = \n")
    with pytest.raises(PredictError, match="tt_sample_7"):
        predict.sample_sigma(tmp_path)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(PredictError):
        predict.sample_sigma(tmp_path / "nothing")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_marks_and_lists_a_miss():
    rows = [compare_one("tt", "g", 0.95, 0.90, predict.TOLERANCES["g"]),
            compare_one("tt", "g5_loop", 0.90, 0.90, predict.TOLERANCES["g5_loop"])]
    sigma = predict.SigmaRow(**vars(compare_one("tt", "sigma", 1.4, 1.39,
                                                predict.TOLERANCES["sigma"])),
                             simulated_count=50)
    text, misses = predict.report(rows, sigma, "a test run")
    assert [row.figure for row in misses] == ["g"]
    assert "0.95 / 0.9 / +5.6% *" in text
    assert "0.9 / 0.9 / +0.0% |" in text
    assert text.startswith("<!-- Generated by python -m recamp predict")


# ------------------------------------------------------------------------------
# Table errors against a loop-break simulation
# ------------------------------------------------------------------------------

NFET_TT = "sky130_fd_pr__nfet_01v8_lvt_tt.npz"


def scaled_tables(folder, factor):
    """The build's tables, with gm of the nfet table at tt scaled."""
    import numpy as np
    from recamp import gmid

    for table in gmid.TABLES.glob("*.npz"):
        if table.name != NFET_TT:
            (folder / table.name).symlink_to(table)
    with np.load(gmid.TABLES / NFET_TT) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["gm_w"] = arrays["gm_w"] * factor
    np.savez(folder / NFET_TT, **arrays)
    return folder


@pytest.fixture(scope="module")
def simulated_loop():
    """G of the loop-break bench at tt, kept in tests/cases with the run that
    made it, so that the case does not spend half a minute in ngspice."""
    import json
    from recamp import ROOT

    return json.loads((ROOT / "tests/cases/gloop_tt.json").read_text())["stage_loop"]


@pytest.mark.parametrize("factor, met", [(1.03, True), (2.0, False)])
def test_gm_table_error_against_loop_break(tmp_path, simulated_loop, factor, met):
    from recamp import design
    from test_design import SIZED

    tables = design.Tables(scaled_tables(tmp_path, factor))
    model = design.StageModel(SIZED, tables, "tt")
    gain = design.loop_gain(model.solve(), model).stage
    row = compare_one("tt", "g", gain, simulated_loop, predict.TOLERANCES["g"])
    assert row.met is met


# ------------------------------------------------------------------------------
# Tables of the sizing report
# ------------------------------------------------------------------------------

def sizing_document():
    parts = {"input stage": 0.6e-3, "mirrors": 1.0e-3, "servo": 0.05e-3,
             "return-node buffer": 0.6e-3}
    return {"corners": {"tt": {"g": 0.92, "g5_loop": 0.9, "g7_loop": 0.86, "g_zero_bias": 0.64,
                               "g_fault": 0.88, "sigma_groups": parts, "sigma": 1.3e-3,
                               "offset": 1.2e-3}}}


def test_report_tables_by_hand():
    results = {"simulated": {"tt": {"gloop": {"stage_loop": 0.9, "g5_loop": 0.89,
                                              "g7_loop": 0.87},
                                    "sizer": {"vos_mv": 0.2}}}}
    gain, offset = predict.report_tables(sizing_document(), results, "a test run")
    assert "     - +2.2%" in gain and "     - 0.900 / 0.890" in gain
    assert "     - +1.20" in offset and "     - +0.20" in offset
    assert gain.startswith(".. Generated by python -m recamp report")


def test_report_tables_without_a_simulation_fail():
    with pytest.raises(PredictError, match="loop-break"):
        predict.report_tables(sizing_document(), {"simulated": {}}, "a test run")
